"""The corner crossings: the restated rows, the groups of corners and the document's writer on hand-made runs."""
import shutil
from pathlib import Path

import pytest

from eisberg.reports import crossings
from eisberg.spice.readers import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossings.toml"
LOCKED = ROOT / "signoff" / "sram.limits.toml"
SOURCES = [LOCKED, ROOT / "signoff" / "sram.toml", ROOT / "signoff" / "tiles.toml"]
COMMIT = "abcdef1"

# A comfortable figure of every row, in its unit
FIGURES = {"hold_snm": 500, "read_snm": 200, "write_margin": 800, "read_snm_mc": 190, "dac_inl": 0.1, "dac_dnl": 0.1,
           "dac_inl_mc": 0.12, "dac_dnl_mc": 0.12, "dac_switching": 0, "leakage_ratio": 2.4, "pattern": 0,
           "string_inl": 0.01, "string_dnl": 0.01, "mirror_ratio_error": 3, "mirror_output_resistance": 800,
           "mirror_p_ratio_error": 1.3, "mirror_p_output_resistance": 2800}
BIASED = {"hold_snm", "read_snm", "write_margin", "read_snm_mc", "pattern"}
SAMPLED = {"read_snm_mc", "dac_inl_mc", "dac_dnl_mc"}
LEAKAGE = "ratio = 2.4\nbest_code = 31\ni0_na = 231.1\nbest_na = 95.5\nper_bit_pa = 373.0\narray_ratio = 2.46\n"


def places(row, corner):
    biases = [" vpw=0", " vpw=-0.6"] if row in BIASED else [""]
    samples = [" sample 1", " sample 2"] if row in SAMPLED else [""]
    return [f"{corner}{bias}{sample}" for bias in biases for sample in samples]


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,layout\n"
                                                               for row, where, value in lines))


def names(group):
    return [corner["name"] for corner in crossings.group(crossings.crossings(CONFIG, LOCKED), group)]


def make_runs(folder):
    """A runs folder and a sign-off folder that hold every figure that the writer reads."""
    runs, signoff = folder / "crossings", folder / "signoff"
    runs.mkdir()
    (runs / "commit").write_text(COMMIT + "\n")
    for run, benches, group in (("blocks", ("hold", "read", "write", "dac"), "all"), ("leakage", ("leakage",), "hot"),
                                ("tiles", ("string", "mirror", "mirror_p"), "passive")):
        rows = [row for row in FIGURES if any(spec["name"] == row and spec["bench"] in benches
                                              for spec in crossings.rows_of(CONFIG))]
        write_values(runs / run / "spec" / "values.csv",
                     [(row, where, FIGURES[row]) for row in rows for corner in names(group)
                      for where in places(row, corner)])
    for corner in names("hot"):
        post = runs / "leakage" / "spec" / "leakage" / corner / "post.log"
        post.parent.mkdir(parents=True)
        post.write_text(LEAKAGE)
    (runs / "pwell-load.csv").write_text(f"# Generated from make crossings-runs on commit {COMMIT}\ncorner,vpw_v,current_na\n" +
                                         "".join(f"{corner},{bias},{10 - 5 * bias}\n" for corner in names("all")
                                                 for bias in (0, -0.6, -1.2)))
    signoff.mkdir()
    for name in ("sram", "tiles"):
        (signoff / f"{name}.commit").write_text(COMMIT + "\n")
    tile_rows = [row for row in FIGURES if row.startswith(("string", "mirror"))]
    write_values(signoff / "tiles" / "spec" / "values.csv",
                 [(row, where, FIGURES[row]) for row in tile_rows for where in places(row, "tt_27_1v80")])
    write_values(signoff / "sram" / "spec" / "values.csv",
                 [(row, where, FIGURES[row]) for row in FIGURES if row not in tile_rows
                  for where in places(row, "ff_125_1v98" if row == "leakage_ratio" else "tt_27_1v80")])
    return runs, signoff


def collect(runs, signoff, same_design=lambda first, second: True):
    return crossings.collect(CONFIG, runs, signoff, same_design=same_design, locked=LOCKED)


def set_value(path, row, where, value):
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(f"{row},{where},")]
    assert found, f"no {row} at {where} in {path}"
    lines[found[0]] = f"{row},{where},{value},u,layout"
    path.write_text("\n".join(lines) + "\n")


