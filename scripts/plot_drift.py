"""Draw VREF against temperature with the curvature correction off and on."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_curve(path):
    """Temperature and VREF columns of an ngspice wrdata file of v(tsense) v(vref)."""
    temps, volts = [], []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise SystemExit(f"{path}: expected 4 columns, got: {line!r}")
        temps.append(float(words[1]))
        volts.append(float(words[3]) * 1e3)
    if len(temps) < 10:
        raise SystemExit(f"{path}: too few points ({len(temps)})")
    return temps, volts


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plotting {run} -> {out}")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, label, style in (("drift_off.dat", "correction off (CCEN low)", "--"),
                               ("drift_on.dat", "correction on (CCEN high)", "-")):
        temps, volts = read_curve(run / name)
        axes.plot(temps, volts, style, label=label)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF at tt, 1.8 V (extracted, signoff sim drift)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
