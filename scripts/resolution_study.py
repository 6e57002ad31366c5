"""Resolution of the converter decks: transitions bisected under each numerical setting and its fourfold tightening.

Run by `make resolution` outside CI. The driver starts one `signoff sim` of the bench
`resolution` (benches/resolution.toml) a corner. Inside signoff the same script
places a window on the transition next to each level, then bisects it under each
setting with decks of one conversion, eight side by side: two rounds of eight narrow
the window of one LSB to 1/64 LSB."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import linearity
import numerics
import spicedeck

DECK = spicedeck.ROOT / "benches" / "resolution.sp"
CONFIG = "benches/resolution.toml"
LEVELS = (448, 576)
POINTS = 8
WINDOW_LSB = 1.0
SEARCH_STEP_LSB = 0.25
SIMULATED_US = 1.2475
# A transition that moves by this much under fourfold tightening is not resolved.
MOVE_LIMIT_LSB = 1 / 32
CORNERS = ("tt", "ss_1v62_m40", "ff_1v98_125")
LADDER = ("ci", "chg15", "chg", "rel")


class StudyError(RuntimeError):
    pass


# INSIDE SIGNOFF

def convert(inputs, settings, folder, prefix, jobs):
    """The code of each input (LSB above 511.5), one deck a conversion, and the CPU seconds they took."""
    decks = {f"{prefix}_{k}": spicedeck.compose(DECK, {"input_lsb": f"{value:.6f}"}, numerics.as_set_lines(settings))
             for k, value in enumerate(inputs)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    logs = spicedeck.run(decks, folder, minutes=30, jobs=jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return [linearity.parse_codes(logs[name], count=1)[0] for name in decks], cpu_s


def steps(points):
    """The code steps of (input, code) points sorted by input: [(lo, code_lo, hi, code_hi)]."""
    ordered = sorted(points)
    return [(a, code_a, b, code_b) for (a, code_a), (b, code_b) in zip(ordered, ordered[1:]) if code_a != code_b]


def monotonic(points):
    codes = [code for _, code in sorted(points)]
    return all(a <= b for a, b in zip(codes, codes[1:]))


def window_centre(level, points):
    """The midpoint of the code step nearest the level's ideal centre, from a coarse search."""
    found = steps(points)
    if not found:
        raise StudyError(f"level {level}: one code {points[0][1]} over the whole search")
    centre = level - 511.5
    lo, _, hi, _ = min(found, key=lambda step: abs((step[0] + step[2]) / 2 - centre))
    return (lo + hi) / 2


def round_inputs(lo, hi):
    """Eight inputs at the centres of the eight equal parts of [lo, hi]."""
    width = (hi - lo) / POINTS
    return [lo + (k + 0.5) * width for k in range(POINTS)]


def bisect(windows, settings, folder, tag, jobs):
    """Each window's transition to 1/64 of its width, with the sixteen codes read on the way.

    Round one reads eight inputs across each window and keeps the step between the
    two neighbours whose codes differ; round two reads eight inputs inside that step."""
    points = {level: [] for level in windows}
    cpu = 0.0
    brackets = {level: (centre - WINDOW_LSB / 2, centre + WINDOW_LSB / 2) for level, centre in windows.items()}
    for round_index in (1, 2):
        inputs = {level: round_inputs(*brackets[level]) for level in windows}
        flat = [value for level in windows for value in inputs[level]]
        codes, spent = convert(flat, settings, folder, f"{tag}_round{round_index}", jobs)
        cpu += spent
        for k, level in enumerate(windows):
            points[level] += list(zip(inputs[level], codes[k * POINTS:(k + 1) * POINTS]))
        for level in windows:
            found = steps(points[level])
            if not found:
                raise StudyError(f"{tag}: level {level} reads code {points[level][0][1]} across "
                                 f"{brackets[level][0]:+.4f} to {brackets[level][1]:+.4f} LSB")
            # A non-monotonic run has several steps; the bisection follows the first rise.
            lo, _, hi, _ = next((step for step in found if step[3] > step[1]), found[0])
            brackets[level] = (lo, hi)
    return points, brackets, cpu


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/resolution"))
    names = os.environ.get("RESOLUTION_SETTINGS", "ci,ci/4").split(",")
    jobs = int(os.environ.get("RESOLUTION_JOBS", str(POINTS)))
    search = numerics.lookup(names[0])

    # WINDOWS
    # Eight inputs a quarter LSB apart around each level's centre, under the first setting
    inputs = {level: [level - 511.5 + (k - POINTS / 2) * SEARCH_STEP_LSB for k in range(POINTS)] for level in LEVELS}
    flat = [value for level in LEVELS for value in inputs[level]]
    codes, _ = convert(flat, search, folder, "window", jobs)
    windows = {}
    for k, level in enumerate(LEVELS):
        windows[level] = window_centre(level, list(zip(inputs[level], codes[k * POINTS:(k + 1) * POINTS])))
        print(f"window_{level}_lsb = {windows[level]:.5f}")

    # BISECTIONS
    for name in names:
        settings = numerics.lookup(name)
        tag = name.replace("/", "d")
        points, brackets, cpu = bisect(windows, settings, folder, tag, jobs)
        count = POINTS * 2 * len(LEVELS)
        print(f"settings {name}: " + " ".join(f"{key}={value}" for key, value in numerics.as_set_lines(settings).items()))
        for level in LEVELS:
            lo, hi = brackets[level]
            codes_seen = " ".join(f"{value:+.4f}:{code}" for value, code in sorted(points[level]))
            print(f"{name} level {level}: {codes_seen}")
            print(f"result {name} {level} transition {(lo + hi) / 2:.5f} width {hi - lo:.5f} "
                  f"monotonic {int(monotonic(points[level]))}")
        print(f"result {name} cpu_s_per_us {cpu / (count * SIMULATED_US):.2f}")


