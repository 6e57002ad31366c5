"""DNL at the major carries of the transistor converter: every transition of codes 255, 256, 511,
512, 767, 768, 479 and 480 bracketed by the converter's codes to 1/16 LSB, each round of
conversions placed from the DAC residues of the rounds before it, all of a round in one deck.
With --plain it bisects transitions 511 and 512 alone from a window of +/- 1 LSB to 1/64 LSB,
the check of the bench's placement."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import spicedeck
import transitions as tr

DECK = spicedeck.ROOT / "benches" / "dnl.sp"
SLOTS = 24                     # conversions a deck can hold

CODES = (255, 256, 511, 512, 767, 768, 479, 480)
# Codes per nominal LSB of input at tt, from the convert bench; it only places the first round.
GAIN = 1.0235
PLAN_LSB_V = tr.NOMINAL_LSB_V / GAIN
RESOLUTION_LSB = 1 / 16
# Brackets are planned a little inside the resolution, since the LSB that judges them is
# measured only at the end; the converter's LSB lies within 1 % of PLAN_LSB_V at the
# three corners.
PLAN_MARGIN = 0.95
ROUNDS = 5
# The first round's LSB at each corner: the end-point LSB of transitions 255 and 769 that
# this bench measured without mismatch in its runs of 2026-12-23 on 3f604f1 with the bench
# not yet committed. With it the first round lands within a few hundredths of an LSB of
# each transition there, and most transitions close with one more conversion. A stale
# value only costs conversions.
PRIOR_LSB_V = {"tt": 2.29160e-3, "ss_1v62_m40": 2.29513e-3, "ff_1v98_125": 2.28514e-3}

# A conversion whose residues stray further than this from its own code's trial levels on
# an ideal DAC did not convert as its code says: its DAC was not at the trial code when
# the comparator decided, or the transient went wrong. Gain, offset and bit errors left
# at most 3.7 LSB at the three corners.
PATH_LIMIT_LSB = 16

PLAIN_TRANSITIONS = (511, 512)
PLAIN_WINDOW_LSB = 1.0
PLAIN_RESOLUTION_LSB = 1 / 64
PLAIN_ROUNDS = 8               # 2 LSB halved seven times is 1/64 LSB


class Converter:
    """Runs rounds of conversions in decks of the bench and keeps every conversion as (input, code, residues)."""

    def __init__(self, folder):
        self.folder, self.points, self.decks, self.reruns = folder, [], 0, []

    def convert(self, inputs_v):
        for start in range(0, len(inputs_v), SLOTS):
            chunk = inputs_v[start:start + SLOTS]
            name = f"round{self.decks}"
            parameters = {f"vd{index}": f"{v:.12g}" for index, v in enumerate(chunk)}
            deck = spicedeck.compose(DECK, parameters, {"conversions": str(len(chunk))})
            # A conversion whose code and residues disagree by hundreds of LSB came from
            # logic outputs that d_cosim dropped, before the shim sent every output low
            # at its first step (the note on the converter benches). Such a deck runs
            # once more, and is said so; a second disagreement fails.
            try:
                points = self.run(name, deck, chunk)
            except tr.MeasurementError as error:
                if "stray" not in str(error):
                    raise
                self.reruns.append(f"{name}: {error}")
                points = self.run(f"{name}_again", deck, chunk)
            self.points += points
            self.decks += 1

    def run(self, name, deck, chunk):
        log = spicedeck.run({name: deck}, self.folder)[name]
        results = tr.parse(log, len(chunk))
        points = [(v, code, residues) for v, (code, residues) in zip(chunk, results)]
        check_paths(self.points, points, name)
        return points


def check_paths(earlier, points, name):
    """Fail on a conversion of a deck whose residues stray past PATH_LIMIT_LSB from its code's trial levels."""
    every = earlier + points
    slope = tr.attenuation(every) if len({v for v, _, _ in every}) > 1 else 1.0
    for index, (v, code, residues) in enumerate(points):
        misfit = tr.path_misfit(v, code, residues, slope, PLAN_LSB_V)
        if misfit > PATH_LIMIT_LSB:
            raise tr.MeasurementError(f"{name}, conversion {index} at {v * 1e3:+.4f} mV: code {code}, but its residues "
                                      f"stray {misfit:.1f} LSB from that code's trial levels")