def test_restated_limits_equal_locked():
    print("crossings: every binding row restated with the locked limits")
    assert crossings.restated_problems(CONFIG, SOURCES) == []


@pytest.mark.parametrize("old, new", [("min = 300", "min = 299.9"), ("max = 0.5", "max = 0.51")])
def test_changed_limit_fails(tmp_path, old, new):
    print(f"crossings: '{old}' restated as '{new}' must fail")
    changed = tmp_path / "crossings.toml"
    changed.write_text(CONFIG.read_text().replace(old, new, 1))
    assert crossings.restated_problems(changed, SOURCES)


def test_dropped_row_fails(tmp_path):
    print("crossings: a binding row left out must fail")
    text = CONFIG.read_text()
    start = text.index('[[spec]]\nname = "write_margin"')
    changed = tmp_path / "crossings.toml"
    changed.write_text(text[:start] + text[text.index("[[spec]]", start + 1):])
    assert any("write_margin" in problem for problem in crossings.restated_problems(changed, SOURCES))


def test_corners():
    print("crossings: 14 crossings, six hot and six passive, and the locked typical corner the same")
    every = crossings.crossings(CONFIG, LOCKED)
    assert len(every) == 14
    assert len({(corner["process"], corner["temp"], corner["vdd"], corner.get("res")) for corner in every}) == 14
    assert {corner["process"] for corner in every[:8]} == {"sf", "fs"}
    assert all(corner["temp"] == 125 for corner in crossings.group(every, "hot"))
    assert len(crossings.group(every, "hot")) == 6
    passive = crossings.group(every, "passive")
    assert sorted((corner["process"], corner["res"]) for corner in passive) == [
        ("ff", "high"), ("ff", "high"), ("ss", "low"), ("ss", "low"), ("tt", "high"), ("tt", "low")]
    assert all(corner["res"] == corner["cap"] for corner in passive)
    import tomllib
    locked = {corner["name"]: corner for corner in tomllib.loads(LOCKED.read_text())["corner"]}
    for corner in tomllib.loads(CONFIG.read_text())["corner"]:
        if corner["name"] in locked:
            assert corner == locked[corner["name"]]
    with pytest.raises(MeasureError):
        crossings.group(every, "cold")


def test_document_from_runs(tmp_path):
    print("crossings: the document holds every crossing and the run's commit")
    text = crossings.document(collect(*make_runs(tmp_path)))
    assert f"make crossings-runs on commit {COMMIT}" in text
    assert "Every binding row holds at every crossing" in text
    for corner in names("all"):
        assert corner in text
    assert "pattern" in text and "not run" in text


@pytest.mark.parametrize("value, missed", [(299.9, True), (300.1, False)])
def test_hold_just_past_and_inside(tmp_path, value, missed):
    print(f"crossings: a hold SNM of {value} mV at fs_m40_1v62 {'misses' if missed else 'meets'} 300 mV")
    runs, signoff = make_runs(tmp_path)
    set_value(runs / "blocks" / "spec" / "values.csv", "hold_snm", "fs_m40_1v62 vpw=-0.6", value)
    table, misses = crossings.summary(collect(runs, signoff)["rows"])
    assert bool(misses) == missed
    if missed:
        assert misses[0][0]["name"] == "hold_snm" and misses[0][1]["corner"] == "fs_m40_1v62"


@pytest.mark.parametrize("value, missed", [(0.501, True), (0.499, False)])
def test_dac_inl_just_past_and_inside(tmp_path, value, missed):
    print(f"crossings: a DAC INL of {value} LSB at ss_125_1v62_rclow {'misses' if missed else 'meets'} 0.5 LSB")
    runs, signoff = make_runs(tmp_path)
    set_value(runs / "blocks" / "spec" / "values.csv", "dac_inl", "ss_125_1v62_rclow", value)
    _, misses = crossings.summary(collect(runs, signoff)["rows"])
    assert bool(misses) == missed


