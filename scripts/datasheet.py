#!/usr/bin/env python3
"""Write the datasheet's tables into doc/datasheet.md from the last `signoff run`.

Reads, from the paths on the command line:
- `--values`: signoff's spec/values.csv of the reference's configuration
  (build/signoff/bunting_vref/spec/values.csv; columns row,where,value,unit,netlist), and
  `--config`: that configuration (signoff/bunting_vref.toml), with the files that its `include`
  key names, followed to the end;
- `--layout-values` and `--layout-config`: the same two of the layout configuration
  (build/signoff/bunting_vref_layout/spec/values.csv, signoff/bunting_vref_layout.toml);
- `--pending`: signoff/pending, one open item a line: key, spaces, reason.

Replaces what lies between `<!-- generated: NAME begin -->` and `<!-- generated: NAME end -->`
in the datasheet (`--out`) for NAME in characteristics, blocks, stretch, model, layout and
pending, and leaves every other line as it is. Fails on a missing file, a missing or doubled
marker, a values.csv line that is garbled, or a values.csv unit that differs from its row's.

Which table a [[spec]] row goes in, in this order: `model` for rows on the benches model and
model_tb; `stretch` for stretch rows; `blocks` for rows on a block bench (BLOCK_BENCHES) and for
the rows that the configuration adds to the locked specification it includes; `characteristics`
for the rest, the specification's rows on whole-reference benches. `layout` holds every row of the
layout configuration.

Per row: min and max over every value of the row in values.csv; typ the value at tt at its own
point (`where` exactly `tt`), or the range of the tt values where tt has several points, or the
one tt value (a statistic over samples); status met or missed against the row's min and max,
"open (signoff/pending)" for a missed row whose key NAME:spec:ROW is pending, and "not measured"
for a row with no value. The row's text is its `about` up to the first "; " or ": " (the rest
explains, and the limit and unit columns carry the figures). Every measured number is printed
with four significant digits (`number`); limits as the specification writes them.
"""
import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib
from pathlib import Path

TABLES = ("characteristics", "blocks", "stretch", "model", "layout", "pending")
BLOCK_BENCHES = ("igen", "curv", "curv_toggle", "sens", "headroom")
MODEL_BENCHES = {"model_tb": "model", "model": "model against extracted"}
HEADER = ["row", "where", "value", "unit", "netlist"]
NO_TT = "(not at tt)"
TABLE_NOTE = ("Min and max over every corner and point of the row, typ at tt; "
              "measured numbers to four significant digits.")


class DatasheetError(Exception):
    """An input that is missing or garbled, or a datasheet without its markers."""


# ---- numbers ------------------------------------------------------------------------------------

def number(value):
    """A value with four significant digits: fixed point for 1e-3 <= |value| < 1e6, else 1.234e-05."""
    if value == 0:
        return "0"
    mantissa = f"{value:.3e}"
    exponent = int(mantissa.split("e")[1])
    if -3 <= exponent < 6:
        return f"{float(mantissa):.{max(3 - exponent, 0)}f}"
    return mantissa


def limit_text(row):
    """The row's bounds as the specification writes them (60, 0.7, -0.5), not rounded."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def short_about(row):
    """The row's `about` up to its first "; " or ": ", or its name where it has none."""
    about = " ".join(str(row.get("about") or row["name"]).split())
    return re.split(r"[;:] ", about, maxsplit=1)[0]


# ---- inputs -------------------------------------------------------------------------------------

