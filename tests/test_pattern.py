"""The pattern bench's reader and failure count on hand-made outputs, and its deck's timing."""
import pytest

from eisberg.benches import pattern
from eisberg.spice.readers import MeasureError

VDD = 1.8


def output(tmp_path, differentials=None, nodes=None, drop=None, garble=False, truncate=False, retained=True):
    """A run of a 2x2 array: every read right at 300 mV unless differentials says otherwise."""
    lines = ["Circuit: write and read pattern test"]
    for name in pattern.passes(retained):
        for row in range(2):
            for column in range(2):
                value = (differentials or {}).get((name, row, column))
                if value is None:
                    value = 0.3 if pattern.written(row, column) else -0.3
                if (name, row, column) == drop:
                    continue
                text = "0.3v" if garble and (name, row, column) == ("first", 0, 0) else f"{value:.6E}"
                lines.append(f"pattern sense {name} {row} {column} {text}")
    for row in range(2):
        for column in range(2):
            q, qb = (nodes or {}).get((row, column), (VDD, 0.0) if pattern.written(row, column) else (0.0, VDD))
            lines.append(f"pattern node written {row} {column} {q:.6E} {qb:.6E}")
    if truncate:
        lines = lines[:5]
    path = tmp_path / pattern.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return path


def count(path):
    return pattern.failures(*pattern.read_output(path, 2, 2), VDD)


def test_clean_run_has_no_failure(tmp_path):
    found = count(output(tmp_path))
    print(f"clean run: {found}")
    assert found == (0, pytest.approx(300), pytest.approx(1.0))


def test_one_flipped_bit_is_one_failure(tmp_path):
    # Row 0, column 1 was written high, and the retained read gives it low
    found = count(output(tmp_path, {("retained", 0, 1): -0.3}))
    print(f"one flipped bit: {found}")
    assert found[0] == 1


@pytest.mark.parametrize("millivolts,failures", [(99.9, 1), (100.1, 0)])
def test_differential_against_the_threshold(tmp_path, millivolts, failures):
    found = count(output(tmp_path, {("first", 1, 0): millivolts * 1e-3}))
    print(f"{millivolts} mV on a high bit: {found}")
    assert found[0] == failures


@pytest.mark.parametrize("gap,failures", [(0.799, 1), (0.801, 0)])
def test_cell_against_the_least_separation(tmp_path, gap, failures):
    found = count(output(tmp_path, nodes={(1, 1): (gap * VDD, 0.0)}))
    print(f"a cell {gap} VDD apart: {found}")
    assert found[0] == failures


@pytest.mark.parametrize("place", [("first", 0, 0), ("retained", 1, 1)])
def test_least_differential_wherever_it_lies(tmp_path, place):
    value = -0.15 if not pattern.written(place[1], place[2]) else 0.15
    found = count(output(tmp_path, {place: value}))
    print(f"150 mV at {place}: least {found[1]}")
    assert found[1] == pytest.approx(150)


@pytest.mark.parametrize("case,message", [("drop", "no sense at 1 places"), ("garble", "is not a number"),
                                          ("truncate", "no sense at")])
def test_bad_outputs_fail(tmp_path, case, message):
    path = {"drop": lambda: output(tmp_path, drop=("retained", 1, 0)), "garble": lambda: output(tmp_path, garble=True),
            "truncate": lambda: output(tmp_path, truncate=True)}[case]()
    with pytest.raises(MeasureError, match=message):
        pattern.read_output(path, 2, 2)
    with pytest.raises(MeasureError, match="no such file"):
        pattern.read_output(tmp_path / "absent.log", 2, 2)


def test_schedule_in_steps():
    # By hand: 2 idle cycles, 16 writes, 16 reads, 10 retention cycles and 16 reads of 25 steps
    times = pattern.schedule(16)
    print(times["write"][0], times["first"][0], times["retained"][0], times["end"])
    assert times["write"][0] == 50
    assert times["first"][0] == 50 + 16 * 25
    assert times["retained"][0] == 450 + 16 * 25 + 10 * 25
    assert times["end"] == 1100 + 16 * 25


def test_short_schedule_stops_after_the_first_read():
    # By hand: 2 idle cycles, 32 writes and 32 reads of 25 steps, and one cycle to end
    times = pattern.schedule(32, retained=False)
    print(times["write"][0], times["first"][0], times["end"])
    assert times["first"][0] == 50 + 32 * 25
    assert times["retained"] == [] and times["end"] == 850 + 32 * 25


def test_short_deck_writes_and_reads_every_row_and_column_once():
    ports = [f"WL{row}" for row in range(32)] + [f"BL{column}" for column in range(8)]
    ports += [f"BLB{column}" for column in range(8)] + ["VDD", "VSS", "VPW", "VNW"]
    text = pattern.deck(ports, 32, 8, "sram_32x8", retained=False)
    print(f"short deck: {text.count('pattern sense first')} first reads, {text.count('pattern sense retained')} retained")
    assert " sram_32x8\n" in text and "pattern test of sram_32x8" in text
    assert text.count("echo \"pattern sense first") == 32 * 8
    assert "pattern sense retained" not in text
    assert text.count("echo \"pattern node written") == 32 * 8
    assert text.count("\nVwl") == 32 and text.count("\nVdata") == 8


def test_short_run_reads_without_retention_and_a_retained_line_fails(tmp_path):
    path = output(tmp_path, retained=False)
    assert pattern.failures(*pattern.read_output(path, 2, 2, retained=False), VDD)[0] == 0
    with pytest.raises(MeasureError, match="no sense at 4 places"):
        pattern.read_output(path, 2, 2)
    path = output(tmp_path)
    with pytest.raises(MeasureError, match="sense 'retained' at row 0, column 0 is unknown"):
        pattern.read_output(path, 2, 2, retained=False)


def post_log(tmp_path, name, failures, least):
    path = tmp_path / f"{name}.log"
    path.write_text(f"failures = {failures}\nleast_differential_mv = {least}\nleast_separation = 1\n")
    return path


@pytest.mark.parametrize("extracted,passes", [(850.1, True), (849.9, False), (1149.9, True), (1150.1, False)])
def test_compare_at_its_tolerance(tmp_path, capsys, extracted, passes):
    # The schematic gives 1000 mV, and the extracted run must lie within 15% of it
    code = pattern.main(["compare", str(post_log(tmp_path, "extracted", 0, extracted)),
                         str(post_log(tmp_path, "schematic", 0, 1000))])
    print(capsys.readouterr().out)
    assert code == (0 if passes else 1)


def test_compare_fails_on_failures_and_gaps(tmp_path, capsys):
    assert pattern.main(["compare", str(post_log(tmp_path, "extracted", 3, 1300)),
                         str(post_log(tmp_path, "schematic", 0, 1300))]) == 1
    assert "the extracted run has 3 failures" in capsys.readouterr().out
    broken = tmp_path / "broken.log"
    broken.write_text("failures = 0\n")
    assert pattern.main(["compare", str(broken), str(post_log(tmp_path, "schematic", 0, 1300))]) == 1
    assert "no least_differential_mv" in capsys.readouterr().err
