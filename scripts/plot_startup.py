"""Draw VDD and VREF against time for the 10 us supply ramp at each corner.

Reads the `startup` bench's `startup_ramp.dat` of each corner's own temperature
(`signoff sim signoff/bunting_vref.toml startup --corner C`, run folder
`spec/startup/C_temp_T`, T 27 C at tt, sf and fs, -40 C at ss_cold, 125 C at ff_hot): the
columns time, v(vdd), time, v(vref) of the ramp run (0 to the corner supply in 10 us, 80 us
record), without the brown-out.

    plot_startup.py --netlist extracted OUT.png CORNER=startup_ramp.dat ...

Draws VDD (upper panel) and VREF (lower panel), one colour a corner, into OUT.png and writes
nothing else. Fails on a missing file, fewer than 50 points, or a line it cannot parse.
"""
import argparse
import sys

import plotdata

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", required=True, help="the netlist the runs simulated, for the title")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("files", nargs="+", metavar="CORNER=FILE", help="startup_ramp.dat of a corner")
    args = parser.parse_args()
    try:
        plotdata.check_output(args.out)
        curves = {corner: plotdata.read_wrdata(path, 2, 50) for corner, path in plotdata.corner_files(args.files).items()}
    except plotdata.DataError as error:
        sys.exit(f"plot_startup.py: {error}")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=plotdata.SIZE_IN, dpi=plotdata.DPI,
                                         gridspec_kw={"height_ratios": [1, 2]})
    end = 0
    for corner, (time, (vdd, vref)) in curves.items():
        colour = plotdata.COLOURS[corner]
        us = [1e6 * t for t in time]
        end = max(end, us[-1])
        top.plot(us, vdd, "-", color=colour, linewidth=1)
        bottom.plot(us, vref, "-", color=colour, linewidth=1.2, label=plotdata.label(corner))
    top.set_ylabel("VDD (V)")
    top.set_ylim(0, 2.1)
    top.set_title(f"Start-up from a 10 us supply ramp ({args.netlist}, signoff sim startup)", fontsize=9)
    bottom.set_ylabel("VREF (V)")
    bottom.set_ylim(0, 1.0)
    bottom.set_xlim(0, end)
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=plotdata.DPI)
    print(f"plot_startup.py: {', '.join(curves)} -> {args.out}")


if __name__ == "__main__":
    main()
