"""The two leakage benches held together: the comparison, the header taken from a sign-off run, and its refusals."""
import pytest

from eisberg.benches import leakage_dac
from eisberg.reports import leakage_compare
from eisberg.spice.readers import MeasureError

SIGNOFF = {"vpw_pa": 5.7683, "bias_pa": 510.6, "reference_pa": 782.0}


@pytest.mark.parametrize("scale,within", [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False),
                                          (0.5, False)])
@pytest.mark.parametrize("figure", leakage_compare.FIGURES)
def test_comparison_holds_each_figure_within_five_percent(figure, scale, within):
    # Just inside and just past 5% with either bench the higher, and a factor of 2 either way
    sweep = dict(SIGNOFF, **{figure: SIGNOFF[figure] * scale})
    rows = {row[0]: row for row in leakage_compare.compare(SIGNOFF, sweep)}
    print(rows[figure])
    assert rows[figure][-1] is within
    assert all(row[-1] for name, row in rows.items() if name != figure)


def test_comparison_before_the_mend_fails_at_tt():
    # The sign-off deck's 82.08 pA against the sweep's 8.6 pA out of VPW, both read with VPW at -0.6 V
    rows = {row[0]: row for row in leakage_compare.compare(dict(SIGNOFF, vpw_pa=82.08), dict(SIGNOFF, vpw_pa=8.6))}
    assert rows["vpw_pa"][-1] is False
    assert rows["vpw_pa"][3] == pytest.approx(8.6 / 82.08 - 1)


@pytest.mark.parametrize("first,second,message", [
    ({"vpw_pa": 5.8, "bias_pa": 510.6}, SIGNOFF, "no reference_pa in the sign-off deck"),
    (SIGNOFF, {"vpw_pa": 5.8, "reference_pa": 782.0}, "no bias_pa in the sweep bench"),
    (dict(SIGNOFF, vpw_pa=-5.8), SIGNOFF, "not a positive current"),
    (dict(SIGNOFF, bias_pa=0.0), SIGNOFF, "not a positive current")])
def test_comparison_refuses_a_missing_or_non_positive_figure(first, second, message):
    with pytest.raises(MeasureError, match=message):
        leakage_compare.compare(first, second)


def currents(**changes):
    """Currents in A by source with ngspice's signs, as both benches print them."""
    values = {"VDD": -100e-12, "BL": -10e-12, "BLB": -10e-12, "VNW": -20e-12, "VPW": 6e-12, "VSS": 50e-12, "WL": 0.0,
              "DNWELL": 14e-12, "PWELL": 0.025e-12, "NWELL": 0.2e-12, "DACVDD": -0.6e-12, "VNEG": 1e-12,
              "DACPWELL": 0.9e-12, "DACNWELL": 0.2e-12, "TODAC": 0.0}
    values.update(changes)
    return values


def test_figures_of_both_benches_by_hand():
    # Counted at the bias point: VDD, BL, BLB and VNW, then VPW and the p-well diode's own source
    signoff = leakage_compare.signoff_figures({"reference": {"current": currents(VPW=3e-12)},
                                               "bias": {"current": currents(VDD=-40e-12)}})
    sweep = leakage_compare.sweep_figures({0.0: {"current": currents(VPW=3e-12)},
                                           -0.6: {"current": currents(VDD=-40e-12)}})
    print(signoff, sweep)
    assert signoff["vpw_pa"] == pytest.approx(6.0)
    assert signoff["bias_pa"] == pytest.approx(40 + 10 + 10 + 20 + 6 + 0.025)
    assert signoff["reference_pa"] == pytest.approx(100 + 10 + 10 + 20)
    assert sweep == pytest.approx(signoff)


RUN = """* run at tt, 1.8 V, 27 C
.include /models/tt.spice
.temp 27
.param vdd=1.8
.include "/pdk/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
.include cells.spice
.option gmin=1e-15
Xdut WL BL BLB VDD VSS VPW VNW sram_16x16
.end
"""


def test_header_stops_before_the_cells_and_drops_the_nwell_model(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    header = leakage_compare.header_of(tmp_path / "run.sp")
    print(header)
    assert header == ["* run at tt, 1.8 V, 27 C", ".include /models/tt.spice", ".temp 27", ".param vdd=1.8"]
    assert leakage_compare.supply_of(header) == 1.8


@pytest.mark.parametrize("text,message", [(RUN.replace(".include cells.spice\n", ""), "does not include cells.spice"),
                                          (RUN.replace(".param vdd=1.8\n", ""), "sets vdd 0 times"),
                                          (RUN.replace(".temp 27", ".param vdd=1.62"), "sets vdd 2 times"),
                                          (RUN.replace("vdd=1.8", "vdd=1.8x"), "the header's vdd")])
def test_header_refuses_a_deck_of_another_shape(tmp_path, text, message):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasureError, match=message):
        leakage_compare.supply_of(leakage_compare.header_of(tmp_path / "run.sp"))


def test_missing_run_or_run_of_another_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        leakage_compare.compare_corner(tmp_path, "tt_27_1v80", "signoff/sram.limits.toml", tmp_path / "out", "build/gds")
    run = tmp_path / "leakage" / "ff_125_1v98"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(RUN)
    with pytest.raises(MeasureError, match="the run is of tt_27_1v80, not ff_125_1v98"):
        leakage_compare.compare_corner(tmp_path, "ff_125_1v98", "signoff/sram.limits.toml", tmp_path / "out",
                                       "build/gds")


def test_garbled_signoff_output_fails(tmp_path):
    run = tmp_path / "leakage" / "tt_27_1v80"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(RUN)
    (run / leakage_dac.OUTPUT).write_text("leakage point reference\nleakage current VDD 1.0x\n")
    with pytest.raises(MeasureError, match="line 2"):
        leakage_compare.compare_corner(tmp_path, "tt_27_1v80", "signoff/sram.limits.toml", tmp_path / "out",
                                       "build/gds")

