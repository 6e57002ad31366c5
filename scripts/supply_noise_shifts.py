"""Shift of the transitions either side of each supply-noise input, bisected in every noise condition."""

import argparse
import datetime
import fcntl
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import linearity
import spicedeck
import supply_noise_bench as bench

CONFIG = "benches/noise_margin.toml"
BENCH = "supply_noise_shifts"
RUNS = spicedeck.ROOT / "build" / "supply_noise_shifts"
NOTE = spicedeck.ROOT / "doc" / "notes" / "supply-noise-shifts.md"
RESULTS = "shifts.json"
NOMINAL_CODES = (100, 511, 923)
DIRECTIONS = ("lower", "upper")
RESOLUTION_LSB = 1 / 16
WIDENINGS = 2
PARALLEL = 3
CORNER_ORDER = ("tt", "ss_1v62_m40", "ff_1v98_125")
# A control: no noise, with the DVDD source's edges, which are breakpoints of the
# transient, at the times of the DAC-edge conditions. Its shift is numerical alone.
CONTROL = {"quiet_dac_edges": {"dvdd_delay": bench.DVDD_DELAY["dac"]}}


class TransitionSearch:
    """Bisection of one code transition from a bracket `width` wide around `guess`.

    A code at or below `below` reads under the transition. An end that reads on the
    wrong side moves the bracket outward by its width, at most `widenings` times."""

    def __init__(self, guess, below, width=1.0, resolution=RESOLUTION_LSB, widenings=WIDENINGS):
        self.lo, self.hi = guess - width / 2, guess + width / 2
        self.below, self.width, self.resolution, self.widenings = below, width, resolution, widenings
        self.readings = {}

    def under(self, point):
        return self.readings[point] <= self.below

    @property
    def bracketed(self):
        return self.lo in self.readings and self.hi in self.readings and self.under(self.lo) and not self.under(self.hi)

    @property
    def done(self):
        return self.bracketed and self.hi - self.lo <= self.resolution * (1 + 1e-9)

    @property
    def transition(self):
        if not self.done:
            raise linearity.MeasurementError("the transition is not bisected yet")
        return (self.lo + self.hi) / 2

    def points(self):
        if self.done:
            return []
        missing = [point for point in (self.lo, self.hi) if point not in self.readings]
        return missing or [(self.lo + self.hi) / 2]

    def update(self, point, code):
        if not isinstance(code, int) or not 0 <= code <= linearity.FULL_SCALE:
            raise linearity.MeasurementError(f"{code!r} is not a 10-bit code")
        ends = (self.lo, self.hi)
        self.readings[point] = code
        if point not in ends:
            if point != (self.lo + self.hi) / 2:
                raise linearity.MeasurementError(f"{point:+.4f} LSB is neither an end nor the midpoint of the bracket")
            if self.under(point):
                self.lo = point
            else:
                self.hi = point
            return
        if self.lo not in self.readings or self.hi not in self.readings:
            return
        lo_under, hi_under = self.under(self.lo), self.under(self.hi)
        if lo_under and not hi_under:
            return
        if not lo_under and hi_under:
            raise linearity.MeasurementError(
                f"code {self.readings[self.lo]} at {self.lo:+.4f} LSB lies above code {self.readings[self.hi]} at {self.hi:+.4f} LSB")
        if self.widenings == 0:
            raise linearity.MeasurementError(
                f"no transition above code {self.below} between {self.lo:+.4f} and {self.hi:+.4f} LSB")
        self.widenings -= 1
        if lo_under:
            self.lo, self.hi = self.hi, self.hi + self.width
        else:
            self.lo, self.hi = self.lo - self.width, self.lo


def run_rounds(searches, boards, folder, jobs=PARALLEL, limit=20):
    """Convert, round by round, the points that every search needs until all are done.

    searches maps (condition, level, direction) to a TransitionSearch, and boards maps
    each condition to the board's noise parameters. One deck holds one condition and up
    to two points of each level, in the deck's slots level and level + 3."""
    for round_index in range(limit):
        wanted = {}
        for key, search in searches.items():
            condition, level, _ = key
            for point in search.points():
                wanted.setdefault(condition, {}).setdefault(level, []).append((key, point))
        if not wanted:
            return
        runs, slots = {}, {}
        for condition, levels in wanted.items():
            for deck_index in range(math.ceil(max(map(len, levels.values())) / 2)):
                inputs, used = [0.0] * 2 * bench.LEVELS, []
                for level, points in levels.items():
                    for half, (key, point) in enumerate(points[2 * deck_index:2 * deck_index + 2]):
                        inputs[level + bench.LEVELS * half] = point
                        used.append((level + bench.LEVELS * half, key, point))
                count = 2 * bench.LEVELS if any(slot >= bench.LEVELS for slot, _, _ in used) else bench.LEVELS
                name = f"round{round_index}_{condition}_{deck_index}"
                runs[name], slots[name] = (inputs[:count], boards[condition]), used
        codes = bench.convert(runs, folder, jobs=jobs)
        for name, used in slots.items():
            for slot, key, point in used:
                searches[key].update(point, codes[name][slot])
    raise linearity.MeasurementError(f"the bisections did not finish within {limit} rounds")


