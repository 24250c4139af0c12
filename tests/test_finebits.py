"""Measurements of the fine-bit and kick development benches, on signals with known answers."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name, monkeypatch):
    # the benches import their neighbours in bench/dev and the tumiclk package
    monkeypatch.setattr(sys, "path", [str(ROOT / "bench/dev"), str(ROOT)] + sys.path)
    spec = importlib.util.spec_from_file_location(name, ROOT / f"bench/dev/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_finebits_selftest(monkeypatch):
    load("finebits_dev", monkeypatch).selftest()


def test_kick_selftest(monkeypatch):
    load("kick_dev", monkeypatch).selftest()