def prior(k, lsb_v=PLAN_LSB_V):
    return (k - 512) * lsb_v


def guesses(points, ks, mismatch, prior_lsb_v=PLAN_LSB_V):
    """Each transition placed by its residue, or, where no conversion has tried its code yet,
    by the nearest transition so placed and the planning LSB; before any conversion, by the prior."""
    if not points:
        return {k: prior(k, prior_lsb_v) for k in ks}
    slope = tr.attenuation(points) if len({v for v, _, _ in points}) > 1 else 1.0
    levels = tr.placement_thresholds(points, mismatch)
    found = {k: tr.estimate(points, k, levels[tr.critical_cycle(k)], slope) for k in ks}
    placed = {k: value for k, value in found.items() if value is not None}
    if not placed:
        return {k: prior(k, prior_lsb_v) for k in ks}
    result = {}
    for k in ks:
        if k in placed:
            result[k] = placed[k]
        else:
            near = min(placed, key=lambda other: abs(other - k))
            result[k] = placed[near] + (k - near) * PLAN_LSB_V
    return result


def threshold_round(points, ks, resolution_v, prior_lsb_v=PLAN_LSB_V):
    """With mismatch, one conversion a transition placed at thresholds spread evenly across
    the bounds that every decision so far puts on the comparator's threshold, so that the
    next round knows the threshold to a part in len(ks) + 1 of those bounds. A threshold
    higher by d places a transition lower by d over the attenuation. None where the bounds
    are open, crossed or already narrow."""
    low, high = tr.threshold_bounds(points, range(tr.BITS))
    slope = tr.attenuation(points)
    if low is None or high is None or high - low <= 2 * resolution_v * slope:
        return None
    base = guesses(points, ks, True, prior_lsb_v)
    levels = tr.placement_thresholds(points, True)
    return [base[k] - (low + (high - low) * (index + 1) / (len(ks) + 1) - levels[tr.critical_cycle(k)]) / slope
            for index, k in enumerate(ks)]


def tries(points, k, lo, hi):
    """Conversions within half an LSB on the measured side of a transition open on the other:
    the steps already taken towards it, since the other transitions lie an LSB or more away."""
    if lo is not None and hi is None:
        return sum(1 for v, code, _ in points if code < k and lo - v < PLAN_LSB_V / 2)
    if hi is not None and lo is None:
        return sum(1 for v, code, _ in points if code >= k and v - hi < PLAN_LSB_V / 2)
    return 1


def search(converter, ks, resolution_lsb, rounds, mismatch, prior_lsb_v=PLAN_LSB_V):
    """Bracket every transition in ks within resolution_lsb of the measured LSB, in at most rounds decks.
    The first round converts each transition's prior, (k - 512) * prior_lsb_v."""
    resolution_v = resolution_lsb * PLAN_LSB_V * PLAN_MARGIN
    for round_index in range(rounds):
        if mismatch and round_index == 1:
            spread = threshold_round(converter.points, ks, resolution_v, prior_lsb_v)
            if spread:
                converter.convert(sorted(set(spread)))
                continue
        guess = guesses(converter.points, ks, mismatch, prior_lsb_v)
        inputs = []
        for k in ks:
            lo, hi = tr.bracket(converter.points, k)
            inputs += tr.next_inputs(lo, hi, guess[k], resolution_v, tries(converter.points, k, lo, hi))
        if not inputs:
            return
        converter.convert(sorted(set(inputs)))
    open_ones = [k for k in ks if None in tr.bracket(converter.points, k)]
    if open_ones:
        raise tr.MeasurementError(f"transition(s) {open_ones} still open on one side after {rounds} rounds")


