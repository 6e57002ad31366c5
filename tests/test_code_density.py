import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import code_density
from code_density import MeasurementError, measure

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "code_density.py"


def ramp_codes(widths=None, hits_per_lsb=20, overdrive_lsb=5):
    """Codes of a slow ramp through an ideal quantiser whose codes 1 to 1022 have the given widths in LSB.

    The ramp takes hits_per_lsb conversions per LSB, placed midway between multiples of
    1/hits_per_lsb, so a width that is such a multiple collects exactly that many hits.
    """
    widths = {} if widths is None else widths
    width = np.ones(code_density.TOP - 1)
    for code, value in widths.items():
        width[code - 1] = value
    transitions = np.concatenate([[0.0], np.cumsum(width)])
    count = int(round((transitions[-1] + 2 * overdrive_lsb) * hits_per_lsb))
    ramp = -overdrive_lsb + (np.arange(count) + 0.5) / hits_per_lsb
    return np.searchsorted(transitions, ramp, side="right")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN ANSWERS

def test_ideal_ramp_reads_zero():
    result = measure(ramp_codes())
    assert result["mean_hits"] == pytest.approx(20)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["missing_codes"] == []
    assert np.isnan(result["dnl"][0]) and np.isnan(result["dnl"][1023]) and np.isnan(result["inl"][0])


def test_wide_missing_and_narrow_codes():
    # Code 300 is 2 LSB wide, code 301 is missing and code 700 is 0.5 LSB wide, so codes
    # 1 to 1022 span 1021.5 LSB and one measured LSB is 1021.5/1022 of a true one.
    result = measure(ramp_codes({300: 2.0, 301: 0.0, 700: 0.5}))
    dnl, inl = result["dnl"], result["inl"]
    assert result["mean_hits"] == pytest.approx(20 * 1021.5 / 1022)
    assert dnl[300] == pytest.approx(1.0010, abs=0.01)    # 2 * 1022/1021.5 - 1
    assert dnl[301] == pytest.approx(-1.0, abs=0.01)
    assert dnl[700] == pytest.approx(-0.4998, abs=0.01)   # 0.5 * 1022/1021.5 - 1
    assert dnl[500] == pytest.approx(0.0005, abs=0.01)    # 1022/1021.5 - 1
    assert result["missing_codes"] == [301]

    assert inl[301] == pytest.approx(1.1473, abs=0.01)    # 301 LSB below code 301: 301 * 1022/1021.5 - 300
    assert inl[302] == pytest.approx(0.1473, abs=0.01)    # 301 * 1022/1021.5 - 301
    assert inl[701] == pytest.approx(-0.1576, abs=0.01)   # 699.5 * 1022/1021.5 - 700
    assert inl[1] == pytest.approx(0, abs=1e-12)
    assert inl[1023] == pytest.approx(0, abs=1e-12)

    assert (result["dnl_code"], result["dnl_lsb"]) == (300, pytest.approx(1.0010, abs=1e-4))
    assert (result["inl_code"], result["inl_lsb"]) == (301, pytest.approx(1.1473, abs=1e-4))


def test_several_missing_codes_are_listed_in_order():
    result = measure(ramp_codes({5: 0.0, 6: 2.0, 1000: 0.0, 1001: 2.0, 512: 0.0, 513: 2.0}))
    assert result["missing_codes"] == [5, 512, 1000]


def test_inl_follows_the_sum_of_dnl():
    rng = np.random.default_rng(7)
    widths = {code: 0.05 * rng.integers(10, 31) for code in range(1, 1023)}
    result = measure(ramp_codes(widths))
    dnl, inl = result["dnl"], result["inl"]
    assert np.allclose(inl[2:], np.cumsum(dnl[1:1023]), atol=1e-9)


# WORST OF UNEQUAL VALUES, BOTH ORDERS AND BOTH ENDS

@pytest.mark.parametrize("low_width, high_width, code, value", [
    (1.6, 0.3, 800, -0.7000),   # 0.3 * 1022/1021.9 - 1
    (0.3, 1.6, 200, -0.7000),
    (1.7, 0.4, 200, +0.6998),   # 1.7 * 1022/1022.1 - 1
    (0.4, 1.7, 800, +0.6998),
])
def test_worst_dnl_keeps_its_sign_and_code(low_width, high_width, code, value):
    result = measure(ramp_codes({200: low_width, 800: high_width}))
    assert result["dnl_code"] == code
    assert result["dnl_lsb"] == pytest.approx(abs(value), abs=0.01)
    assert result["dnl"][code] == pytest.approx(value, abs=0.01)


