"""tumiclk.ngspice.run against a stand-in ngspice that prints a given log."""

import os
import stat

import pytest

from tumiclk import ngspice
from tumiclk.waveform import MeasurementError


def fake_ngspice(tmp_path, monkeypatch, log):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'LOG'\n" + log + "\nLOG\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ngspice, "spiceinit_text", lambda: "")
    monkeypatch.setattr(ngspice, "SLOT_FOLDER", tmp_path / "slots")


def test_a_clean_log_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: * deck\ntran_end = 1.0e-09")
    assert "tran_end" in ngspice.run(tmp_path / "run", "* deck\n.end\n", stop_time=1e-9)


def test_a_cosimulator_without_ports_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator "
                                        "output counts: 32/0.\ntran_end = 1.0e-09")
    with pytest.raises(MeasurementError, match="co-simulator"):
        ngspice.run(tmp_path / "run", "* deck\n.end\n", stop_time=1e-9)


def test_a_short_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "tran_end = 0.5e-09")
    with pytest.raises(MeasurementError, match="stopped short"):
        ngspice.run(tmp_path / "run", "* deck\n.end\n", stop_time=1e-9)


def test_every_call_runs_ngspice_again(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "tran_end = 1.0e-09")
    calls = tmp_path / "calls"
    script = tmp_path / "tools/ngspice"
    script.write_text(f"#!/bin/sh\necho run >> {calls}\necho 'tran_end = 1.0e-09'\n")
    for folder in ("first", "second"):
        ngspice.run(tmp_path / folder, "* deck\n.end\n", stop_time=1e-9)
    assert calls.read_text().split() == ["run", "run"]
    assert not list(tmp_path.glob("*/deck.cached"))


def test_the_job_slots_live_in_the_checkout():
    assert ngspice.SLOT_FOLDER == ngspice.ROOT / "build/slots"
