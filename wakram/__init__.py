import argparse
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class Wrdata:
    """Columns of one file written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    @property
    def scale(self):
        return self.names[0]

    def column(self, name):
        if name not in self.names:
            raise MeasureError(
                f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})"
            )
        index = self.names.index(name)
        return [row[index] for row in self.rows]


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: line 1: no column names")
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line 1 holds numbers, not column names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path}: line 1: column {repeated[0]!r} appears more than once (set wr_singlescale)"
        )

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: line {number}: blank line inside the data")
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number}: {len(fields)} columns where the header has {len(names)}"
            )
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {field!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows below the column names")

    return Wrdata(path, names, rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


class Parser(argparse.ArgumentParser):
    """Bad arguments exit 1, as every other failure of a measurement does."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(1)
