import os
import subprocess
import sys
from pathlib import Path

import pytest

import convert_bench
import linearity
import spicedeck
import supply_noise_bench as bench
import supply_noise_shifts as shifts
from linearity import MeasurementError

CASES = Path(__file__).parent / "cases"


# DISTURBANCE PHASES

@pytest.mark.parametrize("tone_phase, source_phase", [(206.1, "0.0000"), (296.1, "90.0000"), (0, "153.9000"),
                                                      (90, "243.9000"), (270, "63.9000")])
def test_tone_phase_is_taken_at_the_sampling_edge(tone_phase, source_phase):
    assert bench.disturbances(tone_phase, "comparator")["avdd_phase"] == source_phase


def test_tone_phase_round_trip_at_a_later_sampling_edge():
    source = float(bench.disturbances(90, "dac")["avdd_phase"])
    assert (source + 360 * 1e6 * (572.5e-9 + 3e-6)) % 360 == pytest.approx(90)


def test_dvdd_edges_sit_on_the_clock_edges():
    # DVDD crosses mid-edge 1 ns after its delay; clk falls mid-edge at 41.75 ns and rises at 73 ns.
    comparator = bench.disturbances(0, "comparator")
    dac = bench.disturbances(0, "dac")
    assert float(comparator["dvdd_delay"].rstrip("n")) + 1 == pytest.approx(41.75)
    assert float(dac["dvdd_delay"].rstrip("n")) + 1 == pytest.approx(73.0)
    assert comparator["avdd_tone"] == "0.05" and comparator["dvdd_square"] == "0.1"


def test_unknown_dvdd_edges_fail():
    with pytest.raises(MeasurementError):
        bench.disturbances(0, "rising")


def test_eight_conditions():
    assert len(bench.CONDITIONS) == 8
    assert {phase for phase, _ in bench.CONDITIONS.values()} == {0, 90, 180, 270}


# HALF-LSB MOVES
# Three transitions: 91|92 at +0.72 LSB, 511|512 at +0.47 and 932|933 at +0.16.
INTERVALS = [(0.6875, 91, 0.75, 92), (0.421875, 511, 0.515625, 512), (0.09375, 932, 0.1875, 933)]


def test_half_lsb_points_sit_half_an_lsb_either_side_of_each_transition():
    points = bench.half_lsb_points(INTERVALS)
    assert points == pytest.approx([0.21875, -0.03125, -0.359375, 1.21875, 0.96875, 0.640625], abs=1e-9)


def test_half_lsb_moves_none_when_each_side_reads_its_own_code():
    assert bench.half_lsb_moves(INTERVALS, [91, 511, 932, 92, 512, 933]) == []
    # a neighbouring code half an LSB away belongs to another transition
    assert bench.half_lsb_moves(INTERVALS, [90, 511, 932, 92, 513, 933]) == []


def test_half_lsb_moves_names_the_direction():
    # the upper code below a transition: it fell by more than half an LSB
    assert bench.half_lsb_moves(INTERVALS, [92, 511, 932, 92, 512, 933]) == [(0, "down")]
    # the lower code above it: it rose by more than half an LSB
    assert bench.half_lsb_moves(INTERVALS, [91, 511, 932, 92, 512, 932]) == [(2, "up")]
    assert bench.half_lsb_moves(INTERVALS, [91, 512, 932, 92, 511, 933]) == [(1, "down"), (1, "up")]


@pytest.mark.parametrize("codes, expected", [([91, 512, 932, 92, 512, 933], [(1, "down")]),
                                             ([91, 511, 932, 92, 511, 933], [(1, "up")])])
def test_half_lsb_moves_in_both_directions(codes, expected):
    assert bench.half_lsb_moves(INTERVALS, codes) == expected


def test_half_lsb_moves_refuses_short_runs_and_open_intervals():
    with pytest.raises(MeasurementError):
        bench.half_lsb_moves(INTERVALS, [91, 511, 932])
    with pytest.raises(MeasurementError):
        bench.half_lsb_moves([(0.6875, 91, 1.5, None)] + INTERVALS[1:], [91, 511, 932, 92, 512, 933])


