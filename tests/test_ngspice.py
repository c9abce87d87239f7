"""The ngspice runner: a run whose operating point came from the transient fallback fails."""
import os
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
