import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import dac_array_weights  # noqa: E402
import dac_couplings  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = (CASES / "dac_couplings_known.spice").read_text()
BOUNDS = {"c_tb_m": {"bound_ff": 0.04958}, "c_tb_l": {"bound_ff": 1.645}}
UNIT_FF = 2.0 * 5.15 * 5.15


# COUPLINGS

def test_units_and_bridge_are_read():
    array = dac_couplings.read(KNOWN)
    assert [len(array.units[f"bot{bit}"]) for bit in range(10)] == [1, 2, 4, 8, 16] * 2
    assert array.units["bot9"][0] == pytest.approx(UNIT_FF)
    assert array.bridge_ff == pytest.approx(UNIT_FF)
    assert dac_couplings.between(array, "top_l", "bot3") == pytest.approx(6.4)


def test_substrate_counts_as_ground():
    array = dac_couplings.read(KNOWN)
    assert dac_couplings.to_ground(array, "top_l") == pytest.approx(10.5)


def test_only_what_differs_between_bits_is_held():
    array = dac_couplings.read(KNOWN)
    rows = {row["bit"]: row for row in dac_couplings.bits(array)}
    # 24.831 fF over 31 units is 0.801 fF a unit; bit 5 has 0.030 fF beyond its share
    assert rows[5]["excess_ff"] == pytest.approx(0.030, abs=1e-9)
    assert rows[9]["excess_ff"] == pytest.approx(-0.016, abs=1e-9)
    assert rows[4]["excess_ff"] == pytest.approx(0.0, abs=1e-12)
    assert rows[5]["relative_pct"] == pytest.approx(100 * 0.831 / UNIT_FF)
    sums = dac_couplings.totals(array, list(rows.values()), BOUNDS)
    assert sums["top_m"]["total_ff"] == pytest.approx(0.060, abs=1e-9)
    assert sums["top_m"]["total_ff"] > sums["top_m"]["bound_ff"]
    assert sums["top_l"]["total_ff"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bit, extra", [(5, 0.031), (9, 0.031), (5, -0.031)])
def test_excess_on_any_bit_and_of_either_sign_counts_alike(bit, extra):
    text = KNOWN.replace("C4 top_m bot5 0.831f", "C4 top_m bot5 0.8f")
    base = {9: 12.8, 8: 6.4, 7: 3.2, 6: 1.6, 5: 0.8}
    value = base[bit] + extra
    line = {9: "C0 top_m bot9 12.8f", 5: "C4 top_m bot5 0.8f"}[bit]
    text = text.replace(line, f"{line.split()[0]} top_m bot{bit} {value}f")
    array = dac_couplings.read(text)
    rows = dac_couplings.bits(array)
    total = dac_couplings.totals(array, rows, BOUNDS)["top_m"]["total_ff"]
    units = 1 << (bit % 5)
    assert total == pytest.approx(2 * abs(extra) * (31 - units) / 31, abs=1e-9)


def test_top_m_to_an_lsb_bottom_net_counts_whole():
    text = KNOWN.replace(".ends dac_array", "C99 top_m bot2 0.02f\n.ends dac_array")
    array = dac_couplings.read(text)
    sums = dac_couplings.totals(array, dac_couplings.bits(array), BOUNDS)
    assert sums["top_m"]["foreign_ff"] == pytest.approx(0.02)
    assert sums["top_m"]["total_ff"] == pytest.approx(0.08)


# BRIDGE

def test_bridge_for_equal_units_is_cu_plus_a_31st_of_the_load():
    text = KNOWN.replace("C4 top_m bot5 0.831f", "C4 top_m bot5 0.8f")
    size = dac_couplings.bridge_needed(dac_couplings.read(text), switch_ff=1.0)
    assert size["c_ts_l_ff"] == pytest.approx(11.5)
    assert size["needed_ff"] == pytest.approx(UNIT_FF + 0.8 + 11.5 / 31, abs=1e-9)
    assert size["present_ff"] == pytest.approx(UNIT_FF + 1.0)


def test_more_top_l_load_needs_a_larger_bridge():
    small = dac_couplings.bridge_needed(dac_couplings.read(KNOWN), switch_ff=0.0)
    large = dac_couplings.bridge_needed(dac_couplings.read(KNOWN), switch_ff=3.1)
    assert large["needed_ff"] - small["needed_ff"] == pytest.approx(0.1, rel=0.01)


def test_heavier_msb_units_need_a_larger_bridge():
    heavy = KNOWN.replace("C0 top_m bot9 12.8f", "C0 top_m bot9 13.8f")
    base = dac_couplings.bridge_needed(dac_couplings.read(KNOWN))["needed_ff"]
    assert dac_couplings.bridge_needed(dac_couplings.read(heavy))["needed_ff"] > base + 0.03


# GARBLED INPUT

@pytest.mark.parametrize("text, match", [
    ("", "no .subckt"),
    (KNOWN.replace(".subckt dac_array top_m top_l", ".subckt dac_array top_m"), "lacks the ports"),
    (KNOWN.replace("X0 top_m bot9", "X0 avss bot9"), "belongs to no bit"),
    (KNOWN.replace("X0 top_m bot9 sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n", ""), "bit 9 has 15"),
    (KNOWN.replace("X62 top_l top_m", "X62 top_m top_l"), "belongs to no bit"),
    (KNOWN.replace("C0 top_m bot9 12.8f", "C0 top_m bot9 12.8q"), "unknown unit"),
    (KNOWN.replace("C0 top_m bot9 12.8f", "C0 top_m bot9 twelve"), "not a number"),
])
def test_garbled_netlist_raises(text, match):
    with pytest.raises(ValueError, match=match):
        dac_couplings.read(text)


# NOTES SECTION

def test_section_replaces_its_old_copy_and_keeps_the_rest(tmp_path):
    path = tmp_path / "notes.md"
    path.write_text("# Title\n\nText.\n\n## Extracted couplings\n\nold table\n\n## Notes\n\nKept.\n")
    dac_couplings.write_section("## Extracted couplings\n\nnew table\n", path)
    text = path.read_text()
    assert "new table" in text and "old table" not in text
    assert text.index("new table") < text.index("## Notes") and "Kept." in text


def test_section_is_appended_when_absent(tmp_path):
    path = tmp_path / "notes.md"
    path.write_text("# Title\n\nText.\n")
    dac_couplings.write_section("## Extracted couplings\n\ntable\n", path)
    assert path.read_text().endswith("## Extracted couplings\n\ntable\n")


# BENCH FIGURES

def test_bench_figures_from_a_log_and_a_netlist():
    log = (CASES / "dac_weights_tt.log").read_text()
    figures = dict(dac_array_weights.figures(log, KNOWN))
    assert figures["split_step_32_lsb"] == pytest.approx(0.9979, abs=1e-4)
    assert figures["split_step_min_lsb"] <= figures["split_step_32_lsb"] <= figures["split_step_max_lsb"]
    assert figures["dnl_max_lsb"] == pytest.approx(abs(figures["dnl_worst_lsb"]))
    assert figures["c_tt_ff"] == pytest.approx(1.0)
    assert figures["c_ts_l_ff"] == pytest.approx(10.5)
    assert figures["top_m_coupling_beyond_share_ff"] == pytest.approx(0.06, abs=1e-9)


def test_aborted_log_fails():
    with pytest.raises(ValueError):
        dac_array_weights.figures((CASES / "dac_weights_aborted.log").read_text(), KNOWN)
