"""Reader of the sweep tables that ngspice's wrdata writes, and of the numbers that ngspice prints."""
import math
import os
import re
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(ValueError):
    """A table or curve that cannot give a figure."""


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def number(text, where):
    """A finite float from ngspice's text, or an error naming the line."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = None
    if value is not None and not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not a finite number")
    if value is None or not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not a number")
    return value


def print_figures(figures):
    """Print each figure as 'name = value' for signoff, each value of a tuple on a line of its own."""
    for name, values in figures.items():
        for value in values if isinstance(values, tuple) else (values,):
            print(f"{name} = {value:.6g}")


def tagged_lines(path, prefix, pattern):
    """(where, match) of every line of an ngspice output that begins with prefix, each matched
    against pattern. A missing file or a tagged line that does not match fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith(prefix):
            continue
        where = f"{path}, line {index}"
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"{where}: cannot read '{line}'")
        yield where, match


def require_signoff(*names):
    """Fail unless signoff has set every named environment variable, as it does for a bench's commands."""
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; signoff runs this command")


def printed_figures(path):
    """{name: value} of every 'name = number' line that a post script printed into path."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = number(match[2], f"{path}, line {index}")
    return found


def read_table(path, columns):
    """Rows of floats from a wrdata file written with wr_singlescale and wr_vecnames.

    columns names the vectors after the sweep column, in order; a header name matches when it
    ends with the given text, case aside, so that the bench's hierarchy prefix may differ.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    # Match the header
    header = lines[0]
    if len(header) != len(columns) + 1:
        raise MeasureError(f"{path}: header {' '.join(header)} should name a sweep and {', '.join(columns)}")
    for name, wanted in zip(header[1:], columns):
        if not name.lower().endswith(wanted.lower()):
            raise MeasureError(f"{path}: column '{name}' should end with '{wanted}'")

    # Read the numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: not a finite number in '{' '.join(fields)}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, a sweep needs at least 2")
    return rows