def test_six_codes_are_read_from_a_run_log():
    text = (CASES / "supply_half_lsb_run.log").read_text()
    assert linearity.parse_codes(text, count=6) == [91, 511, 932, 92, 512, 933]
    with pytest.raises(MeasurementError):
        linearity.parse_codes(text.replace("code_5", "code_6"), count=6)


def test_every_condition_runs_without_mismatch():
    assert bench.draw_conditions("tt", None) == bench.CONDITIONS
    assert bench.draw_conditions("ff_1v98_125", "0") == bench.CONDITIONS


def test_draws_run_the_two_worst_conditions_of_their_corner():
    for corner in ("tt", "ss_1v62_m40", "ff_1v98_125"):
        conditions = bench.draw_conditions(corner, "2")
        assert list(conditions) == list(bench.DRAW_CONDITIONS[corner])
        assert len(conditions) == 2 and set(conditions) <= set(bench.CONDITIONS)
    with pytest.raises(MeasurementError):
        bench.draw_conditions("nokit_corner", "1")


def test_a_deck_converts_three_or_six_inputs(signoff_files, tmp_path):
    with pytest.raises(MeasurementError):
        bench.convert({"four": ([0.0] * 4, bench.QUIET)}, tmp_path)


# TRANSITION SEARCH

def bisect(search, transition, low=600):
    for _ in range(20):
        points = search.points()
        if not points:
            return search
        for point in points:
            search.update(point, low + 1 if point >= transition else low)
    raise AssertionError("the search did not finish")


@pytest.mark.parametrize("shift", [0.3, -0.3, 0.49, -0.49, 0.8, -1.7, 0.0])
def test_search_closes_on_the_transition_to_a_sixteenth(shift):
    search = bisect(shifts.TransitionSearch(0.2, 600), 0.2 + shift)
    assert search.hi - search.lo == pytest.approx(1 / 16)
    assert search.lo < 0.2 + shift <= search.hi
    assert search.transition - 0.2 == pytest.approx(shift, abs=1 / 32)


def test_search_fails_beyond_its_widenings():
    with pytest.raises(MeasurementError):
        bisect(shifts.TransitionSearch(0.0, 600), 2.7)
    with pytest.raises(MeasurementError):
        bisect(shifts.TransitionSearch(0.0, 600), -2.7)


def test_search_refuses_falling_codes_and_garbled_codes():
    search = shifts.TransitionSearch(0.0, 600)
    search.update(-0.5, 601)
    with pytest.raises(MeasurementError):
        search.update(0.5, 600)
    with pytest.raises(MeasurementError):
        shifts.TransitionSearch(0.0, 600).update(-0.5, 600.5)
    with pytest.raises(MeasurementError):
        shifts.TransitionSearch(0.0, 600).transition


def fake_converter(transitions):
    """A converter whose code steps at transitions[(condition, level, direction)] below and above code 10*(level+1)."""
    calls = []

    def convert(runs, folder, numerics=None, jobs=1):
        codes = {}
        for name, (inputs, board) in runs.items():
            condition = next((key for key, value in boards().items() if value == board), None)
            calls.append((name, len(inputs)))
            run = []
            for slot, point in enumerate(inputs):
                level = slot % bench.LEVELS
                centre = 10 * (level + 1)
                lower = transitions.get((condition, level, "lower"), -0.5)
                upper = transitions.get((condition, level, "upper"), 0.5)
                run.append(centre - 1 if point < lower else centre + 1 if point >= upper else centre)
            codes[name] = run
        return codes
    return convert, calls


def boards():
    return {"quiet": bench.QUIET, **{name: bench.disturbances(*condition) for name, condition in bench.CONDITIONS.items()},
            **shifts.CONTROL}


