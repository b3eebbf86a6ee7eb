import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clavarn.model_bench import chain
from clavarn.model_runs import RunError, crossing, recovery
from clavarn.netlist import NetlistError, devices

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def test_stacks_are_found_from_end_to_end():
    parts = devices(CASES / "netlist_stacks.spice", "clavarn")
    assert [device.name for device in chain(parts, "IN", "VREF")] == ["X3", "X4", "X5", "X6"]
    assert [device.name for device in chain(parts, "inn", "OUT")] == ["X7", "X8"]
    with pytest.raises(NetlistError):
        chain(parts, "IN", "OUT")


def test_crossing_is_the_first_amplitude_at_the_limit():
    peaks = np.array([1e-3, 1e-2, 1e-1, 1.0])
    thd = [-90.0, -70.0, -30.0, -10.0]
    assert crossing(peaks, thd) == pytest.approx(10 ** (-2 + 30 / 40))
    # a later dip under the limit does not move the first crossing
    assert crossing(peaks, [-90.0, -30.0, -50.0, -10.0]) == pytest.approx(10 ** (-3 + 50 / 60))
    with pytest.raises(RunError, match="stays below"):
        crossing(peaks, [-90.0, -80.0, -70.0, -60.0])
    with pytest.raises(RunError, match="already"):
        crossing(peaks, [-20.0, -10.0, -5.0, 0.0])


def test_recovery_time_of_a_decay():
    time = np.linspace(0, 10, 10001)
    baseline = 0.1 * np.exp(-time / 1.0)
    assert recovery(time, baseline, 0.0, 0.0) == pytest.approx(np.log(100), abs=2e-3)
    # not settled at the end of the run
    assert recovery(time, 0.1 * np.exp(-time / 10.0), 0.0, 0.0) is None


def test_model_bench_needs_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "clavarn.model_bench"], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert result.stdout == ""
