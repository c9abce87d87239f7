"""The values reader and the generators of the margin and mismatch documents."""
import pytest

from eisberg.reports import distribution, margins, worst_corner
from eisberg.spice.readers import MeasureError
from eisberg.spice.values import read_values

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def samples(first, second, bias="vpw=0"):
    """A read_snm_mc row of two samples at tt."""
    return [f"read_snm_mc,tt_27_1v80 {bias} sample 1,{first},mV,layout",
            f"read_snm_mc,tt_27_1v80 {bias} sample 2,{second},mV,layout"]


@pytest.mark.parametrize("first, second", [(200, 300), (300, 200)])
def test_distribution_least_in_both_orders(tmp_path, first, second):
    print(f"distribution: samples {first} and {second} give least 200, mean 250, sigma 70.7")
    values = read_values(values_file(tmp_path, samples(first, second)), {"read_snm_mc"})
    ((place, summary),) = distribution.summarise(values, 2).items()
    count, least, sample, mean, sigma = summary
    assert place == ("tt_27_1v80", "vpw=0")
    assert (count, least, sample, mean) == (2, 200, 1 if first == 200 else 2, 250)
    assert sigma == pytest.approx(70.711, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.07, 0.02), (0.02, 0.07)])
def test_distribution_greatest_in_both_orders(tmp_path, first, second):
    print(f"distribution: INL samples {first} and {second} give the greatest, 0.07")
    lines = [f"string_inl_mc,tt_27_1v80 sample 1,{first},LSB,layout", f"string_inl_mc,tt_27_1v80 sample 2,{second},LSB,layout"]
    values = read_values(values_file(tmp_path, lines), {"string_inl_mc"})
    ((_, summary),) = distribution.summarise(values, 2, "greatest").items()
    assert summary[1:3] == (0.07, 1 if first == 0.07 else 2)


def test_distribution_counts_samples(tmp_path):
    print("distribution: a bias with a sample missing fails")
    values = read_values(values_file(tmp_path, samples(200, 300)), {"read_snm_mc"})
    with pytest.raises(MeasureError, match="expected 1 to 3"):
        distribution.summarise(values, 3)


@pytest.mark.parametrize("case, says", [("no file", "no such file"), ("empty", "header"),
                                        ("garbled value", "not a number"), ("no row", "no value of row"),
                                        ("short line", "fields")])
def test_bad_values_fail(tmp_path, capsys, case, says):
    print(f"values: {case} fails")
    path = tmp_path / "values.csv"
    if case == "empty":
        path.write_text("")
    elif case == "garbled value":
        values_file(tmp_path, samples("2o0", 300))
    elif case == "no row":
        values_file(tmp_path, ["read_snm,tt_27_1v80 vpw=0,300,mV,layout"])
    elif case == "short line":
        values_file(tmp_path, ["read_snm_mc,tt_27_1v80 vpw=0 sample 1,300,mV"])
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "read_snm_mc"\nmin = 120\n')
    assert distribution.main(["read_snm_mc", "--input", str(path), "2", "r", "--limits", str(limits),
                              "--title", "t", "--out", str(tmp_path / "out.rst")]) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_distribution_table_of_two_runs_with_six_sigma(tmp_path, capsys):
    # Give the tt run a mean of 250 and sigma of 70.71 and the worst run a mean of 200 and sigma of 10
    first = values_file(tmp_path, samples(200, 300))
    second = tmp_path / "worst.csv"
    second.write_text(HEADER + "".join(f"read_snm_mc,ff_125_1v98 vpw=0 sample {n},{v},mV,layout\n"
                                       for n, v in ((1, 190), (2, 210), (3, 200))))
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "read_snm_mc"\nmin = 120\n')
    out = tmp_path / "out.rst"
    assert distribution.main(["read_snm_mc", "--input", str(first), "2", "run one", "--input", str(second), "3",
                              "run two", "--limits", str(limits), "--title", "t", "--out", str(out)]) == 0
    text = out.read_text()
    print(text)

    # Check 250 less 6 x 70.71 and 200 less 6 x 10 by hand
    assert "1. ``run one``" in text and "2. ``run two``" in text
    assert "-174.3" in text and "140  " in text and "at least 120" in text
    assert "ff_125_1v98  vpw=0  3        190 (sample 1)" in text


@pytest.mark.parametrize("mean,sigma,worst,expected", [(250, 20, "least", 130), (0.04, 0.01, "greatest", 0.1)])
def test_six_sigma_by_hand(mean, sigma, worst, expected):
    print(f"mean {mean}, sigma {sigma}: {worst} side at {expected}")
    assert distribution.six_sigma(mean, sigma, worst) == pytest.approx(expected)


@pytest.mark.parametrize("case, says", [("no limit", "has no min"), ("only a max", "has no min"),
                                        ("garbled count", "not a count"), ("one sample", "not a count"),
                                        ("no limits file", "no such file")])
def test_distribution_needs_a_limit_and_a_count(tmp_path, capsys, case, says):
    print(f"distribution: {case} fails")
    path = values_file(tmp_path, samples(200, 300))
    limits = tmp_path / "limits.toml"
    limits.write_text({"no limit": '[[spec]]\nname = "read_snm"\nmin = 120\n',
                       "only a max": '[[spec]]\nname = "read_snm_mc"\nmax = 120\n'}.get(
                           case, '[[spec]]\nname = "read_snm_mc"\nmin = 120\n'))
    count = {"garbled count": "2x", "one sample": "1"}.get(case, "2")
    arguments = ["read_snm_mc", "--input", str(path), count, "r", "--limits",
                 str(tmp_path / "absent.toml") if case == "no limits file" else str(limits),
                 "--title", "t", "--out", str(tmp_path / "out.rst")]
    assert distribution.main(arguments) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


