from pathlib import Path

import pytest

import linearity
from linearity import MeasurementError, ideal_codes, parse_codes, two_point_fit

CASES = Path(__file__).parent / "cases"


# KNOWN ANSWERS

def test_ideal_converter_reads_zero():
    result = two_point_fit(ideal_codes())
    assert result["max_error_lsb"] == 0
    assert result["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_quantisation_with_four_offsets_stays_small():
    result = two_point_fit(ideal_codes(gain=1023 / 1024, offset_lsb=0.1))
    assert result["max_error_lsb"] <= 0.21


def test_quantisation_with_one_offset_reads_large():
    result = two_point_fit(ideal_codes(gain=1023 / 1024, offset_lsb=0.1, offsets=[0.0]), offsets=[0.0])
    assert 0.85 <= result["max_error_lsb"] <= 0.86


def test_planted_step_reads_one_lsb():
    codes = ideal_codes(gain=1023 / 1024, offset_lsb=0.1)
    for run in codes:
        run[3] += 1
    result = two_point_fit(codes)
    assert 0.9 <= result["max_error_lsb"] <= 1.1
    assert result["errors_lsb"][3] > 0


def test_planted_step_sign():
    codes = ideal_codes()
    for run in codes:
        run[5] -= 2
    result = two_point_fit(codes)
    assert result["errors_lsb"][5] == pytest.approx(-2)
    assert result["max_error_lsb"] == pytest.approx(2)


def test_gain_and_offset_are_reported_not_fitted_away_in_sign():
    # A converter reading 10 LSB high with 2% too much gain.
    codes = [[level + 10 + round(0.02 * (level - 511.5)) for level in linearity.LEVEL_CODES] for _ in linearity.OFFSETS_LSB]
    result = two_point_fit(codes)
    assert result["offset_lsb"] == pytest.approx(10, abs=0.6)
    assert result["gain_error_pct"] == pytest.approx(2, abs=0.1)
    negative = two_point_fit([[2 * 511.5 - code for code in run[::-1]] for run in ideal_codes(gain=0.95)])
    assert negative["gain_error_pct"] == pytest.approx(-5, abs=0.2)


# WORST OF UNEQUAL ERRORS, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(1, -2), (-2, 1)])
def test_worst_error_in_both_orders(first, second):
    codes = ideal_codes()
    for run in codes:
        run[2] += first
        run[5] += second
    assert two_point_fit(codes)["max_error_lsb"] == pytest.approx(2)


# GARBLED INPUT

def test_parse_codes_reads_a_run_log():
    text = (CASES / "convert_run.log").read_text()
    assert parse_codes(text) == [64, 192, 320, 448, 576, 704, 832, 960]


@pytest.mark.parametrize("text", [
    "code_0 = 64\ncode_1 = 192\n",
    "code_0 = 64.5\n" + "".join(f"code_{k} = 1\n" for k in range(1, 8)),
    "".join(f"code_{k} = 1\n" for k in range(7)) + "code_7 = 2048\n",
    "".join(f"code_{k} = 1\n" for k in range(7)) + "code_7 = nan\n",
    "".join(f"code_{k} = 1\n" for k in range(7)) + "code_7 = failed\n",
    "",
])
def test_parse_codes_refuses_garbled_logs(text):
    with pytest.raises(MeasurementError):
        parse_codes(text)


def test_fit_refuses_missing_run_or_level():
    codes = ideal_codes()
    with pytest.raises(MeasurementError):
        two_point_fit(codes[:3])
    codes[1] = codes[1][:7]
    with pytest.raises(MeasurementError):
        two_point_fit(codes)


def test_fit_refuses_falling_codes():
    with pytest.raises(MeasurementError):
        two_point_fit([run[::-1] for run in ideal_codes()])


# SUPPLY NOISE SHIFT

@pytest.mark.parametrize("first, second", [([100, 513, 900], [99, 511, 900]), ([99, 511, 900], [100, 513, 900])])
def test_max_shift_picks_the_worst_run_in_both_orders(first, second):
    assert linearity.max_shift([100, 511, 900], [first, second]) == 2


def test_max_shift_sees_a_fall_as_well_as_a_rise():
    assert linearity.max_shift([100, 511, 900], [[100, 511, 897]]) == 3
    assert linearity.max_shift([100, 511, 900], [[100, 511, 900]]) == 0


def test_max_shift_refuses_short_or_missing_runs():
    with pytest.raises(MeasurementError):
        linearity.max_shift([100, 511, 900], [[100, 511]])
    with pytest.raises(MeasurementError):
        linearity.max_shift([100, 511, 900], [])


def search(transition, rounds=4):
    """Bisection of an ideal quantiser whose code steps from 600 to 601 at the given input."""
    def code(x):
        return 601 if x >= transition else 600
    interval = (-1.0, code(-1.0), 1.0, code(1.0))
    for _ in range(rounds):
        interval = linearity.narrow(interval, code((interval[0] + interval[2]) / 2))
    return interval


@pytest.mark.parametrize("transition", [0.3, -0.3, 0.93, -0.99])
def test_narrow_closes_on_the_transition_to_an_eighth(transition):
    lo, code_lo, hi, code_hi = search(transition)
    assert hi - lo == pytest.approx(0.125)
    assert lo < transition <= hi
    assert (code_lo, code_hi) == (600, 601)


def test_narrow_keeps_the_side_of_the_step_in_both_orders():
    assert linearity.narrow((-1.0, 600, 1.0, 601), 600) == (0.0, 600, 1.0, 601)
    assert linearity.narrow((-1.0, 600, 1.0, 601), 601) == (-1.0, 600, 0.0, 601)


def test_narrow_refuses_an_interval_without_a_transition():
    with pytest.raises(linearity.MeasurementError):
        linearity.narrow((-1.0, 600, 1.0, 600), 600)


def search_upward(transition, rounds=4, span=1.5):
    """Bisection from a measured start at 0 with the top of the span not measured."""
    def code(x):
        return 601 if x >= transition else 600
    interval = (0.0, code(0.0), span, None)
    for _ in range(rounds):
        interval = linearity.narrow(interval, code((interval[0] + interval[2]) / 2))
    return interval


@pytest.mark.parametrize("transition", [0.02, 0.45, 1.2, 1.4])
def test_narrow_from_an_unmeasured_top_closes_within_the_span(transition):
    lo, code_lo, hi, code_hi = search_upward(transition)
    assert hi - lo == pytest.approx(1.5 / 16)
    assert lo < transition <= hi
    assert (code_lo, code_hi) == (600, 601)


@pytest.mark.parametrize("transition", [1.45, 1.6])
def test_narrow_leaves_the_top_unmeasured_when_no_midpoint_reaches_the_transition(transition):
    assert search_upward(transition)[3] is None
