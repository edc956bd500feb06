"""The `model` bench: fit the real-number model to the transistors at one corner.

A command bench of signoff/bunting_vref.toml (cell bunting_vref), run once a
corner. It simulates the reference that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST: the extracted layout) with benches/model.sp, fits the
model's parameters (scripts/model_fit.py), writes them to
$SIGNOFF_DIR/bunting_vref_<corner>.svh, runs the model in Icarus over the
same temperature sweep (model/tb/model_sweep.sv) and prints:
  err_max_mv         largest |model - transistors| over both sweeps (CCEN high, low)
  tc_ppm             the model's box-method drift, CCEN high
  err_committed_mv   the same gap for the committed model/params file of the corner
  idd_err_max_ua     largest supply-current gap over both sweeps
  psrr_under_max_db  most the model's supply gain falls below the transistors' (dB)
  psrr_over_10m_db   model supply gain over the transistors' at 10 MHz (dB)
  t_settle_us        the transistors' 1% settle from the 10 us ramp (the fit holds it)
Any failed simulation, missing file or unparsed line exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as mf  # noqa: E402

TMIN, TSTEP = -40.0, 2.5     # the deck's temperature sweep


def fail(message):
    print(f"model bench failed: {message}")
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set (run through signoff)")
    return value


def compose_deck(root, header, netlist):
    """benches/model.sp with signoff's header and netlist in place of the schematic."""
    text = (root / "benches" / "model.sp").read_text()
    include = ".include design/bunting_vref.spice"
    if text.count(include) != 1:
        fail("benches/model.sp must include the schematic once")
    text = text.replace(include, f".include {header}\n.include {netlist}")
    # the extracted netlist is flat: inner nets are named as signoff names them
    if "xstart_kick" in Path(netlist).read_text():
        text = text.replace("xdut.xstart.", "xdut.xstart_")
    return text