def measure(folder, jobs=PARALLEL):
    """Quiet transitions either side of each input's code centre, then every noisy condition
    bisected from a bracket of the quiet transition +/- 0.5 LSB."""
    start = bench.convert({"centre": ([0.0] * bench.LEVELS, bench.QUIET)}, folder)["centre"]

    # QUIET TRANSITIONS
    quiet = {}
    for level, code in enumerate(start):
        quiet[("quiet", level, "lower")] = TransitionSearch(-0.5, code - 1)
        quiet[("quiet", level, "upper")] = TransitionSearch(0.5, code)
        for direction in DIRECTIONS:
            quiet[("quiet", level, direction)].update(0.0, code)
    run_rounds(quiet, {"quiet": bench.QUIET}, folder, jobs)

    # NOISY TRANSITIONS
    noisy, boards = {}, {}
    for condition, (phase, edges) in bench.CONDITIONS.items():
        boards[condition] = bench.disturbances(phase, edges)
    boards.update(CONTROL)
    for condition in boards:
        for (_, level, direction), reference in quiet.items():
            noisy[(condition, level, direction)] = TransitionSearch(reference.transition, reference.below)
    first = {key: (search.lo, search.hi) for key, search in noisy.items()}
    run_rounds(noisy, boards, folder, jobs)

    results = {"centre_codes": start, "transitions": []}
    for (_, level, direction), reference in quiet.items():
        entry = {"level": level, "nominal_code": NOMINAL_CODES[level], "direction": direction,
                 "below": reference.below, "quiet_lsb": reference.transition, "shifts_lsb": {}, "half_lsb_codes": {}}
        for condition in boards:
            search = noisy[(condition, level, direction)]
            entry["shifts_lsb"][condition] = search.transition - reference.transition
            entry["half_lsb_codes"][condition] = [search.readings[point] for point in first[(condition, level, direction)]]
        results["transitions"].append(entry)
    return results


def worst(results):
    """The worst condition (worst_conditions) and its transition of the largest shift magnitude."""
    condition = worst_conditions(results, 1)[0][0]
    entry = max(results["transitions"], key=lambda item: abs(item["shifts_lsb"][condition]))
    return condition, entry


