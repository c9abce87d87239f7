"""The values reader and the generators of the margin and mismatch documents."""
import pytest

from eisberg.analysis import distribution, margins
from eisberg.analysis.sweep import MeasureError
from eisberg.analysis.values import read_values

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
    assert distribution.main([str(path), "read_snm_mc", "--samples", "2", "--run", "r", "--title", "t",
                              "--out", str(tmp_path / "out.rst")]) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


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
