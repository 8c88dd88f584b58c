"""Shared helpers for the measurement tests."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def settling(final, start, tau, initial=0.0):
    """A first-order step from `initial` to `final` starting at `start`."""
    def value(t):
        if t < start:
            return initial
        return final + (initial - final) * math.exp(-(t - start) / tau)
    return value


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
