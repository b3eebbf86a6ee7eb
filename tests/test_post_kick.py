import math

import numpy as np
import pytest

import posts
from test_measure import second_order_step
from test_raw import write_raw


def kick_vectors(zeta_vd, zeta_x):
    time, vd = second_order_step(zeta_vd, start=50e-6, stop=500e-6, offset=1.2)
    _, aout = second_order_step(zeta_x, start=300e-6, stop=500e-6, height=-3e-3, offset=1.2)
    vd = np.where(time < 300e-6, vd, vd[np.searchsorted(time, 300e-6)])
    return {"time": time, "v(xdut.vd)": vd, "v(xdut.aout)": aout}


def run_post(directory):
    return posts.run_post("clavarn.post_kick", directory)


def test_each_kick_is_read_from_its_node(tmp_path):
    write_raw(tmp_path / "kick.raw", kick_vectors(0.3, 0.6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    for key, zeta in (("vd", 0.3), ("x", 0.6)):
        expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
        assert printed[f"overshoot_{key}_pct"] == pytest.approx(expected * 100, rel=0.01)
        assert printed[f"peak_ratio_{key}"] == pytest.approx(expected, rel=0.01)


def test_missing_node_fails(tmp_path):
    vectors = kick_vectors(0.3, 0.6)
    del vectors["v(xdut.aout)"]
    write_raw(tmp_path / "kick.raw", vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    posts.assert_refused(result, "kick.raw")
