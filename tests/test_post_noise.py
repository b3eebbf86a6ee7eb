import os
import subprocess
import sys

import numpy as np
import pytest

from clavarn.post_noise import shares
from clavarn.raw import RawError
from test_raw import write_raw

MODEL = "msky130_fd_pr__nfet_01v8"


def noise_vectors(contributions, total=None):
    """Integrated-noise vectors as ngspice writes them, with sub-parts."""
    vectors = {}
    for path, value in contributions.items():
        base = f"inoise_total.m.xdut.{path}.{MODEL}"
        vectors[f"v({base})"] = [value]
        vectors[f"v({base}.1overf)"] = [0.9 * value]  # parts are never summed
        vectors[f"v({base}.id)"] = [0.4 * value]
    if total is None:
        total = np.sqrt(sum(value**2 for value in contributions.values()))
    vectors["v(inoise_total)"] = [total]
    vectors["v(inoise_total_r.xdut.xa2.xrbw.rbody_thermal)"] = [1e-3]
    return {name: np.array(value) for name, value in vectors.items()}


CASE = {
    "xa1.xmp1": 3e-6,
    "xa1.xmn3a": 1e-6,
    "xa2.xmn1": 2e-6,
    "xa2.xmr1": 0.5e-6,
    "xfb.xmf1": 0.25e-6,
    "xbias.xmn0": 1.5e-6,
}


def test_groups_add_in_power():
    result = shares(noise_vectors(CASE))
    assert result["a1"] == pytest.approx(np.hypot(3e-6, 1e-6), rel=1e-9)
    assert result["a2"] == pytest.approx(2e-6, rel=1e-9)
    assert result["pr"] == pytest.approx(np.hypot(0.5e-6, 0.25e-6), rel=1e-9)
    assert result["bias"] == pytest.approx(1.5e-6, rel=1e-9)


def test_shares_that_miss_the_total_fail():
    total = np.sqrt(sum(value**2 for value in CASE.values()))
    with pytest.raises(RawError):
        shares(noise_vectors(CASE, total=1.5 * total))


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "clavarn.post_noise"], env=environment,
                          capture_output=True, text=True)


def test_post_prints_each_share(tmp_path):
    write_raw(tmp_path / "noise.raw", noise_vectors(CASE), plotname="Integrated Noise")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["share_a1_uvrms"]) == pytest.approx(np.hypot(3, 1), rel=1e-3)
    assert float(printed["share_bias_uvrms"]) == pytest.approx(1.5, rel=1e-3)


def test_post_fails_without_a_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
