"""Junctions per net: the netlister against Magic's extraction, and the comparison itself."""
import subprocess
import sys

import pytest

from conftest import project_copy
from eisberg.benches.junctions import compare, extracted_totals, netlister_totals
from eisberg.spice.readers import MeasureError

NFET = "sky130_fd_pr__nfet_01v8"
FAULT = "tests/faults/sharing_dropped.patch"

# Blocks that hold every kind of boundary: sram_4x2 at pitch 2 has rows that share both edges,
# dummy rows that share their bit-line edge only and two rows that share their VSS edge only
# beside the middle tap strip. sram_3x1 at pitch 1 has a row between two strips that shares none.
BLOCKS = [("sram_4x2", "4x2", 2), ("sram_3x1", "3x1", 1)]

CONFIG = """include = "signoff/sram.limits.toml"
[library]
cells = ["{cell}"]
layout = "build/mag/{{cell}}.mag"
mag_path = ["build/mag"]
schematic = "build/spice/{{cell}}.spice"
"""


def extract(folder, cell, shape, pitch):
    """Build the block in folder, extract it with `signoff extract` and return both netlists' totals."""
    print(f"building {cell} at pitch {pitch} in {folder}")
    subprocess.run([sys.executable, "-m", "eisberg.cli", "--out", "build", "--pitch", str(pitch), "--mag", shape],
                   cwd=folder, check=True, stdin=subprocess.DEVNULL)
    (folder / "signoff" / "junctions.toml").write_text(CONFIG.format(cell=cell))
    print(f"signoff extract {cell}")
    subprocess.run(["signoff", "extract", "signoff/junctions.toml", cell], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    return (netlister_totals(folder / "build" / "spice", cell),
            extracted_totals(folder / "build" / "extracted" / f"{cell}.spice"))


@pytest.mark.parametrize("cell,shape,pitch", BLOCKS)
def test_netlister_matches_magic_per_net(root, tmp_path, cell, shape, pitch):
    ours, theirs = extract(project_copy(root, tmp_path), cell, shape, pitch)
    misses, worst = compare(ours, theirs)
    print(f"{cell}: {len(ours)} net and model pairs, worst difference {worst:.4%}")
    for miss in misses:
        print(f"miss {miss}")
    assert not misses
    assert worst <= 0.01


def test_dropped_sharing_is_caught(root, tmp_path):
    cell, shape, pitch = BLOCKS[0]
    ours, theirs = extract(project_copy(root, tmp_path, FAULT), cell, shape, pitch)
    misses, worst = compare(ours, theirs)
    print(f"{cell} under {FAULT}: {len(misses)} misses, worst difference {worst:.2%}")
    assert misses
    assert worst > 0.01


def _netlist(tmp_path, lines):
    path = tmp_path / "block.spice"
    path.write_text("* test block\n" + "\n".join(lines) + "\n")
    return path


def _device(name, drain, source, ad, pd, as_=0.1, ps=1.0):
    return f"{name} {drain} G {source} VPW {NFET} ad={ad} pd={pd} as={as_} ps={ps} w=0.42 l=0.15"


def test_totals_follow_the_net_whichever_way_drain_and_source_come(tmp_path):
    one = extracted_totals(_netlist(tmp_path, [_device("X0", "A", "VSS", 0.2, 2.0, 0.3, 3.0)]))
    other = extracted_totals(_netlist(tmp_path, [_device("X0", "VSS", "A", 0.3, 3.0, 0.2, 2.0)]))
    print(f"drain first {one}, source first {other}")
    assert one == other
    assert one[("a", NFET)] == (0.2, 2.0)


def test_continuation_lines_are_joined(tmp_path):
    path = _netlist(tmp_path, [f"X0 A G VSS VPW {NFET} ad=0.2 pd=2.0", "+ as=0.3 ps=3.0 w=0.42 l=0.15"])
    totals = extracted_totals(path)
    print(f"joined {totals}")
    assert totals[("vss", NFET)] == (0.3, 3.0)


def test_a_difference_just_past_the_tolerance_is_a_miss():
    schematic = {("vss", NFET): (1.0, 10.0)}
    print("1.0% passes, 1.1% fails")
    assert compare(schematic, {("vss", NFET): (1.0, 10.1)})[0] == []
    misses, worst = compare(schematic, {("vss", NFET): (1.0, 10.11)})
    assert misses and worst == pytest.approx(0.11 / 10.11)


def test_worst_difference_in_both_orders():
    small, large = ("a", NFET), ("b", NFET)
    ours = {small: (1.0, 1.0), large: (1.0, 1.0)}
    theirs = {small: (1.0, 1.004), large: (1.0, 1.008)}
    reversed_theirs = {small: (1.0, 1.008), large: (1.0, 1.004)}
    first, second = compare(ours, theirs)[1], compare(ours, reversed_theirs)[1]
    print(f"worst {first:.5f} and {second:.5f}")
    assert first == second == pytest.approx(0.008 / 1.008)


def test_unnamed_nets_are_paired_by_size_and_counted():
    ours = {("xrow0_q", NFET): (0.1, 1.0), ("xrow0_qb", NFET): (0.2, 2.0)}
    theirs = {("net_1", NFET): (0.2, 2.0), ("net_2", NFET): (0.1, 1.0)}
    assert compare(ours, theirs) == ([], 0.0)
    misses, worst = compare(ours, {("net_1", NFET): (0.2, 2.0)})
    print(f"one net short: {misses}")
    assert misses and worst == float("inf")


@pytest.mark.parametrize("line", [
    f"X0 A G VSS VPW {NFET} ad=0.2 pd=2.0 as=0.3 w=0.42 l=0.15",
    f"X0 A G VSS VPW {NFET} ad=0.2 pd=2.0 as=0..3 ps=3.0 w=0.42 l=0.15",
    f"X0 A G VSS VPW {NFET} ad=nan pd=2.0 as=0.3 ps=3.0 w=0.42 l=0.15",
    f"X0 A G VSS {NFET} ad=0.2 pd=2.0 as=0.3 ps=3.0 w=0.42 l=0.15",
], ids=["missing", "garbled", "nan", "three terminals"])
def test_unreadable_device_fails(tmp_path, line):
    with pytest.raises(MeasureError) as error:
        extracted_totals(_netlist(tmp_path, [line]))
    print(f"refused: {error.value}")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        extracted_totals(tmp_path / "none.spice")
    with pytest.raises(MeasureError):
        extracted_totals(_netlist(tmp_path, []))
    with pytest.raises(MeasureError):
        netlister_totals(tmp_path, "none")
    print("a missing file, an empty netlist and a missing netlister file are refused")
