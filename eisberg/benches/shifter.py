"""Transient of one level shifter from the latch state opposite to its input."""
import re
from pathlib import Path

from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, read_table

STEP_NS = 1
STEPS = 60
LIMIT_STEPS = 50
NEAR = 0.1
DECK = "shifter.sp"
OUTPUT = "shifter.out"


def deck(header, netlists, cells, vdd, vneg, high):
    """The deck: inverter, pfet pair and latch of one shifter. The operating point holds the input
    at the opposite level, so the latch starts in the opposite state, and the input steps to VDD
    (high) or 0 at the first time step."""
    start, end = (0, vdd) if high else (vdd, 0)
    step = f"{STEP_NS}n"
    lines = ["* level shifter from the opposite state, written by eisberg.benches.shifter",
             f".include {header}", *(f".include {path}" for path in netlists),
             f"Xinverter b bn vdd 0 {cells['inverter']}",
             f"Xpair s sn b bn vdd {cells['pair']}",
             f"Xlatch s sn vneg {cells['latch']}",
             f"Vvdd vdd 0 {vdd:g}", f"Vvneg vneg 0 {vneg:g}",
             f"Vb b 0 pwl(0 {start:g} {step} {start:g} {STEP_NS * 1.1:g}n {end:g})",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step} {STEPS * STEP_NS}n", "linearize v(s) v(sn)",
             "wrdata shifter.txt v(s) v(sn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def flip_step(rows, vdd, vneg, high):
    """The first step at which S lies within 10% of the swing of its new rail and SN of the other,
    or None when the shifter has not flipped by the last step."""
    swing = vdd - vneg
    if swing <= 0:
        raise MeasureError(f"VDD {vdd:g} V does not lie above VNEG {vneg:g} V")
    s_rail, sn_rail = (vdd, vneg) if high else (vneg, vdd)
    for index, (_, s, sn) in enumerate(rows):
        if abs(s - s_rail) <= NEAR * swing and abs(sn - sn_rail) <= NEAR * swing:
            return index
    return None


def measure(header, netlists, cells, vdd, vneg, folder):
    """{"rise": step, "fall": step} of one shifter, each None where it stays stuck."""
    found = {}
    for name, high in (("rise", True), ("fall", False)):
        run = Path(folder) / name
        ngspice.run(run, DECK, deck(header, netlists, cells, vdd, vneg, high), OUTPUT)
        rows = read_table(run / "shifter.txt", ["v(s)", "v(sn)"])
        if len(rows) < STEPS:
            raise MeasureError(f"{run / 'shifter.txt'}: {len(rows)} steps, expected {STEPS + 1}")
        found[name] = flip_step(rows, vdd, vneg, high)
    return found


def stuck(found, limit=LIMIT_STEPS):
    """The directions in which the shifter did not flip within limit steps."""
    if set(found) != {"rise", "fall"}:
        raise MeasureError(f"a shifter's result needs rise and fall, found {', '.join(sorted(found)) or 'none'}")
    return [name for name, step in found.items() if step is None or step > limit]


def subcircuit_name(path):
    """The name of the one subcircuit that a netlister file defines last."""
    names = re.findall(r"^\.subckt (\S+)", Path(path).read_text(), flags=re.MULTILINE)
    if not names:
        raise MeasureError(f"{path}: no subcircuit")
    return names[-1]
