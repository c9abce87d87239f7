"""Each margin bench at one schematic point against a second simulation of the same devices.

The benches run under `signoff sim --schematic` at tt, 27 C, 1.8 V and VPW 0 V. The second
simulations build the cell from the netlister's own device lines in a deck of their own. Hold and
read use Seevinck's noise sources: a DC voltage that raises one inverter's input and lowers the
other's is swept up from 0 until the cell flips, and the largest voltage that it survives equals
the side of the butterfly square. Write sweeps the word line of the lone cell and lets ngspice's
own .meas find where Q meets QB.
"""
import csv
import os
import re
import subprocess

import pytest

VDD = 1.8
CORNER = "tt_27_1v80"
MODELS = "{root}/sky130A/libs.tech/combined/sky130.lib.spice"


def bench_figure(root, bench):
    """The bench's figure at VPW 0 V from `signoff sim --schematic`."""
    netlist = root / "build" / "spice" / "sram_2x2.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    subprocess.run(["signoff", "sim", "signoff/sram.toml", bench, "--corner", CORNER, "--schematic",
                    "--at", "vpw=0", "--samples", "0"], cwd=root, check=True, capture_output=True, text=True,
                   stdin=subprocess.DEVNULL)
    values = root / "build" / "signoff" / f"sram.sim.{bench}" / "spec" / "values.csv"
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    assert [row["where"] for row in rows] == [f"{CORNER} vpw=0.0"], f"{values}: expected one value at {CORNER} vpw=0"
    return float(rows[0]["value"])


def lone_cell(root, title, gates, bl, wl):
    """A deck's first lines: the models at tt and 27 C, the bitcell's device lines with the gate
    nodes renamed as gates maps them, and its supplies, VPW at 0 V."""
    text = (root / "build" / "spice" / "sram_bitcell.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 6, "the bitcell should hold six devices"
    for fields in devices:
        fields[2] = gates.get(fields[0], fields[2])
    lines = [title, f".lib {MODELS.format(root=os.environ.get('PDK_ROOT', '/opt/pdk'))} tt", ".temp 27"]
    lines += [" ".join(fields) for fields in devices]
    lines += [f"VDD VDD 0 {VDD}", "VSS VSS 0 0", "VPW VPW 0 0", f"VNW VNW 0 {VDD}", f"VBL BL 0 {bl}",
              f"VBLB BLB 0 {VDD}", f"VWL WL 0 {wl}"]
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, name, text):
    """Run a deck with one thread and return its output."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def flip_voltage(root, tmp_path, wl, q_high):
    """The largest noise voltage that the cell survives, in volts, starting from Q high or low."""
    sign = -1 if q_high else 1
    start_q, start_qb = (VDD, 0) if q_high else (0, VDD)
    name = f"flip_{'high' if q_high else 'low'}"
    gates = {"XPDL": "QBn", "XPUL": "QBn", "XPDR": "Qn", "XPUR": "Qn"}
    deck = lone_cell(root, "noise-source flip of the bitcell", gates, VDD, wl) + f"""Vnoise n 0 0
Eright Qn Q n 0 {sign}
Eleft QBn QB n 0 {-sign}
.nodeset v(Q)={start_q} v(QB)={start_qb}
.control
set wr_singlescale
dc Vnoise 0 0.9 0.0005
wrdata {name}.txt v(q) v(qb)
.endc
.end
"""
    run_deck(tmp_path, name, deck)
    rows = [[float(field) for field in line.split()] for line in (tmp_path / f"{name}.txt").read_text().splitlines()]
    for (noise, q, qb), (_, q_next, qb_next) in zip(rows, rows[1:]):
        if (q_next > qb_next) != (q > qb):
            return noise
    raise AssertionError(f"{name}: the cell never flipped up to 0.9 V of noise")


@pytest.mark.parametrize("bench, wl", [("hold", 0), ("read", VDD)])
def test_snm_matches_the_noise_source_flip(root, tmp_path, bench, wl):
    print(f"{bench}: the butterfly figure against the noise-source flip at {CORNER}, VPW 0 V")
    figure = bench_figure(root, bench)
    flip = min(flip_voltage(root, tmp_path, wl, True), flip_voltage(root, tmp_path, wl, False))
    print(f"{bench}: butterfly {figure:.1f} mV, flip {flip * 1000:.1f} mV")
    assert figure == pytest.approx(flip * 1000, abs=5)


def test_write_margin_matches_a_lone_cell(root, tmp_path):
    print(f"write: the bench's margin against a lone cell's sweep and .meas at {CORNER}, VPW 0 V")
    figure = bench_figure(root, "write")
    deck = lone_cell(root, "word-line sweep of a lone bitcell", {}, 0, 0) + f""".nodeset v(Q)={VDD} v(QB)=0
.dc VWL 0 {VDD} 0.0005
.meas dc flip when v(q)=v(qb) cross=1
.end
"""
    output = run_deck(tmp_path, "lone_write", deck)
    match = re.search(r"^flip\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, "the lone cell's .meas found no crossing"
    margin = (VDD - float(match.group(1))) * 1000
    print(f"write: bench {figure:.1f} mV, lone cell {margin:.1f} mV")
    assert figure == pytest.approx(margin, abs=3)
