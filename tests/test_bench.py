import pytest

from nitstay.bench import BenchError, check_log

CLEAN = "No. of Data Rows : 6504\nNote: Simulation executed from .control section\n"
SMALL = "Error: time reversal (0.000130161786->0.0001301617027) in Icarus Shim VPI!\n"
LARGE = "Error: time reversal (0.000130171->0.000130161) in Icarus Shim VPI!\n"
# the largest met so far, brownout code 20H at ss_cold
MEASURED = "Error: time reversal (0.00011278829->0.0001127873219) in Icarus Shim VPI!\n"


def test_clean_log_passes():
    check_log(CLEAN, "run")


def test_small_reversal_passes():
    check_log(CLEAN + SMALL + SMALL + MEASURED, "run")


def test_large_reversal_fails():
    with pytest.raises(BenchError, match="ahead"):
        check_log(CLEAN + SMALL + LARGE, "run")


@pytest.mark.parametrize("line", ["Error: singular matrix\n", "ERROR: timestep too small\n",
                                  "Simulation interrupted\n"])
def test_other_errors_fail_beside_a_reversal(line):
    with pytest.raises(BenchError):
        check_log(SMALL + CLEAN + line, "run")
    with pytest.raises(BenchError):
        check_log(line + SMALL + CLEAN, "run")
