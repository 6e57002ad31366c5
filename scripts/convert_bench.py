"""Eight DC levels at four quarter-LSB offsets, one deck an offset, judged on the mean code of each level,
on quiet supplies or with both supply disturbances at the worst condition of the corner."""

import argparse
import os
import sys
from pathlib import Path

import linearity
import spicedeck
import supply_noise_bench


def noise_condition(corner):
    """The condition of the largest bisected supply-noise shift at the corner, and its board parameters."""
    if corner not in supply_noise_bench.DRAW_CONDITIONS:
        raise linearity.MeasurementError(f"no worst supply-noise condition is recorded for corner {corner!r}")
    name = supply_noise_bench.DRAW_CONDITIONS[corner][0]
    return name, supply_noise_bench.disturbances(*supply_noise_bench.CONDITIONS[name])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", action="store_true",
                        help="AVDD tone and DVDD square wave at the corner's worst condition (SIGNOFF_CORNER)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/convert"))
    deck = spicedeck.ROOT / "benches" / "convert.sp"
    board = {}
    if arguments.noise:
        name, board = noise_condition(os.environ.get("SIGNOFF_CORNER", ""))
        print(f"supply noise: condition {name} ({' '.join(f'{key}={value}' for key, value in board.items())})")
    decks = {f"offset{index}": spicedeck.compose(deck, {"offset_lsb": offset, **board})
             for index, offset in enumerate(linearity.OFFSETS_LSB)}
    # CONVERT_JOBS runs the decks side by side; inside signoff they run in turn.
    logs = spicedeck.run(decks, folder, jobs=int(os.environ.get("CONVERT_JOBS", "1")))

    codes = [linearity.parse_codes(logs[name]) for name in decks]
    for offset, run in zip(linearity.OFFSETS_LSB, codes):
        print(f"codes at {offset:+.3f} LSB: {' '.join(map(str, run))}")
    result = linearity.two_point_fit(codes)
    print("mean codes: " + " ".join(f"{mean:.2f}" for mean in result["mean_codes"]))
    print("errors after the fit (LSB): " + " ".join(f"{error:+.3f}" for error in result["errors_lsb"]))
    print("max_error_lsb is the largest error of a level's mean code after the fit; max_single_error_lsb is the "
          "same for single conversions, so it also holds their quarter-LSB offsets and the quantisation of one code")
    for name in ("max_error_lsb", "max_single_error_lsb", "offset_lsb", "gain_error_pct"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