def test_measure_finds_each_shift_in_its_own_slot(monkeypatch, tmp_path):
    planted = {("quiet", 0, "upper"): 0.40, ("quiet", 1, "lower"): -0.70, ("quiet", 2, "upper"): 0.10,
               ("tone090_dac", 0, "upper"): 0.40 + 0.25, ("tone270_comparator", 1, "lower"): -0.70 - 0.9,
               ("tone000_comparator", 2, "upper"): 0.10 - 0.3,
               ("quiet_dac_edges", 2, "lower"): -0.5 - 1.2}
    for condition in [*bench.CONDITIONS, *shifts.CONTROL]:
        for level in range(3):
            for direction in shifts.DIRECTIONS:
                planted.setdefault((condition, level, direction), planted.get(("quiet", level, direction),
                                                                              -0.5 if direction == "lower" else 0.5))
    convert, calls = fake_converter(planted)
    monkeypatch.setattr(bench, "convert", convert)
    results = shifts.measure(tmp_path, {})
    found = {(entry["level"], entry["direction"]): entry for entry in results["transitions"]}
    assert found[(0, "upper")]["shifts_lsb"]["tone090_dac"] == pytest.approx(0.25, abs=1 / 16)
    assert found[(1, "lower")]["shifts_lsb"]["tone270_comparator"] == pytest.approx(-0.9, abs=1 / 16)
    assert found[(2, "upper")]["shifts_lsb"]["tone000_comparator"] == pytest.approx(-0.3, abs=1 / 16)
    assert found[(2, "upper")]["shifts_lsb"]["tone000_dac"] == pytest.approx(0, abs=1 / 16)
    assert found[(1, "lower")]["below"] == 19 and found[(1, "upper")]["below"] == 20
    assert found[(0, "upper")]["quiet_lsb"] == pytest.approx(0.40, abs=1 / 32)
    assert found[(2, "lower")]["shifts_lsb"]["quiet_dac_edges"] == pytest.approx(-1.2, abs=1 / 16)
    assert all(count in (3, 6) for _, count in calls)
    # the control's larger shift is numerical and never the worst condition
    condition, entry = shifts.worst(results)
    assert (condition, entry["level"], entry["direction"]) == ("tone270_comparator", 1, "lower")


def planted_results(planted):
    """Two transitions, every condition at zero shift except those planted as {(condition, index): shift}."""
    transitions = []
    for index in range(2):
        shifts = {name: planted.get((name, index), 0.0) for name in bench.CONDITIONS}
        transitions.append({"level": index, "below": 90 + index, "nominal_code": 100, "shifts_lsb": shifts})
    return {"transitions": transitions}


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3)])
def test_worst_takes_the_largest_magnitude_in_both_orders(first, second):
    results = planted_results({("tone000_dac", 0): first, ("tone090_dac", 1): second})
    condition, entry = shifts.worst(results)
    assert entry["shifts_lsb"][condition] == -0.5
    assert shifts.worst_conditions(results)[0] == (["tone000_dac", "tone090_dac"] if first == -0.5 else ["tone090_dac", "tone000_dac"])


def test_worst_conditions_break_ties_on_the_sum_of_magnitudes():
    results = planted_results({("tone000_comparator", 0): 0.094, ("tone270_dac", 0): -0.094, ("tone270_dac", 1): 0.031,
                               ("tone180_dac", 1): 0.031})
    ranked, largest = shifts.worst_conditions(results, 3)
    assert ranked == ["tone270_dac", "tone000_comparator", "tone180_dac"]
    assert largest["tone270_dac"] == pytest.approx(0.094)


def test_worst_conditions_refuse_an_empty_run():
    with pytest.raises(MeasurementError):
        shifts.worst_conditions({"transitions": []})


def test_note_keeps_the_other_corners(monkeypatch, tmp_path):
    monkeypatch.setattr(shifts, "NOTE", tmp_path / "note.md")
    shifts.write_note("## Results at ss_1v62_m40\n\nslow-run-marker\n", "ss_1v62_m40")
    shifts.write_note("## Results at tt\n\nfirst-run-marker\n", "tt")
    shifts.write_note("## Results at tt\n\nsecond-run-marker\n", "tt")
    text = (tmp_path / "note.md").read_text()
    assert "second-run-marker" in text and "first-run-marker" not in text and "slow-run-marker" in text
    assert text.index("Results at tt") < text.index("Results at ss_1v62_m40")


# CONVERT BENCH WITH SUPPLY NOISE

