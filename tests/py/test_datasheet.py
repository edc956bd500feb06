"""Short tests of the datasheet's table generator (scripts/datasheet.py).

The configurations, pending list and skeleton are in tests/cases/datasheet_*; each test writes
its own values.csv.
"""
import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402

CONFIG = os.path.join(CASES, "datasheet_ref.toml")
LAYOUT_CONFIG = os.path.join(CASES, "datasheet_draw.toml")
PENDING = os.path.join(CASES, "datasheet_ref.pending")
SKELETON = os.path.join(CASES, "datasheet_skeleton.md")
PARAMS = os.path.join(CASES, "datasheet_params")

HEADER = "row,where,value,unit,netlist\n"
# VREF with tt neither the least nor the greatest, and every value different
VREF = [("ss_cold", "800.5"), ("tt", "827.25"), ("ff_hot", "850.75"), ("sf", "812.125"), ("fs", "840.0")]


def vref_lines(points):
    return "".join(f"vref_corners,{where},{value},mV,configured\n" for where, value in points)


class Work(unittest.TestCase):
    """A temporary folder with a copy of the skeleton and a writer of values files."""

    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.out = os.path.join(self.dir, "datasheet.md")
        shutil.copy(SKELETON, self.out)
        self.layout_values = self.write("layout.csv", HEADER + "drawn_vref,tt temp=27,826.0,mV,layout\n")

    def tearDown(self):
        shutil.rmtree(self.dir)

    def write(self, name, text):
        path = os.path.join(self.dir, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def run_main(self, values, **change):
        args = {"--values": values, "--config": CONFIG, "--layout-values": self.layout_values,
                "--layout-config": LAYOUT_CONFIG, "--pending": PENDING, "--params-dir": PARAMS, "--out": self.out, "--root": ROOT}
        args.update(change)
        argv = [word for pair in args.items() for word in pair]
        with contextlib.redirect_stdout(io.StringIO()):
            datasheet.main(argv)
        with open(self.out) as stream:
            return stream.read()

    def fails(self, values, **change):
        """The message that main exits with."""
        with self.assertRaises(SystemExit) as caught:
            self.run_main(values, **change)
        return str(caught.exception.code)

    @staticmethod
    def table_row(text, about):
        """The cells of the table line whose row text is `about`."""
        for line in text.split("\n"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if cells and cells[0] == about:
                return cells
        raise AssertionError(f"no table line for {about!r}")


class MinTypMax(Work):
    def test_both_orders(self):
        for points in (VREF, list(reversed(VREF))):
            values = self.write("values.csv", HEADER + vref_lines(points))
            row = self.table_row(self.run_main(values), "VREF at each corner")
            # row, limit, min, typ, max, unit, source, status
            self.assertEqual(row[1:], ["700 to 950", "800.5", "827.2", "850.8", "mV", "extracted", "met"])

    def test_typ_exact_tt_among_tt_points(self):
        points = [("tt temp=-40", 830.0), ("tt", 827.0), ("ss_cold", 801.0), ("tt temp=125", 825.0)]
        self.assertEqual(datasheet.summary(points), ("801.0", "827.0", "830.0"))

    def test_typ_range_of_tt_points(self):
        for points in ([("ss_cold temp=-40", 801.0), ("tt temp=-40", 829.5), ("tt temp=125", 824.0), ("ff_hot", 851.0)],
                       [("ff_hot", 851.0), ("tt temp=125", 824.0), ("tt temp=-40", 829.5), ("ss_cold temp=-40", 801.0)]):
            self.assertEqual(datasheet.summary(points), ("801.0", "824.0 to 829.5", "851.0"))

    def test_typ_of_a_statistic_and_of_no_tt(self):
        self.assertEqual(datasheet.summary([("tt, sigma of 30 samples", 1.8769)]), ("1.877", "1.877", "1.877"))
        self.assertEqual(datasheet.summary([("sf", 19.03), ("fs", 12.41)]), ("12.41", datasheet.NO_TT, "19.03"))

    def test_not_measured(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF))
        row = self.table_row(self.run_main(values), "drift, typical")
        self.assertEqual(row[2:5], ["", "", ""])
        self.assertEqual(row[7], "not measured")


class Status(Work):
    def restart(self, value):
        return self.write("values.csv", HEADER + vref_lines(VREF) +
                          f"restart,tt temp=27,{value},us,configured\nrestart,ff_hot temp=125,30.0,us,configured\n")

    def test_pending_turns_missed_into_open(self):
        values = self.restart(42.0)
        self.assertEqual(self.table_row(self.run_main(values), "restart time")[7], "open (signoff/pending)")
        empty = self.write("empty.pending", "")
        self.assertEqual(self.table_row(self.run_main(values, **{"--pending": empty}), "restart time")[7], "missed")

    def test_pending_keeps_met(self):
        self.assertEqual(self.table_row(self.run_main(self.restart(35.0)), "restart time")[7], "met")

    def test_limits_both_ways(self):
        row = {"name": "x", "min": 0.7, "max": 1.3}
        for value, want in ((0.69, "missed"), (0.7, "met"), (1.3, "met"), (1.31, "missed")):
            self.assertEqual(datasheet.status(row, [("tt", value, "uA", "configured")], [], "ref"), want)

    def test_pending_wildcard(self):
        self.assertTrue(datasheet.is_pending([("ref:spec:*", "why")], "ref", "drift"))
        self.assertTrue(datasheet.is_pending([("ref:spec", "why")], "ref", "drift"))
        self.assertFalse(datasheet.is_pending([("ref:spec:drift", "why")], "ref_layout", "drift"))


class Tables(Work):
    def test_rows_go_to_their_tables_with_their_source(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF) + "unit_current,tt,0.91,uA,configured\n")
        text = self.run_main(values)

        def block(name):
            return text.split(f"<!-- generated: {name} begin -->")[1].split(f"<!-- generated: {name} end -->")[0]

        self.assertIn("VREF at each corner", block("characteristics"))
        self.assertNotIn("restart time", block("characteristics"))
        self.assertIn("restart time", block("blocks"))
        self.assertIn("unit current", block("blocks"))
        self.assertIn("line regulation", block("stretch"))
        self.assertEqual(self.table_row(block("model"), "model against transistors")[6], "model against extracted")
        self.assertEqual(self.table_row(block("model"), "model bench failures")[6], "model")
        self.assertEqual(self.table_row(block("layout"), "VREF of the drawn reference")[6], "schematic")
        self.assertIn("| `model` | not built yet |", block("pending"))
        for name in datasheet.TABLES:
            self.assertTrue(block(name).strip().startswith("Generated by `scripts/datasheet.py`"), name)
        # the text around the markers stays, the old generated text goes
        self.assertIn("Text above the tables stays.", text)
        self.assertTrue(text.endswith("Text below the tables stays.\n"))
        self.assertNotIn("old characteristics", text)

    def test_twice_is_the_same(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF))
        self.assertEqual(self.run_main(values), self.run_main(values))

    def test_numbers(self):
        for value, text in ((827.042, "827.0"), (0.012816, "0.01282"), (1.318e-05, "1.318e-05"), (9.99996, "10.00"),
                            (83750.0, "83750"), (123456.0, "123500"), (-1.2144, "-1.214"), (0.0, "0"), (0.001, "0.001000")):
            self.assertEqual(datasheet.number(value), text)

    def test_short_about(self):
        self.assertEqual(datasheet.short_about({"name": "r", "about": "VREF at typical: the whole circuit"}), "VREF at typical")
        self.assertEqual(datasheet.short_about({"name": "r", "about": "kick; near 0"}), "kick")
        self.assertEqual(datasheet.short_about({"name": "r"}), "r")


