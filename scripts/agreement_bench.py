"""The model against the transistor converter: the same eight DC levels, each converted once by both."""

import os
import sys
from pathlib import Path

import linearity
import model_parameters
import spicedeck
from model_parameters import ModelError

LEVEL_CODES = linearity.LEVEL_CODES
LSB_V = 2.4 / 1024


def level_inputs():
    """Differential inputs at the centres of codes 64 + 128 k, as benches/convert.sp places them."""
    return [(code - 511.5) * LSB_V for code in LEVEL_CODES]


def differences(model_codes, transistor_codes):
    if len(model_codes) != len(LEVEL_CODES) or len(transistor_codes) != len(LEVEL_CODES):
        raise ModelError(f"{len(model_codes)} model and {len(transistor_codes)} transistor codes for {len(LEVEL_CODES)} levels")
    return [model - transistor for model, transistor in zip(model_codes, transistor_codes)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", spicedeck.ROOT / "build" / "agreement"))
    folder.mkdir(parents=True, exist_ok=True)
    convert = spicedeck.compose(spicedeck.ROOT / "benches" / "convert.sp", {"offset_lsb": 0})
    params, logs = model_parameters.block_runs(folder, {"convert": convert})
    transistor = linearity.parse_codes(logs["convert"])

    levels = folder / "levels.txt"
    common = model_parameters.LEG_COMMON_MODE_V
    levels.write_text("".join(f"{common + vdiff / 2:.9f} {common - vdiff / 2:.9f}\n" for vdiff in level_inputs()))
    model = model_parameters.run_model(params, folder, "levels", {"stimulus": "levels", "levels": levels},
                                       len(LEVEL_CODES), model_parameters.noise_seed())

    diff = differences(model, transistor)
    print("level centres (code): " + " ".join(map(str, LEVEL_CODES)))
    print("transistor codes (extracted DAC): " + " ".join(map(str, transistor)))
    print("model codes: " + " ".join(map(str, model)))
    print("model less transistor: " + " ".join(f"{value:+d}" for value in diff))
    print(f"max_diff_lsb = {max(abs(value) for value in diff)}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
