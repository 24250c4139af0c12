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
    monkeypatch.setattr(ngspice, "RUN_CACHE", str(tmp_path / "cache"))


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


# run cache

DECK = """* title one
.include {include}
.subckt leaf a b
R1 a b 1k
.ends
.subckt spare a b
R1 a b 2k
.ends
X1 in 0 top
.tran 1p 1n
.end
"""


def included(tmp_path, leaf="leaf"):
    path = tmp_path / "top.sp"
    path.write_text(f"* cells\n.subckt top a b\nX1 a b {leaf}\n.ends\n")
    return path


def test_the_key_ignores_comments_the_title_and_unused_cells(tmp_path):
    deck = DECK.format(include=included(tmp_path))
    other = deck.replace("* title one", "* title two").replace("R1 a b 2k", "R1 a b 5k")
    other = other.replace("X1 in 0 top", "* a comment\n\nX1 in 0 top")
    assert ngspice.run_key(deck, "") == ngspice.run_key(other, "")


def test_the_key_follows_a_used_cell_through_an_included_file(tmp_path):
    deck = DECK.format(include=included(tmp_path))
    key = ngspice.run_key(deck, "")
    assert key != ngspice.run_key(deck.replace("R1 a b 1k", "R1 a b 1.5k"), "")
    assert key != ngspice.run_key(DECK.format(include=included(tmp_path, leaf="spare")), "")


def test_an_undefined_cell_keeps_every_cell_in_the_key(tmp_path):
    deck = DECK.format(include=included(tmp_path, leaf="elsewhere"))
    assert "R1 a b 2k" in ngspice.used_text(deck)


def test_a_cosimulated_or_relative_deck_has_no_key(tmp_path):
    assert ngspice.run_key("* t\nA1 [a] [b] null dut\n.model dut d_cosim simulation=x.so\n.end\n", "") is None
    assert ngspice.run_key("* t\n.include cells.sp\n.end\n", "") is None


def test_a_missing_included_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        ngspice.run_key(DECK.format(include=tmp_path / "gone.sp"), "")


def counting_ngspice(tmp_path, monkeypatch, log):
    """A stand-in ngspice that counts its runs and writes out.txt."""
    fake_ngspice(tmp_path, monkeypatch, log)
    script = tmp_path / "tools" / "ngspice"
    count = tmp_path / "count"
    script.write_text(f"#!/bin/sh\necho run >> {count}\necho 1 2 > out.txt\ncat <<'LOG'\n{log}\nLOG\n")
    return count


def test_the_same_deck_runs_once_and_its_files_are_restored(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, "tran_end = 1.0e-09")
    deck = DECK.format(include=included(tmp_path))
    first = ngspice.run(tmp_path / "first", deck, stop_time=1e-9)
    second = ngspice.run(tmp_path / "second", deck.replace("title one", "title two"), stop_time=1e-9)
    assert first == second
    assert count.read_text().count("run") == 1
    assert (tmp_path / "second/out.txt").read_text() == "1 2\n"
    assert "run cache" in (tmp_path / "second/deck.cached").read_text()
    ngspice.run(tmp_path / "third", deck.replace("R1 a b 1k", "R1 a b 3k"), stop_time=1e-9)
    assert count.read_text().count("run") == 2


def test_a_cached_run_gives_its_log_under_the_second_callers_name(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, "tran_end = 1.0e-09")
    deck = DECK.format(include=included(tmp_path))
    (tmp_path / "second").mkdir()
    (tmp_path / "second/other.log").write_text("tran_end = 0.5e-09\n")
    first = ngspice.run(tmp_path / "first", deck, name="one", stop_time=1e-9)
    second = ngspice.run(tmp_path / "second", deck, name="other", stop_time=1e-9)
    assert count.read_text().count("run") == 1
    assert second == first
    assert (tmp_path / "second/other.log").read_text() == first
    assert not (tmp_path / "second/one.log").exists()


def test_a_run_short_of_its_own_stop_time_is_not_kept(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, "tran_end = 0.5e-09")
    deck = DECK.format(include=included(tmp_path))
    for folder in ("first", "second"):
        with pytest.raises(MeasurementError, match="stopped short"):
            ngspice.run(tmp_path / folder, deck, stop_time=1e-9)
    assert count.read_text().count("run") == 2


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, "Error: no such vector")
    deck = DECK.format(include=included(tmp_path))
    for folder in ("first", "second"):
        with pytest.raises(MeasurementError, match="no such vector"):
            ngspice.run(tmp_path / folder, deck)
    assert count.read_text().count("run") == 2


def test_a_cached_run_still_fails_short_of_its_stop_time(tmp_path, monkeypatch):
    counting_ngspice(tmp_path, monkeypatch, "tran_end = 0.5e-09")
    deck = DECK.format(include=included(tmp_path))
    ngspice.run(tmp_path / "first", deck)
    with pytest.raises(MeasurementError, match="stopped short"):
        ngspice.run(tmp_path / "second", deck, stop_time=1e-9)