class Failures(Work):
    def test_missing_files(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF))
        missing = os.path.join(self.dir, "none.csv")
        self.assertIn("none.csv: no such file", self.fails(missing))
        self.assertIn("none.csv: no such file", self.fails(values, **{"--layout-values": missing}))
        self.assertIn("no such file", self.fails(values, **{"--pending": missing}))
        self.assertIn("no such file", self.fails(values, **{"--config": missing}))
        self.assertIn("no such file", self.fails(values, **{"--out": missing}))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.load_values(missing)

    def test_parameter_files(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF))
        self.assertIn("no parameter files", self.fails(values, **{"--params-dir": self.dir}))
        with open(os.path.join(PARAMS, "bunting_vref_tt.svh")) as stream:
            text = stream.read()
        bad = os.path.join(self.dir, "p")
        os.mkdir(bad)
        with open(os.path.join(bad, "bunting_vref_tt.svh"), "w") as stream:
            stream.write(text.replace(".IV(", ".IVX("))
        self.assertIn("parameters missing", self.fails(values, **{"--params-dir": bad}))
        table = self.run_main(values)
        self.assertIn("| `TBH` | C | hot breakpoint | 90.24 |", table)

    def test_noise_at_each_corner(self):
        lines = vref_lines(VREF) + "noise_10k,ss_cold,271.0,nV/rtHz,configured\nnoise_10k,tt,270.0,nV/rtHz,configured\n"
        table = self.run_main(self.write("values.csv", HEADER + lines))
        self.assertIn("| noise at 10 kHz | nV/rtHz | 270.0 | 271.0 | not measured | not measured | not measured |", table)
        twice = lines + "noise_10k,tt,280.0,nV/rtHz,configured\n"
        self.assertIn("two values at tt", self.fails(self.write("values.csv", HEADER + twice)))

    def test_missing_include(self):
        config = self.write("bad.toml", 'include = "tests/cases/no_such.limits.toml"\n')
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.load_config(config, ROOT)

    def test_missing_and_doubled_marker(self):
        values = self.write("values.csv", HEADER + vref_lines(VREF))
        with open(SKELETON) as stream:
            skeleton = stream.read()
        self.write("datasheet.md", skeleton.replace("<!-- generated: stretch end -->\n", ""))
        self.assertIn("no marker line <!-- generated: stretch end -->", self.fails(values))
        self.write("datasheet.md", skeleton + "<!-- generated: model begin -->\n")
        self.assertIn("appears 2 times", self.fails(values))
        with open(self.out) as stream:
            self.assertEqual(stream.read(), skeleton + "<!-- generated: model begin -->\n", "a failed run wrote the datasheet")

    def test_garbled_values(self):
        for bad, words in (("vref_corners,tt,827.0,mV\n", "expected 5 columns, got 4"),
                           ("vref_corners,tt,827.0,mV,configured,extra\n", "expected 5 columns, got 6"),
                           ("vref_corners,tt,8x27,mV,configured\n", "is not a number"),
                           ("vref_corners,tt,nan,mV,configured\n", "not a finite number")):
            values = self.write("values.csv", HEADER + vref_lines(VREF[:2]) + bad)
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.load_values(values)
            self.assertIn(words, str(caught.exception))
            self.assertIn("values.csv:4:", str(caught.exception))
            self.assertIn(words, self.fails(values))

    def test_bad_header_and_unit(self):
        values = self.write("values.csv", "row,where,value\n" + vref_lines(VREF))
        self.assertIn("expected the header", self.fails(values))
        values = self.write("values.csv", HEADER + vref_lines(VREF) + "restart,tt,30,ms,configured\n")
        self.assertIn("is in 'ms'", self.fails(values))


if __name__ == "__main__":
    unittest.main()
