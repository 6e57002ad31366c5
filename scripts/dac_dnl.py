"""DNL of a binary-weighted DAC from its measured bit weights."""

import math

import numpy as np

BITS = 10
CODES = 1 << BITS
SPLIT_BIT = 5


def _checked(weights):
    try:
        values = np.array([float(w) for w in weights], dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"bit weights must be numbers: {error}") from None
    if values.shape != (BITS,):
        raise ValueError(f"expected {BITS} bit weights, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("bit weights must be finite")
    if np.any(values <= 0):
        raise ValueError("bit weights must be positive")
    return values


def _first_largest(values, tie=1e-9):
    """Index of the first value whose magnitude is the largest within rounding."""
    magnitude = np.abs(values)
    return int(np.flatnonzero(magnitude >= magnitude.max() - tie)[0])


def levels(weights):
    """DAC output of every code; weights[k] is the weight of bit k."""
    values = _checked(weights)
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ values


def lsb(weights):
    """End-point LSB: full-scale span over 1023 steps."""
    return float(np.sum(_checked(weights))) / (CODES - 1)


def dnl(weights):
    """DNL in LSB of the step into each code; element c - 1 belongs to code c."""
    output = levels(weights)
    return np.diff(output) / lsb(weights) - 1.0


def worst_dnl(weights):
    """(code, DNL) of the largest DNL magnitude; the lowest code wins a tie."""
    values = dnl(weights)
    index = _first_largest(values)
    return index + 1, float(values[index])


def split_steps(weights):
    """Steps in LSB into every 32nd code, where the LSB array hands over to the MSB array."""
    steps = np.diff(levels(weights)) / lsb(weights)
    codes = np.arange(1 << SPLIT_BIT, CODES, 1 << SPLIT_BIT)
    return codes, steps[codes - 1]


def net_step(weights):
    """The step at every 32nd code that lies furthest from 1 LSB, in LSB."""
    _, steps = split_steps(weights)
    return float(steps[int(np.argmax(np.abs(steps - 1.0)))])


def dnl_change(weights, reference):
    """Largest DNL difference in LSB between two sets of weights, with its code and sign."""
    difference = dnl(weights) - dnl(reference)
    index = _first_largest(difference)
    return index + 1, float(difference[index])


def crossing(values, metric, limit):
    """Largest swept value whose metric magnitude stays within limit.

    values must rise from 0 and metric must start within the limit. Between
    points the metric is taken as linear. Returns (bound, reached), where
    reached is False when no point of the sweep passed the limit and the
    bound is then the last swept value.
    """
    values = [float(v) for v in values]
    metric = [abs(float(m)) for m in metric]
    if len(values) != len(metric) or len(values) < 2:
        raise ValueError("a sweep needs at least two points, each with a metric")
    if any(not math.isfinite(v) for v in values + metric):
        raise ValueError("sweep points must be finite")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError("swept values must rise")
    if limit <= 0 or metric[0] > limit:
        raise ValueError("the first sweep point already breaks the limit")
    for (x0, m0), (x1, m1) in zip(zip(values, metric), zip(values[1:], metric[1:])):
        if m1 > limit:
            return x0 + (limit - m0) / (m1 - m0) * (x1 - x0), True
    return values[-1], False