def need_file(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file ({what})")


def load_values(path):
    """{row: [(where, value, unit, netlist), ...]} of a signoff values.csv, in the file's order."""
    need_file(path, "signoff's spec/values.csv: run `make signoff` first")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}:1: expected the header {','.join(HEADER)}")
    for line_no, words in enumerate(lines[1:], 2):
        if not words:
            continue
        if len(words) != 5:
            raise DatasheetError(f"{path}:{line_no}: expected 5 columns, got {len(words)}: {','.join(words)}")
        row, where, text, unit, netlist = words
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_no}: value {text!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_no}: value {text!r} of row {row} is not a finite number")
        if not row or not where:
            raise DatasheetError(f"{path}:{line_no}: a line without its row or where: {','.join(words)}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def load_config(path, root="."):
    """A configuration with its includes followed: {'name', 'files', 'library', 'specs', 'benches'}.

    Each [[spec]] row gets 'locked': True when it comes from an included file. Include paths are
    relative to the project's root, as signoff reads them.
    """
    need_file(path, "a signoff configuration")
    name = os.path.splitext(os.path.basename(path))[0]
    config = {"name": name, "files": [], "library": {}, "specs": [], "benches": []}

    def read(file, locked, seen):
        if file in seen:
            raise DatasheetError(f"{file}: includes itself")
        need_file(file, "a signoff configuration or the limits file that one includes")
        with open(file, "rb") as stream:
            try:
                data = tomllib.load(stream)
            except tomllib.TOMLDecodeError as error:
                raise DatasheetError(f"{file}: {error}") from None
        config["files"].append(file)
        include = data.get("include", [])
        for one in [include] if isinstance(include, str) else include:
            read(one if os.path.isabs(one) else os.path.join(root, one), True, seen | {file})
        if not locked and data.get("name"):
            config["name"] = data["name"]
        config["library"].update(data.get("library", {}))
        config["benches"] += [bench["name"] for bench in data.get("bench", [])]
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{file}: a [[spec]] row without its name or figure")
            config["specs"].append(dict(row, locked=locked))

    read(path, False, frozenset())
    return config


def load_pending(path):
    """[(key, reason), ...] of signoff/pending; blank lines are skipped, a key needs a reason."""
    need_file(path, "the open items")
    rows = []
    with open(path) as stream:
        for line_no, line in enumerate(stream, 1):
            if not line.strip():
                continue
            words = line.split(None, 1)
            if len(words) != 2:
                raise DatasheetError(f"{path}:{line_no}: a key without its reason: {line.strip()!r}")
            rows.append((words[0], words[1].strip()))
    return rows


# ---- rows ---------------------------------------------------------------------------------------

def corner_of(where):
    """The corner of a `where`: `tt vdd=1.7` and `tt, sigma of 30 samples` are both tt."""
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def summary(points):
    """(min, typ, max) texts of a row's [(where, value, ...)], typ at tt as the module says (NO_TT
    for a row that is not measured at tt)."""
    numbers = [value for _, value, *_ in points]
    tt = [(where, value) for where, value, *_ in points if corner_of(where) == "tt"]
    exact = [value for where, value in tt if where == "tt"]
    if exact:
        typ = number(exact[0])
    elif tt:
        low, high = min(v for _, v in tt), max(v for _, v in tt)
        typ = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    else:
        typ = NO_TT
    return number(min(numbers)), typ, number(max(numbers))


def is_pending(pending, config_name, row_name):
    """Whether a pending key (NAME:CHECK or NAME:CHECK:ITEM, * allowed) covers the row."""
    item = f"{config_name}:spec:{row_name}"
    return any(fnmatch.fnmatchcase(item, key) or fnmatch.fnmatchcase(f"{config_name}:spec", key)
               for key, _ in pending)


def status(row, points, pending, config_name):
    open_ = is_pending(pending, config_name, row["name"])
    if not points:
        return "not measured, open (signoff/pending)" if open_ else "not measured"
    low, high = row.get("min"), row.get("max")
    within = all((low is None or value >= low) and (high is None or value <= high) for _, value, *_ in points)
    if within:
        return "met"
    return "open (signoff/pending)" if open_ else "missed"


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def source(row, config, points):
    bench = bench_of(row)
    if bench in MODEL_BENCHES:
        return MODEL_BENCHES[bench]
    if "layout" not in config["library"] or any(netlist == "schematic" for *_, netlist in points):
        return "schematic"
    return "extracted"


def table_of(row):
    bench = bench_of(row)
    if bench in MODEL_BENCHES:
        return "model"
    if row.get("stretch"):
        return "stretch"
    if bench in BLOCK_BENCHES or not row["locked"]:
        return "blocks"
    return "characteristics"


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def table_lines(rows, config, values, pending, values_path):
    lines = ["| row | limit | min | typ | max | unit | source | status |", "|---" * 8 + "|"]
    for row in rows:
        points = values.get(row["name"], [])
        for where, _, unit, _ in points:
            if unit != row.get("unit", ""):
                raise DatasheetError(f"{values_path}: row {row['name']} at {where} is in {unit!r}, "
                                     f"its configuration says {row.get('unit', '')!r}")
        low, typ, high = summary(points) if points else ("", "", "")
        lines.append("| " + " | ".join(cell(x) for x in (
            short_about(row), limit_text(row), low, typ, high, row.get("unit", ""),
            source(row, config, points), status(row, points, pending, config["name"]))) + " |")
    if not rows:
        lines.append("| (no row) | | | | | | | |")
    return lines


def origin(paths, note=""):
    """A generated block's first line, naming its inputs relative to the project's root."""
    names = []
    for path in paths:
        relative = os.path.relpath(path)
        names.append(f"`{path if relative.startswith('..') else relative}`")
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    line = f"Generated by `scripts/datasheet.py` (`make datasheet`) from {listed}; do not edit by hand."
    return f"{line} {note}" if note else line


def blocks(values_path, config, values, layout_values_path, layout_config, layout_values, pending_path, pending):
    """{table name: [lines]} of every generated block."""
    groups = {name: [] for name in ("characteristics", "blocks", "stretch", "model")}
    for row in config["specs"]:
        groups[table_of(row)].append(row)
    known = {row["name"] for row in config["specs"]}
    for row in values:
        if row not in known:
            print(f"datasheet.py: {values_path}: row {row} is in no [[spec]] of {config['files'][0]}; left out")
    out = {}
    first = origin([values_path, *config["files"], pending_path], TABLE_NOTE)
    for name, rows in groups.items():
        out[name] = [first, ""] + table_lines(rows, config, values, pending, values_path)
    first = origin([layout_values_path, *layout_config["files"], pending_path], TABLE_NOTE)
    out["layout"] = [first, ""] + table_lines(layout_config["specs"], layout_config, layout_values, pending,
                                              layout_values_path)
    out["pending"] = [origin([pending_path]), "", "| key | reason |", "|---|---|"] + [
        f"| `{cell(key)}` | {cell(reason)} |" for key, reason in pending]
    return out


# ---- the datasheet ------------------------------------------------------------------------------

CORNER_ORDER = ["tt", "ss_cold", "ff_hot", "sf", "fs"]
PER_CORNER_ROWS = ["noise_10k", "noise_integrated"]


def per_corner_block(values_path, config, values):
    """The noise rows at each corner, one column a corner (each row has one point a corner)."""
    lines = [origin([values_path, *config["files"]]), "",
             "| row | unit | " + " | ".join(CORNER_ORDER) + " |", "|---|---|" + "---|" * len(CORNER_ORDER)]
    specs = {row["name"]: row for row in config["specs"]}
    for name in PER_CORNER_ROWS:
        if name not in specs:
            raise DatasheetError(f"{config['files'][0]}: no [[spec]] row {name}")
        at = {}
        for where, value, unit, _ in values.get(name, []):
            corner = corner_of(where)
            if corner in at:
                raise DatasheetError(f"{values_path}: row {name} has two values at {corner}")
            at[corner] = value
        cells = [number(at[c]) if c in at else "not measured" for c in CORNER_ORDER]
        lines.append(f"| {cell(short_about(specs[name]))} | {specs[name].get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def params_block(params_dir):
    """The model's fitted parameters at each corner, from the generated files of model/params."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import model_fit
    order = CORNER_ORDER
    files = sorted(Path(params_dir).glob("bunting_vref_*.svh"),
                   key=lambda f: (order.index(f.stem[13:]) if f.stem[13:] in order else 99, f.stem))
    if not files:
        raise DatasheetError(f"{params_dir}: no parameter files bunting_vref_*.svh")
    try:
        sets = [(f.stem[13:], model_fit.read_params(f)) for f in files]
    except model_fit.FitError as error:
        raise DatasheetError(str(error))
    lines = [origin([str(f) for f in files]), "",
             "| parameter | unit | meaning | " + " | ".join(c for c, _ in sets) + " |",
             "|---|---|---|" + "---|" * len(sets)]
    for name, unit, about in model_fit.PARAMS:
        lines.append(f"| `{name}` | {unit} | {about} | " + " | ".join(number(p[name]) for _, p in sets) + " |")
    return lines


def replace_blocks(text, generated, path="datasheet"):
    """The text with each NAME's lines between its begin and end markers replaced."""
    lines = text.split("\n")
    for name, body in generated.items():
        begin, end = f"<!-- generated: {name} begin -->", f"<!-- generated: {name} end -->"
        starts = [k for k, line in enumerate(lines) if line.strip() == begin]
        ends = [k for k, line in enumerate(lines) if line.strip() == end]
        for marker, found in ((begin, starts), (end, ends)):
            if not found:
                raise DatasheetError(f"{path}: no marker line {marker}")
            if len(found) > 1:
                raise DatasheetError(f"{path}: marker line {marker} appears {len(found)} times")
        if ends[0] < starts[0]:
            raise DatasheetError(f"{path}: {end} comes before {begin}")
        # a blank line ends the table before the end marker
        lines = lines[:starts[0] + 1] + body + [""] + lines[ends[0]:]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--values", required=True, help="spec/values.csv of the reference's configuration")
    parser.add_argument("--config", required=True, help="the reference's configuration")
    parser.add_argument("--layout-values", required=True, help="spec/values.csv of the layout configuration")
    parser.add_argument("--layout-config", required=True, help="the layout configuration")
    parser.add_argument("--pending", required=True, help="signoff/pending")
    parser.add_argument("--out", required=True, help="the datasheet, whose generated blocks are replaced")
    parser.add_argument("--params-dir", required=True, help="model/params, the model's parameter files")
    parser.add_argument("--root", default=".", help="the project's root, which include paths start from")
    args = parser.parse_args(argv)
    try:
        need_file(args.out, "the datasheet with its marker lines")
        config = load_config(args.config, args.root)
        layout_config = load_config(args.layout_config, args.root)
        values = load_values(args.values)
        layout_values = load_values(args.layout_values)
        pending = load_pending(args.pending)
        generated = blocks(args.values, config, values, args.layout_values, layout_config, layout_values,
                           args.pending, pending)
        generated["params"] = params_block(args.params_dir)
        generated["noise"] = per_corner_block(args.values, config, values)
        with open(args.out) as stream:
            text = replace_blocks(stream.read(), generated, args.out)
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")
    with open(args.out, "w") as stream:
        stream.write(text)
    print(f"datasheet.py: {', '.join(generated)} -> {args.out}")


if __name__ == "__main__":
    main()
