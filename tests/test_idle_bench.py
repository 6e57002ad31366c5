from pathlib import Path

import pytest

import idle_bench
from idle_bench import MeasurementError, check_operating_point, read_run, summarize

CASES = Path(__file__).resolve().parent / "cases"
RUN = (CASES / "idle_first_run.log").read_text()
FALLBACK = (CASES / "idle_fallback.log").read_text()


def run(first, steady, vgs=1.8, vgd=1.8, vds=1.8):
    return {"first": first, "steady": steady, "vgs_max_v": vgs, "vgd_max_v": vgd, "vds_max_v": vds}


# READING A RUN

def test_reads_the_codes_stress_and_idle_state_of_a_run():
    figures = read_run(RUN)
    assert figures["first"] == 1013 and figures["steady"] == 1013
    assert figures["vgs_max_v"] == pytest.approx(1.9054442553)
    assert figures["vgd_max_v"] == pytest.approx(1.8956946375)
    assert figures["vds_max_v"] == pytest.approx(1.9363838093)
    assert figures["idle_boost_p_v"] == pytest.approx(1.7997706317)
    assert figures["release_boost_n_v"] == pytest.approx(1.799771)
    assert figures["first_sample_error_mv"] == pytest.approx(-4.38252)


def test_a_transient_operating_point_fails():
    with pytest.raises(MeasurementError, match="did not converge"):
        check_operating_point(FALLBACK)


def test_the_fallback_note_alone_fails_a_good_run():
    text = RUN.replace("Initial Transient Solution", "Note: Transient op started\nNote: Transient op finished successfully\n"
                       "Initial Transient Solution")
    with pytest.raises(MeasurementError, match="Transient op started"):
        read_run(text)


def test_a_run_without_an_operating_point_fails():
    with pytest.raises(MeasurementError, match="no operating point"):
        read_run(RUN.replace("Initial Transient Solution", "Transient Solution"))


def test_a_missing_code_fails():
    text = "\n".join(line for line in RUN.split("\n") if not line.startswith("code_steady"))
    with pytest.raises(MeasurementError, match="code_steady is not printed"):
        read_run(text)


def test_a_missing_stress_figure_fails():
    text = "\n".join(line for line in RUN.split("\n") if not line.startswith("vds_max_v"))
    with pytest.raises(MeasurementError, match="vds_max_v"):
        read_run(text)


def test_a_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_run(RUN.replace("vgd_max_v = 1.8956946375e+00", "vgd_max_v = 1.89569X"))


def test_a_code_that_is_not_a_code_fails():
    with pytest.raises(MeasurementError, match="not a 10-bit code"):
        read_run(RUN.replace("code_first          =  1.013000e+03", "code_first          =  1.013500e+03"))
    with pytest.raises(MeasurementError, match="not a 10-bit code"):
        read_run(RUN.replace("code_first          =  1.013000e+03", "code_first          =  1.024000e+03"))


def test_a_figure_printed_twice_with_different_values_fails():
    with pytest.raises(MeasurementError, match="different values"):
        read_run(RUN + "code_first = 1.012000e+03\n")


# JUDGING THE RUNS

def test_the_error_is_the_largest_code_difference_in_either_direction():
    assert summarize({"a": run(600, 603), "b": run(10, 10)})["error_lsb"] == 3
    assert summarize({"a": run(10, 10), "b": run(603, 600)})["error_lsb"] == 3
    assert summarize({"a": run(601, 600), "b": run(10, 12)})["error_lsb"] == 2


def test_each_stress_figure_is_its_own_largest_over_the_runs():
    low, high = run(512, 512, vgs=1.80, vgd=2.10, vds=1.70), run(512, 512, vgs=2.05, vgd=1.90, vds=1.95)
    for runs in ({"a": low, "b": high}, {"a": high, "b": low}):
        summary = summarize(runs)
        assert summary["vgs_max_v"] == pytest.approx(2.05)
        assert summary["vgd_max_v"] == pytest.approx(2.10)
        assert summary["vds_max_v"] == pytest.approx(1.95)


def test_no_runs_fail():
    with pytest.raises(MeasurementError):
        summarize({})


def test_every_input_rests_elsewhere_through_idle():
    for level, idle in idle_bench.INPUTS.values():
        assert abs(level - idle) >= 0.1


# LONG RESET

def test_only_the_hot_low_supply_case_holds_a_long_reset():
    hot_low = idle_bench.reset_times_us(125, 1.62)
    assert hot_low[idle_bench.LONG_RESET_DECK] == idle_bench.LONG_RESET_US > 0
    assert all(time == 0 for name, time in hot_low.items() if name != idle_bench.LONG_RESET_DECK)
    for temp, vdd in ((125, 1.98), (-40, 1.62), (27, 1.8)):
        assert set(idle_bench.reset_times_us(temp, vdd).values()) == {0}


def test_the_long_reset_deck_rests_below_the_level_it_converts():
    level, idle = idle_bench.INPUTS[idle_bench.LONG_RESET_DECK]
    assert 0 < idle < level


def test_conditions_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        idle_bench.condition("TEMP")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62V")
    with pytest.raises(MeasurementError, match="not a number"):
        idle_bench.condition("VDD")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert idle_bench.condition("VDD") == pytest.approx(1.62)
