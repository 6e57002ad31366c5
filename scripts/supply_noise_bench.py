"""Codes at three DC inputs, each placed beside a code transition, quiet and with supply noise,
then each transition converted half an LSB either side of it in every noise condition."""

import argparse
import os
import sys
from pathlib import Path

import linearity
import spicedeck
import transitions

DECK = spicedeck.ROOT / "benches" / "supply_noise.sp"

LEVELS = 3
# Above: the input sits just above a transition, so a fall of 1/8 LSB moves one code
# and of 1.125 LSB two. Below: the same for a rise.
SIDES = ("above", "below", "above")
# The search runs upward from the ideal code centre. A code 1.5 LSB wide (DNL of
# +0.5) already breaks the specification, so the next transition lies within the
# span, and four halvings close on it to 3/32 LSB. A transition in the top 3/32 of
# the span is never bracketed, and the bench then fails. Without mismatch the
# residues of the first deck place each transition and one deck of two inputs a
# level brackets it to the same 3/32 LSB; halving takes over where it did not.
SPAN_LSB = 1.5
ROUNDS = 4
RESOLUTION_LSB = SPAN_LSB / 2 ** ROUNDS
LEVEL_CODES = (100, 511, 923)    # the deck's levels
NOMINAL_LSB_V = 2.4 / 1024

# DISTURBANCES
# 50 mV peak at 1 MHz on AVDD and a 100 mV square wave at 8 MHz on DVDD. The tone
# runs 206.1 degrees from t = 0 to the first sampling edge (572.5 ns) and whole
# cycles from one sampling edge to the next, so each conversion samples at the same
# phase of it. The square wave switches on every clock edge of one kind: the falling
# ones, where the comparator decides, or the rising ones, where the DAC switches.
FIRST_SAMPLE_S = 572.5e-9
TONE_HZ = 1e6
DVDD_DELAY = {"comparator": "40.75n", "dac": "72n"}
# Quiet decks keep the DVDD source's edge times at zero amplitude, as its edges are
# breakpoints of the transient.
QUIET = {"dvdd_delay": DVDD_DELAY["comparator"]}
# The specification's row: the tone at 206.1 and 296.1 degrees at the sampling edge
# (source phases 0 and 90), with the DVDD edges on the comparator's and the DAC's
# clock edges.
NOISY = {"comparator_edge": (206.1, "comparator"), "dac_edge": (296.1, "dac")}
# The half-LSB row: the tone at four phases of the sampling edge, each with both
# placements of the DVDD edges.
TONE_PHASES = (0, 90, 180, 270)
CONDITIONS = {f"tone{phase:03d}_{edges}": (phase, edges) for phase in TONE_PHASES for edges in DVDD_DELAY}
HALF_LSB = 0.5

# CONDITIONS OF THE MISMATCH DRAWS
# A draw runs the half-LSB points in the two conditions of its corner ranked worst
# by `make supply-noise-shifts` on revision 417fdc7 with local changes, finished
# 2026-12-22 23:02 UTC, without mismatch (the note "Supply-noise shifts"): largest
# shift magnitude, ties by the sum of magnitudes, then in table order. Every
# shift of that run lay within 3/32 LSB, so the ranking is mostly ties at the
# bench's 1/16 LSB. The first of each corner is its worst condition, which the
# convert bench takes with --noise. Every condition runs without mismatch.
DRAW_CONDITIONS = {
    "tt": ("tone090_comparator", "tone180_comparator"),
    "ss_1v62_m40": ("tone270_dac", "tone000_comparator"),
    "ff_1v98_125": ("tone270_comparator", "tone000_comparator"),
}


def offsets(values):
    return {f"offset{slot}": f"{value:.6f}" for slot, value in enumerate(values)}


def disturbances(tone_phase, edges):
    """The board's noise parameters for the AVDD tone at tone_phase degrees at every sampling
    edge and the DVDD square wave switching on the comparator's or the DAC's clock edges."""
    if edges not in DVDD_DELAY:
        raise linearity.MeasurementError(f"DVDD edges {edges!r}: expected one of {sorted(DVDD_DELAY)}")
    source_phase = round(tone_phase - 360 * TONE_HZ * FIRST_SAMPLE_S, 6) % 360
    return {"avdd_tone": "0.05", "avdd_phase": f"{source_phase:.4f}", "dvdd_square": "0.1", "dvdd_delay": DVDD_DELAY[edges]}


def convert_logs(runs, folder, jobs=1):
    """Logs of each run, given as {name: (input offsets in LSB, board parameters)}, three or six a deck."""
    decks = {}
    for name, (inputs, board) in runs.items():
        if len(inputs) not in (LEVELS, 2 * LEVELS):
            raise linearity.MeasurementError(f"{name}: a deck converts {LEVELS} or {2 * LEVELS} inputs, not {len(inputs)}")
        decks[name] = spicedeck.compose(DECK, {**board, **offsets(inputs)}, {"conversions": str(len(inputs))})
    return spicedeck.run(decks, folder, jobs=jobs)


