"""Draw the output noise density of VREF against frequency at each corner.

Reads the `noise` bench's `noise.dat` of each corner
(`signoff sim signoff/bunting_vref.toml noise --corner C`, run folder `spec/noise/C`): the columns
frequency and onoise_spectrum (V/sqrt(Hz)) of `.noise v(vref)` from 10 Hz to 1 MHz.

    plot_noise.py --netlist extracted OUT.png CORNER=noise.dat ...

Draws the density in nV/sqrt(Hz), log-log, one colour a corner, into OUT.png and writes nothing
else. Fails on a missing file, fewer than 20 points, a line it cannot parse, or a density that is
not positive.
"""
import argparse
import sys

import plotdata

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def density(path):
    """Frequency (Hz) and noise density (nV/sqrt(Hz)) of one noise run."""
    freqs, (volts,) = plotdata.read_wrdata(path, 1, 20)
    if min(volts) <= 0:
        raise plotdata.DataError(f"{path}: a noise density that is not positive ({min(volts):g} V/sqrt(Hz))")
    return freqs, [1e9 * v for v in volts]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", required=True, help="the netlist the runs simulated, for the title")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("files", nargs="+", metavar="CORNER=FILE", help="noise.dat of a corner")
    args = parser.parse_args()
    try:
        plotdata.check_output(args.out)
        curves = {corner: density(path) for corner, path in plotdata.corner_files(args.files).items()}
    except plotdata.DataError as error:
        sys.exit(f"plot_noise.py: {error}")

    figure, axes = plt.subplots(figsize=plotdata.SIZE_IN, dpi=plotdata.DPI)
    for corner, (freqs, nv) in curves.items():
        axes.loglog(freqs, nv, "-", color=plotdata.COLOURS[corner], linewidth=1.5, label=plotdata.label(corner))
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise density (nV/sqrt(Hz))")
    axes.set_title(f"Output noise, 1 pF gate load ({args.netlist}, signoff sim noise)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(args.out, dpi=plotdata.DPI)
    print(f"plot_noise.py: {', '.join(curves)} -> {args.out}")


if __name__ == "__main__":
    main()
