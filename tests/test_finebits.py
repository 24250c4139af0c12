"""Measurements of the fine-bit and kick development benches, on signals with known answers."""

import sys
from pathlib import Path

from loading import load_file

ROOT = Path(__file__).resolve().parents[1]


def load(name, monkeypatch):
    # the benches import their neighbours in bench/dev and the tumiclk package
    monkeypatch.setattr(sys, "path", [str(ROOT / "bench/dev"), str(ROOT)] + sys.path)
    return load_file(f"bench/dev/{name}.py", name)


def test_finebits_selftest(monkeypatch):
    load("finebits_dev", monkeypatch).selftest()


def test_kick_selftest(monkeypatch):
    load("kick_dev", monkeypatch).selftest()
