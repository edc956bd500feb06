"""Short tests of the plot scripts' wrdata reader (scripts/plotdata.py)."""
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import plotdata  # noqa: E402


class ReadWrdata(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def write(self, text):
        path = os.path.join(self.dir, "run.dat")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def test_two_vectors(self):
        path = self.write("".join(f" {t:e} {2 * t:e} {t:e} {t + 0.5:e} \n" for t in (0.0, 1e-6, 2e-6)))
        scale, (a, b) = plotdata.read_wrdata(path, 2, 3)
        self.assertEqual(scale, [0.0, 1e-6, 2e-6])
        self.assertEqual(a, [0.0, 2e-6, 4e-6])
        self.assertEqual(b, [0.5, 0.5 + 1e-6, 0.5 + 2e-6])

    def test_failures(self):
        good = "".join(f"{f} {f * 2}\n" for f in (10, 20, 30))
        for text, words in ((good, "too few points (3"),
                            (good + "40 80 40\n", "expected 2 columns, got 3"),
                            (good + "40 eighty\n", "not a number"),
                            (good + "40 nan\n", "not a finite number")):
            with self.assertRaises(plotdata.DataError) as caught:
                plotdata.read_wrdata(self.write(text), 1, 4)
            self.assertIn(words, str(caught.exception))
        with self.assertRaises(plotdata.DataError) as caught:
            plotdata.read_wrdata(self.write("1 2 1.5 3\n" * 5), 2, 2)
        self.assertIn("scale columns differ", str(caught.exception))
        with self.assertRaises(plotdata.DataError) as caught:
            plotdata.read_wrdata(os.path.join(self.dir, "none.dat"), 1, 1)
        self.assertIn("no such file", str(caught.exception))

    def test_corner_files(self):
        self.assertEqual(list(plotdata.corner_files(["ff_hot=b", "tt=a"])), ["tt", "ff_hot"])
        for words in (["tt"], ["typ=a"], ["tt=a", "tt=b"], []):
            with self.assertRaises(plotdata.DataError):
                plotdata.corner_files(words)


if __name__ == "__main__":
    unittest.main()