# DRIVER

RUNS = spicedeck.ROOT / "build" / "resolution"
RESULT = re.compile(r"(?m)^result (\S+) (\S+) (\S+)(?: (.*))?$")


def parse_results(text):
    """{setting: {"transitions": {level: (lsb, width, monotonic)}, "cpu_s_per_us": x}} from a run's output."""
    results = {}
    for name, what, value, rest in RESULT.findall(text):
        entry = results.setdefault(name, {"transitions": {}})
        if what == "cpu_s_per_us":
            entry["cpu_s_per_us"] = float(value)
            continue
        fields = rest.split()
        if value != "transition" or len(fields) != 5 or fields[1] != "width" or fields[3] != "monotonic":
            raise StudyError(f"unreadable result line for {name} {what}: {value} {rest}")
        entry["transitions"][int(what)] = (float(fields[0]), float(fields[2]), fields[4] == "1")
    for name, entry in results.items():
        if "cpu_s_per_us" not in entry or set(entry["transitions"]) != set(LEVELS):
            raise StudyError(f"settings {name}: incomplete results")
    return results


def judge(results, name):
    """Whether a setting passes at every corner: each transition within MOVE_LIMIT_LSB of its
    fourfold-tightened one, and all sixteen codes of both bisections monotonic."""
    tight = f"{name}/4"
    moves = []
    for corner, by_setting in results.items():
        for level in LEVELS:
            value, _, rising = by_setting[name]["transitions"][level]
            reference, _, tight_rising = by_setting[tight]["transitions"][level]
            moves.append((corner, level, value - reference, rising and tight_rising))
    passed = all(abs(move) < MOVE_LIMIT_LSB and rising for _, _, move, rising in moves)
    return passed, moves


def one_corner(corner, names):
    folder = RUNS / corner / "_".join(name.replace("/", "d") for name in names)
    environment = {**os.environ, "RESOLUTION_SETTINGS": ",".join(names)}
    command = ["signoff", "sim", CONFIG, "resolution", "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=spicedeck.ROOT, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(output)
    logs = sorted(folder.glob("**/command.log"))
    text = "\n".join(path.read_text() for path in logs) or output
    if done.returncode != 0:
        raise StudyError(f"{corner}: signoff sim failed; see {folder / 'signoff.out'}")
    results = parse_results(text)
    if set(results) != set(names):
        raise StudyError(f"{corner}: results for {sorted(results)}, expected {sorted(names)}; see {folder}")
    return results


def drive(arguments):
    RUNS.mkdir(parents=True, exist_ok=True)
    record = []
    chosen = None
    for name in arguments.settings:
        pair = [name, f"{name}/4"]
        results = {corner: one_corner(corner, pair) for corner in arguments.corners}
        passed, moves = judge(results, name)
        record.append({"settings": name, "passed": passed, "results": results,
                       "moves": [list(move) for move in moves]})
        (RUNS / "results.json").write_text(json.dumps(record, indent=1))
        print(f"settings {name}: {'passes' if passed else 'fails'}")
        for corner, level, move, rising in moves:
            print(f"  {corner} level {level}: move {move:+.5f} LSB, monotonic {rising}")
        if passed:
            chosen = name
            break
    if chosen is None:
        raise StudyError("no setting of the ladder passed")
    print(f"cheapest setting that passed: {chosen}")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        bench()
        return
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--settings", nargs="+", default=list(LADDER),
                        help="settings tried in turn, each against its fourfold tightening, until one passes")
    drive(parser.parse_args())


if __name__ == "__main__":
    try:
        main()
    except (StudyError, numerics.SettingsError, linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"resolution: {error}", file=sys.stderr)
        sys.exit(1)
