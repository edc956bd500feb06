"""Short tests of the diode-stack check (scripts/diode_stack.py) on the netlists in tests/cases/diode_stack_*."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "diode_stack.py")


def check(*names, verbose=True):
    """Exit code, printed lines and error text of the check on the named cases (or paths)."""
    paths = [n if os.sep in n else os.path.join(CASES, f"diode_stack_{n}.spice") for n in names]
    run = subprocess.run([sys.executable, SCRIPT] + (["-v"] if verbose else []) + paths,
                         capture_output=True, text=True)
    return run.returncode, run.stdout.splitlines(), run.stderr


class Stacked(unittest.TestCase):
    def test_two_nfet_diodes(self):
        code, lines, _ = check("two_nfets", verbose=False)
        self.assertEqual(code, 1)
        self.assertEqual(lines[:2], ["two_nfets: xp1 xd1 xd2: diode-connected xd1 (a), xd2 (b)",
                                     "two_nfets: branches 1, stacking two diode-connected elements 1"])

    def test_cascode_between_diodes_is_one_branch(self):
        code, lines, _ = check("cascode", verbose=False)
        self.assertEqual(code, 1)
        self.assertIn("cascode: xp1 xd1 xc1 xd2: diode-connected xd1 (a), xd2 (c)", lines)

    def test_pfet_diode_over_nfet_diode(self):
        # node names differ in case; the rails join neither pair to the other
        code, lines, _ = check("pn", verbose=False)
        self.assertEqual(code, 1)
        self.assertEqual(lines, ["pn: XDP XDN: diode-connected XDP (d), XDN (d)",
                                 "pn: XDP2 XDN2: diode-connected XDP2 (e), XDN2 (e)",
                                 "pn: branches 2, stacking two diode-connected elements 2",
                                 "diode stack: branches stacking two diode-connected elements: 2 of 2"])

    def test_only_stacked_branches_without_verbose(self):
        code, lines, _ = check("two_nfets", "composite", verbose=False)
        self.assertEqual(code, 1)
        self.assertFalse([line for line in lines if line.startswith("composite: xp1")])
        self.assertEqual(lines[-1], "diode stack: branches stacking two diode-connected elements: 1 of 2")


class NotStacked(unittest.TestCase):
    def assert_branches(self, name, branches):
        code, lines, err = check(name)
        self.assertEqual(code, 0, err)
        self.assertEqual(lines, [f"{name}: {b}" for b in branches]
                         + [f"{name}: branches {len(branches)}, stacking two diode-connected elements 0",
                            "diode stack: no branch stacks two diode-connected elements"])

    def test_composite_diode(self):
        self.assert_branches("composite", ["xp1 xs1 xs2 xs3: diode-connected xs1 (g)"])

    def test_diode_on_triode_device(self):
        self.assert_branches("triode", ["xp1 xda+xdb xta+xtb: diode-connected xda+xdb (vg)"])

    def test_gate_feeding_other_gates(self):
        # the copy into the pfet diode shares the reference diode's gate, not its branch
        self.assert_branches("mirror", ["xp1 xd1: diode-connected xd1 (g)",
                                        "xm1 xdp: diode-connected xdp (o1)",
                                        "xm2 xp2: diode-connected none"])

    def test_parallel_units_are_one_element(self):
        self.assert_branches("parallel", ["xp1 xd1+xd2+xd3+xd4: diode-connected xd1+xd2+xd3+xd4 (g)"])

    def test_follower_pair(self):
        self.assert_branches("follower", ["xp1 xf2: diode-connected none",
                                          "xf1 xn1: diode-connected none"])


class Garbled(unittest.TestCase):
    def assert_garbled(self, names, words):
        code, lines, err = check(*names)
        self.assertEqual(code, 2)
        self.assertEqual(lines, [])
        for word in words:
            self.assertIn(word, err)

    def test_missing_file(self):
        self.assert_garbled(["two_nfets", "no_such_cell"], ["diode_stack_no_such_cell.spice", "cannot read"])

    def test_too_few_nodes(self):
        self.assert_garbled(["composite", "few_nodes"], ["diode_stack_few_nodes.spice:3", "xd1 has 3 nodes"])

    def test_subckt_without_ends(self):
        self.assert_garbled(["no_ends"], [".subckt no_ends has no .ends"])

    def test_no_subcircuit_and_no_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.spice")
            with open(path, "w") as f:
                f.write("* a title and nothing else\nxd1 a a VSS VSS sky130_fd_pr__nfet_01v8\n")
            self.assert_garbled([path], ["no subcircuit"])
        self.assert_garbled([], ["usage"])


if __name__ == "__main__":
    unittest.main()
