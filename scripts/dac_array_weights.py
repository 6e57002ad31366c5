#!/usr/bin/env python3
"""DNL and split steps of the extracted DAC array from one run of its weights bench, and its top-plate couplings."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_couplings  # noqa: E402
import dac_dnl  # noqa: E402
import dac_sweep  # noqa: E402


def figures(log_text, netlist_text):
    """Every figure the bench prints after the run, as (name, value)."""
    weights = dac_sweep.weights_from_log(log_text)
    code, worst = dac_dnl.worst_dnl(weights)
    codes, steps = dac_dnl.split_steps(weights)
    out = [("dnl_max_lsb", abs(worst)), ("dnl_worst_code", code), ("dnl_worst_lsb", worst),
           ("net_step_lsb", dac_dnl.net_step(weights)),
           ("split_step_min_lsb", float(min(steps))), ("split_step_max_lsb", float(max(steps)))]
    out += [(f"split_step_{c}_lsb", float(step)) for c, step in zip(codes, steps)]

    array = dac_couplings.read(netlist_text)
    size = dac_couplings.bridge_needed(array)
    rows = dac_couplings.bits(array)
    out += [("c_tt_ff", size["c_tt_ff"]), ("c_ts_l_ff", size["c_ts_l_ff"] - size["switch_ff"]),
            ("c_ts_m_ff", dac_couplings.to_ground(array, "top_m")),
            ("bridge_ff", size["present_ff"]), ("bridge_needed_ff", size["needed_ff"])]
    for side in ("top_m", "top_l"):
        excess = sum(abs(row["excess_ff"]) for row in rows if row["net"] == side)
        out.append((f"{side}_coupling_beyond_share_ff", excess + dac_couplings.foreign(array)[side]))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log, cells = folder / "run.log", folder / "cells.spice"
    for path in (log, cells):
        if not path.exists():
            raise SystemExit(f"{path} is missing")
    for name, value in figures(log.read_text(errors="replace"), cells.read_text(errors="replace")):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
