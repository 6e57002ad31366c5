from pathlib import Path

import pytest

from logic_bench import BenchError, read_bench, read_count, read_reset

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_bench_reads_zero_failures():
    failures, summary = read_bench(case("logic_bench_clean.out"))
    assert failures == 0
    assert summary == "logic bench: 168476 checks in 688 conversions and 14 resets"


def test_faulty_bench_reads_its_count():
    failures, _ = read_bench(case("logic_bench_fault.out"))
    assert failures == 44315


def test_stopped_bench_fails():
    with pytest.raises(BenchError):
        read_bench(case("logic_bench_stopped.out"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("failures = 0", "failures = none"),
    lambda text: text.replace("failures = 0", "failures = -1"),
    lambda text: text.replace("failures = 0\n", ""),
    lambda text: text + "failures = 0\n",
    lambda text: text.replace("168476 checks in 688", "0 checks in 0"),
    lambda text: text.replace("logic bench: ", "bench: "),
])
def test_garbled_bench_fails(edit):
    with pytest.raises(BenchError):
        read_bench(edit(case("logic_bench_clean.out")))


def test_reset_test_reads_its_counts():
    assert read_reset(case("logic_reset_clean.out")) == (0, "reset test: 7 outputs at 105 points")
    assert read_reset(case("logic_reset_unknowns.out"))[0] == 2


def test_stopped_reset_test_fails():
    with pytest.raises(BenchError):
        read_reset(case("logic_reset_stopped.out"))


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = 2.5\n", "reset_unknowns = 1\nreset_unknowns = 1\n"])
def test_read_count_refuses_missing_or_garbled(text):
    with pytest.raises(BenchError):
        read_count(text, "reset_unknowns")
