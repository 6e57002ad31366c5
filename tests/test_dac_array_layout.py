import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import dac_array  # noqa: E402

RULES = dac_array.read_rules()
GAPS = RULES["layout"]["top_to_bottom"]["gaps_um"]
PER_UM = RULES["layout"]["top_to_bottom"]["beside_met3_af_per_um"]


# PLACEMENT

def test_every_bit_has_its_units_about_the_block_centre():
    sites = dac_array.placement()
    dac_array.check_placement(sites, RULES)
    for bit, centre in ((9, 2.5), (8, 2.5), (4, 7.5), (1, 7.5)):
        places = [(s.column, s.row) for s in sites.values() if s.bottom == f"bot{bit}" and s.kind == "unit"]
        assert len(places) == 1 << (bit % 5)
        assert sum(c for c, _ in places) / len(places) == pytest.approx(centre)
        assert sum(r for _, r in places) / len(places) == pytest.approx(4.5)


def test_a_unit_moved_off_centre_is_refused():
    sites = dac_array.placement()
    sites[1, 1], sites[3, 1] = sites[3, 1], sites[1, 1]
    sites[1, 1].column, sites[3, 1].column = 1, 3
    with pytest.raises(SystemExit, match="common-centroid"):
        dac_array.check_placement(sites, RULES)


def test_a_bridge_beside_a_unit_is_refused():
    sites = dac_array.placement()
    bridge = next(site for site in sites.values() if site.kind == "bridge")
    below = sites[bridge.column, bridge.row - 1]
    sites[bridge.column, bridge.row - 1] = dac_array.Site(below.column, below.row, "unit", "top_l", "bot9", "right")
    with pytest.raises(SystemExit):
        dac_array.check_placement(sites, RULES)


# COUPLING BESIDE A BOTTOM NET

def test_coupling_is_linear_between_listed_gaps():
    assert dac_array.beside(3.0, GAPS, PER_UM) == pytest.approx((PER_UM[2] + PER_UM[3]) / 2)
    assert dac_array.beside(GAPS[1], GAPS, PER_UM) == pytest.approx(PER_UM[1])


def test_coupling_below_the_least_gap_is_refused_and_beyond_the_halo_is_none():
    assert math.isinf(dac_array.beside(GAPS[0] / 2, GAPS, PER_UM))
    assert dac_array.beside(GAPS[-1] + 1, GAPS, PER_UM) == 0.0


# THE DRAWING

def test_drawing_keeps_every_limit():
    unit, bridge = dac_array.read_capacitors()
    drawing, sites, grid = dac_array.draw(RULES, unit, bridge)
    assert dac_array.report(drawing, sites, grid, RULES) == []


def test_a_bottom_net_under_the_bridge_is_reported():
    unit, bridge = dac_array.read_capacitors()
    drawing, sites, grid = dac_array.draw(RULES, unit, bridge)
    site = next(site for site in sites.values() if site.kind == "bridge")
    x, y = grid.centre(site)
    drawing.add("bot9", "met2", x - 2, y - 0.15, x + 2, y + 0.15)
    problems = dac_array.report(drawing, sites, grid, RULES)
    assert any("bridge" in problem for problem in problems)


def test_schematic_without_a_bridge_is_refused(tmp_path):
    path = tmp_path / "dac_array.spice"
    path.write_text("XC9_0 top_m bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n")
    with pytest.raises(SystemExit):
        dac_array.read_capacitors(path)