def convert(runs, folder, jobs=1):
    """Codes of each run, given as {name: (input offsets in LSB, board parameters)}, three or six a deck."""
    logs = convert_logs(runs, folder, jobs)
    return {name: linearity.parse_codes(logs[name], count=len(runs[name][0])) for name in runs}


def placed_guesses(inputs, log):
    """(codes, guesses): each level's code at its input, and the offset in LSB at which the
    residue places the transition above it, with the comparator's threshold taken as zero.
    The conversion that ended at code c tried code c + 1 in the cycle that sets transition
    c + 1, so its residue there places that transition."""
    try:
        found = transitions.parse(log, len(inputs))
    except transitions.MeasurementError as error:
        raise linearity.MeasurementError(str(error)) from None
    volts = [(LEVEL_CODES[level] - 511.5 + offset) * NOMINAL_LSB_V for level, offset in enumerate(inputs)]
    points = [(v, code, residues) for v, (code, residues) in zip(volts, found)]
    slope = transitions.attenuation(points)
    levels = transitions.placement_thresholds(points, mismatch=False)
    guesses = []
    for offset, (v, code, residues) in zip(inputs, points):
        if code >= transitions.FULL_SCALE:
            raise linearity.MeasurementError(f"code {code} has no transition above it")
        cycle = transitions.critical_cycle(code + 1)
        guesses.append(offset - (residues[cycle] + levels[cycle]) / (slope * NOMINAL_LSB_V))
    return [code for code, _ in found], guesses


def bracket_above(code, measured):
    """(lo, code, hi, code_hi) of the transition above code from (offset, code) pairs: the highest
    offset that read code and the lowest that read more. hi is None where none read more."""
    if any(other < code for _, other in measured):
        raise linearity.MeasurementError(f"a code below {code} read above the input that read {code}")
    lo = max(offset for offset, other in measured if other == code)
    above = [(offset, other) for offset, other in measured if other > code]
    hi, code_hi = min(above) if above else (None, None)
    if hi is not None and hi <= lo:
        raise linearity.MeasurementError(f"code {code_hi} read at {hi:+.4f} LSB, below {code} at {lo:+.4f} LSB")
    return lo, code, hi, code_hi


def bisect(intervals, folder, first_round):
    """Halve each interval once a deck until all are within RESOLUTION_LSB; a None top stands at SPAN_LSB."""
    intervals = [(lo, code, SPAN_LSB if hi is None else hi, code_hi) for lo, code, hi, code_hi in intervals]
    for round_index in range(first_round, first_round + ROUNDS):
        if all(hi - lo <= RESOLUTION_LSB * (1 + 1e-9) for lo, _, hi, _ in intervals):
            break
        name = f"search{round_index}"
        mids = [(lo + hi) / 2 for lo, _, hi, _ in intervals]
        codes = convert({name: (mids, QUIET)}, folder)[name]
        intervals = [linearity.narrow(interval, code) for interval, code in zip(intervals, codes)]
    return intervals


def quiet_search(folder, mismatch=False):
    """Bracket the transition above each level's ideal code centre within RESOLUTION_LSB. Returns
    (lo, code_lo, hi, code_hi) a level.

    Without mismatch the residues of the first deck place each transition, a second deck
    converts each half a bracket either side of that place, and halving goes on only
    where those two did not bracket it. With mismatch the comparator's offset is not
    known, and the search halves the span from the start."""
    # The code at the top of the span is taken as the next one up, and is measured
    # as soon as a midpoint reads it.
    log = convert_logs({"search0": ([0.0] * LEVELS, QUIET)}, folder)["search0"]
    if mismatch:
        start = linearity.parse_codes(log, count=LEVELS)
        intervals = bisect([(0.0, code, SPAN_LSB, None) for code in start], folder, 1)
    else:
        start, guesses = placed_guesses([0.0] * LEVELS, log)
        # The transition lies above the centre, which read the lower code, so a place
        # within half a bracket of the centre is closed from it.
        low = [max(guess, RESOLUTION_LSB / 2) - RESOLUTION_LSB / 2 for guess in guesses]
        low = [RESOLUTION_LSB / 2 if value <= 0 else value for value in low]
        pairs = low + [max(guess + RESOLUTION_LSB / 2, RESOLUTION_LSB) for guess in guesses]
        codes = convert({"search1": (pairs, QUIET)}, folder)["search1"]
        intervals = [bracket_above(start[level], [(0.0, start[level]), (pairs[level], codes[level]),
                                                 (pairs[level + LEVELS], codes[level + LEVELS])])
                     for level in range(LEVELS)]
        intervals = bisect(intervals, folder, 2)
    for level, (lo, code_lo, hi, code_hi) in enumerate(intervals):
        if code_hi is None:
            raise linearity.MeasurementError(
                f"level {level}: code {code_lo} still reads at {lo:+.4f} LSB, and no code above it was "
                f"seen within {SPAN_LSB} LSB of the code centre")
        if hi - lo > RESOLUTION_LSB * (1 + 1e-9):
            raise linearity.MeasurementError(f"level {level}: bracket {hi - lo:.4f} LSB wide after {ROUNDS} halvings")
    return intervals


