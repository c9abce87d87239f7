"""Wake-up bench: its deck, its reader, and the settling time, charge and idle period of a known step."""
import math

import numpy as np
import pytest

from eisberg.benches import wakeup
from eisberg.benches.leakage import storage_nodes
from eisberg.benches.wells import Junction, Wells
from eisberg.reports import wakeup_compare
from eisberg.spice.readers import MeasureError

FINAL = -0.599
TAU = 100e-9
CHARGE = 1e-12


def points_text(start_na=188.0, end_na=84.0, drop=None, garble=False):
    lines = []
    for point, total in (("start", start_na), ("end", end_na)):
        lines.append(f"wakeup point {point}")
        for index, name in enumerate(wakeup.SOURCES):
            if (point, name) == drop:
                continue
            value = total * 1e-9 if index == 0 else 0.0
            lines.append(f"wakeup current {name} {'1.0x' if garble and index == 1 else f'{-value:.6E}'}")
        lines.append(f"wakeup voltage VPW {0.0009 if point == 'start' else FINAL}")
    return "\n".join(lines) + "\n"


def waves(tau=TAU, steps=wakeup.STEPS):
    """An RC step from 0 V to FINAL after the code step, VNEG passing CHARGE on top of its final current."""
    times = np.arange(steps + 1) * wakeup.STEP_NS * 1e-9
    step = wakeup.START * wakeup.STEP_NS * 1e-9
    decay = np.where(times >= step, np.exp(-(times - step) / tau), 1.0)
    vpw = FINAL * (1 - decay)
    currents = {name: np.zeros_like(times) for name in wakeup.SOURCES}
    currents["VNEG"] = 84e-9 + np.where(times >= step, CHARGE / tau * decay, 0.0)
    return times, vpw, currents


def points():
    return {"start": {"current": {name: 0.0 for name in wakeup.SOURCES} | {"VDD": 188e-9}, "VPW": 0.0009},
            "end": {"current": {name: 0.0 for name in wakeup.SOURCES} | {"VNEG": 84e-9}, "VPW": FINAL}}


def test_deck_mirrors_the_pwell_diode_into_vpw():
    junction = Junction(100.0, 40.0, 1)
    text = wakeup.deck(["WL0", "BL0", "BLB0", "VDD", "VSS", "VPW", "VNW"], ["B0", "B1", "B2", "B3", "B4", "OUT",
                       "VDD", "VSS", "VNEG"], Wells(junction, junction, junction), (junction, junction),
                       storage_nodes(1, 1))
    print(text[:600])
    assert "Fpwell 0 VPW Vpwell 1" in text and "Xdac b0 b1 b2 b3 b4 VPW dacvdd 0 vneg dac_5b" in text
    assert "method=gear" in text
    assert f"tran {wakeup.STEP_NS}n {wakeup.STEPS * wakeup.STEP_NS}n 0 {wakeup.STEP_NS}n" in text
    assert text.count("Bb") == 5


def test_deck_refuses_an_unknown_port():
    junction = Junction(1.0, 1.0, 1)
    with pytest.raises(MeasureError, match="ports TRIM of dac_5b"):
        wakeup.deck(["VPW"], ["OUT", "TRIM"], Wells(junction, junction, junction), (junction, junction), [])


def test_settling_time_and_charge_of_a_known_step():
    # An RC step settles into half an LSB of 0.6 V after tau ln(0.6 V / BAND), ln 62 for 31 codes,
    # and VNEG passes the charge of the exponential on top of its final current
    times, vpw, currents = waves()
    settle, charge, vneg = wakeup.transition(times, vpw, currents, points())
    expected = TAU * math.log(abs(FINAL) / wakeup.BAND)
    print(f"step: settles in {settle * 1e9:.2f} ns against {expected * 1e9:.2f} ns by hand, {charge * 1e12:.4f} pC")
    assert settle == pytest.approx(expected, abs=1e-9)
    assert charge == pytest.approx(CHARGE, rel=1e-3) and vneg == pytest.approx(charge)
    found = wakeup.figures(points(), settle, charge, vneg)
    assert found["idle_us"] == pytest.approx(CHARGE / 104e-9 * 1e6, rel=1e-3)


@pytest.mark.parametrize("tau,settles", [(200e-9, True), (215e-9, False)])
def test_unsettled_run_fails(tau, settles):
    # The last tenth of the run starts 1.33 us after the step, where 0.599 V e^(-1.33 us / tau) is a
    # twentieth of an LSB, 0.97 mV, at tau of 207 ns
    times, vpw, currents = waves(tau)
    print(f"tau {tau * 1e9:.0f} ns: {'settles' if settles else 'does not settle'}")
    if settles:
        wakeup.transition(times, vpw, currents, points())
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            wakeup.transition(times, vpw, currents, points())


