"""Total power: the converter's supplies and reference from the power run, plus the routed logic's OpenSTA power."""

import math
import os
import re
import sys
from pathlib import Path

import logic_power


class ReadError(ValueError):
    pass


def read_figure(text, name):
    """The one value that a run printed as 'name = number'."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(values) != 1:
        raise ReadError(f"{name} printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise ReadError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise ReadError(f"{name} is {value}")
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.log").read_text()
    parts = {name: read_figure(text, name) for name in ("avdd_uw", "dvdd_uw", "vref_uw")}
    if min(parts.values()) < 0:
        raise ReadError(f"a supply delivers negative power: {parts}")
    logic = logic_power.estimate(folder / "logic_power")
    print(f"logic power is OpenSTA's on the routed netlist of the flow with its SPEF (sky130_fd_sc_hd, tt 25 C 1.8 V, "
          f"16 MHz, activity of {logic_power.CONVERSIONS} full conversions at 1 MS/s from a gate-level run)")
    print(f"logic_uw = {logic * 1e6:.3f}")
    print(f"total_uw = {sum(parts.values()) + logic * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReadError, logic_power.FlowError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
