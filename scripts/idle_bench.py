import math
import os
import re
import sys
from pathlib import Path

import spicedeck

# CONVERSIONS
# Differential input and the level that the legs rest at through idle
INPUTS = {
    "plus": (1.15, 1.0),
    "zero": (0.0, 1.15),
    "minus": (-1.15, 1.15),
}

# LONG RESET
# At 125 C and AVDD 1.62 V, where the boost capacitors leak fastest and the
# switch has its least boost, the +1.15 V deck holds the logic's own reset state
# for 50 us before the release. d_cosim gives the logic no state in the operating
# point, so a reset that left the switches tracking would not show from there. Its
# P leg rests at 1.1 V and rises to 1.175 V, which a leaked switch cannot follow.
LONG_RESET_DECK = "plus"
LONG_RESET_US = 50
LONG_RESET_TEMP = 125
LONG_RESET_VDD = 1.62
CONVERSIONS_US = 2.25

STRESS = ("vgs_max_v", "vgd_max_v", "vds_max_v")
IDLE_STATE = ("idle_track_v", "idle_boost_p_v", "idle_boost_n_v", "release_boost_p_v", "release_boost_n_v",
              "first_sample_error_mv")

# ngspice 45 falls back to a transient operating point once gmin and source
# stepping have failed, and says so only in these notes.
FALLBACK = re.compile(r"(?im)^.*\b(transient op (started|finished|failed)|source stepping failed)\b.*$")


class MeasurementError(ValueError):
    pass


def check_operating_point(log):
    """Refuse a run whose operating point was not a converged DC solution."""
    found = FALLBACK.search(log)
    if found:
        raise MeasurementError(f"the idle operating point did not converge: {found[0].strip()!r}")
    if not re.search(r"(?m)^Initial Transient Solution$", log):
        raise MeasurementError("the run printed no operating point")


def read_value(log, name):
    """The number printed as `name = value`, the same wherever it is printed."""
    values = set(re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log))
    if not values:
        raise MeasurementError(f"{name} is not printed")
    if len(values) > 1:
        raise MeasurementError(f"{name} is printed with different values: {sorted(values)}")
    text = values.pop()
    try:
        number = float(text)
    except ValueError:
        raise MeasurementError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {text!r}")
    return number


def read_code(log, name):
    number = read_value(log, name)
    code = round(number)
    if abs(number - code) > 0.01 or not 0 <= code <= 1023:
        raise MeasurementError(f"{name} = {number} is not a 10-bit code")
    return code


def read_run(log):
    """Codes, stress and idle state of one deck's run."""
    check_operating_point(log)
    run = {"first": read_code(log, "code_first"), "steady": read_code(log, "code_steady")}
    for name in STRESS + IDLE_STATE:
        run[name] = read_value(log, name)
    return run


def summarize(runs):
    """The largest code difference and the largest of each stress figure over the runs."""
    if not runs:
        raise MeasurementError("no runs to judge")
    summary = {"error_lsb": max(abs(run["first"] - run["steady"]) for run in runs.values())}
    for name in STRESS:
        summary[name] = max(run[name] for run in runs.values())
    return summary


def condition(name):
    """The value of signoff's SIGNOFF_NAME variable as a number."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise MeasurementError(f"SIGNOFF_{name} is not set; run this through signoff")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name} is not a number: {text!r}") from None


def reset_times_us(temp, vdd):
    """How long each deck holds the logic's reset state before the release."""
    long_reset = temp >= LONG_RESET_TEMP and vdd <= LONG_RESET_VDD + 1e-9
    return {name: LONG_RESET_US if long_reset and name == LONG_RESET_DECK else 0 for name in INPUTS}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/idle_first"))
    deck = spicedeck.ROOT / "benches" / "idle_first.sp"
    resets = reset_times_us(condition("TEMP"), condition("VDD"))
    decks = {}
    for name, (level, idle) in INPUTS.items():
        settings = {"tran_end": f"{resets[name] + CONVERSIONS_US:g}u"}
        decks[name] = spicedeck.compose(deck, {"input": level, "idle_input": idle, "reset_time": f"{resets[name]:g}u"},
                                        settings)
    logs = spicedeck.run(decks, folder)

    runs = {name: read_run(logs[name]) for name in decks}
    for name, run in runs.items():
        level, idle = INPUTS[name]
        print(f"input {level:+.3f} V after idle at {idle:+.3f} V and {resets[name]} us of reset: "
              f"first {run['first']}, steady {run['steady']}, "
              f"sampled error {run['first_sample_error_mv']:+.2f} mV, track at 0 {run['idle_track_v']:.3f} V, "
              f"boost at 0 {run['idle_boost_p_v']:.3f} and {run['idle_boost_n_v']:.3f} V, "
              f"at the release {run['release_boost_p_v']:.3f} and {run['release_boost_n_v']:.3f} V")
        print(f"first_code_{name} = {run['first']}")
        print(f"steady_code_{name} = {run['steady']}")

    summary = summarize(runs)
    print(f"idle_first_error_lsb = {summary['error_lsb']}")
    for name in STRESS:
        print(f"idle_first_{name} = {summary[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, spicedeck.SimulationError) as error:
        print(f"idle_first: {error}", file=sys.stderr)
        sys.exit(1)
