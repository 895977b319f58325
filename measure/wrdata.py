import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NUMERIC_CHARACTERS = str.maketrans("", "", "0123456789+-.eE \t")
NOT_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}


class MeasureError(Exception):
    """A figure that cannot be measured from the data at hand."""


@dataclass
class Column:
    name: str
    values: np.ndarray  # float, or complex for a vector written as two columns


class Record:
    """Columns of one wrdata file, looked up by vector name without regard to case."""

    def __init__(self, path, columns):
        self.path = path
        self.columns = columns

    @property
    def names(self):
        return list(dict.fromkeys(column.name for column in self.columns))

    def _find(self, name):
        found = [column for column in self.columns if column.name.lower() == name.lower()]
        if not found:
            raise MeasureError(f"{self.path}: no column {name!r} (the file has {', '.join(self.names)})")

        # Without wr_singlescale the scale is repeated before every vector, which is harmless
        first = found[0].values
        for other in found[1:]:
            if other.values.dtype != first.dtype or not np.array_equal(other.values, first):
                raise MeasureError(f"{self.path}: column {name!r} appears more than once with different data")
        return first

    def real(self, name):
        values = self._find(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name!r} is complex where a real vector is needed")
        return values

    def complex(self, name):
        values = self._find(name)
        if not np.iscomplexobj(values):
            raise MeasureError(
                f"{self.path}: column {name!r} is real where a complex vector (real and imaginary columns) is needed"
            )
        return values

    def scale(self, name, minimum_samples=2):
        """The first column, which must carry the given name and must not run backwards."""
        if self.columns[0].name.lower() != name.lower():
            raise MeasureError(f"{self.path}: the first column is {self.columns[0].name!r}, expected {name!r}")
        values = self.real(name)
        if len(values) < minimum_samples:
            raise MeasureError(f"{self.path}: {len(values)} samples, at least {minimum_samples} are needed")
        if np.any(np.diff(values) < 0):
            raise MeasureError(f"{self.path}: {name} runs backwards (several runs in one file?)")
        if values[-1] <= values[0]:
            raise MeasureError(f"{self.path}: {name} does not advance")
        return values

    def with_prefix(self, prefix):
        return [name for name in self.names if name.lower().startswith(prefix.lower())]


def row_fault(tokens, width):
    if len(tokens) != width:
        return f"{len(tokens)} fields where the header names {width}"
    for token in tokens:
        if token.lower() in NOT_FINITE:
            return f"value {token!r} is not finite"
        if not NUMBER.fullmatch(token):
            return f"unparsable value {token[:40]!r}"
        if not math.isfinite(float(token)):
            return f"value {token!r} is out of range"
    return None


def parse_rows(path, lines, width):
    """Numbers of the data lines, one row each. A fault is reported with its line number."""
    texts = [line for _, line in lines]
    if all(len(line.split()) == width for line in texts) and not "".join(texts).translate(NUMERIC_CHARACTERS):
        try:
            table = np.array(" ".join(texts).split(), dtype=float).reshape(-1, width)
        except ValueError:
            table = None
        if table is not None and np.all(np.isfinite(table)):
            return table

    # Slow path, only to name the first bad line
    for number, line in lines:
        fault = row_fault(line.split(), width)
        if fault:
            raise MeasureError(f"{path}:{number}: {fault}")
    raise MeasureError(f"{path}: unparsable data")


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first line holds the vector names and the scale (time or frequency) is
    the first column. A complex vector fills two adjacent columns, real then
    imaginary, both headed by its name, and the scale is written as its real
    part only. Every other line must hold one number for every header field.
    Note that a real vector named twice in a row reads as one complex vector.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file written by wrdata") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Header
    header_number, header_line = lines[0]
    header = header_line.split()
    if any(NUMBER.fullmatch(token) or token.lower() in NOT_FINITE for token in header):
        raise MeasureError(f"{path}:{header_number}: no header of vector names (the deck must set wr_vecnames)")

    # Data rows
    if len(lines) == 1:
        raise MeasureError(f"{path}: header only, no data")
    table = parse_rows(path, lines[1:], len(header))

    # Adjacent columns of the same name are the real and imaginary parts of one vector
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1].lower() == name.lower():
            columns.append(Column(name, table[:, index] + 1j * table[:, index + 1]))
            index += 2
        else:
            columns.append(Column(name, table[:, index]))
            index += 1
    return Record(path, columns)
