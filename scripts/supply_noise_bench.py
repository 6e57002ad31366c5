"""Codes at three DC inputs, quiet and with supply noise at two phases, run side by side."""

import os
import sys
from pathlib import Path

import linearity
import spicedeck

RUNS = {"quiet": {"noise": 0, "phase": 0}, "comparator_edge": {"noise": 1, "phase": 0}, "dac_edge": {"noise": 1, "phase": 1}}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/supply_noise"))
    deck = spicedeck.ROOT / "benches" / "supply_noise.sp"
    logs = spicedeck.run({name: spicedeck.compose(deck, settings) for name, settings in RUNS.items()}, folder)
    codes = {name: linearity.parse_codes(logs[name], count=3) for name in RUNS}
    for name, run in codes.items():
        print(f"codes {name}: {' '.join(map(str, run))}")
    shift = linearity.max_shift(codes["quiet"], [codes[name] for name in RUNS if name != "quiet"])
    print(f"max_shift_lsb = {shift}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"supply_noise: {error}", file=sys.stderr)
        sys.exit(1)
