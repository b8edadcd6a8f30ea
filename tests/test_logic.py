import pytest

from nitstay import logic
from nitstay.bench import BenchError

PASSED = "checks = 57\nfailures = 0\nloader_tb.sv:293: $finish called at 369334000 (1ps)\n"
FAILED = ("failed at 47334.0 ns: power-up 1FH: read strobe before the 16th clock after the synchroniser\n"
          "failed at 301830.0 ns: read interrupted: RSTB did not fall while the read strobe was high\n"
          "checks = 57\nfailures = 2\n")
RESET = "samples = 81\nunknowns = 3\n"


def test_known_outputs_parse():
    assert logic.outcome(PASSED, "failures", "checks") == 0
    assert logic.outcome(FAILED, "failures", "checks") == 2
    assert logic.outcome(RESET, "unknowns", "samples") == 3


@pytest.mark.parametrize("output", [
    "",
    "checks = 57\n",
    "failures = 0\n",
    "checks = 57\nfailures = two\n",
    "checks = 57\nfailures = 1.5\n",
    "checks = 57\nfailures = -1\n",
    "checks = 57\nfailures =\n",
    "checks = 57\nfailures = 0\nfailures = 3\n",
    "checks = 0\nfailures = 0\n",
    "timeout after 1000 clocks\nchecks = 57\nfailures = 0\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(BenchError):
        logic.outcome(output, "failures", "checks")


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "trim_loader.sv"
    broken.write_text(logic.LOADER.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(BenchError, match="iverilog exited"):
        logic.compile_bench(tmp_path, "loader_reset_tb", [logic.RESET, logic.MEMORY, broken])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic.compile_bench(tmp_path, "loader_reset_tb", [logic.RESET, logic.MEMORY, tmp_path / "absent.sv"])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        logic.compile_bench(tmp_path, "loader_reset_tb", [logic.RESET, logic.MEMORY, logic.LOADER])


def test_crash_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text('module stop;\n  initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(BenchError, match="vvp exited"):
        logic.run_bench(tmp_path, logic.compile_bench(tmp_path, "stop", [source]))


# trim left out of the reset stays unknown on every sample up to the latch: 27 clocks,
# sampled on both edges
def test_unset_trim_is_counted(tmp_path):
    unset = tmp_path / "trim_loader.sv"
    unset.write_text(logic.LOADER.read_text().replace("trim     <= 6'h00;", ""))
    image = logic.compile_bench(tmp_path, "loader_reset_tb", [logic.RESET, logic.MEMORY, unset])
    assert logic.outcome(logic.run_bench(tmp_path, image), "unknowns", "samples") == 54
