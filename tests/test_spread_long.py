"""Long spread table tests"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import spread_long  # noqa: E402
from spread_long import SpreadError  # noqa: E402


def test_samples_are_read_in_seed_order():
    assert spread_long.read_samples(CASES / "spread_long", 3) == [0.50, 0.51, 0.53]


def test_spread_of_known_samples():
    mean, sigma, ratio = spread_long.spread([0.50, 0.51, 0.53])
    expected = math.sqrt(((0.50 - 0.51333) ** 2 + (0.51 - 0.51333) ** 2 + (0.53 - 0.51333) ** 2) / 2)
    assert mean == pytest.approx(0.513333, rel=1e-5)
    assert sigma == pytest.approx(expected, rel=1e-4)
    assert ratio == pytest.approx(expected / 0.513333, rel=1e-4)


def test_table_holds_both_draws(tmp_path):
    out = tmp_path / "spread_long.md"
    spread_long.write(CASES / "spread_long", 3, out, first=2)
    text = out.read_text()
    assert "| seeds 1 to 3 | 3 | 0.51333 | 15.275 |" in text
    assert "| seeds 1 to 2, the draw of the fullscale_spread row | 2 | 0.50500 | 7.071 |" in text


def test_missing_sample_fails():
    with pytest.raises(SpreadError):
        spread_long.read_samples(CASES / "spread_long", 4)


def test_garbled_sample_fails():
    with pytest.raises(SpreadError):
        spread_long.read_samples(CASES / "spread_garbled", 3)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SpreadError):
        spread_long.read_samples(tmp_path, 3)
