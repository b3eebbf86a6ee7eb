import cmath
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import posts
from clavarn.post_tester import LARGEST_TEST_CAPACITANCE, LEAST_TEST_CAPACITANCE, fit_tone
from test_raw import write_raw

CASES = Path(__file__).parent / "cases"
F0 = 1e3
OMEGA = 2 * math.pi * F0
SERIES = 1e-12
TONE = 5e-3
GAIN = 10.0 * cmath.exp(-0.1j)  # OUT lags IN

# Phases of the sequence, from the edge or relay change that starts each
PHASES = {"direct_normal": 0.0, "direct_test": 3.25e-3, "series_normal": 6.45e-3, "series_test": 9.75e-3}
WINDOW_STARTS = (0.0, 3.25e-3, 6.549e-3, 9.75e-3)
WINDOW_ENDS = (120e-6, 3.32e-3, 6.62e-3, 9.82e-3)


def divider(capacitance, conductance, stray):
    """IN over the source through the series capacitor, for an admittance G + j omega C at IN."""
    series = 1j * OMEGA * SERIES
    return series / (series + conductance + 1j * OMEGA * (capacitance + stray))


def record(normal, test, stray, conductances=(0.0, 0.0), in_offsets=(1.5e-3, -0.7e-3),
           out_offsets=(12e-3, -4e-3), window_ends=WINDOW_ENDS, drift=2.0):
    """The four phases of the tester bench for a part with net input capacitances normal and test.

    The conductances at IN are those of the normal and test modes. OUT drifts by drift V/s
    throughout. The series phases carry the given DC offsets of IN against VREF and of OUT
    against its direct level.
    """
    time = np.arange(0.0, 12.9e-3 + 0.5e-6, 1e-6)
    carrier = -1j * np.exp(1j * OMEGA * time)  # the source's sine
    starts = list(PHASES.values())
    phase = np.searchsorted(starts, time, side="right") - 1

    dividers = {
        0: 1.0,
        1: 1.0,
        2: divider(normal, conductances[0], stray),
        3: divider(test, conductances[1], stray),
    }
    tone = TONE * np.vectorize(dividers.get, otypes=[complex])(phase) * carrier
    socket = TONE * np.where(phase < 2, 1.0, divider(0.0, 0.0, stray)) * carrier
    in_offset = np.select([phase == 2, phase == 3], in_offsets, 0.0)
    out_offset = np.select([phase == 2, phase == 3], out_offsets, 0.0)

    setb = np.full(time.shape, 1.8)
    for start, end in zip(WINDOW_STARTS, window_ends):
        setb[(time >= start) & (time < end)] = 0.0
    return {
        "time": time,
        "v(out)": 0.61 + out_offset + drift * time + (GAIN * tone).real,
        "v(in)": 0.6 + in_offset + tone.real,
        "v(vref)": np.full(time.shape, 0.6),
        "v(socket)": 0.6 + socket.real,
        "v(xdut.setb)": setb,
        "v(vdd)": np.full(time.shape, 1.8),
    }


def bound(normal, test, conductance):
    """|Y| bound at IN in normal mode from the difference and the conductance."""
    difference = test - normal
    spread = max(LARGEST_TEST_CAPACITANCE - difference, difference - LEAST_TEST_CAPACITANCE)
    return math.hypot(OMEGA * spread, conductance)


def run_post(directory):
    return posts.run_post("clavarn.post_tester", directory)


# FIGURES


@pytest.mark.parametrize("normal, test, stray", [(30e-15, 600e-15, 0.5e-12), (25e-15, 560e-15, 2e-12),
                                                 (40e-15, 650e-15, 0.0)])
def test_known_capacitances(tmp_path, normal, test, stray):
    write_raw(tmp_path / "tester.raw", record(normal, test, stray))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["c_normal_ff"] == pytest.approx((normal + stray) * 1e15, abs=0.1)
    assert printed["c_test_ff"] == pytest.approx((test + stray) * 1e15, abs=0.1)
    assert printed["c_difference_ff"] == pytest.approx((test - normal) * 1e15, abs=0.1)
    assert printed["c_open_ff"] == pytest.approx(stray * 1e15, abs=0.1)
    assert printed["c_normal_cal_ff"] == pytest.approx(normal * 1e15, abs=0.1)
    assert printed["ratio_cal"] == pytest.approx(test / normal, rel=0.01)


