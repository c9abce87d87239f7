"""The locked corners, and the chosen code and VPW of every corner from the datasheet's table."""
import re
import tomllib
from pathlib import Path

from eisberg.spice.readers import MeasureError

HEADER = re.compile(r"^Corner\s+Code\s+VPW \(V\)\s+Counted \(nA\)")
ROW = re.compile(r"^([a-z]{2}_m?\d+_\dv\d\d)\s+(\d+)\s+(-?\d+\.\d+)\s")
SWEEP_RUN = re.compile(r"^\* ``(make leakage on commit \w+)``")
SIGNOFF_RUN = re.compile(r"^\* ``(signoff run signoff/sram.toml on commit \w+)``")


def chosen(path):
    """{corner: (code, VPW in V)} from the chosen-code table of the datasheet."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if HEADER.match(line)]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} chosen-code tables, not one")
    found = {}
    for number in range(starts[0] + 2, len(lines)):
        line = lines[number]
        if line.startswith("==="):
            break
        row = ROW.match(line)
        if not row:
            raise MeasureError(f"{path}:{number + 1}: unreadable row '{line}'")
        if row.group(1) in found:
            raise MeasureError(f"{path}:{number + 1}: corner {row.group(1)} given twice")
        found[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if not found:
        raise MeasureError(f"{path}: the chosen-code table has no rows")
    return found


def chosen_runs(path):
    """The runs that chose the codes: the leakage sweep and the sign-off run's DAC bench, as the datasheet names them."""
    text = Path(path).read_text().splitlines()
    found = []
    for pattern in (SWEEP_RUN, SIGNOFF_RUN):
        names = [match.group(1) for match in map(pattern.match, text) if match]
        if len(names) != 1:
            raise MeasureError(f"{path}: {len(names)} lines name the run that {pattern.pattern} stands for")
        found.append(names[0])
    return found


def locked(path):
    """{name: corner} of the corners of a limits file, each a dict of process, vdd, temp, res and cap."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        found = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not found:
        raise MeasureError(f"{path}: no corners")
    return {corner["name"]: {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                             "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical")}
            for corner in found}
