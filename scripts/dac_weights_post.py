"""DNL, INL and the step at every 32nd code of one run of the DAC weights bench."""

import os
import sys
from pathlib import Path

import numpy as np

import dac_dnl
import dac_sweep


def figures(weights):
    """The figures of one set of bit weights (mV, bit 0 first)."""
    values = dac_dnl.dnl(weights)
    code, worst = dac_dnl.worst_dnl(weights)
    levels = dac_dnl.levels(weights)
    inl = (levels - levels[0]) / dac_dnl.lsb(weights) - np.arange(dac_dnl.CODES)
    return {
        "dnl_max_lsb": float(np.max(np.abs(values))),
        "dnl_worst_lsb": worst,
        "dnl_worst_code": code,
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "net_step_lsb": dac_dnl.net_step(weights),
        "top_m_load_ff": dac_sweep.top_m_load_ff(weights),
    }


def main():
    text = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    sides = {"n": dac_sweep.weights_from_log(text), "p": dac_sweep.weights_from_log(text, prefix="weight_p")}
    for side, weights in sides.items():
        print(f"weights {side} (mV, bit 0 first): " + " ".join(f"{w:.5f}" for w in weights))
        for name, value in figures(weights).items():
            print(f"{side}_{name} = {value:.6g}")

    # The differential step of each bit is the sum of the two sides' steps.
    pair = [p + n for p, n in zip(sides["p"], sides["n"])]
    for name, value in figures(pair).items():
        if name != "top_m_load_ff":
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dac_weights: {error}", file=sys.stderr)
        sys.exit(1)