@pytest.mark.parametrize("low, high, code, value", [
    ((1.5, 0.5), (0.3, 1.7), 801, -0.7),
    ((1.7, 0.3), (0.5, 1.5), 101, +0.7),
    ((0.3, 1.7), (1.5, 0.5), 101, -0.7),
    ((0.5, 1.5), (1.7, 0.3), 801, +0.7),
])
def test_worst_inl_keeps_its_sign_and_code(low, high, code, value):
    # Each pair moves one transition (below code 101 or code 801) and keeps the span, so the end-point line stays exact.
    result = measure(ramp_codes({100: low[0], 101: low[1], 800: high[0], 801: high[1]}))
    assert result["inl_code"] == code
    assert result["inl_lsb"] == pytest.approx(abs(value), abs=0.01)
    assert result["inl"][code] == pytest.approx(value, abs=0.01)


def test_equal_magnitudes_give_the_lowest_code():
    result = measure(ramp_codes({200: 0.5, 800: 1.5}))
    assert (result["dnl_code"], result["dnl_lsb"]) == (200, pytest.approx(0.5, abs=1e-9))
    assert result["inl_code"] == 201


# REFUSED RECORDS

@pytest.mark.parametrize("codes", [
    [],
    [0, 1, 2.5, 1023],
    [0, 1, float("nan"), 1023],
    ["0", "1", "1023"],
    [0, 1, None, 1023],
    [True, False],
    [[0, 1], [2, 1023]],
])
def test_refuses_empty_or_non_integer_records(codes):
    with pytest.raises(MeasurementError):
        measure(codes)


@pytest.mark.parametrize("bad", [1024, -1])
def test_refuses_a_code_outside_the_range(bad):
    codes = list(ramp_codes())
    codes[1000] = bad
    with pytest.raises(MeasurementError, match=str(bad)):
        measure(codes)


def test_refuses_a_ramp_that_misses_either_end():
    codes = ramp_codes()
    with pytest.raises(MeasurementError, match="code 0"):
        measure(codes[codes > 0])
    with pytest.raises(MeasurementError, match="code 1023"):
        measure(codes[codes < 1023])


def test_refuses_too_few_hits_a_code():
    assert measure(ramp_codes(hits_per_lsb=8))["mean_hits"] == pytest.approx(8)
    with pytest.raises(MeasurementError, match="hits"):
        measure(ramp_codes(hits_per_lsb=4))


def test_whole_floats_are_taken_as_codes():
    codes = ramp_codes({300: 2.0, 301: 0.0})
    assert measure(codes.astype(float))["missing_codes"] == [301]


# COMMAND LINE

def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def test_cli_prints_the_figures(tmp_path):
    file = write_codes(tmp_path / "ramp.txt", ramp_codes({300: 2.0, 301: 0.0, 700: 0.5}))
    completed = run(file)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert "dnl_lsb = 1.0010" in lines
    assert "inl_lsb = 1.1473" in lines
    assert "missing_codes = 1" in lines
    assert any("code 300" in line for line in lines)
    assert any("code 301" in line for line in lines)


@pytest.mark.parametrize("line", ["5l2", "1024", "-1", "512.0", "", "nan", "512 513", "5_12"])
def test_cli_refuses_a_garbled_line(tmp_path, line):
    codes = [str(code) for code in ramp_codes()]
    codes[5000] = line
    file = tmp_path / "ramp.txt"
    file.write_text("\n".join(codes) + "\n")
    completed = run(file)
    assert completed.returncode != 0
    assert "code_density:" in completed.stderr


def test_cli_refuses_missing_empty_and_short_files(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    short = write_codes(tmp_path / "short.txt", ramp_codes(hits_per_lsb=2))
    for file in (tmp_path / "absent.txt", empty, short):
        completed = run(file)
        assert completed.returncode != 0
        assert completed.stderr.strip()
    assert run().returncode != 0