def table(results):
    conditions = [*bench.CONDITIONS, *(name for name in CONTROL if name in results["transitions"][0]["shifts_lsb"])]
    lines = ["| Input | Transition | Quiet (LSB) | " + " | ".join(conditions) + " |",
             "|---|---|---|" + "---|" * len(conditions)]
    for entry in results["transitions"]:
        below = entry["below"]
        cells = [f"{entry['shifts_lsb'][condition]:+.3f}" for condition in conditions]
        lines.append(f"| near {entry['nominal_code']} | {below} to {below + 1} | {entry['quiet_lsb']:+.3f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def worst_conditions(results, count=2):
    """The noise conditions ranked by their largest shift magnitude at any transition, ties by the
    sum of their magnitudes over the transitions, then in table order. Returns the first `count`
    and each condition's largest magnitude."""
    if not results["transitions"]:
        raise linearity.MeasurementError("no shift to compare")
    by_condition, total = {}, {}
    for name in bench.CONDITIONS:
        magnitudes = [abs(item["shifts_lsb"][name]) for item in results["transitions"]]
        by_condition[name], total[name] = max(magnitudes), sum(magnitudes)
    ranked = sorted(bench.CONDITIONS, key=lambda name: (-round(by_condition[name], 9), -round(total[name], 9)))
    return ranked[:count], by_condition


def section(results, corner, command, revision):
    condition, entry = worst(results)
    shift = entry["shifts_lsb"][condition]
    draws, by_condition = worst_conditions(results)
    worst_line = ", ".join(f"{name} {value:.3f}" for name, value in by_condition.items())
    control = [abs(item["shifts_lsb"][name]) for item in results["transitions"] for name in CONTROL if name in item["shifts_lsb"]]
    control_line = (f" The control without noise moved a transition by at most {max(control):.3f} LSB, the numerical part of a shift."
                    if control else "")
    return "\n".join([
        f"## Results at {corner}",
        "",
        f"Run: `{command}` on revision {revision}, finished {results['finished']}, nominal draw, schematic with the "
        "extracted DAC, the converter decks' settings (chgtol 1e-15, 2 ns step limit).",
        "Shifts are in LSB, noisy transition minus quiet transition, each placed to 1/16 LSB, so a shift is good to",
        "about 1/16 LSB. The quiet column gives the transition in LSB from the ideal code centre of the input.",
        "",
        table(results),
        "",
        f"The largest shift is {shift:+.3f} LSB, at the transition from code {entry['below']} to {entry['below'] + 1} "
        f"near {entry['nominal_code']} in condition {condition}. The largest magnitude in each condition: {worst_line}.{control_line} "
        f"Ranked worst: {draws[0]}, then {draws[1]}.",
        "",
    ])


INTRO = """# Supply-noise shifts

The supply-noise bench converts three DC inputs (near codes 100, 511 and 923) with
50 mV peak at 1 MHz on AVDD and a 100 mV square wave at 8 MHz on DVDD. The tone
runs at the sample rate and the square wave at half the clock, so every conversion
sees the same phase of both. We therefore name a condition by the tone's phase at
the sampling edge (0, 90, 180 or 270 degrees) and by the clock edges on which the
DVDD square wave switches (the falling ones, where the comparator decides, or the
rising ones, where the DAC switches).

For each input we bisect the two transitions of the code at its ideal centre, quiet
and then in each of the eight conditions. A noisy bisection starts from the quiet
transition +/- 0.5 LSB, the points that the half-LSB row converts, and widens by
1 LSB where both ends read on one side. Each bisection ends in a bracket 1/16 LSB
wide, and a noisy bracket lies on a grid 1/32 LSB off the quiet one, so a shift
reads +/-0.031 when the two transitions lie within about one bracket of each
other and +/-0.094 one bracket further. The tables below are written by
`make supply-noise-shifts` (`CORNER=` names another corner). The conditions are
ranked by their largest shift magnitude, ties by the sum of magnitudes over the
six transitions, then in table order; the first of a corner is the condition
that the convert bench takes with its supply noise on, and the first two are
those that the half-LSB row's mismatch draws run.

The shifts include the bench's numerical resolution. The DVDD source's edges are
breakpoints of the transient, so the quiet runs keep the edge times of the
comparator-edge conditions at zero amplitude, and a control condition,
quiet_dac_edges, moves them to the DAC's edges at zero amplitude: its shift is
numerical alone. (At chgtol 1e-14, before the converter decks took 1e-15, moving
them moved a quiet transition at typical by 0.09 to 0.28 LSB.)
"""


def write_note(text, corner):
    RUNS.mkdir(parents=True, exist_ok=True)
    with open(RUNS / "note.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        merge_note(text, corner)


def merge_note(text, corner):
    sections = {}
    if NOTE.exists():
        current = None
        for line in NOTE.read_text().split("\n"):
            if line.startswith("## Results at "):
                current = line.removeprefix("## Results at ").strip()
                sections[current] = []
            if current:
                sections[current].append(line)
        sections = {name: "\n".join(lines).rstrip() + "\n" for name, lines in sections.items()}
    sections[corner] = text
    order = sorted(sections, key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name))
    NOTE.parent.mkdir(parents=True, exist_ok=True)
    NOTE.write_text(INTRO + "\n" + "\n".join(sections[name] for name in order))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--measure", action="store_true", help="simulate here; signoff runs the bench with this")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="decks run side by side")
    parser.add_argument("--rewrite", action="store_true", help="write the corner's section again from its last run")
    arguments = parser.parse_args()

    if arguments.measure:
        folder = Path(os.environ.get("SIGNOFF_DIR", RUNS / "measure"))
        results = measure(folder, arguments.jobs)
        results["finished"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        results["revision"] = spicedeck.revision()
        print(table(results))
        condition, entry = worst(results)
        print(f"worst: {condition}, transition {entry['below']} to {entry['below'] + 1} near {entry['nominal_code']}")
        print(f"max_abs_shift_lsb = {abs(entry['shifts_lsb'][condition]):.4f}")
        (folder / RESULTS).write_text(json.dumps(results, indent=1))
        return

    folder = RUNS / arguments.corner
    if not arguments.rewrite:
        shutil.rmtree(folder, ignore_errors=True)
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", arguments.corner, "--samples", "0", "--out", str(folder)]
        done = subprocess.run(command, cwd=spicedeck.ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr)
        if done.returncode != 0:
            raise linearity.MeasurementError(f"signoff sim failed ({done.returncode}); see {folder}")
    found = list(folder.glob(f"**/{BENCH}/{arguments.corner}/{RESULTS}"))
    if len(found) != 1:
        raise linearity.MeasurementError(f"no results of a run at {arguments.corner} in {folder}")
    results = json.loads(found[0].read_text())
    if "revision" not in results:
        raise linearity.MeasurementError(f"{found[0]} does not say which revision it ran")
    write_note(section(results, arguments.corner, f"make supply-noise-shifts CORNER={arguments.corner}", results["revision"]),
               arguments.corner)
    print(f"wrote {NOTE.relative_to(spicedeck.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (linearity.MeasurementError, spicedeck.SimulationError) as error:
        print(f"supply_noise_shifts: {error}", file=sys.stderr)
        sys.exit(1)
