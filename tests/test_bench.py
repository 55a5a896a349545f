import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench  # noqa: E402


def test_environment_returns_the_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert bench.environment("SIGNOFF_DIR") == "/tmp/run"


def test_environment_fails_on_a_missing_variable(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR is not set"):
        bench.environment("SIGNOFF_DIR")


def test_environment_fails_on_an_empty_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(bench.BenchError):
        bench.environment("SIGNOFF_DIR")
