"""Fine-bit switching measurement of the development bench, on ramps with known crossings."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_finebits_selftest(monkeypatch):
    # the bench imports its neighbour common.py and the tumiclk package
    monkeypatch.setattr(sys, "path", [str(ROOT / "bench/dev"), str(ROOT)] + sys.path)
    spec = importlib.util.spec_from_file_location("finebits_dev", ROOT / "bench/dev/finebits_dev.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.selftest()
