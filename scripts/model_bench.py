"""Model rows: DNL and INL from a slow ramp, and SNDR of a tone near Nyquist, on parameters
taken from block runs at the corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import code_density
import model_parameters
import sndr
import spicedeck
from model_parameters import ModelError

RAMP_V = 1.3
LINEARITY_CONVERSIONS = 65536
GAIN_CONVERSIONS = 16384
TONE_CONVERSIONS = 4096
TONE_CYCLES = 2039
BACKOFF_DB = 0.5
RATE_HZ = 1e6


def ramp_input(conversions, start_v=-RAMP_V, stop_v=RAMP_V):
    """The differential input at each conversion's sampling edge (the model's own ramp)."""
    return start_v + (stop_v - start_v) * np.arange(conversions) / conversions


def full_scale(codes, inputs):
    """Centre and peak of the model's input range, from its first and last code transitions."""
    codes = np.asarray(codes)
    first, last = np.flatnonzero(codes >= 1), np.flatnonzero(codes >= 1023)
    if not len(first) or not len(last) or codes[0] != 0:
        raise ModelError("the gain ramp does not reach both ends of the code range")
    low, high = inputs[first[0]], inputs[last[0]]
    # Transitions 1 and 1023 lie 1022 LSB apart in an ideal converter of 1024 codes.
    peak = (high - low) * 1024 / 1022 / 2
    return (high + low) / 2, peak


def linearity(folder):
    params, _ = model_parameters.block_runs(folder)
    codes = model_parameters.run_model(params, folder, "ramp", {"stimulus": "ramp", "start_v": -RAMP_V, "stop_v": RAMP_V},
                                       LINEARITY_CONVERSIONS, model_parameters.noise_seed())
    result = code_density.measure(codes)
    print(f"model ramp: {LINEARITY_CONVERSIONS} conversions from {-RAMP_V} V to {RAMP_V} V, "
          f"{result['mean_hits']:.1f} hits a code")
    print(f"worst DNL {result['dnl'][result['dnl_code']]:+.3f} LSB at code {result['dnl_code']}, "
          f"worst INL {result['inl'][result['inl_code']]:+.3f} LSB at code {result['inl_code']}")
    print(f"missing codes: {result['missing_codes'] or 'none'}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"missing_codes = {len(result['missing_codes'])}")


def tone(folder):
    params, _ = model_parameters.block_runs(folder)
    seed = model_parameters.noise_seed()
    ramp = model_parameters.run_model(params, folder, "gain_ramp", {"stimulus": "ramp", "start_v": -RAMP_V, "stop_v": RAMP_V},
                                      GAIN_CONVERSIONS, seed)
    centre, peak = full_scale(ramp, ramp_input(GAIN_CONVERSIONS))
    amplitude = peak * 10 ** (-BACKOFF_DB / 20)
    frequency = TONE_CYCLES / TONE_CONVERSIONS * RATE_HZ
    codes = model_parameters.run_model(params, folder, "tone", {"stimulus": "sine", "amplitude_v": f"{amplitude:.9g}",
                                                                "frequency_hz": f"{frequency:.9g}"}, TONE_CONVERSIONS, seed + 1)
    result = sndr.measure(codes, TONE_CYCLES)
    print(f"model full scale: +/-{peak:.5f} V about {centre * 1e3:+.3f} mV, from a {GAIN_CONVERSIONS}-conversion ramp")
    print(f"tone: {amplitude:.5f} V peak ({BACKOFF_DB} dB below that full scale), {frequency / 1e3:.3f} kHz, "
          f"{TONE_CYCLES} cycles in {TONE_CONVERSIONS} conversions, no window")
    print(f"full_scale_v = {peak:.6f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    print(f"tone_amplitude_codes = {result['tone_amplitude_codes']:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("row", choices=("linearity", "sndr"))
    row = parser.parse_args().row
    folder = Path(os.environ.get("SIGNOFF_DIR", spicedeck.ROOT / "build" / f"model_{row}"))
    folder.mkdir(parents=True, exist_ok=True)
    (linearity if row == "linearity" else tone)(folder)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, spicedeck.SimulationError, code_density.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
