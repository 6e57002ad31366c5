"""Code transitions of the converter bracketed from its codes, placed from the DAC residue
that top_m holds at each decision, and the widths of the codes between them.

Transition k is the input at which the code steps from k - 1 to k. A conversion at
input v that reads a code of k or more puts the transition at or below v, one that
reads less puts it above. The comparator sets transition k at one cycle of the
search, the cycle that decides the lowest set bit of k, against the DAC level that
top_m holds in that cycle: the decision is high where the residue plus the
comparator's threshold at that cycle is above zero. The residue alone gives the DAC
level, never the threshold, so it only places a transition; the bracket comes from
the codes."""

import math
import re

BITS = 10
FULL_SCALE = (1 << BITS) - 1
NOMINAL_LSB_V = 2.4 / 1024


class MeasurementError(ValueError):
    pass


# THE SEARCH

def critical_cycle(k):
    """Cycle whose decision sets transition k: bit b is decided in cycle 9 - b, and k's lowest set bit is b."""
    if not 0 < k <= FULL_SCALE:
        raise MeasurementError(f"transition {k} is not between two 10-bit codes")
    return BITS - 1 - ((k & -k).bit_length() - 1)


def trial(code, cycle):
    """Trial code of a cycle in a conversion that ended at code: the bits decided before it and the trial bit."""
    bit = BITS - 1 - cycle
    return (code >> (bit + 1) << (bit + 1)) | (1 << bit)


def decision(code, cycle):
    """The decision of a cycle, read from the bit that it set in the final code."""
    return bool(code >> (BITS - 1 - cycle) & 1)


# THE DECK'S OUTPUT

