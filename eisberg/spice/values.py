"""Reader of the values table that signoff leaves beside spec/table.md."""
import csv
import math
import re
from pathlib import Path

from eisberg.spice.readers import MeasureError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\S+)((?: \w+=\S+)*)(?: sample (\d+))?$")


def read_values(path, rows):
    """Each value of the named rows as a dict of row, corner, at, sample, value, unit and netlist.

    at is the text of the parameters after the corner ("vpw=-0.6"), sample is None for a
    nominal run. Every named row must hold at least one value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise MeasureError(f"{path}: header should be {','.join(COLUMNS)}, found {header}")
        found = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise MeasureError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row, where, value, unit, netlist = fields
            if row not in rows:
                continue
            match = WHERE.match(where)
            if not match:
                raise MeasureError(f"{path}, line {number}: cannot read the place '{where}'")
            try:
                number_value = float(value)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise MeasureError(f"{path}, line {number}: '{value}' is not a finite number")
            corner, at, sample = match.groups()
            found.append({"row": row, "corner": corner, "at": normal_at(at), "sample": None if sample is None else int(sample),
                          "value": number_value, "unit": unit, "netlist": netlist})
    for row in rows:
        if not any(value["row"] == row for value in found):
            raise MeasureError(f"{path}: no value of row {row}")
    return found


def normal_at(text):
    """Parameters as 'name=value' with the value as a plain number, so vpw=0.0 and vpw=0 agree."""
    parts = []
    for part in text.split():
        name, value = part.split("=", 1)
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        parts.append(f"{name}={value}")
    return " ".join(parts)
