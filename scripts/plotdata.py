"""Readers and styles shared by the datasheet's curves (scripts/plot_*.py); the model's fit
(scripts/model_fit.py) reads its data files with the same reader.

Standard library only, so that the readers can be tested without matplotlib.
An ngspice `wrdata` file of N real vectors holds 2 N columns a line: the scale (temperature,
time or frequency) and the vector, for each vector in turn; a complex vector holds three:
the scale, the real part and the imaginary part.
"""
import math
import os

# one colour a corner, the same in every plot
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
# each corner's own supply (V) and temperature (C), as signoff/bunting_vref.limits.toml and
# signoff/bunting_vref.toml set them
SUPPLY = {"tt": "1.8", "ss_cold": "1.7", "ff_hot": "1.95", "sf": "1.8", "fs": "1.8"}
TEMP = {"tt": "27", "ss_cold": "-40", "ff_hot": "125", "sf": "27", "fs": "27"}

SIZE_IN = (5.5, 3.6)
DPI = 100


def label(corner, temperature=True):
    """Legend text of a corner: its name, supply and (unless swept) temperature."""
    words = f"{corner}, {SUPPLY[corner]} V"
    return f"{words}, {TEMP[corner]} C" if temperature else words


class DataError(Exception):
    """A data file that is missing, short or garbled."""


def read_wrdata(path, vectors, min_points, complex_vectors=False):
    """The scale and the vectors of a wrdata file of `vectors` real (or complex) vectors.

    Returns (scale, [vector, ...]) as lists of floats; a complex vector gives two lists, its
    real and its imaginary part. Fails on a missing file, a line with another column count
    or a word that is not a finite number, scale columns that disagree, or fewer than
    `min_points` lines.
    """
    step = 3 if complex_vectors else 2
    parts = step - 1
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file (run the bench first)")
    scale, values = [], [[] for _ in range(parts * vectors)]
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != step * vectors:
                raise DataError(f"{path}:{number}: expected {step * vectors} columns, got {len(words)}: {line.strip()!r}")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(x) for x in numbers):
                raise DataError(f"{path}:{number}: not a finite number: {line.strip()!r}")
            if any(numbers[step * k] != numbers[0] for k in range(vectors)):
                raise DataError(f"{path}:{number}: the scale columns differ: {line.strip()!r}")
            scale.append(numbers[0])
            for k in range(vectors):
                for j in range(parts):
                    values[parts * k + j].append(numbers[step * k + 1 + j])
    if len(scale) < min_points:
        raise DataError(f"{path}: too few points ({len(scale)}, at least {min_points} needed)")
    return scale, values


def corner_files(pairs):
    """{corner: path} from CORNER=PATH words, in the order of CORNERS; fails on a word that is not one."""
    found = {}
    for pair in pairs:
        corner, sep, path = pair.partition("=")
        if not sep or not path:
            raise DataError(f"expected CORNER=FILE, got {pair!r}")
        if corner not in COLOURS:
            raise DataError(f"unknown corner {corner!r} in {pair!r}; the corners are {', '.join(CORNERS)}")
        if corner in found:
            raise DataError(f"corner {corner} given twice")
        found[corner] = path
    if not found:
        raise DataError("no CORNER=FILE given")
    return {corner: found[corner] for corner in CORNERS if corner in found}


def check_output(path):
    """Fail before any plotting if the picture cannot be written there."""
    if not path.endswith(".png"):
        raise DataError(f"{path}: the picture is written as PNG and its name must end in .png")
    folder = os.path.dirname(path) or "."
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: no such folder for {path}")