CORNERS = '[[corner]]\nname = "tt_27_1v80"\n[[corner]]\nname = "ff_125_1v98"\n'


@pytest.mark.parametrize("tt, ff, corner", [(311.8, 240.8, "ff_125_1v98"), (240.8, 311.8, "tt_27_1v80"),
                                            (240.9, 240.8, "ff_125_1v98"), (240.8, 240.9, "tt_27_1v80")])
def test_worst_corner_in_both_orders(tmp_path, capsys, tt, ff, corner):
    print(f"worst corner: tt {tt} mV, ff {ff} mV, least at {corner}")
    path = values_file(tmp_path, [f"read_snm,tt_27_1v80 vpw=0,{tt},mV,layout", f"read_snm,ff_125_1v98 vpw=0,{ff},mV,layout",
                                  f"read_snm,ff_125_1v98 vpw=-0.6,400,mV,layout",
                                  "read_snm_mc,tt_27_1v80 vpw=0 sample 1,100,mV,layout"])
    limits = tmp_path / "limits.toml"
    limits.write_text(CORNERS)
    assert worst_corner.main([str(path), "read_snm", "--limits", str(limits)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == corner


@pytest.mark.parametrize("case, says", [("missing corner", "no nominal value at ff_125_1v98"),
                                        ("garbled value", "not a number"), ("no corners", "no [[corner]] entry"),
                                        ("only samples", "no nominal value")])
def test_worst_corner_fails_on_a_gap(tmp_path, capsys, case, says):
    print(f"worst corner: {case} fails")
    lines = {"missing corner": ["read_snm,tt_27_1v80 vpw=0,300,mV,layout"],
             "garbled value": ["read_snm,tt_27_1v80 vpw=0,3o0,mV,layout"],
             "only samples": ["read_snm,tt_27_1v80 vpw=0 sample 1,300,mV,layout",
                              "read_snm,ff_125_1v98 vpw=0 sample 1,300,mV,layout"]}.get(
                                  case, ["read_snm,tt_27_1v80 vpw=0,300,mV,layout"])
    path = values_file(tmp_path, lines)
    limits = tmp_path / "limits.toml"
    limits.write_text("" if case == "no corners" else CORNERS)
    assert worst_corner.main([str(path), "read_snm", "--limits", str(limits)]) == 1
    assert says in capsys.readouterr().err


def margin_lines(hold_a, hold_b):
    """Nominal values of the three margin rows at two corners and one bias."""
    lines = []
    for corner, hold in (("tt_27_1v80", hold_a), ("ss_m40_1v62", hold_b)):
        lines += [f"hold_snm,{corner} vpw=0,{hold},mV,layout", f"read_snm,{corner} vpw=0,250,mV,layout",
                  f"write_margin,{corner} vpw=0,500,mV,layout"]
    return lines


LIMITS = '[[spec]]\nname = "hold_snm"\nmin = 300\n[[spec]]\nname = "read_snm"\nmin = 120\n' \
         '[[spec]]\nname = "write_margin"\nmin = 250\n'


@pytest.mark.parametrize("hold_a, hold_b, corner", [(600, 299, "ss_m40_1v62"), (299, 600, "tt_27_1v80")])
def test_margins_least_and_status(tmp_path, hold_a, hold_b, corner):
    print(f"margins: hold {hold_a} and {hold_b} mV give the least at {corner}, missed just under 300 mV")
    (tmp_path / "limits.toml").write_text(LIMITS)
    out = tmp_path / "margins.rst"
    assert margins.main([str(values_file(tmp_path, margin_lines(hold_a, hold_b))), "--limits",
                         str(tmp_path / "limits.toml"), "--run", "r", "--out", str(out)]) == 0
    hold_line = next(line for line in out.read_text().splitlines() if line.startswith("hold_snm"))
    assert hold_line.split() == ["hold_snm", "at", "least", "300", "299.0", corner, "vpw=0", "missed"]


def test_margins_just_at_the_limit_is_met(tmp_path):
    print("margins: a hold SNM of exactly 300 mV is met")
    (tmp_path / "limits.toml").write_text(LIMITS)
    out = tmp_path / "margins.rst"
    assert margins.main([str(values_file(tmp_path, margin_lines(300, 600))), "--limits",
                         str(tmp_path / "limits.toml"), "--run", "r", "--out", str(out)]) == 0
    hold_line = next(line for line in out.read_text().splitlines() if line.startswith("hold_snm"))
    assert hold_line.split()[-4:] == ["300.0", "tt_27_1v80", "vpw=0", "met"]


def test_margins_missing_value_fails(tmp_path, capsys):
    print("margins: a corner without its write margin fails")
    (tmp_path / "limits.toml").write_text(LIMITS)
    lines = [line for line in margin_lines(600, 600) if not line.startswith("write_margin,ss")]
    assert margins.main([str(values_file(tmp_path, lines)), "--limits", str(tmp_path / "limits.toml"),
                         "--run", "r", "--out", str(tmp_path / "m.rst")]) == 1
    assert "no value at ss_m40_1v62" in capsys.readouterr().err


def test_margins_missing_limit_fails(tmp_path, capsys):
    print("margins: a limits file without the write row fails")
    (tmp_path / "limits.toml").write_text(LIMITS.split("[[spec]]\nname = \"write_margin\"")[0])
    assert margins.main([str(values_file(tmp_path, margin_lines(600, 600))), "--limits",
                         str(tmp_path / "limits.toml"), "--run", "r", "--out", str(tmp_path / "m.rst")]) == 1
    assert "write_margin has no lower limit" in capsys.readouterr().err
