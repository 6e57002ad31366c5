from pathlib import Path

import pytest

from power_total import ReadError, read_figure
from logic_power import FlowError, check_annotation, check_conversions, total_power_watts

LOG = """Doing analysis at TEMP = 27
avdd_uw             =  4.210000e+01
dvdd_uw             =  2.500000e+01
vref_uw             =  1.200000e+01
"""


def test_read_figure_known_values():
    assert read_figure(LOG, "avdd_uw") == pytest.approx(42.1)
    assert read_figure(LOG, "vref_uw") == pytest.approx(12.0)


@pytest.mark.parametrize("text", ["", "avdd_uw = failed\n", "avdd_uw = 1\navdd_uw = 2\n", "avdd_uw = nan\n"])
def test_read_figure_refuses_missing_or_garbled(text):
    with pytest.raises(ReadError):
        read_figure(text, "avdd_uw")


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.12e-05   2.13e-06   3.53e-10   2.34e-05  87.0%
Total                  2.33e-05   3.60e-06   5.26e-10   2.69e-05 100.0%
"""


def test_total_power_reads_the_total_column():
    assert total_power_watts(REPORT) == pytest.approx(26.9e-6)


@pytest.mark.parametrize("text", ["", REPORT.replace("2.69e-05", "nothing"), REPORT + REPORT.splitlines()[-1] + "\n"])
def test_total_power_refuses_garbled_reports(text):
    with pytest.raises(FlowError):
        total_power_watts(text)


# ROUTED NETLIST'S RUN

CASES = Path(__file__).resolve().parent / "cases"


def test_power_run_with_every_annotation():
    text = (CASES / "power_sta.log").read_text()
    check_annotation(text)
    assert total_power_watts(text) == pytest.approx(66.8e-6)


@pytest.mark.parametrize("old, new", [("unannotated loaded drivers 0", "unannotated loaded drivers 3"),
                                      ("unannotated loaded drivers 0\n", ""),
                                      ("unannotated     0", "unannotated     12"),
                                      ("activity track 2.00000e+06", "activity track 4.00000e+06"),
                                      ("activity track 2.00000e+06", "activity track -2.00000e+06"),
                                      ("activity valid 2.00000e+06 0.062", "activity valid 2.00000e+06 0.375"),
                                      ("0.062 vcd", "0.062 clock"),
                                      ("activity valid 2.00000e+06 0.062 vcd\n", ""),
                                      ("activity track 2.00000e+06", "activity track two")])
def test_power_run_with_a_wrong_or_missing_annotation_fails(old, new):
    text = (CASES / "power_sta.log").read_text()
    assert old in text
    with pytest.raises(FlowError):
        check_annotation(text.replace(old, new))


def test_gate_level_run_that_converts_right():
    check_conversions((CASES / "power_vvp.log").read_text())


@pytest.mark.parametrize("old, new", [("mismatches 0", "mismatches 1"), ("conversions 8", "conversions 7"),
                                      ("conversions 8 mismatches 0\n", "")])
def test_gate_level_run_that_converts_wrong_fails(old, new):
    text = (CASES / "power_vvp.log").read_text()
    with pytest.raises(FlowError):
        check_conversions(text.replace(old, new))