def half_lsb_points(intervals):
    """Inputs half an LSB below each transition, then half an LSB above each."""
    transitions = [(lo + hi) / 2 for lo, _, hi, _ in intervals]
    return [transition - HALF_LSB for transition in transitions] + [transition + HALF_LSB for transition in transitions]


def half_lsb_moves(intervals, codes):
    """The half-LSB points of one condition at which its transition has passed them: a code above
    the lower one half an LSB below the quiet transition, or below the upper one half an LSB above.
    Either means that the transition moved by more than half an LSB, down or up."""
    if len(codes) != 2 * len(intervals):
        raise linearity.MeasurementError(f"expected {2 * len(intervals)} codes, got {len(codes)}")
    moved = []
    for level, (_, code_lo, _, code_hi) in enumerate(intervals):
        if code_hi is None or code_hi <= code_lo:
            raise linearity.MeasurementError(f"level {level}: no transition from {code_lo} to {code_hi}")
        if codes[level] > code_lo:
            moved.append((level, "down"))
        if codes[level + len(intervals)] < code_hi:
            moved.append((level, "up"))
    return moved


def draw_conditions(corner, seed):
    """Every condition without mismatch, the corner's two worst with it."""
    if not seed or seed == "0":
        return dict(CONDITIONS)
    if corner not in DRAW_CONDITIONS:
        raise linearity.MeasurementError(f"no worst conditions are recorded for corner {corner!r}")
    return {name: CONDITIONS[name] for name in DRAW_CONDITIONS[corner]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--half-lsb", action="store_true",
                        help="also convert each transition +/- 0.5 LSB in the noise conditions")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply_noise"))

    # TRANSITION SEARCH, QUIET
    intervals = quiet_search(folder, bool(os.environ.get("SIGNOFF_SEED")))
    chosen, quiet = [], []
    for (lo, code_lo, hi, code_hi), side in zip(intervals, SIDES):
        chosen.append(hi if side == "above" else lo)
        quiet.append(code_hi if side == "above" else code_lo)
    for level, ((lo, code_lo, hi, code_hi), side) in enumerate(zip(intervals, SIDES)):
        print(f"level {level}: transition {code_lo} to {code_hi} between {lo:+.4f} and {hi:+.4f} LSB, "
              f"input {chosen[level]:+.4f} LSB ({side})")
        print(f"transition{level}_lsb = {(lo + hi) / 2:.4f}")

    # SUPPLY NOISE AT THE CHOSEN INPUTS
    noisy = convert({name: (chosen, disturbances(*condition)) for name, condition in NOISY.items()}, folder)
    print(f"codes quiet: {' '.join(map(str, quiet))}")
    for name, run in noisy.items():
        print(f"codes {name}: {' '.join(map(str, run))}")
    shift = linearity.max_shift(quiet, list(noisy.values()))
    print(f"max_shift_lsb = {shift}")
    if not arguments.half_lsb:
        return

    # HALF AN LSB EITHER SIDE OF EACH TRANSITION
    # One deck a condition converts the three transitions minus, then plus, half an LSB.
    conditions = draw_conditions(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_SEED"))
    points = half_lsb_points(intervals)
    codes = convert({f"half_{name}": (points, disturbances(*condition)) for name, condition in conditions.items()},
                    folder, jobs=2)
    print("half-LSB inputs (LSB from the code centres): " + " ".join(f"{value:+.4f}" for value in points))
    print("half-LSB codes expected: " + " ".join(str(code_lo) for _, code_lo, _, _ in intervals) + " "
          + " ".join(str(code_hi) for _, _, _, code_hi in intervals))
    count = 0
    for name in conditions:
        moved = half_lsb_moves(intervals, codes[f"half_{name}"])
        count += len(moved)
        where = ", ".join(f"transition {intervals[level][1]} to {intervals[level][3]} moved {way}" for level, way in moved)
        print(f"half-LSB codes {name}: {' '.join(map(str, codes[f'half_{name}']))}{'  (' + where + ')' if moved else ''}")
    print(f"half-LSB conditions: {len(conditions)} ({'every condition' if len(conditions) == len(CONDITIONS) else 'the worst of this corner'})")
    print(f"half_lsb_moves = {count}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"supply_noise: {error}", file=sys.stderr)
        sys.exit(1)
