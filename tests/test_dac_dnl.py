import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import dac_dnl  # noqa: E402
import dac_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
DNL_CASES = json.loads((CASES / "dac_dnl_cases.json").read_text())

# Nominal figures of the sky130A Magic tech file that the layout limits use
TECH = {
    "sidewall_m4": [94.0, 0.57],
    "area_m4": 8.42,
    "overlap_m4_m3": 84.03,
    "fringe_m4_onto_m3": 70.52,
    "fringe_m3_onto_m4": 42.64,
    "overlap_m4_m2": 20.33,
    "fringe_m4_onto_m2": 46.38,
    "fringe_m2_onto_m4": 22.33,
    "sidehalo": 8.0,
}


# DNL FROM WEIGHTS

def test_ideal_weights_give_zero_dnl():
    weights = DNL_CASES["ideal"]["weights"]
    assert np.max(np.abs(dac_dnl.dnl(weights))) < 1e-12
    assert dac_dnl.net_step(weights) == pytest.approx(1.0, abs=1e-12)
    assert dac_dnl.lsb(weights) == pytest.approx(1.0)


def test_ideal_weights_in_millivolts_give_zero_dnl():
    weights = [1.172 * w for w in DNL_CASES["ideal"]["weights"]]
    assert np.max(np.abs(dac_dnl.dnl(weights))) < 1e-12


@pytest.mark.parametrize("name", ["bit5_half_lsb_heavy", "lsb_array_one_percent_light"])
def test_known_weight_error_gives_known_dnl(name):
    case = DNL_CASES[name]
    values = dac_dnl.dnl(case["weights"])
    for code, expected in case["dnl"].items():
        assert values[int(code) - 1] == pytest.approx(expected, abs=1e-6)
    code, worst = dac_dnl.worst_dnl(case["weights"])
    assert code == case["worst"][0]
    assert worst == pytest.approx(case["worst"][1], abs=1e-6)


def test_light_bit_gives_the_opposite_sign():
    weights = list(DNL_CASES["bit5_half_lsb_heavy"]["weights"])
    weights[5] = 31.5
    values = dac_dnl.dnl(weights)
    assert values[31] == pytest.approx(0.5 / (1022.5 / 1023) - 1, abs=1e-9)
    assert values[63] == pytest.approx(1.5 / (1022.5 / 1023) - 1, abs=1e-9)


@pytest.mark.parametrize("name", ["worst_at_low_code", "worst_at_high_code"])
def test_worst_is_found_at_either_end(name):
    case = DNL_CASES[name]
    code, worst = dac_dnl.worst_dnl(case["weights"])
    assert code == case["worst"][0]
    assert worst == pytest.approx(case["worst"][1], abs=1e-6)


def test_net_step_reads_the_lsb_array_against_bit5():
    weights = DNL_CASES["lsb_array_one_percent_light"]["weights"]
    assert dac_dnl.net_step(weights) == pytest.approx(1.310397, abs=1e-6)
    codes, steps = dac_dnl.split_steps(weights)
    assert list(codes[:3]) == [32, 64, 96]
    assert len(codes) == 31


def test_dnl_change_has_code_and_sign():
    ideal = DNL_CASES["ideal"]["weights"]
    heavy = DNL_CASES["bit5_half_lsb_heavy"]["weights"]
    assert dac_dnl.dnl_change(heavy, ideal) == (64, pytest.approx(-0.500244, abs=1e-6))
    assert dac_dnl.dnl_change(ideal, heavy) == (64, pytest.approx(0.500244, abs=1e-6))


@pytest.mark.parametrize("weights", [
    [1, 2, 4, 8, 16, 32, 64, 128, 256],
    [1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024],
    [1, 2, 4, 8, 16, math.nan, 64, 128, 256, 512],
    [1, 2, 4, 8, 16, -32, 64, 128, 256, 512],
    [1, 2, 4, 8, 16, "x", 64, 128, 256, 512],
    None,
])
def test_garbled_weights_raise(weights):
    with pytest.raises(ValueError):
        dac_dnl.dnl(weights)


# BOUND FROM A SWEEP

