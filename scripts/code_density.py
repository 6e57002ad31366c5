import argparse
import re
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
TOP = CODES - 1
# Below 8 hits a code the histogram resolves DNL in steps coarser than 1/8 LSB,
# a quarter of the 0.5 LSB DNL limit.
MIN_MEAN_HITS = 8
INTEGER_LINE = re.compile(r"\s*-?[0-9]+\s*")


class MeasurementError(ValueError):
    pass


def checked_codes(codes):
    """The codes as an integer array, refused unless every one is a whole number in 0..1023."""
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the record is not a sequence of codes: {error}") from None
    if values.size == 0:
        raise MeasurementError("the record holds no codes")
    if values.ndim != 1:
        raise MeasurementError(f"the record must be one sequence of codes, got shape {values.shape}")
    if values.dtype.kind == "f":
        whole = np.isfinite(values) & (values == np.round(values))
        if not np.all(whole):
            raise MeasurementError(f"{values[~whole][0]!r} is not an integer code")
    elif values.dtype.kind not in "iu":
        raise MeasurementError(f"codes must be integers, got {values.dtype} values such as {values[0]!r}")
    outside = values[(values < 0) | (values > TOP)]
    if outside.size:
        raise MeasurementError(f"code {outside[0]} is outside 0..{TOP}")
    return values.astype(np.int64)


def read_codes(path):
    """The codes of a file that holds one integer code a line."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not INTEGER_LINE.fullmatch(line):
            raise MeasurementError(f"{path} line {number} is not an integer code: {line!r}")
        codes.append(int(line))
    return checked_codes(codes)


def _worst(values, tie=1e-9):
    """(code, magnitude) of the largest magnitude; the lowest code wins a tie, NaN counts as zero."""
    magnitude = np.abs(np.nan_to_num(values, nan=0.0))
    code = int(np.flatnonzero(magnitude >= magnitude.max() - tie)[0])
    return code, float(magnitude[code])


def measure(codes):
    """DNL and INL in LSB from the code density of a ramp that overdrives both ends.

    DNL of code k (1 to 1022) is its hits over the mean hits of codes 1 to 1022, less
    one. The transition T[k] from code k - 1 to code k lies at the number of hits below
    code k. INL is end-point INL at the lower transition of each code: INL of code k
    (1 to 1023) is the distance of T[k] from the straight line through T[1] and T[1023],
    in LSB, so INL of code k is the sum of the DNL of codes 1 to k - 1. The arrays dnl
    and inl are indexed by code and hold NaN where a figure is not defined (dnl at codes
    0 and 1023, inl at code 0).
    """
    values = checked_codes(codes)
    hits = np.bincount(values, minlength=CODES)
    if hits[0] == 0 or hits[TOP] == 0:
        end = 0 if hits[0] == 0 else TOP
        raise MeasurementError(f"the ramp never reaches code {end}, so it does not overdrive both ends")
    inner = hits[1:TOP]
    mean = float(inner.mean())
    if mean < MIN_MEAN_HITS:
        raise MeasurementError(f"{mean:.2f} hits a code on average, fewer than {MIN_MEAN_HITS}")

    dnl = np.full(CODES, np.nan)
    dnl[1:TOP] = inner / mean - 1.0

    # END-POINT INL
    transitions = np.cumsum(hits)[:TOP].astype(float)
    step = (transitions[-1] - transitions[0]) / (TOP - 1)
    line = transitions[0] + step * np.arange(TOP)
    inl = np.full(CODES, np.nan)
    inl[1:] = (transitions - line) / step

    dnl_code, dnl_lsb = _worst(dnl)
    inl_code, inl_lsb = _worst(inl)
    return {
        "hits": hits,
        "mean_hits": mean,
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": dnl_lsb,
        "dnl_code": dnl_code,
        "inl_lsb": inl_lsb,
        "inl_code": inl_code,
        "missing_codes": [int(code) + 1 for code in np.flatnonzero(inner == 0)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from the code density of a slow ramp")
    parser.add_argument("codes", help="file with one integer code a line")
    args = parser.parse_args(argv)
    result = measure(read_codes(args.codes))
    missing = result["missing_codes"]
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    print(f"missing_codes = {len(missing)}")
    print(f"worst DNL {result['dnl'][result['dnl_code']]:+.4f} LSB at code {result['dnl_code']}")
    print(f"worst INL {result['inl'][result['inl_code']]:+.4f} LSB at code {result['inl_code']}")
    if missing:
        shown = ", ".join(str(code) for code in missing[:20])
        print(f"missing codes {shown}" + (f" and {len(missing) - 20} more" if len(missing) > 20 else ""))
    print(f"mean of {result['mean_hits']:.2f} hits a code")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"code_density: {error}", file=sys.stderr)
        sys.exit(1)
