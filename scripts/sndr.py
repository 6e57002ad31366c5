import argparse
import math
import sys

import numpy as np

from code_density import TOP, MeasurementError, checked_codes, read_codes

MIN_LENGTH = 256


def _checked_record(codes, cycles):
    values = checked_codes(codes)
    length = values.size
    if length < MIN_LENGTH or length & (length - 1):
        raise MeasurementError(f"the record holds {length} codes, not a power of two of at least {MIN_LENGTH}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasurementError(f"the cycle count must be an integer, got {cycles!r}")
    if not 0 < cycles < length // 2:
        raise MeasurementError(f"{cycles} cycles is not between 0 and {length // 2} of a {length}-code record")
    if cycles % 2 == 0:
        raise MeasurementError(f"{cycles} cycles is even; an odd count is needed to be co-prime with the power-of-two record")
    if np.all(values == values[0]):
        raise MeasurementError(f"the record holds no tone, every code is {values[0]}")
    return values


def record_sndr(codes, cycles):
    """SNDR of a coherent tone of the given cycle count in the record, clipped or not.

    No window is applied, so the signal is the tone's bin alone, and noise and
    distortion are every other bin from 1 to N/2. Returns sndr_db, enob_bits and
    tone_amplitude_codes (peak).
    """
    values = _checked_record(codes, cycles)
    spectrum = np.fft.rfft(values - values.mean())
    power = np.abs(spectrum) ** 2
    # The Nyquist bin has no mirror image, so it is halved to weigh as the one-sided bins do.
    power[-1] /= 2

    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise MeasurementError(f"the largest bin is {largest}, not the tone's bin {cycles}")
    signal = power[cycles]
    noise = power[1:].sum() - signal
    sndr_db = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr_db,
        "enob_bits": (sndr_db - 1.76) / 6.02,
        "tone_amplitude_codes": 2 * math.sqrt(signal) / values.size,
    }


def measure(codes, cycles):
    """record_sndr of a tone that stays inside the converter's range.

    A record that reaches code 0 or 1023 holds a clipped tone and is refused.
    """
    values = checked_codes(codes)
    clipped = int(np.count_nonzero((values == 0) | (values == TOP)))
    if clipped:
        raise MeasurementError(f"{clipped} conversions read code 0 or {TOP}, so the tone clips and must sit below the full scale")
    return record_sndr(values, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a coherent tone, no window")
    parser.add_argument("codes", help="file with one integer code a line")
    parser.add_argument("--cycles", type=int, required=True, help="odd number of tone cycles in the record")
    args = parser.parse_args(argv)
    result = measure(read_codes(args.codes), args.cycles)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    print(f"tone_amplitude_codes = {result['tone_amplitude_codes']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
