"""Known-answer tests of the capacitor area report."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cap_area  # noqa: E402


def test_lengths_in_every_notation():
    assert cap_area.length_um("36.5u") == pytest.approx(36.5)
    assert cap_area.length_um("2.4e-05") == pytest.approx(24)
    assert cap_area.length_um("500n") == pytest.approx(0.5)
    with pytest.raises(ValueError):
        cap_area.length_um("wide")


def test_areas_add_up_through_the_hierarchy(tmp_path):
    (tmp_path / "leaf.spice").write_text(".subckt leaf A B\nXC1 A B cap_cmim w=10u l=20u\n"
                                         "XM1 A B B B sg13_lv_nmos w=1u l=1u\n.ends leaf\n")
    (tmp_path / "top.spice").write_text(".subckt top A B\nX1 A B leaf\nX2 B A leaf\n"
                                        "XC A B cap_cmim w=3u l=3u\n.ends top\n")
    cells = cap_area.read_cells(tmp_path)
    assert cap_area.total_area(cells, "leaf") == pytest.approx(200)
    # Two leaves and the top's own 9 um2
    assert cap_area.total_area(cells, "top") == pytest.approx(409)