def test_crossing_interpolates_the_share():
    assert dac_dnl.crossing([0, 1, 2, 3], [0, 0.01, -0.02, -0.03], 0.025) == (pytest.approx(2.5), True)


def test_crossing_not_reached_returns_the_last_point():
    assert dac_dnl.crossing([0, 100, 200], [0, 0.001, 0.002], 0.01) == (200, False)


@pytest.mark.parametrize("values, metric", [
    ([0, 2, 1], [0, 0.01, 0.02]),
    ([0, 1], [0.05, 0.06]),
    ([0], [0]),
    ([0, 1, 2], [0, math.nan, 0.1]),
    ([0, 1, 2], [0, 0.1]),
])
def test_garbled_sweep_raises(values, metric):
    with pytest.raises(ValueError):
        dac_dnl.crossing(values, metric, 0.025)


# SIMULATION LOGS

def test_weights_read_from_a_log():
    weights = dac_sweep.weights_from_log((CASES / "dac_weights_tt.log").read_text())
    assert weights[0] == pytest.approx(1.1551)
    assert weights[9] == pytest.approx(591.3942)
    assert dac_dnl.split_steps(weights)[1][0] == pytest.approx(0.9979, abs=1e-4)


def test_aborted_log_raises():
    with pytest.raises(ValueError, match="bits"):
        dac_sweep.weights_from_log((CASES / "dac_weights_aborted.log").read_text())


def test_empty_log_raises():
    with pytest.raises(ValueError):
        dac_sweep.weights_from_log("")


# LAYOUT FIGURES

def test_fringe_model_matches_magic_extraction():
    # Magic 8.3 on sky130A: a 100 um met4 strip 0.4 um wide beside a 10 um met3
    # plate extracts 5.706 fF at a 0.3 um gap and 2.442 fF at 1 um.
    assert dac_sweep.lateral_af_per_um(TECH, "m3", 0.3) == pytest.approx(57.06, rel=0.02)
    assert dac_sweep.lateral_af_per_um(TECH, "m3", 1.0) == pytest.approx(24.42, rel=0.02)
    assert dac_sweep.lateral_af_per_um(TECH, "m3", 8.0) == 0.0


def test_crossing_matches_magic_extraction():
    # The same extraction gives 95.5 aF for a 3 um met4 bar across a 0.4 um met2
    # wire; the formula with those widths and the bar's 1 and 1.6 um overhangs:
    area = 20.33 * 3 * 0.4
    top = 2 * 0.4 * 46.38 * dac_sweep.fringe_fraction(20.33, 0, 8, 8)
    bottom = 3 * 22.33 * (dac_sweep.fringe_fraction(20.33, 0, 1.0, 8) + dac_sweep.fringe_fraction(20.33, 0, 1.6, 8))
    assert area + top + bottom == pytest.approx(95.5, rel=0.02)


def test_sidewall_matches_magic_extraction():
    # Two 100 um met4 strips 0.6 um apart extract 8.034 fF.
    sidewall, offset = TECH["sidewall_m4"]
    assert 100 * sidewall / (0.6 + offset) == pytest.approx(8034, rel=0.01)


# FIGURES OF ONE WEIGHTS RUN

import dac_weights_post  # noqa: E402


def test_weights_figures_of_an_ideal_dac():
    figures = dac_weights_post.figures([2.0 ** k for k in range(10)])
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["inl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["net_step_lsb"] == pytest.approx(1.0)


def test_weights_figures_see_a_long_msb_of_either_sign():
    # An MSB 0.5 LSB long puts +0.5 LSB of DNL at code 512 and bends INL by about 0.25.
    for sign in (1, -1):
        weights = [2.0 ** k for k in range(10)]
        weights[9] += sign * 0.5
        figures = dac_weights_post.figures(weights)
        assert figures["dnl_worst_code"] == 512
        assert figures["dnl_worst_lsb"] == pytest.approx(sign * 0.5, rel=0.01)
        assert figures["dnl_max_lsb"] == pytest.approx(0.5, rel=0.01)
        assert figures["inl_max_lsb"] == pytest.approx(0.25, rel=0.02)


def test_weights_figures_refuse_a_short_run():
    with pytest.raises(ValueError):
        dac_weights_post.figures([1.0] * 9)