def test_convert_noise_takes_the_worst_condition_of_its_corner():
    name, board = convert_bench.noise_condition("tt")
    assert name == bench.DRAW_CONDITIONS["tt"][0]
    assert board == bench.disturbances(*bench.CONDITIONS[name])
    with pytest.raises(MeasurementError):
        convert_bench.noise_condition("nokit_corner")


def test_convert_bench_without_a_corner_fails_with_noise(tmp_path):
    script = Path(__file__).resolve().parent.parent / "scripts" / "convert_bench.py"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(script), "--noise"], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert done.returncode == 1 and "corner" in done.stderr


# DECKS

@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def board_line(text):
    return next(line for line in text.split("\n") if line.startswith(".param avdd_tone="))


def test_noise_reaches_the_board_sources(signoff_files):
    text = spicedeck.compose(bench.DECK, {**bench.disturbances(90, "dac"), **bench.offsets([0.1] * 6)},
                             {"conversions": "6"})
    assert board_line(text) == ".param avdd_tone=0.05 avdd_phase=243.9000 dvdd_square=0.1 dvdd_delay=72n"
    assert "set conversions = 6" in text and "offset5=0.100000" in text
    quiet = spicedeck.compose(bench.DECK, bench.QUIET)
    assert board_line(quiet) == ".param avdd_tone=0 avdd_phase=0 dvdd_square=0 dvdd_delay=40.75n"


def test_convert_deck_takes_the_same_noise(signoff_files):
    deck = spicedeck.ROOT / "benches" / "convert.sp"
    text = spicedeck.compose(deck, {**bench.disturbances(180, "comparator"), "offset_lsb": 0.125})
    assert board_line(text) == ".param avdd_tone=0.05 avdd_phase=333.9000 dvdd_square=0.1 dvdd_delay=40.75n"


# PLACEMENT OF THE QUIET SEARCH

def ideal_log(inputs, shift_lsb, attenuation=0.98):
    """Codes and residues that an ideal converter prints, with every transition shift_lsb above
    (k - 512) LSB, for the deck's levels moved by inputs (LSB)."""
    lsb, lines = bench.NOMINAL_LSB_V, []
    for n, offset in enumerate(inputs):
        v = (bench.LEVEL_CODES[n] - 511.5 + offset) * lsb
        code = 0
        for cycle in range(10):
            trial = code | 1 << (9 - cycle)
            residue = attenuation * (v - ((trial - 512) + shift_lsb) * lsb)
            lines.append(f"residue {n} {cycle} = {residue:.9g}")
            if residue > 0:
                code = trial
        lines.append(f"code {n} = {code}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("shift, expected", [(0.3, 0.8), (-0.2, 0.3)])
def test_placed_guesses_of_an_ideal_converter(shift, expected):
    codes, guesses = bench.placed_guesses([0.0] * 3, ideal_log([0.0] * 3, shift))
    assert codes == [100, 511, 923]
    assert guesses == pytest.approx([expected] * 3, abs=1e-6)


def test_placed_guesses_fail_on_a_garbled_log():
    with pytest.raises(MeasurementError):
        bench.placed_guesses([0.0] * 3, ideal_log([0.0] * 3, 0.3).replace("code 1 = ", "code 1 = x"))
    with pytest.raises(MeasurementError):
        bench.placed_guesses([0.0] * 3, "")


def test_bracket_above_in_both_orders():
    assert bench.bracket_above(100, [(0.0, 100), (0.75, 100), (0.85, 101)]) == (0.75, 100, 0.85, 101)
    assert bench.bracket_above(100, [(0.85, 101), (0.75, 100), (0.0, 100)]) == (0.75, 100, 0.85, 101)
    assert bench.bracket_above(100, [(0.0, 100), (0.75, 100)]) == (0.75, 100, None, None)


def test_bracket_above_refuses_a_non_monotonic_converter():
    with pytest.raises(MeasurementError):
        bench.bracket_above(100, [(0.0, 100), (0.5, 101), (0.7, 100)])
    with pytest.raises(MeasurementError):
        bench.bracket_above(100, [(0.0, 100), (0.5, 99)])
