import math

import pytest

import numerics
import resolution_study
from resolution_study import StudyError, judge, monotonic, parse_results, steps, window_centre


def quantiser(transitions):
    """Code of an input: 446 plus the number of given transitions at or below it."""
    return lambda value: 446 + sum(value >= edge for edge in transitions)


def fake_convert(code_of):
    def convert(inputs, settings, folder, prefix, jobs):
        return [code_of(value) for value in inputs], 1.0
    return convert


# STEPS AND MONOTONICITY

def test_steps_are_found_in_input_order_whatever_the_order_given():
    points = [(0.5, 448), (0.0, 447), (0.25, 447), (-0.25, 446)]
    assert steps(points) == [(-0.25, 446, 0.0, 447), (0.25, 447, 0.5, 448)]
    assert monotonic(points)
    assert not monotonic(points + [(0.75, 447)])


def test_the_window_is_the_step_nearest_the_level_centre():
    # Level 448 sits at -63.5 LSB; steps at -64.1 and -63.2 are 0.6 and 0.3 away.
    code_of = quantiser([-64.1, -63.2])
    points = [(-64.5 + k * 0.25, code_of(-64.5 + k * 0.25)) for k in range(8)]
    assert window_centre(448, points) == pytest.approx(-63.125)
    code_of = quantiser([-63.8, -62.75])
    points = [(-64.5 + k * 0.25, code_of(-64.5 + k * 0.25)) for k in range(8)]
    assert window_centre(448, points) == pytest.approx(-63.875)


def test_a_search_without_a_step_fails():
    with pytest.raises(StudyError, match="one code"):
        window_centre(448, [(-63.5 + k * 0.25, 447) for k in range(8)])


# BISECTION

@pytest.mark.parametrize("edge", [-63.4711, -63.0713, -63.9312])
def test_two_rounds_place_a_known_transition_within_a_sixty_fourth(monkeypatch, edge):
    monkeypatch.setattr(resolution_study, "convert", fake_convert(quantiser([edge])))
    points, brackets, _ = resolution_study.bisect({448: -63.5}, {}, None, "t", 1)
    lo, hi = brackets[448]
    assert lo <= edge < hi
    assert hi - lo <= 1 / 64 + 1e-12
    assert len(points[448]) == 16 and monotonic(points[448])


def test_a_flickering_transition_reads_non_monotonic(monkeypatch):
    flicker = lambda value: 447 if (-63.52 <= value < -63.50 or value >= -63.45) else 446
    monkeypatch.setattr(resolution_study, "convert", fake_convert(flicker))
    points, brackets, _ = resolution_study.bisect({448: -63.5}, {}, None, "t", 1)
    assert not monotonic(points[448])


@pytest.mark.parametrize("edge", [-60.0, -63.03])
def test_a_window_without_a_transition_fails(monkeypatch, edge):
    # The first round reads 7/16 LSB either side of the window's centre.
    monkeypatch.setattr(resolution_study, "convert", fake_convert(quantiser([edge])))
    with pytest.raises(StudyError, match="reads code 446 across"):
        resolution_study.bisect({448: -63.5}, {}, None, "t", 1)


# JUDGING A SETTING

def results(moves, rising=True):
    """Results of settings x and x/4 at two corners, x moved by the given amounts."""
    table = {}
    for corner, (move_448, move_576) in zip(("tt", "ff_1v98_125"), moves):
        table[corner] = {
            "x": {"transitions": {448: (-63.5 + move_448, 0.0156, rising), 576: (64.6 + move_576, 0.0156, True)}},
            "x/4": {"transitions": {448: (-63.5, 0.0156, True), 576: (64.6, 0.0156, True)}},
        }
    return table


def test_a_setting_within_a_thirty_second_passes():
    passed, moves = judge(results([(0.02, -0.02), (0.0, 0.0)]), "x")
    assert passed
    assert [round(move, 6) for _, _, move, _ in moves] == [0.02, -0.02, 0.0, 0.0]


@pytest.mark.parametrize("moves", [[(0.04, 0.0), (0.0, 0.0)], [(0.0, 0.0), (0.0, -0.04)]])
def test_a_move_of_more_than_a_thirty_second_fails_in_either_direction_and_place(moves):
    assert not judge(results(moves), "x")[0]


def test_a_move_of_exactly_a_thirty_second_fails():
    assert not judge(results([(1 / 32, 0.0), (0.0, 0.0)]), "x")[0]


def test_a_non_monotonic_bisection_fails_even_without_a_move():
    assert not judge(results([(0.0, 0.0), (0.0, 0.0)], rising=False), "x")[0]


# READING A CORNER'S OUTPUT

RUN = """window_448_lsb = -63.37500
result ci 448 transition -63.53125 width 0.01562 monotonic 0
result ci 576 transition 64.59375 width 0.01562 monotonic 1
result ci cpu_s_per_us 8.32
"""


def test_the_results_of_a_run_are_read():
    found = parse_results(RUN)
    assert found["ci"]["transitions"][448] == (-63.53125, 0.01562, False)
    assert found["ci"]["transitions"][576] == (64.59375, 0.01562, True)
    assert found["ci"]["cpu_s_per_us"] == 8.32


def test_a_missing_transition_fails():
    with pytest.raises(StudyError, match="incomplete"):
        parse_results(RUN.replace("result ci 576 transition 64.59375 width 0.01562 monotonic 1\n", ""))


def test_a_garbled_result_fails():
    with pytest.raises(StudyError, match="unreadable"):
        parse_results(RUN.replace("width 0.01562 monotonic 1", "width 0.01562"))
    with pytest.raises(ValueError):
        parse_results(RUN.replace("64.59375", "64.5x"))


# SETTINGS

def test_a_setting_tightened_fourfold_divides_every_tolerance_and_the_step():
    base, tight = numerics.lookup("ci"), numerics.lookup("ci/4")
    assert set(base) == set(tight) == set(numerics.TOLERANCES)
    for key in base:
        assert math.isclose(tight[key] * 4, base[key])


def test_settings_are_never_loosened_and_unknown_names_fail():
    with pytest.raises(numerics.SettingsError):
        numerics.lookup("ci/0.5")
    with pytest.raises(numerics.SettingsError):
        numerics.lookup("nosuch")
    with pytest.raises(numerics.SettingsError):
        numerics.lookup("ci/x")
