# ----------------------------------------------------------------------------
# test_logic.py   Logic bench of csa_ctrl, its faults and its output parser
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
RANGE_LOAD = ROOT / "tests" / "faults" / "range_load.patch"
NO_RANGE_RESET = CASES / "ctrl_no_range_reset.patch"


def run_patched(tmp_path, patch=None):
    """Counts of the bench on a copy of the RTL, with patch applied."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "csa_ctrl.sv", tmp_path / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    folder = tmp_path / "run"
    folder.mkdir()
    sources = (tmp_path / "rtl" / "csa_ctrl.sv", ROOT / "model" / "csa_model.sv",
               ROOT / "benches" / "logic_tb.sv")
    return logic.run_bench(folder, sources), (folder / logic.LOG).read_text()


# ============================================================================
# Bench on the RTL
# ============================================================================

def test_clean_rtl_meets_both_rows(tmp_path):
    counts, log = run_patched(tmp_path)
    assert counts["failures"] == 0 and counts["reset_unknown"] == 0
    assert counts["checks"] > 1000
    assert "FAIL" not in log


def test_range_loaded_on_every_clock_fails(tmp_path):
    counts, log = run_patched(tmp_path, RANGE_LOAD)
    assert counts["failures"] > 0
    assert counts["reset_unknown"] == 0
    assert "went to 1 away from a clk edge with cycle_start" in log


def test_range_register_without_reset_counts_unknown_outputs(tmp_path):
    counts, log = run_patched(tmp_path, NO_RANGE_RESET)
    assert counts["reset_unknown"] == 4
    assert counts["failures"] > 0
    assert "reset, rng5 = x" in log


def test_command_prints_the_counts(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["failures = 0", "reset_unknown = 0"]
    assert len(lines) == 3 and lines[2].startswith("checks = ")
    assert (tmp_path / logic.LOG).is_file()


# ============================================================================
# Compiler and simulator failures
# ============================================================================

def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb;\n    initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog exited"):
        logic.compile_bench(tmp_path, [broken])


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.compile_bench(tmp_path, [tmp_path / "absent.sv"])


def test_crash_fails(tmp_path):
    bench = tmp_path / "fatal.sv"
    bench.write_text("module logic_tb;\n"
                     "    initial begin\n"
                     "        $display(\"checks = 3\");\n"
                     "        $fatal(1, \"stopped\");\n"
                     "    end\n"
                     "endmodule\n")
    with pytest.raises(logic.LogicError, match="vvp exited with code 1"):
        logic.run_bench(tmp_path, [bench])


# ============================================================================
# Output parser
# ============================================================================

def test_good_output():
    counts = logic.parse_output((CASES / "logic_good.log").read_text())
    assert counts == {"checks": 6172, "failures": 0, "reset_unknown": 0}


def test_failed_checks_are_counted():
    counts = logic.parse_output((CASES / "logic_failed.log").read_text())
    assert counts == {"checks": 6173, "failures": 3, "reset_unknown": 4}


@pytest.mark.parametrize("case, message", [
    ("logic_no_failures.log", "no failures line"),
    ("logic_garbled.log", "failures is not a count"),
    ("logic_duplicate.log", "reset_unknown printed twice"),
    ("logic_no_checks.log", "ran no checks"),
    ("logic_unreported.log", "2 failures counted, 0 reported"),
    ("logic_truncated.log", "no checks line"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_output((CASES / case).read_text())


@pytest.mark.parametrize("text, message", [
    ("failures = 0\nchecks = 5\nreset_unknown = 0\nb.sv:1: $finish called at 5 (1ps)\n",
     "counts printed as"),
    ("checks = 5\nfailures = 0\nreset_unknown = 0\n", "did not reach"),
    ("checks = 5\nfailures = -1\nreset_unknown = 0\nb.sv:1: $finish called at 5 (1ps)\n",
     "not a count"),
    ("checks = 5\nfailures = 0\nreset_unknown = 5\nb.sv:1: $finish called at 5 (1ps)\n",
     "5 unknown outputs of 4"),
    ("checks = 5\nfailures = 0\ncycles = 9\nreset_unknown = 0\nb.sv:1: $finish called at 5 (1ps)\n",
     "unknown count cycles"),
    ("VCD info: dumpfile\nchecks = 5\nfailures = 0\nreset_unknown = 0\n"
     "b.sv:1: $finish called at 5 (1ps)\n", "unparsed bench line"),
])
def test_malformed_output_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_output(text)
