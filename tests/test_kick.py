"""Phase-step measurement of the kick development bench, on edge trains with known steps."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_kick_selftest(monkeypatch):
    # the bench imports its neighbours common.py and finebits_dev.py and the tumiclk package
    monkeypatch.setattr(sys, "path", [str(ROOT / "bench/dev"), str(ROOT)] + sys.path)
    spec = importlib.util.spec_from_file_location("kick_dev", ROOT / "bench/dev/kick_dev.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.selftest()
