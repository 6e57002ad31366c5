import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sndr import MeasurementError, measure, record_sndr

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sndr.py"
LSB = 2.4 / 1024
LENGTH = 4096
CYCLES = 2047
BACKED_OFF = 10 ** (-0.5 / 20)
SHRUNK_GAIN = 0.941


def tone_codes(amplitude, gain=1.0, length=LENGTH, cycles=CYCLES, noise_lsb=0.0, seed=11):
    """Codes of an ideal quantiser for a coherent sine of the given peak in volts.

    The DAC weights are scaled by gain, so the full scale is gain * 1.2 V and one
    code is gain LSB of input. Noise is added before quantisation.
    """
    samples = np.arange(length)
    volts = amplitude * np.sin(2 * np.pi * cycles * samples / length + 0.3)
    if noise_lsb:
        volts = volts + np.random.default_rng(seed).normal(0.0, noise_lsb * LSB, length)
    return np.clip(np.floor(volts / (gain * LSB) + 512), 0, 1023).astype(int)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN ANSWERS

def test_ideal_quantiser_at_minus_half_dbfs():
    # 6.02 * 10 + 1.76 - 0.5 = 61.46 dB, a peak of 512 * 10^(-0.5/20) = 483.36 codes
    result = measure(tone_codes(1.2 * BACKED_OFF), CYCLES)
    assert result["sndr_db"] == pytest.approx(61.46, abs=0.3)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["enob_bits"] == pytest.approx(9.92, abs=0.05)
    assert result["tone_amplitude_codes"] == pytest.approx(483.36, abs=0.5)


def test_one_lsb_of_noise_before_quantisation():
    # 10 log10((483.36^2 / 2) / (1/12 + 1)) = 50.33 dB
    result = measure(tone_codes(1.2 * BACKED_OFF, noise_lsb=1.0), CYCLES)
    assert result["sndr_db"] == pytest.approx(50.33, abs=0.5)


def test_half_scale_tone_reads_six_db_lower():
    # 6.02 * 10 + 1.76 - 6.02 = 55.94 dB, a peak of 256 codes
    result = measure(tone_codes(0.6), CYCLES)
    assert result["sndr_db"] == pytest.approx(55.94, abs=0.3)
    assert result["tone_amplitude_codes"] == pytest.approx(256, abs=0.5)


def test_nyquist_bin_counts_once():
    # A 400-code tone over a 20-code square wave at fs/2: 10 log10((400^2 / 2) / 20^2) = 23.01 dB
    samples = np.arange(LENGTH)
    codes = np.round(512 + 400 * np.sin(2 * np.pi * CYCLES * samples / LENGTH + 0.3)).astype(int) + 20 * (-1) ** samples
    assert measure(codes, CYCLES)["sndr_db"] == pytest.approx(23.01, abs=0.05)


def test_shrunk_gain_clips_a_full_scale_tone():
    # Gain 0.941 leaves a full scale of +/-1.129 V, so a +/-1.2 V tone reaches both end codes.
    codes = tone_codes(1.2, gain=SHRUNK_GAIN)
    with pytest.raises(MeasurementError, match="clips"):
        measure(codes, CYCLES)
    assert record_sndr(codes, CYCLES)["sndr_db"] == pytest.approx(32.7, abs=1.0)


def test_shrunk_gain_at_minus_half_dbfs_of_its_own_range():
    result = measure(tone_codes(SHRUNK_GAIN * 1.2 * BACKED_OFF, gain=SHRUNK_GAIN), CYCLES)
    assert result["sndr_db"] == pytest.approx(61.46, abs=0.3)
    assert result["tone_amplitude_codes"] == pytest.approx(483.36, abs=0.5)


@pytest.mark.parametrize("length, cycles", [(256, 127), (1024, 3), (65536, 32749)])
def test_other_coherent_records(length, cycles):
    result = measure(tone_codes(1.2 * BACKED_OFF, length=length, cycles=cycles), cycles)
    assert 60.5 <= result["sndr_db"] <= 62.5


# REFUSED RECORDS

@pytest.mark.parametrize("length", [4000, 128, 0])
def test_refuses_a_record_of_the_wrong_length(length):
    codes = tone_codes(1.2 * BACKED_OFF, length=length, cycles=63) if length else []
    with pytest.raises(MeasurementError):
        record_sndr(codes, 63)


@pytest.mark.parametrize("bad", [1024, -1, 2.5, float("nan"), "512", None])
def test_refuses_a_bad_code(bad):
    codes = list(tone_codes(1.2 * BACKED_OFF))
    codes[100] = bad
    with pytest.raises(MeasurementError):
        record_sndr(codes, CYCLES)
    with pytest.raises(MeasurementError):
        measure(codes, CYCLES)


@pytest.mark.parametrize("cycles", [2046, 2048, 2049, 4095, 0, -1, 2047.0, True])
def test_refuses_a_bad_cycle_count(cycles):
    with pytest.raises(MeasurementError):
        record_sndr(tone_codes(1.2 * BACKED_OFF), cycles)


def test_refuses_a_record_whose_largest_bin_is_not_the_tone():
    with pytest.raises(MeasurementError, match="largest bin is 2047"):
        measure(tone_codes(1.2 * BACKED_OFF), 2045)


def test_refuses_a_record_without_a_tone():
    with pytest.raises(MeasurementError):
        record_sndr([512] * LENGTH, CYCLES)


# COMMAND LINE

def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def test_cli_prints_the_figures(tmp_path):
    file = write_codes(tmp_path / "tone.txt", tone_codes(1.2 * BACKED_OFF))
    completed = run(file, "--cycles", CYCLES)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert set(figures) == {"sndr_db", "enob_bits", "tone_amplitude_codes"}
    assert float(figures["sndr_db"]) == pytest.approx(61.46, abs=0.3)
    assert float(figures["enob_bits"]) == pytest.approx(9.92, abs=0.05)
    assert float(figures["tone_amplitude_codes"]) == pytest.approx(483.36, abs=0.5)


@pytest.mark.parametrize("line", ["5l2", "1024", "-1", "512.0", "", "nan"])
def test_cli_refuses_a_garbled_line(tmp_path, line):
    codes = [str(code) for code in tone_codes(1.2 * BACKED_OFF)]
    codes[1000] = line
    file = tmp_path / "tone.txt"
    file.write_text("\n".join(codes) + "\n")
    completed = run(file, "--cycles", CYCLES)
    assert completed.returncode != 0
    assert "sndr:" in completed.stderr


def test_cli_refuses_clipped_missing_empty_and_short_records(tmp_path):
    clipped = write_codes(tmp_path / "clipped.txt", tone_codes(1.2, gain=SHRUNK_GAIN))
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    short = write_codes(tmp_path / "short.txt", tone_codes(1.2 * BACKED_OFF, length=128, cycles=63))
    for file, cycles in ((clipped, CYCLES), (tmp_path / "absent.txt", CYCLES), (empty, CYCLES), (short, 63)):
        completed = run(file, "--cycles", cycles)
        assert completed.returncode != 0
        assert completed.stderr.strip()


def test_cli_refuses_a_missing_or_even_cycle_count(tmp_path):
    file = write_codes(tmp_path / "tone.txt", tone_codes(1.2 * BACKED_OFF))
    assert run(file).returncode != 0
    assert run(file, "--cycles", 2046).returncode != 0
    assert run(file, "--cycles", "many").returncode != 0