def test_short_run_fails():
    times, vpw, currents = waves(steps=wakeup.STEPS // 2)
    with pytest.raises(MeasureError, match="before its"):
        wakeup.transition(times, vpw, currents, points())


@pytest.mark.parametrize("start,end", [(84.0, 188.0), (84.0, 84.0)])
def test_no_saving_fails(start, end):
    found = points()
    found["start"]["current"]["VDD"], found["end"]["current"]["VNEG"] = start * 1e-9, end * 1e-9
    with pytest.raises(MeasureError, match="saves nothing"):
        wakeup.figures(found, 400e-9, CHARGE, CHARGE)


def test_points_by_hand(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(points_text())
    found = wakeup.read_points(path)
    print(f"points: {wakeup.counted(found['start']['current']) * 1e9:.1f} nA at the start")
    assert wakeup.counted(found["start"]["current"]) == pytest.approx(188e-9)
    assert found["end"]["VPW"] == pytest.approx(FINAL)


@pytest.mark.parametrize("kind,message", [("drop", "the end point lacks VNEG"), ("garble", "is not a number"),
                                          ("missing", "no such file")])
def test_points_with_a_gap_fail(tmp_path, kind, message):
    path = tmp_path / "run.log"
    if kind != "missing":
        path.write_text(points_text(drop=("end", "VNEG")) if kind == "drop" else points_text(garble=True))
    with pytest.raises(MeasureError, match=message):
        wakeup.read_points(path)


BENCH = {"time_ns": 448.0, "charge_pc": 4.715, "vneg_charge_pc": 2.717}


@pytest.mark.parametrize("scale,within", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False),
                                          (0.5, False)])
@pytest.mark.parametrize("figure", ["time_ns", "charge_pc", "vneg_charge_pc"])
def test_comparison_holds_each_figure_within_its_tolerance(figure, scale, within):
    # Just inside and just past 10% either way, and a factor of 2 either way
    second = dict(BENCH, **{figure: BENCH[figure] * scale})
    rows = {row[0]: row for row in wakeup_compare.compare(BENCH, second)}
    print(rows[figure])
    assert rows[figure][-1] is within
    assert all(row[-1] for name, row in rows.items() if name != figure)


@pytest.mark.parametrize("bench,message", [({"time_ns": 448.0, "charge_pc": 4.7}, "no vneg_charge_pc in the bench"),
                                           (dict(BENCH, charge_pc=-4.7), "not a positive figure")])
def test_comparison_refuses_a_missing_or_negative_figure(bench, message):
    with pytest.raises(MeasureError, match=message):
        wakeup_compare.compare(bench, BENCH)


DECK = """* run at ff, 1.62 V, 125 C, res low, cap low
.include cells.spice
Xdut WL BL BLB VDD VSS VPW VNW sram_16x16
Xdac b0 b1 b2 b3 b4 VPW dacvdd 0 vneg dac_5b
Vvdd VDD 0 {vdd}
Vdacvdd dacvdd 0 {vdd}
Vvneg vneg 0 -0.6
Fpwell 0 VPW Vpwell 1
.nodeset v(xdut.q)=0
.control
op
.endc
.end
"""


def test_second_decks_take_the_array_and_the_dac_apart():
    array = wakeup_compare.array_deck(DECK)
    dac = wakeup_compare.dac_deck(DECK, 2.4e-12, [-0.6, 0.0], [2.3e-8, 1e-12])
    print(array + dac)
    assert "Xdac" not in array and "Vvpw VPW 0 pwl(0 0 20n 0 21n -0.6)" in array and "Xdut" in array
    assert "i(vvpw)" in array and "wrdata array.txt" in array and "\nop\n" not in array
    assert "Xdut" not in dac and "Vvdd" not in dac and "Fpwell" not in dac and ".nodeset" not in dac
    assert "Xdac" in dac and "Cload VPW 0 2.400000e-12" in dac and "pwl(v(VPW), -0.6, 2.300000e-08" in dac


@pytest.mark.parametrize("text,message", [(DECK.replace(".control\nop\n.endc\n", ""), "no .control block"),
                                          (DECK.replace("Xdac", "Xother"), "0 instances of the DAC")])
def test_second_decks_refuse_a_deck_of_another_shape(text, message):
    with pytest.raises(MeasureError, match=message):
        wakeup_compare.array_deck(text)
