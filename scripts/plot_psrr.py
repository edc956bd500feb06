"""Draw the supply gain of VREF against frequency at each corner, with the model's where it exists.

Reads the `psrr` bench's `psrr.dat` of each corner
(`signoff sim signoff/bunting_vref.toml psrr --corner C`, run folder `spec/psrr/C`): the columns
frequency and vdb(vref) of the AC sweep from 10 Hz to 100 MHz with 1 V on the supply, so the
figure is the supply gain VREF/VSUP in dB (negative; the rejection is its negative).
With --model-dir DIR it also reads DIR/bunting_vref_<corner>.svh, where it exists, a
SystemVerilog parameter list such as `.A0(3.7e-4), .AINF(0.02), .FP(50e3), ...`, and draws the
model's first-order supply gain |AINF + (A0 - AINF) / (1 + j f / FP)| dashed in the corner's colour.

    plot_psrr.py --netlist extracted [--model-dir model/params] OUT.png CORNER=psrr.dat ...

Writes OUT.png and nothing else. Fails on a missing data file, fewer than 20 points, a line it
cannot parse, or a model file without a number for A0, AINF or FP.
"""
import argparse
import math
import os
import re
import sys

import plotdata

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODEL_PARAMS = ("A0", "AINF", "FP")


def model_params(path):
    """A0, AINF and FP of a model's parameter list (`.NAME(value)` entries, // comments allowed)."""
    with open(path) as stream:
        text = re.sub(r"//[^\n]*", "", stream.read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = {}
    for name, value in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", text):
        found.setdefault(name, value)
    params = {}
    for name in MODEL_PARAMS:
        if name not in found:
            raise plotdata.DataError(f"{path}: no .{name}(...) in the parameter list")
        try:
            params[name] = float(found[name].replace("_", ""))
        except ValueError:
            raise plotdata.DataError(f"{path}: .{name}({found[name]}) is not a number") from None
    if params["FP"] <= 0:
        raise plotdata.DataError(f"{path}: FP must be a positive frequency, got {params['FP']}")
    return params


def model_gain_db(params, freqs):
    """20 log10 |AINF + (A0 - AINF) / (1 + j f / FP)| at each frequency."""
    a0, ainf, fp = params["A0"], params["AINF"], params["FP"]
    return [20 * math.log10(abs(ainf + (a0 - ainf) / complex(1, f / fp))) for f in freqs]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", required=True, help="the netlist the runs simulated, for the title")
    parser.add_argument("--model-dir", help="folder of the model's bunting_vref_<corner>.svh parameter lists")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("files", nargs="+", metavar="CORNER=FILE", help="psrr.dat of a corner")
    args = parser.parse_args()
    try:
        plotdata.check_output(args.out)
        files = plotdata.corner_files(args.files)
        curves = {}
        for corner, path in files.items():
            freqs, (gain,) = plotdata.read_wrdata(path, 1, 20)
            curves[corner] = (freqs, gain)
        models = {}
        if args.model_dir:
            for corner in files:
                path = os.path.join(args.model_dir, f"bunting_vref_{corner}.svh")
                if os.path.isfile(path):
                    models[corner] = model_params(path)
    except plotdata.DataError as error:
        sys.exit(f"plot_psrr.py: {error}")
    if not models:
        print(f"plot_psrr.py: no model parameters ({args.model_dir or 'no --model-dir'}/bunting_vref_<corner>.svh): "
              "transistor curves only")
    elif len(models) < len(files):
        print(f"plot_psrr.py: no model parameters for {', '.join(c for c in files if c not in models)}")

    figure, axes = plt.subplots(figsize=plotdata.SIZE_IN, dpi=plotdata.DPI)
    for corner, (freqs, gain) in curves.items():
        colour = plotdata.COLOURS[corner]
        axes.semilogx(freqs, gain, "-", color=colour, linewidth=1.5, label=plotdata.label(corner))
        if corner in models:
            axes.semilogx(freqs, model_gain_db(models[corner], freqs), "--", color=colour, linewidth=1)
    if models:
        axes.plot([], [], "-", color="grey", label="transistors")
        axes.plot([], [], "--", color="grey", label="model, first order")
    axes.set_xlim(10, 100e6)
    axes.set_xlabel("supply frequency (Hz)")
    axes.set_ylabel("supply gain VREF / VSUP (dB)")
    axes.set_title(f"Supply gain, 1 ohm supply, 1 pF gate load ({args.netlist}, signoff sim psrr)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(args.out, dpi=plotdata.DPI)
    print(f"plot_psrr.py: {', '.join(curves)} -> {args.out}")


if __name__ == "__main__":
    main()
