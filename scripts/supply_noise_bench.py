"""Codes at three DC inputs, each placed beside a code transition, quiet and with supply noise at two phases."""

import os
import sys
from pathlib import Path

import linearity
import spicedeck

LEVELS = 3
# Above: the input sits just above a transition, so a fall of 1/8 LSB moves one code
# and of 1.125 LSB two. Below: the same for a rise.
SIDES = ("above", "below", "above")
# The search runs upward from the ideal code centre. A code 1.5 LSB wide (DNL of
# +0.5) already breaks the specification, so the next transition lies within the
# span, and four halvings close on it to 3/32 LSB. A transition in the top 3/32 of
# the span is never bracketed, and the bench then fails.
SPAN_LSB = 1.5
ROUNDS = 4
NOISY = {"comparator_edge": {"noise": 1, "phase": 0}, "dac_edge": {"noise": 1, "phase": 1}}


def offsets(values):
    return {f"offset{level}": f"{value:.6f}" for level, value in enumerate(values)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply_noise"))
    deck = spicedeck.ROOT / "benches" / "supply_noise.sp"

    def convert(runs):
        logs = spicedeck.run({name: spicedeck.compose(deck, settings) for name, settings in runs.items()}, folder)
        return {name: linearity.parse_codes(logs[name], count=LEVELS) for name in runs}

    # TRANSITION SEARCH, QUIET
    # The code at the top of the span is taken as the next one up, and is measured
    # as soon as a midpoint reads it.
    start = convert({"search0": {"noise": 0, **offsets([0.0] * LEVELS)}})["search0"]
    intervals = [(0.0, code, SPAN_LSB, None) for code in start]
    for round_index in range(1, ROUNDS + 1):
        mids = [(lo + hi) / 2 for lo, _, hi, _ in intervals]
        codes = convert({f"search{round_index}": {"noise": 0, **offsets(mids)}})[f"search{round_index}"]
        intervals = [linearity.narrow(interval, code) for interval, code in zip(intervals, codes)]
    for level, (lo, code_lo, _, code_hi) in enumerate(intervals):
        if code_hi is None:
            raise linearity.MeasurementError(
                f"level {level}: code {code_lo} still reads at {lo:+.4f} LSB, and no code above it was "
                f"seen within {SPAN_LSB} LSB of the code centre")

    chosen, quiet = [], []
    for (lo, code_lo, hi, code_hi), side in zip(intervals, SIDES):
        chosen.append(hi if side == "above" else lo)
        quiet.append(code_hi if side == "above" else code_lo)
    for level, ((lo, code_lo, hi, code_hi), side) in enumerate(zip(intervals, SIDES)):
        print(f"level {level}: transition {code_lo} to {code_hi} between {lo:+.4f} and {hi:+.4f} LSB, "
              f"input {chosen[level]:+.4f} LSB ({side})")
        print(f"transition{level}_lsb = {(lo + hi) / 2:.4f}")

    # SUPPLY NOISE AT THE CHOSEN INPUTS
    noisy = convert({name: {**settings, **offsets(chosen)} for name, settings in NOISY.items()})
    print(f"codes quiet: {' '.join(map(str, quiet))}")
    for name, run in noisy.items():
        print(f"codes {name}: {' '.join(map(str, run))}")
    shift = linearity.max_shift(quiet, list(noisy.values()))
    print(f"max_shift_lsb = {shift}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"supply_noise: {error}", file=sys.stderr)
        sys.exit(1)