def parse(text, count):
    """[(code, [residue of cycles 0..9 in volts])] of the first count conversions that a deck printed
    as `code N = C` and `residue N J = R` lines."""
    codes, residues = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["code"] and len(words) == 4 and words[2] == "=":
            key, value, target = (words[1],), words[3], codes
        elif words[:1] == ["residue"] and len(words) == 5 and words[3] == "=":
            key, value, target = (words[1], words[2]), words[4], residues
        elif words[:1] in (["code"], ["residue"]):
            raise MeasurementError(f"unparsed line: {line.strip()!r}")
        else:
            continue
        try:
            key = tuple(int(word) for word in key)
            number = float(value)
        except ValueError:
            raise MeasurementError(f"unparsed line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"not finite: {line.strip()!r}")
        if target is codes and (number != round(number) or not 0 <= number <= FULL_SCALE):
            raise MeasurementError(f"code {key[0]} = {value} is not a 10-bit code")
        if key in target and target[key] != number:
            raise MeasurementError(f"{words[0]} {' '.join(map(str, key))} printed twice with different values")
        target[key] = number
    missing = [n for n in range(count) if (n,) not in codes]
    missing += [n for n in range(count) for j in range(BITS) if (n, j) not in residues]
    if missing:
        raise MeasurementError(f"no code or residue printed for conversion(s) {sorted(set(missing))[:6]}")
    return [(int(codes[(n,)]), [residues[(n, j)] for j in range(BITS)]) for n in range(count)]


# CONSISTENCY OF A CONVERSION

def path_misfit(v, code, residues, slope, lsb_v):
    """Largest distance, in LSB at top_m, of a conversion's residues from the levels of its own
    code's trial path on an ideal DAC: slope * (v - (trial - 512) * lsb_v) in each cycle."""
    return max(abs(residue - slope * (v - (trial(code, cycle) - 512) * lsb_v))
               for cycle, residue in enumerate(residues)) / (slope * lsb_v)


# BRACKETS FROM THE CODES

def bracket(points, k):
    """(lo, hi): the highest input that read below code k and the lowest that read k or above.
    points are (input_v, code, residues). Either is None where no conversion fell on that side.
    A code k or above below an input that read less is a non-monotonic converter, and fails."""
    below = [v for v, code, _ in points if code < k]
    above = [v for v, code, _ in points if code >= k]
    lo, hi = max(below, default=None), min(above, default=None)
    if lo is not None and hi is not None and lo >= hi:
        raise MeasurementError(f"transition {k}: code {k} or above at {hi * 1e3:.5f} mV, "
                               f"but below it at {lo * 1e3:.5f} mV")
    return lo, hi


# PLACEMENT FROM THE RESIDUES

def attenuation(points):
    """Slope of the first residue against the input, which the first trial code shares in every conversion."""
    if len(points) < 2:
        raise MeasurementError("the attenuation needs two conversions")
    inputs = [v for v, _, _ in points]
    firsts = [residues[0] for _, _, residues in points]
    mean_v, mean_r = sum(inputs) / len(inputs), sum(firsts) / len(firsts)
    spread = sum((v - mean_v) ** 2 for v in inputs)
    if spread <= 0:
        raise MeasurementError("the attenuation needs two different inputs")
    slope = sum((v - mean_v) * (r - mean_r) for v, r in zip(inputs, firsts)) / spread
    if not slope > 0:
        raise MeasurementError(f"the first residue does not rise with the input (slope {slope:.4g})")
    return slope


def threshold_bounds(points, cycles):
    """(low, high) of the comparator's threshold in the given cycles, in volts at top_m, from the
    decisions that the codes give: a high decision puts the threshold above -residue, a low one
    at or below. None marks an open side. Bounds that cross, which numerical noise and the
    history of a conversion can do, are returned crossed."""
    low = high = None
    for _, code, residues in points:
        for cycle in cycles:
            bound = -residues[cycle]
            if decision(code, cycle):
                low = bound if low is None else max(low, bound)
            else:
                high = bound if high is None else min(high, bound)
    return low, high


def threshold_estimate(bounds, fallback):
    """The fallback moved inside the bounds; the middle of bounds that cross."""
    low, high = bounds
    if low is not None and high is not None and low >= high:
        return (low + high) / 2
    value = fallback if low is None else max(fallback, low)
    return value if high is None else min(value, high)


def placement_thresholds(points, mismatch):
    """Thresholds of each cycle in volts at top_m, to place transitions with. Without mismatch
    the comparator is symmetric and its threshold is taken as zero; with it, as the middle
    of the later cycles' bounds. Each cycle's own decisions then bound its threshold."""
    bounds = threshold_bounds(points, range(1, BITS))
    if mismatch and None not in bounds:
        later = (bounds[0] + bounds[1]) / 2
    else:
        later = threshold_estimate(bounds, 0.0)
    return {cycle: threshold_estimate(threshold_bounds(points, [cycle]), later) for cycle in range(BITS)}


def estimate(points, k, threshold_v, slope):
    """Transition k placed by the residue of its cycle in the conversion that passed nearest it:
    input - (residue + threshold) / attenuation. None where no conversion tried code k."""
    cycle = critical_cycle(k)
    tried = [(v, residues[cycle]) for v, code, residues in points if trial(code, cycle) == k]
    if not tried:
        return None
    v, residue = min(tried, key=lambda item: abs(item[1] + threshold_v))
    return v - (residue + threshold_v) / slope


def next_inputs(lo, hi, guess, resolution, tries=1):
    """Inputs to convert next for one transition, so that it ends bracketed within resolution.

    guess is the residue's placement. Where a measured side lies within half a resolution
    of the guess, or the guess lies beyond it, one input steps from that side: a full
    resolution, which closes the bracket, doubled for each of the tries that already fell
    on that side while the other stayed open. Otherwise two inputs half a resolution
    either side of the guess close it. A guess outside a closed bracket is wrong, and
    the bracket is then split into equal parts, at most four."""
    if lo is not None and hi is not None and hi - lo <= resolution * (1 + 1e-9):
        return []
    if lo is not None and hi is not None and not lo - resolution / 2 < guess < hi + resolution / 2:
        parts = min(4, math.ceil((hi - lo) / resolution))
        return [lo + (hi - lo) * index / parts for index in range(1, parts)]
    if lo is None and hi is None:
        return [guess]
    step = resolution * 2 ** (max(tries, 1) - 1) if hi is None or lo is None else resolution
    if lo is not None and guess - resolution / 2 <= lo:
        return [lo + step if hi is None else min(lo + step, (lo + hi) / 2)]
    if hi is not None and guess + resolution / 2 >= hi:
        return [hi - step if lo is None else max(hi - step, (lo + hi) / 2)]
    return [guess - resolution / 2, guess + resolution / 2]


# WIDTHS

def widths(transitions_v, codes):
    """{code: width in LSB} of each code, from the middles of its two transitions' brackets, and
    the LSB: the end-point LSB of the transitions measured, (T(last) - T(first)) / (last - first)."""
    missing = sorted({k for code in codes for k in (code, code + 1) if k not in transitions_v})
    if missing:
        raise MeasurementError(f"no bracket for transition(s) {missing}")
    first, last = min(transitions_v), max(transitions_v)
    if last == first:
        raise MeasurementError("the LSB needs two transitions")
    lsb = (transitions_v[last] - transitions_v[first]) / (last - first)
    if not lsb > 0:
        raise MeasurementError(f"the transitions fall with the code (LSB {lsb * 1e3:.4g} mV)")
    return {code: (transitions_v[code + 1] - transitions_v[code]) / lsb for code in codes}, lsb


def worst(result):
    """(code, DNL) of the largest |width - 1|; the first listed code wins a tie."""
    order = list(result)
    code = max(order, key=lambda key: (abs(result[key] - 1), -order.index(key)))
    return code, result[code] - 1