@pytest.mark.parametrize("normal, test, stray, conductances", [
    (24e-15, 618e-15, 0.0, (-0.1e-9, 0.02e-9)),
    (68e-15, 620e-15, 0.5e-12, (-0.9e-9, 0.0)),
    (423e-15, 618e-15, 2e-12, (-2.24e-9, 0.05e-9)),
    (30e-15, 600e-15, 0.5e-12, (0.6e-9, -0.3e-9)),
])
def test_known_admittances(tmp_path, normal, test, stray, conductances):
    write_raw(tmp_path / "tester.raw", record(normal, test, stray, conductances))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["c_normal_ff"] == pytest.approx((normal + stray) * 1e15, abs=0.1)
    assert printed["c_test_ff"] == pytest.approx((test + stray) * 1e15, abs=0.1)
    assert printed["g_normal_ns"] == pytest.approx(conductances[0] * 1e9, abs=0.002)
    assert printed["g_test_ns"] == pytest.approx(conductances[1] * 1e9, abs=0.002)
    assert printed["g_open_ns"] == pytest.approx(0.0, abs=0.002)
    assert printed["y_bound_ns"] == pytest.approx(bound(normal, test, conductances[0]) * 1e9, abs=0.002)


def test_bound_catches_conductance_the_difference_passes(tmp_path):
    write_raw(tmp_path / "tester.raw", record(68e-15, 664e-15, 2e-12, (-0.9e-9, 0.0)))
    printed = posts.printed_figures(run_post(tmp_path))
    assert printed["c_difference_ff"] == pytest.approx(596.0, abs=0.1)
    assert printed["y_bound_ns"] == pytest.approx(1.025, abs=0.002)


def test_bound_catches_negative_capacitance(tmp_path):
    write_raw(tmp_path / "tester.raw", record(-170e-15, 590e-15, 0.5e-12))
    printed = posts.printed_figures(run_post(tmp_path))
    assert printed["c_difference_ff"] == pytest.approx(760.0, abs=0.1)
    assert printed["y_bound_ns"] == pytest.approx(1.128, abs=0.002)


def test_dc_after_each_reset(tmp_path):
    write_raw(tmp_path / "tester.raw", record(30e-15, 600e-15, 0.5e-12, drift=0.0))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["in_dc_relay_mv"] == pytest.approx(1.5, abs=0.01)
    assert printed["out_dc_relay_mv"] == pytest.approx(12.0, abs=0.01)
    assert printed["in_dc_test_mv"] == pytest.approx(-0.7, abs=0.01)
    assert printed["out_dc_test_mv"] == pytest.approx(-4.0, abs=0.01)


def test_modes_are_not_swapped(tmp_path):
    write_raw(tmp_path / "tester.raw", record(600e-15, 30e-15, 0.5e-12))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["c_difference_ff"] == pytest.approx(-570.0, abs=0.1)
    assert printed["ratio_cal"] == pytest.approx(0.05, rel=0.01)


def test_window_times(tmp_path):
    write_raw(tmp_path / "tester.raw", record(30e-15, 600e-15, 0.5e-12))
    printed = posts.printed_figures(run_post(tmp_path))
    assert printed["window_en_us"] == pytest.approx(70.0, abs=1.0)
    assert printed["window_relay_us"] == pytest.approx(70.0, abs=1.0)


def test_fit_ignores_drift_and_needs_whole_periods():
    time = np.arange(0.0, 3e-3, 1e-6)
    value = 0.3 + 5.0 * time + 2e-3 * np.cos(2 * np.pi * F0 * time + 1.0)
    phasor, level = fit_tone(time, value, 1e-3, 2e-3)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-4)
    assert cmath.phase(phasor) == pytest.approx(1.0, abs=1e-4)
    assert level == pytest.approx(0.3 + 5.0 * 1.5e-3, abs=1e-7)
    with pytest.raises(ValueError):
        fit_tone(time, value, 1e-3, 2.5e-3)


# FAILURES


def test_window_past_the_hold_fails(tmp_path):
    ends = list(WINDOW_ENDS)
    ends[2] = 6.549e-3 + 180e-6
    write_raw(tmp_path / "tester.raw", record(30e-15, 600e-15, 0.5e-12, window_ends=ends))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold" in result.stderr


def test_missing_window_fails(tmp_path):
    ends = list(WINDOW_ENDS)
    ends[3] = WINDOW_STARTS[3]
    write_raw(tmp_path / "tester.raw", record(30e-15, 600e-15, 0.5e-12, window_ends=ends))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_short_record_fails(tmp_path):
    vectors = record(30e-15, 600e-15, 0.5e-12)
    keep = vectors["time"] < 12e-3
    write_raw(tmp_path / "tester.raw", {name: values[keep] for name, values in vectors.items()})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_node_fails(tmp_path):
    vectors = record(30e-15, 600e-15, 0.5e-12)
    del vectors["v(socket)"]
    write_raw(tmp_path / "tester.raw", vectors)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(socket)" in result.stderr


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "tester_truncated_raw.txt", tmp_path / "tester.raw")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    posts.assert_refused(result, "tester.raw")