def run_spice(work, deck):
    (work / "model.sp").write_text(deck)
    with open(work / "model.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "model.sp"], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (work / "model.log").read_text()
    errors = [l for l in text.splitlines() if re.match(r"\s*(Error|Fatal)", l)]
    if rc != 0 or errors:
        fail(f"ngspice exit {rc}; " + "; ".join(errors[:5]))


def run_sweep(root, work, params_file, tag, n):
    """The model in Icarus over the deck's temperature grid."""
    inc = work / f"sweep_{tag}"
    inc.mkdir(exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    (inc / "sweep_params.svh").write_text(
        f'`include "{Path(params_file).resolve()}"\n'
        f"`define BUNTING_VREF_PARAMS `{mf.macro_name(corner)}\n")
    vvp = inc / "sweep.vvp"
    out = inc / "sweep.dat"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(inc), "-o", str(vvp),
                            str(root / "model" / "bunting_vref.sv"),
                            str(root / "model" / "tb" / "model_sweep.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog ({tag}): {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+tmin={TMIN}", f"+tstep={TSTEP}",
                          f"+n={n}", f"+out={out}"], capture_output=True, text=True)
    (inc / "sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish" not in run.stdout + run.stderr:
        fail(f"vvp ({tag}): {run.stdout}{run.stderr}")
    rows = []
    for line in out.read_text().splitlines():
        try:
            rows.append([float(w) for w in line.split()])
        except ValueError:
            fail(f"{out}: not a number: {line!r}")
    if len(rows) != n or any(len(r) != 5 for r in rows):
        fail(f"{out}: {len(rows)} rows, expected {n} of 5 columns")
    return [list(c) for c in zip(*rows)]


def compare(model, temps, v_on, v_off, i_on, i_off):
    t_m, mv_on, mi_on, mv_off, mi_off = model
    if mf.max_gap(t_m, temps)[0] > 1e-3:
        fail("model sweep and transistor sweep are on different temperatures")
    err = max(mf.max_gap(mv_on, v_on)[0], mf.max_gap(mv_off, v_off)[0])
    ierr = max(mf.max_gap(mi_on, i_on)[0], mf.max_gap(mi_off, i_off)[0])
    return err, ierr


def main():
    root = Path.cwd()
    work = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd_nom = float(env("SIGNOFF_VDD"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")

    run_spice(work, compose_deck(root, header, netlist))
    try:
        f, re_h, im_h = mf.read_wrdata(work / "model_ac.dat", 1, 10, complex_vectors=True)
        t_r, vdd_r, vref_r = mf.read_wrdata(work / "model_ramp.dat", 2, 50)
        v_s, vdd_s, vref_s, isup_s = mf.read_wrdata(work / "model_supply.dat", 3, 10)
        temps, _, v_on, isup_on = mf.read_wrdata(work / "model_temp_on.dat", 3, 20)
        temps_off, _, v_off, isup_off = mf.read_wrdata(work / "model_temp_off.dat", 3, 20)
        if mf.max_gap(temps, temps_off)[0] > 1e-6:
            fail("the two temperature sweeps differ")
        n = round((max(temps) - TMIN) / TSTEP) + 1
        if n != len(temps) or abs(temps[0] - TMIN) > 1e-6:
            fail("temperature sweep is not the one the deck sets")
        i_on = [-i for i in isup_on]
        i_off = [-i for i in isup_off]
        idd_s = [-i for i in isup_s]

        p = {"VDD_NOM": vdd_nom}
        p.update(mf.fit_curve(temps, v_on, v_off))
        p.update(mf.fit_rejection(f, re_h, im_h))
        p["VON"] = mf.fit_threshold(vdd_s, vref_s, vdd_nom)
        start, times = mf.fit_startup(t_r, vdd_r, vref_r, p["VON"])
        p.update(start)
        p.update(mf.fit_current(temps, i_on, i_off, p, vdd_s, idd_s))
    except mf.FitError as e:
        fail(str(e))

    fresh = work / f"bunting_vref_{corner}.svh"
    netlist_kind = "extracted from the layout" if "xstart_kick" in Path(netlist).read_text() else "schematic"
    mf.write_params(fresh, corner, p, f"the reference ({netlist_kind}) simulated at corner {corner} "
                    f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd_nom} V)")
    model = run_sweep(root, work, fresh, "fresh", n)
    err, ierr = compare(model, temps, v_on, v_off, i_on, i_off)
    tc = mf.box_drift_ppm(model[0], model[1])

    # the model's supply gain against the transistors': largest under-statement
    # over the sweep, and the over-statement at 10 MHz
    gaps = mf.rejection_gaps(p, f, re_h, im_h)
    k10m = min(range(len(f)), key=lambda i: abs(math.log(f[i] / 1e7)))
    if abs(math.log(f[k10m] / 1e7)) > 0.01:
        fail("ac sweep has no point at 10 MHz")

    print(f"fitted at {corner}: " + ", ".join(f"{k} {v:.4g}" for k, v in p.items()))
    print(f"transistors: t50 {times['t50'] * 1e6:.3f} us, VON crossed at {times['t_von'] * 1e6:.3f} us")
    print(f"err_max_mv = {err * 1e3:.4f}")
    print(f"tc_ppm = {tc:.4f}")
    print(f"idd_err_max_ua = {ierr * 1e6:.4f}")
    print(f"psrr_under_max_db = {max(0.0, -min(gaps)):.3f}")
    print(f"psrr_over_10m_db = {gaps[k10m]:.3f}")
    print(f"t_settle_us = {times['t_settle'] * 1e6:.3f}")

    committed = root / "model" / "params" / f"bunting_vref_{corner}.svh"
    if committed.is_file():
        c_err, _ = compare(run_sweep(root, work, committed, "committed", n),
                           temps, v_on, v_off, i_on, i_off)
        print(f"err_committed_mv = {c_err * 1e3:.4f}")
    else:
        print(f"no committed parameters for corner {corner} (model/params): run make model")


if __name__ == "__main__":
    main()
