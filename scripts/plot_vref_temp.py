"""Draw VREF against temperature at each corner, curvature correction off and on.

Reads the `drift` bench's two wrdata files of each corner's own point
(`signoff sim signoff/bunting_vref.toml drift --corner C`, run folder `spec/drift/C`):
`drift_on.dat` (CCEN high) and `drift_off.dat` (CCEN low), each with the columns
temperature, v(tsense), temperature, v(vref) of the DC sweep from -40 to 125 C.

    plot_vref_temp.py --netlist extracted OUT.png --on CORNER=drift_on.dat --off CORNER=drift_off.dat ...

Draws the correction on solid and off dashed, one colour a corner, into OUT.png and writes nothing
else. Fails on a missing file, fewer than 10 points, a line it cannot parse, or a corner with
only one of its two curves.
"""
import argparse
import sys

import plotdata

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curve(path):
    """Temperature (C) and VREF (mV) of one drift sweep."""
    temps, (tsense, vref) = plotdata.read_wrdata(path, 2, 10)
    if any(abs(t - s) > 1e-6 for t, s in zip(temps, tsense)):
        raise plotdata.DataError(f"{path}: v(tsense) is not the swept temperature; is this a drift file?")
    return temps, [1e3 * v for v in vref]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", required=True, help="the netlist the runs simulated, for the title")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--on", action="append", default=[], metavar="CORNER=FILE", help="drift_on.dat of a corner")
    parser.add_argument("--off", action="append", default=[], metavar="CORNER=FILE", help="drift_off.dat of a corner")
    args = parser.parse_args()
    try:
        plotdata.check_output(args.out)
        on, off = plotdata.corner_files(args.on), plotdata.corner_files(args.off)
        if set(on) != set(off):
            raise plotdata.DataError(f"corners with one curve only: {', '.join(sorted(set(on) ^ set(off)))}")
        curves = {corner: (curve(on[corner]), curve(off[corner])) for corner in on}
    except plotdata.DataError as error:
        sys.exit(f"plot_vref_temp.py: {error}")

    figure, axes = plt.subplots(figsize=plotdata.SIZE_IN, dpi=plotdata.DPI)
    for corner, ((t_on, v_on), (t_off, v_off)) in curves.items():
        colour = plotdata.COLOURS[corner]
        axes.plot(t_off, v_off, "--", color=colour, linewidth=1)
        axes.plot(t_on, v_on, "-", color=colour, linewidth=1.5, label=plotdata.label(corner, temperature=False))
    axes.plot([], [], "-", color="grey", label="CCEN high (on)")
    axes.plot([], [], "--", color="grey", label="CCEN low (off)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xlim(-40, 125)
    axes.set_title(f"VREF against temperature at each corner's supply ({args.netlist}, signoff sim drift)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    figure.tight_layout()
    figure.savefig(args.out, dpi=plotdata.DPI)
    print(f"plot_vref_temp.py: {', '.join(curves)} -> {args.out}")


if __name__ == "__main__":
    main()
