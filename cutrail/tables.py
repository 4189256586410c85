"""Tables that the benches write with ngspice's wrdata or echo.

A table is a header line of names followed by rows of numbers. With wr_singlescale,
ngspice repeats the first vector as the scale of an operating-point plot, so the first
name may appear twice with the same values.
"""

import math
from pathlib import Path

import numpy as np


class BenchError(Exception):
    """A data file or a check that leaves a bench without figures."""


class Table:
    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    def __contains__(self, name):
        return name in self.names

    def __getitem__(self, name):
        if name not in self.names:
            raise BenchError(f"{self.path}: no column {name}")
        return self.data[:, self.names.index(name)]

    def __len__(self):
        return self.data.shape[0]

    def row(self, index):
        return {name: float(self.data[index, column]) for column, name in enumerate(self.names)}


def read_table(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    names, rows = lines[0], lines[1:]
    if not rows:
        raise BenchError(f"{path}: no data rows")

    # numbers
    data = np.empty((len(rows), len(names)))
    for number, words in enumerate(rows, start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}: line {number} has {len(words)} values for {len(names)} columns")
        for column, word in enumerate(words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path}: line {number} holds '{word}', not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {number} holds {word}")
            data[number - 2, column] = value

    # repeated scale
    keep = []
    for column, name in enumerate(names):
        if name not in names[:column]:
            keep.append(column)
        elif names.index(name) == 0 and np.array_equal(data[:, 0], data[:, column]):
            continue
        else:
            raise BenchError(f"{path}: column {name} appears twice")
    table = Table(path, [names[column] for column in keep], data[:, keep])

    missing = [name for name in required if name not in table]
    if missing:
        raise BenchError(f"{path}: no column {' '.join(missing)}")
    return table
