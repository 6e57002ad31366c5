from pathlib import Path

import pytest

from crossings import CONVERTER_BENCHES, ReadError, block_benches, judge_run, load_config, parse_rows, rows_of

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_met_rows_of_a_real_run():
    rows = parse_rows(case("crossings_lsb_reset.out"))
    assert sorted(rows) == ["lsb_reset_n_settle", "lsb_reset_p_settle"]
    assert rows["lsb_reset_p_settle"] == {"status": "met", "value": pytest.approx(57.5348), "unit": "ns", "limit": "at most 340",
                                          "where": "ff_1v98_125_d1v62", "netlist": "schematic"}
    assert rows["lsb_reset_n_settle"]["value"] == pytest.approx(61.9584)


def test_missed_met_and_sampled_rows():
    rows = parse_rows(case("crossings_mixed.out"))
    assert rows["preamp_input_charge"]["status"] == "missed"
    assert rows["preamp_input_charge"]["value"] == pytest.approx(5.1534)
    assert rows["dac_mismatch_dnl"]["status"] == "missed"
    assert rows["dac_mismatch_dnl"]["value"] == pytest.approx(0.6125)
    assert rows["dac_mismatch_dnl"]["netlist"] == "configured"
    assert rows["preamp_bandwidth"]["limit"] == "at least 40"
    assert rows["preamp_noise"]["unit"] == "mV rms"
    assert rows["preamp_noise"]["where"] == "ff_1v62_125_d1v98 temp=125"
    assert rows["overrange"]["value"] == 0 and rows["overrange"]["unit"] == ""


def test_a_run_without_a_value_is_failed():
    rows = judge_run(case("crossings_comparator_failed.out"), ["comparator_resolve"])
    assert rows["comparator_resolve"]["status"] == "failed"
    assert "Too few parameters" in rows["comparator_resolve"]["reason"]


@pytest.mark.parametrize("text", ["", "SIGNOFF ERROR: the configuration can't be read\n", case("crossings_mixed.out")])
def test_a_row_that_was_not_printed_is_failed(text):
    assert judge_run(text, ["lsb_reset_p_settle"])["lsb_reset_p_settle"]["status"] == "failed"


@pytest.mark.parametrize("line", [
    "row lsb_reset_p_settle, met on the schematic: fast ns (at most 340) at tt",
    "row lsb_reset_p_settle, met on the schematic: nan ns (at most 340) at tt",
    "row lsb_reset_p_settle, met on the schematic: 57.5 ns at tt",
    "row lsb_reset_p_settle, passed: 57.5 ns (at most 340) at tt",
])
def test_garbled_rows_fail(line):
    with pytest.raises(ReadError):
        parse_rows(line + "\n")
    assert judge_run(line + "\n", ["lsb_reset_p_settle"])["lsb_reset_p_settle"]["status"] == "failed"


def test_a_row_printed_twice_fails():
    text = case("crossings_lsb_reset.out")
    with pytest.raises(ReadError):
        parse_rows(text + text)


def test_block_benches_of_the_configuration():
    config = load_config("benches/crossings.toml")
    names = [bench["name"] for bench in block_benches(config)]
    assert "comparator" in names and "bootstrap" in names
    assert not set(names) & set(CONVERTER_BENCHES)
    assert rows_of(config, "lsb_reset") == ["lsb_reset_p_settle", "lsb_reset_n_settle"]
    assert "tt" not in config["own_corners"] and len(config["own_corners"]) == 5