def brackets(converter, ks, resolution_lsb):
    found = {k: tr.bracket(converter.points, k) for k in ks}
    open_ones = [k for k, ends in found.items() if None in ends]
    if open_ones:
        raise tr.MeasurementError(f"transition(s) {open_ones} open on one side")
    middles = {k: (lo + hi) / 2 for k, (lo, hi) in found.items()}
    first, last = min(ks), max(ks)
    lsb = (middles[last] - middles[first]) / (last - first)
    wide = [k for k, (lo, hi) in found.items() if (hi - lo) / lsb > resolution_lsb * (1 + 1e-9)]
    if wide:
        raise tr.MeasurementError(f"transition(s) {wide} not bracketed within {resolution_lsb:.4g} LSB "
                                  f"({', '.join(f'{(found[k][1] - found[k][0]) / lsb:.4f}' for k in wide)} LSB)")
    return found, middles


def threshold_at(converter, k, lo, hi):
    """The comparator's threshold at transition k's cycle, in volts at top_m, and half its
    bracket: between minus the residues of that cycle in the two conversions nearest the
    transition that tried code k there, one decided low and one high. None where no
    conversion on one side tried it, which a code that the search skips can leave."""
    cycle = tr.critical_cycle(k)
    tried = [(v, residues[cycle], tr.decision(code, cycle)) for v, code, residues in converter.points
             if tr.trial(code, cycle) == k]
    below = [item for item in tried if not item[2] and item[0] <= lo]
    above = [item for item in tried if item[2] and item[0] >= hi]
    if not below or not above:
        return None
    low_end, high_end = max(below)[1], min(above)[1]
    return -(low_end + high_end) / 2, abs(low_end - high_end) / 2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def major_carries(converter):
    ks = sorted({k for code in CODES for k in (code, code + 1)})
    corner = os.environ.get("SIGNOFF_CORNER", "")
    prior_lsb_v = PRIOR_LSB_V.get(corner, PLAN_LSB_V)
    print(f"first round placed with an LSB of {prior_lsb_v * 1e3:.5f} mV"
          + ("" if corner in PRIOR_LSB_V else f" (none is recorded for corner {corner!r})"))
    search(converter, ks, RESOLUTION_LSB, ROUNDS, bool(os.environ.get("SIGNOFF_SEED")), prior_lsb_v)
    found, middles = brackets(converter, ks, RESOLUTION_LSB)
    result, lsb = tr.widths(middles, CODES)
    slope = tr.attenuation(converter.points)
    lsb_top = slope * lsb

    print("Every transition is bracketed by two conversions of the converter, one below and one above it, "
          f"at most 1/16 LSB apart; a width is the difference of two bracket middles, good to 1/16 LSB. "
          f"The LSB is the end-point LSB of transitions {ks[0]} and {ks[-1]}.")
    for k in ks:
        lo, hi = found[k]
        print(f"transition {k}: between {lo * 1e3:+.5f} and {hi * 1e3:+.5f} mV, cycle {tr.critical_cycle(k)}")
        print(f"transition_{k}_mv = {middles[k] * 1e3:.5f}")
    for code, width in result.items():
        print(f"width_{code}_lsb = {width:.4f}")
        print(f"dnl_{code}_lsb = {width - 1:+.4f}")
    code, dnl = tr.worst(result)
    print(f"worst_code = {code}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"max_abs_dnl_lsb = {abs(dnl):.4f}")

    # THRESHOLD OF THE FIRST DECISION AGAINST THE LAST
    first_found = threshold_at(converter, 512, *found[512])
    if first_found is None:
        raise tr.MeasurementError("no conversions either side of transition 512 place the first decision's threshold")
    first, first_half = first_found
    last = {k: threshold_at(converter, k, *found[k]) for k in ks if tr.critical_cycle(k) == tr.BITS - 1}
    missing = [k for k, value in last.items() if value is None]
    if missing:
        print(f"transition(s) {missing}: no conversion either side tried the code in the last cycle, so they place no threshold")
    last = {k: value for k, value in last.items() if value is not None}
    if not last:
        raise tr.MeasurementError("no odd transition places the last decision's threshold")
    last_mean = sum(value for value, _ in last.values()) / len(last)
    spread = max(value for value, _ in last.values()) - min(value for value, _ in last.values())
    print("Thresholds are in volts at top_m, where the residue is read: minus the mean residue of the decision's "
          "cycle in the two conversions that bracket a transition. The first decision sets transition 512, the "
          f"last decision the odd transitions {', '.join(map(str, last))}.")
    print(f"first_threshold_mv = {first * 1e3:.5f}")
    print(f"first_threshold_half_bracket_mv = {first_half * 1e3:.5f}")
    print(f"last_threshold_mv = {last_mean * 1e3:.5f}")
    print(f"last_threshold_spread_lsb = {spread / lsb_top:.4f}")
    print(f"first_last_difference_lsb = {(first - last_mean) / lsb_top:+.4f}")
    print(f"attenuation = {slope:.6f}")


def plain(converter):
    """Transitions 511 and 512 by bisection alone: both ends of a window of +/- 1 LSB about the
    prior converted, then the middle of each bracket, one conversion a transition a round."""
    ks = PLAIN_TRANSITIONS
    converter.convert([prior(k) + side * PLAIN_WINDOW_LSB * PLAN_LSB_V for k in ks for side in (-1, 1)])
    for _ in range(PLAIN_ROUNDS - 1):
        inputs = []
        for k in ks:
            lo, hi = tr.bracket(converter.points, k)
            if lo is None or hi is None:
                raise tr.MeasurementError(f"transition {k} lies outside the window of +/- {PLAIN_WINDOW_LSB} LSB")
            if hi - lo > PLAIN_RESOLUTION_LSB * PLAN_LSB_V * PLAN_MARGIN:
                inputs.append((lo + hi) / 2)
        if not inputs:
            break
        converter.convert(inputs)
    found = {k: tr.bracket(converter.points, k) for k in ks}
    for k, (lo, hi) in found.items():
        print(f"transition {k}: between {lo * 1e3:+.5f} and {hi * 1e3:+.5f} mV")
        print(f"plain_transition_{k}_mv = {(lo + hi) / 2 * 1e3:.5f}")
        print(f"plain_bracket_{k}_lsb = {(hi - lo) / PLAN_LSB_V:.4f}")


def figure(text, name):
    """The one value that a bench log prints as `name = value`."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(values) != 1:
        raise tr.MeasurementError(f"expected one {name} line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise tr.MeasurementError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise tr.MeasurementError(f"{name} is not finite")
    return value


def compare(bench_text, plain_text):
    """{k: (bench, plain, difference in LSB)} for transitions 511 and 512, in the bench's LSB."""
    lsb = figure(bench_text, "lsb_mv")
    if not lsb > 0:
        raise tr.MeasurementError(f"lsb_mv = {lsb} is not positive")
    result = {}
    for k in PLAIN_TRANSITIONS:
        bench, plain = figure(bench_text, f"transition_{k}_mv"), figure(plain_text, f"plain_transition_{k}_mv")
        result[k] = (bench, plain, (bench - plain) / lsb)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plain", action="store_true", help="bisect transitions 511 and 512 alone to 1/64 LSB")
    parser.add_argument("--compare", nargs=2, metavar=("BENCH_LOG", "PLAIN_LOG"),
                        help="compare the bench's transitions 511 and 512 with the plain bisection's")
    arguments = parser.parse_args()
    if arguments.compare:
        found = compare(*(Path(path).read_text() for path in arguments.compare))
        for k, (bench_mv, plain_mv, difference) in found.items():
            print(f"transition {k}: bench {bench_mv:+.5f} mV, plain bisection {plain_mv:+.5f} mV, difference {difference:+.4f} LSB")
        worst = max(abs(difference) for _, _, difference in found.values())
        print(f"check_difference_lsb = {worst:.4f}")
        if worst > RESOLUTION_LSB:
            raise tr.MeasurementError(f"the bench and the plain bisection differ by {worst:.4f} LSB, more than 1/16")
        return
    converter = Converter(Path(os.environ.get("SIGNOFF_DIR", "build/dnl")))
    if arguments.plain:
        plain(converter)
    else:
        major_carries(converter)
    for rerun in converter.reruns:
        print(f"run again: {rerun}")
    print(f"conversions = {len(converter.points)}")
    print(f"decks = {converter.decks}")
    print(f"decks_run_again = {len(converter.reruns)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (tr.MeasurementError, spicedeck.SimulationError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        sys.exit(1)
