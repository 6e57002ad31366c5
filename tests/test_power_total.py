import pytest

from power_total import ReadError, read_figure
from logic_power import FlowError, total_power_watts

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
