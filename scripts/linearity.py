"""Two-point fit of the DC linearity bench: eight levels, each converted at several offsets."""

import math
import re

LEVEL_CODES = [64 + 128 * k for k in range(8)]
OFFSETS_LSB = [-0.375, -0.125, 0.125, 0.375]
FULL_SCALE = 1023


class MeasurementError(ValueError):
    pass


def level_input_lsb(level_code, offset_lsb):
    """Differential input in LSB above the code-512 transition's midpoint, as the bench applies it."""
    return level_code - 511.5 + offset_lsb


def parse_codes(text, count=len(LEVEL_CODES)):
    """The codes code_0 ... code_{count-1} that a conversion run printed, in order."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*code_(\d+)\s*=\s*(\S+)", text):
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"code_{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number != round(number) or not 0 <= number <= FULL_SCALE:
            raise MeasurementError(f"code_{name} = {value} is not a 10-bit code")
        if int(name) in found and found[int(name)] != number:
            raise MeasurementError(f"code_{name} printed twice with different values")
        found[int(name)] = int(number)
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"no code printed for level(s) {missing}")
    return [found[index] for index in range(count)]


def two_point_fit(codes, offsets=OFFSETS_LSB, levels=LEVEL_CODES):
    """Errors after a straight line through the mean codes of the first and last levels.

    codes[j][k] is the code of level k converted at offsets[j]. The ideal mean code of
    level k is levels[k], since the offsets are symmetric about the code centre.
    """
    if len(codes) != len(offsets) or not offsets:
        raise MeasurementError(f"expected {len(offsets)} runs, got {len(codes)}")
    for run in codes:
        if len(run) != len(levels):
            raise MeasurementError(f"expected {len(levels)} codes a run, got {len(run)}")
        for code in run:
            if not isinstance(code, (int, float)) or not math.isfinite(code) or code != round(code) or not 0 <= code <= FULL_SCALE:
                raise MeasurementError(f"{code!r} is not a 10-bit code")
    if abs(sum(offsets)) > 1e-9:
        raise MeasurementError("the offsets must be symmetric about the code centre")

    means = [sum(run[k] for run in codes) / len(codes) for k in range(len(levels))]
    gain = (means[-1] - means[0]) / (levels[-1] - levels[0])
    if gain <= 0:
        raise MeasurementError("the codes do not rise with the input")
    intercept = means[0] - gain * levels[0]

    errors = [mean - (gain * level + intercept) for mean, level in zip(means, levels)]
    single = [code - (gain * (level + offset) + intercept)
              for run, offset in zip(codes, offsets) for code, level in zip(run, levels)]
    # The code centre at zero differential input sits at 511.5.
    offset_lsb = gain * 511.5 + intercept - 511.5
    return {
        "max_error_lsb": max(map(abs, errors)),
        "max_single_error_lsb": max(map(abs, single)),
        "offset_lsb": offset_lsb,
        "gain_error_pct": (gain - 1) * 100,
        "mean_codes": means,
        "errors_lsb": errors,
    }


def ideal_codes(gain=1.0, offset_lsb=0.0, offsets=OFFSETS_LSB, levels=LEVEL_CODES):
    """Codes of an ideal quantiser with the given gain and offset, for tests and references."""
    return [[min(FULL_SCALE, max(0, math.floor(gain * level_input_lsb(level, offset) + 512 + offset_lsb)))
             for level in levels] for offset in offsets]


def max_shift(quiet, noisy_runs):
    """Largest code change of any noisy run from the quiet one, level by level."""
    if not noisy_runs:
        raise MeasurementError("no noisy run to compare")
    for run in noisy_runs:
        if len(run) != len(quiet):
            raise MeasurementError(f"expected {len(quiet)} codes a run, got {len(run)}")
    return max(abs(code - reference) for run in noisy_runs for code, reference in zip(run, quiet))


def narrow(interval, code_mid):
    """One bisection step on (lo, code_lo, hi, code_hi), given the code at the midpoint.

    The two ends always keep different codes, so a code transition stays inside.
    code_hi may be None while the top end has not been measured, and is then taken
    to differ from code_lo."""
    lo, code_lo, hi, code_hi = interval
    if code_lo == code_hi:
        raise MeasurementError(f"no code transition between {lo:+.4f} and {hi:+.4f} LSB (both code {code_lo})")
    mid = (lo + hi) / 2
    if code_mid == code_lo:
        return (mid, code_mid, hi, code_hi)
    return (lo, code_lo, mid, code_mid)
