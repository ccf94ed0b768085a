"""Tests of the trim-search figures on known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_search  # noqa: E402


def test_figure_parsing():
    text = "trim ss_cold vin=0.5: trim_low_mv=-10.9, offset_mv=5.8\nwakeup ss_cold vin=0.5: trim_code=14\n"
    assert trim_search.figure(text, "trim", "offset_mv") == pytest.approx(5.8)
    assert trim_search.figure(text, "wakeup", "trim_code") == 14
    with pytest.raises(ValueError):
        trim_search.figure(text, "wakeup", "offset_uv")
    with pytest.raises(ValueError):
        trim_search.figure("trim ss_cold: offset_mv=lots\n", "trim", "offset_mv")


def test_ideal_code_known_answers():
    # 63 steps of 1/3 mV: +2 mV at code 32 needs six steps down, -2 mV six steps up
    assert trim_search.ideal_code(2.0, -32 / 3, 31 / 3) == pytest.approx(26)
    assert trim_search.ideal_code(-2.0, -32 / 3, 31 / 3) == pytest.approx(38)
    with pytest.raises(ValueError):
        trim_search.ideal_code(2.0, 31 / 3, -32 / 3)
