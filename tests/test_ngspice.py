"""The ngspice runner: a run outside the kit's mode or whose operating point came from the transient fallback fails."""
import os
import shutil
import stat

import pytest

from eisberg.benches import leakage_dac, pattern, wakeup
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError

FALLBACK_LOG = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")


@pytest.mark.parametrize("printed,errors", [(FALLBACK_LOG, ""), ("", FALLBACK_LOG)])
def test_fallback_in_either_stream_fails(tmp_path, printed, errors):
    (tmp_path / "run.out").write_text(printed)
    (tmp_path / "run.out.err").write_text(errors)
    with pytest.raises(MeasureError, match="Transient op started"):
        ngspice.require_direct_op(tmp_path / "run.out", tmp_path / "run.out.err")


def test_stepping_that_converges_passes(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    ngspice.require_direct_op(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ngspice.require_direct_op(tmp_path / "run.log")


def test_runner_refuses_a_fallback_run(tmp_path, monkeypatch):
    # A stand-in ngspice that exits 0 after the fallback, as the real one does
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'tile x 1'\necho 'Note: Transient op started' >&2\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError, match="no operating point was solved"):
        ngspice.run(tmp_path / "run", "deck.sp", "* deck\n.end\n", "deck.out")
    print((tmp_path / "run" / "deck.out.err").read_text())


def _fake_ngspice(tmp_path, monkeypatch, printed):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{printed}'\necho 'tile x 1'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_runner_refuses_a_run_outside_the_kit_mode(tmp_path, monkeypatch):
    print("ngspice runner: a run that prints no compatibility mode, or another one, fails")
    _fake_ngspice(tmp_path, monkeypatch, "Note: Compatibility modes selected: ps")
    with pytest.raises(MeasureError, match="not in the kit's mode"):
        ngspice.run(tmp_path / "run", "deck.sp", "* deck\n.end\n", "deck.out")
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"


def test_runner_passes_a_run_in_the_kit_mode(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "Note: Compatibility modes selected: hs a")
    assert ngspice.run(tmp_path / "run", "deck.sp", "* deck\n.end\n", "deck.out").is_file()


def test_mode_check_needs_its_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ngspice.require_mode(tmp_path / "run.log")


def test_real_ngspice_run_selects_the_kit_mode(tmp_path):
    print("ngspice runner: a divider in real ngspice, in the kit's mode")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = ngspice.run(tmp_path / "run", "deck.sp", deck, "deck.out")
    text = output.read_text()
    assert ngspice.MODE_NOTE in text + (tmp_path / "run" / "deck.out.err").read_text()
    assert "v(b) = 5.000000e-01" in text


@pytest.mark.parametrize("reader", [lambda path: leakage_dac.read_output(path, [], 1.8),
                                    lambda path: wakeup.read_points(path),
                                    lambda path: pattern.read_output(path, 2, 2)],
                         ids=["leakage", "wakeup", "pattern"])
def test_deck_benches_refuse_a_fallback_log(tmp_path, reader):
    # signoff writes both of ngspice's streams into run.log
    path = tmp_path / "run.log"
    path.write_text(FALLBACK_LOG)
    with pytest.raises(MeasureError, match="Transient op started"):
        reader(path)