@pytest.mark.parametrize("first, second", [(150, 250), (250, 150)])
def test_worst_in_both_orders(first, second):
    print(f"crossings: of read SNMs {first} and {second} mV the worst is 150")
    spec = {"name": "read_snm", "min": 120}
    values = [{"value": first}, {"value": second}]
    assert crossings.worst(spec, values)["value"] == 150
    spec = {"name": "dac_inl", "max": 0.5}
    values = [{"value": first / 1000}, {"value": second / 1000}]
    assert crossings.worst(spec, values)["value"] == 0.25


def test_leakage_ratio_binds_only_at_ff(tmp_path):
    print("crossings: a ratio of 1.2 at sf_125_1v62 judges nothing, at ff_125_1v98_rchigh it misses")
    runs, signoff = make_runs(tmp_path)
    values = runs / "leakage" / "spec" / "values.csv"
    set_value(values, "leakage_ratio", "sf_125_1v62", 1.2)
    assert crossings.summary(collect(runs, signoff)["rows"])[1] == []
    set_value(values, "leakage_ratio", "ff_125_1v98_rchigh", 1.99)
    assert [spec["name"] for spec, _ in crossings.summary(collect(runs, signoff)["rows"])[1]] == ["leakage_ratio"]


def test_missing_crossing_fails(tmp_path):
    print("crossings: a DAC run with no figure at one crossing must fail")
    runs, signoff = make_runs(tmp_path)
    values = runs / "blocks" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("dac_dnl,tt_27_1v80_rchigh,")))
    with pytest.raises(MeasureError, match="dac_dnl has no figure at tt_27_1v80_rchigh"):
        collect(runs, signoff)


@pytest.mark.parametrize("where", ["crossings/blocks/spec/values.csv", "signoff/sram/spec/values.csv",
                                   "signoff/tiles/spec/values.csv", "crossings/pwell-load.csv"])
def test_missing_file_fails(tmp_path, where):
    print(f"crossings: without {where} the writer must fail")
    runs, signoff = make_runs(tmp_path)
    (tmp_path / where).unlink()
    with pytest.raises(MeasureError):
        collect(runs, signoff)


def test_garbled_values_fail(tmp_path):
    print("crossings: a value that is no number must fail")
    runs, signoff = make_runs(tmp_path)
    set_value(runs / "blocks" / "spec" / "values.csv", "write_margin", "sf_m40_1v62 vpw=0", "8O0")
    with pytest.raises(MeasureError, match="not a number"):
        collect(runs, signoff)


def test_missing_leakage_figure_fails(tmp_path):
    print("crossings: a leakage post log without its best code must fail")
    runs, signoff = make_runs(tmp_path)
    post = runs / "leakage" / "spec" / "leakage" / "fs_125_1v98" / "post.log"
    post.write_text(LEAKAGE.replace("best_code = 31\n", ""))
    with pytest.raises(MeasureError, match="best_code"):
        collect(runs, signoff)


def test_commits(tmp_path):
    print("crossings: runs on local changes, on another design or with no commit file must fail")
    runs, signoff = make_runs(tmp_path)
    (signoff / "tiles.commit").write_text("1234567\n")
    assert collect(runs, signoff, lambda first, second: True)
    with pytest.raises(MeasureError, match="another design"):
        collect(runs, signoff, lambda first, second: False)
    (runs / "commit").write_text(f"{COMMIT} with local changes\n")
    with pytest.raises(MeasureError, match="not a run of a commit"):
        collect(runs, signoff)
    (runs / "commit").write_text("made by hand\n")
    with pytest.raises(MeasureError, match="cannot read a commit"):
        collect(runs, signoff)
    (runs / "commit").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        collect(runs, signoff)


def test_command_line(tmp_path):
    print("crossings: the command prints the hot crossings and writes the document")
    runs, signoff = make_runs(tmp_path)
    shutil.copy(CONFIG, tmp_path / "crossings.toml")
    out = tmp_path / "crossings.rst"
    assert crossings.main(["corners", str(CONFIG), "hot", "--locked", str(LOCKED)]) == 0
    assert crossings.main(["document", str(CONFIG), "--runs", str(runs), "--signoff", str(signoff),
                           "--out", str(out), "--locked", str(LOCKED)]) == 0
    assert "Corner crossings" in out.read_text()
    assert crossings.main(["document", str(CONFIG), "--runs", str(tmp_path / "none"), "--signoff", str(signoff),
                           "--out", str(out), "--locked", str(LOCKED)]) == 1
