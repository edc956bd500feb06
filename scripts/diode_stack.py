#!/usr/bin/env python3
"""Flag every branch of a subcircuit that stacks two diode-connected transistors."""
import itertools
import re
import sys

FET = re.compile(r"sky130_fd_pr__[np]fet_", re.I)


def fail(message):
    print(f"diode stack: {message}", file=sys.stderr)
    sys.exit(2)


def statements(path):
    """The file's lines with their numbers: comments dropped, continuations joined."""
    try:
        with open(path) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        fail(f"{path}: cannot read ({e})")
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)\$.*", "", raw).strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((n, line))
    return lines


def read_cells(path):
    cells, cell = [], None
    for n, line in statements(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cell or len(words) < 2:
                fail(f"{path}:{n}: .subckt without a name, or inside one that has no .ends")
            # only the cell's own supply ports are rails; node 0 is ground everywhere
            rails = {w.lower() for w in words[2:] if w.lower() in ("vdd", "vss")} | {"0"}
            cell = {"name": words[1], "rails": rails, "fets": []}
        elif key == ".ends":
            if not cell:
                fail(f"{path}:{n}: .ends outside a subcircuit")
            cells.append(cell)
            cell = None
        elif cell and key[0] in "xm":
            positional = list(itertools.takewhile(lambda w: "=" not in w, words))
            # caps and subcircuit calls carry no DC current inside this cell
            if len(positional) < 2 or not FET.match(positional[-1]):
                continue
            nodes = [w.lower() for w in positional[1:-1]]
            if len(nodes) < 4:
                fail(f"{path}:{n}: {words[0]} has {len(nodes)} nodes before its model, a transistor needs four")
            cell["fets"].append((words[0], nodes[0], nodes[1], nodes[2]))
    if cell:
        fail(f"{path}: .subckt {cell['name']} has no .ends")
    if not cells:
        fail(f"{path}: no subcircuit")
    return cells


def elements(cell):
    """Parallel devices (same channel nodes, same gate) as one element each."""
    groups = {}
    for name, d, g, s in cell["fets"]:
        groups.setdefault((frozenset((d, s)), g), (d, s, []))[2].append(name)
    # either channel end tied to the gate is a diode, and that end its drain
    return [{"name": "+".join(names), "ends": (d, s), "drain": g if g in (d, s) else None}
            for (_, g), (d, s, names) in groups.items()]


def branches(cell, elems):
    """Maximal series chains: elements joined through a node that only their two channels touch."""
    touch = {}
    for i, e in enumerate(elems):
        for node in e["ends"]:
            touch.setdefault(node, []).append(i)
    links = {i: [] for i in range(len(elems))}
    for node, who in touch.items():
        if node not in cell["rails"] and len(who) == 2 and who[0] != who[1]:
            links[who[0]].append(who[1])
            links[who[1]].append(who[0])
    # an element has two channel ends, so a chain is a path or a ring: walk it from an end
    chains, seen = [], set()
    for cur in [i for i in links if len(set(links[i])) < 2] + list(links):
        chain = []
        while cur is not None and cur not in seen:
            seen.add(cur)
            chain.append(cur)
            cur = next((j for j in links[cur] if j not in seen), None)
        if chain:
            chains.append(chain)
    return chains


def main(argv):
    verbose = "-v" in argv
    paths = [a for a in argv if a != "-v"]
    if not paths:
        fail("usage: diode_stack.py [-v] NETLIST...")
    cells = [c for p in paths for c in read_cells(p)]
    total = count = 0
    for cell in cells:
        elems = elements(cell)
        chains = branches(cell, elems)
        stacked = 0
        for chain in chains:
            diodes = [elems[i] for i in chain if elems[i]["drain"]]
            stacked += len(diodes) >= 2
            if len(diodes) >= 2 or verbose:
                said = ", ".join(f"{e['name']} ({e['drain']})" for e in diodes) or "none"
                print(f"{cell['name']}: {' '.join(elems[i]['name'] for i in chain)}: diode-connected {said}")
        print(f"{cell['name']}: branches {len(chains)}, stacking two diode-connected elements {stacked}")
        total, count = total + stacked, count + len(chains)
    if total:
        print(f"diode stack: branches stacking two diode-connected elements: {total} of {count}")
        return 1
    print("diode stack: no branch stacks two diode-connected elements")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
