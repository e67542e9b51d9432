# ----------------------------------------------------------------------------
# test_runs.py   Measurement commands outside a run folder, ngspice logs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import runs                # noqa: E402
from measure.waves import MeasureError  # noqa: E402


@pytest.mark.parametrize("module", ["measure.bias", "measure.switch", "measure.model"])
def test_command_without_run_folder_fails(module):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_ngspice_error_fails():
    with pytest.raises(MeasureError, match="ngspice"):
        runs.check_log("Circuit: x\nError: unknown subckt: csa_bias_open\n")


def test_transient_operating_point_fails():
    log = (ROOT / "tests" / "cases" / "op_fallback.log").read_text()
    with pytest.raises(MeasureError, match="Transient op started"):
        runs.check_log(log)


def test_direct_operating_point_passes():
    runs.check_log((ROOT / "tests" / "cases" / "op_direct.log").read_text())


def test_failed_gmin_stepping_alone_passes():
    runs.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n")
