"""Input checks of the command line: each refused just past its limit, and nothing written."""
import pytest

from eisberg import cli
from eisberg.compile import strings

REFUSED = [
    (["33x16"], "rows 33 is outside 1 to 32"),
    (["16x33"], "columns 33 is outside 1 to 32"),
    (["0x16"], "rows 0 is outside 1 to 32"),
    (["16x0"], "columns 0 is outside 1 to 32"),
    (["--pitch", "0", "16x16"], "tap pitch: 0 rows is outside 1 to 16"),
    (["--pitch", "3", "2x2"], "tap pitch: 3 rows is outside 1 to 2; the row count of 2x2"),
    (["--pitch", "25", "32x2"], "tap pitch: 25 rows is outside 1 to 24; a longer pitch leaves diffusion 15 um"),
    (["--pitch", "17", "16x16"], "tap pitch: 17 rows is outside 1 to 16; the row count of 16x16"),
    (["--pd", "0.415/0.15", "2x2"], "pd width: 0.415 um is under the kit's minimum 0.42 um"),
    (["--ax", "0.415/0.15", "2x2"], "ax width: 0.415 um is under the kit's minimum 0.42 um"),
    (["--pu", "0.415/0.35", "2x2"], "pu width: 0.415 um is under the kit's minimum 0.42 um"),
    (["--pd", "0.64/0.145", "2x2"], "pd length: 0.145 um is under the kit's minimum 0.15 um"),
    (["--ax", "0.42/0.145", "2x2"], "ax length: 0.145 um is under the kit's minimum 0.15 um"),
    (["--pu", "0.42/0.145", "2x2"], "pu length: 0.145 um is under the kit's minimum 0.15 um"),
    (["--vdd", "1.595", "2x2"], "supply: 1.595 V is outside 1.60 to 1.98 V"),
    (["--vdd", "1.985", "2x2"], "supply: 1.985 V is outside 1.60 to 1.98 V"),
    (["--temp", "-40.5", "2x2"], "temperature: -40.5 C is outside -40 to 125 C"),
    (["--temp", "125.5", "2x2"], "temperature: 125.5 C is outside -40 to 125 C"),
    (["--corner", "tf", "2x2"], "corner: 'tf' is not one of tt, ss, ff, sf, fs"),
    (["--kit", "nokit", "2x2"], "kit: 'nokit' is not known; the accepted kit is sky130"),
]


@pytest.mark.parametrize("arguments,message", REFUSED, ids=[" ".join(a) for a, _ in REFUSED])
def test_refused_with_its_range_and_nothing_written(arguments, message, tmp_path, capsys):
    out = tmp_path / "build"
    code = cli.main(["--out", str(out)] + arguments)
    error = capsys.readouterr().err
    print(f"{' '.join(arguments)} -> {error.strip()}")
    assert code == 2
    assert message in error
    assert "nothing was written" in error
    assert not out.exists()


ACCEPTED = [
    ["--pitch", "2", "--vdd", "1.60", "--temp", "-40", "--corner", "ss", "2x2"],
    ["--pitch", "2", "--vdd", "1.98", "--temp", "125", "--corner", "fs", "2x2"],
    ["--pitch", "1", "--pd", "0.42/0.15", "--ax", "0.42/0.15", "--pu", "0.42/0.15", "1x1"],
    ["--pitch", "16", "16x16"],
]


@pytest.mark.parametrize("arguments", ACCEPTED, ids=[" ".join(a) for a in ACCEPTED])
def test_limits_themselves_are_accepted(arguments, tmp_path):
    out = tmp_path / "build"
    print(" ".join(arguments))
    assert cli.main(["--out", str(out)] + arguments) == 0
    assert any((out / "gds").glob("sram_*.gds"))


def test_garbled_shape_is_refused(tmp_path, capsys):
    assert cli.main(["--out", str(tmp_path / "build"), "16by16"]) == 2
    assert "shape: '16by16' is not ROWSxCOLUMNS" in capsys.readouterr().err


STRING_REFUSED = [
    (["--bits", "3"], "bits: 3 is outside 4 to 6"),
    (["--bits", "7"], "bits: 7 is outside 4 to 6"),
    (["--length", "0.495"], "segment length: 0.495 um is under the kit's least 0.5 um for sky130_fd_pr__res_high_po_0p35"),
    (["--length", "9.0001"], "segment length: 9.0001 um is off the 0.001 um grid"),
    (["--length", "9.001"], "segment length: 9.001 um is off the 0.005 um grid"),
]


@pytest.mark.parametrize("arguments,message", STRING_REFUSED, ids=[" ".join(a) for a, _ in STRING_REFUSED])
def test_string_refused_with_its_range_and_nothing_written(arguments, message, tmp_path, capsys):
    out = tmp_path / "build"
    code = strings.main(["--out", str(out)] + arguments)
    error = capsys.readouterr().err
    print(f"{' '.join(arguments)} -> {error.strip()}")
    assert code == 2
    assert message in error
    assert "nothing was written" in error
    assert not out.exists()


@pytest.mark.parametrize("bits,length", [(4, "0.5"), (6, "9")])
def test_string_accepted_at_its_limits(bits, length, tmp_path):
    assert strings.main(["--out", str(tmp_path), "--bits", str(bits), "--length", length]) == 0
    written = sorted(path.name for path in (tmp_path / "gds").iterdir())
    print(f"{bits} bits, {length} um: {written}")
    assert any(name.startswith(f"res_string_{bits}b") for name in written)
