import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clavarn.measure import admittance, dc_drift, gain_db, ring_down, spurs, thd_dbc, tone, worst
from clavarn.raw import read_raw
from test_raw import write_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
F0 = 1e3


def jittered_time(periods, points_per_period, seed):
    """Sorted, non-uniform time points from 0 to periods / F0."""
    count = periods * points_per_period
    step = 1 / (F0 * points_per_period)
    rng = np.random.default_rng(seed)
    time = np.arange(count + 1) * step + rng.uniform(-0.4, 0.4, count + 1) * step
    time[0], time[-1] = 0.0, periods / F0
    return time


def synthesised(time, harmonics, amplitude=5e-3, offset=0.6):
    """offset + amplitude * sum of 10^(dBc/20) cos(k w t + phase)."""
    omega = 2 * np.pi * F0
    wave = offset + amplitude * np.cos(omega * time)
    for k, (dbc, phase) in harmonics.items():
        wave += amplitude * 10 ** (dbc / 20) * np.cos(k * omega * time + phase)
    return wave


# INPUT ADMITTANCE


def test_admittance_of_ngspice_rc(tmp_path):
    resistance, capacitance = 2e9, 50e-15
    subprocess.run(
        ["ngspice", "-b", str(CASES / "rc_admittance.sp")],
        cwd=tmp_path, check=True, capture_output=True,
    )
    for name in ("rc_admittance.raw", "rc_admittance_ascii.raw"):
        vectors = read_raw(tmp_path / name)
        zin, cin, gin = admittance(vectors["v(in)"][0], vectors["i(vsense)"][0], vectors["frequency"][0])

        omega = 2 * np.pi * 1e3
        expected_z = 1 / abs(1 / resistance + 1j * omega * capacitance)
        assert zin == pytest.approx(expected_z, rel=1e-3)
        assert cin == pytest.approx(capacitance, rel=1e-3)
        assert gin == pytest.approx(1 / resistance, rel=1e-3)


def test_admittance_of_series_rc():
    resistance, capacitance, frequency = 1e6, 1e-12, 1e3
    omega = 2 * np.pi * frequency
    voltage = 0.01 * np.exp(0.4j)
    current = voltage / (resistance + 1 / (1j * omega * capacitance))
    zin, cin, gin = admittance(voltage, current, frequency)

    tau = omega * resistance * capacitance
    assert zin == pytest.approx(math.hypot(resistance, 1 / (omega * capacitance)), rel=1e-9)
    assert cin == pytest.approx(capacitance / (1 + tau**2), rel=1e-9)
    assert gin == pytest.approx(omega * tau * capacitance / (1 + tau**2), rel=1e-9)


def test_admittance_refuses_zero_frequency():
    with pytest.raises(ValueError):
        admittance(1.0, 1e-9j, 0.0)


# TONES, THD AND GAIN


HARMONICS = {2: (-46.0, 0.7), 3: (-52.0, -2.1)}
EXPECTED_THD = 10 * math.log10(10 ** (-46 / 10) + 10 ** (-52 / 10))


def test_tone_amplitude_and_phase():
    time = jittered_time(10, 400, seed=1)
    wave = synthesised(time, HARMONICS)
    first = tone(time[5:], wave[5:], F0)
    second = tone(time, wave, F0, harmonic=2)
    assert abs(first) == pytest.approx(5e-3, rel=1e-4)
    assert np.angle(first) == pytest.approx(0.0, abs=1e-3)
    assert abs(second) == pytest.approx(5e-3 * 10 ** (-46 / 20), rel=1e-3)
    assert np.angle(second) == pytest.approx(0.7, abs=1e-2)


def test_thd_of_synthesised_tone():
    time = jittered_time(10, 400, seed=2)
    # A record that is not a whole number of periods long must still work.
    time = time[time > 0.37e-3]
    wave = synthesised(time, HARMONICS)
    assert EXPECTED_THD == pytest.approx(-45.03, abs=0.01)
    assert thd_dbc(time, wave, F0) == pytest.approx(EXPECTED_THD, abs=0.1)


def test_thd_ignores_harmonic_phase_and_sign():
    time = jittered_time(8, 400, seed=3)
    reference = thd_dbc(time, synthesised(time, HARMONICS), F0)
    flipped = {k: (dbc, phase + np.pi) for k, (dbc, phase) in HARMONICS.items()}
    shifted = {2: (-46.0, 0.0), 3: (-52.0, 1.0)}
    for harmonics in (flipped, shifted):
        assert thd_dbc(time, synthesised(time, harmonics), F0) == pytest.approx(reference, abs=0.01)
    inverted = 1.2 - synthesised(time, HARMONICS)
    assert thd_dbc(time, inverted, F0) == pytest.approx(reference, abs=0.01)


def test_thd_of_pure_tone_is_low():
    time = jittered_time(8, 400, seed=4)
    assert thd_dbc(time, synthesised(time, {}), F0) < -90


def test_gain_of_known_tone():
    time = jittered_time(8, 400, seed=5)
    source = synthesised(time, {})
    output = 0.6 + 0.05 * np.cos(2 * np.pi * F0 * time - 0.3)
    assert gain_db(time, source, output, F0) == pytest.approx(20.0, abs=0.01)
    inverted = 0.6 - (output - 0.6)
    assert gain_db(time, source, inverted, F0) == pytest.approx(20.0, abs=0.01)
    assert gain_db(time, output, source, F0) == pytest.approx(-20.0, abs=0.01)


def test_tone_refuses_short_record():
    time = np.linspace(0, 0.9 / F0, 500)
    with pytest.raises(ValueError, match="shorter than one period"):
        tone(time, np.cos(2 * np.pi * F0 * time), F0)


def test_tone_refuses_coarse_sampling():
    time = np.linspace(0, 4 / F0, 4 * 60 + 1)
    wave = np.cos(2 * np.pi * F0 * time)
    assert abs(tone(time, wave, F0, harmonic=5)) < 1e-3
    with pytest.raises(ValueError, match="points"):
        tone(time, wave, F0, harmonic=10)
    with pytest.raises(ValueError):
        thd_dbc(time, wave, F0, harmonics=10)


def test_tone_refuses_nan():
    time = np.linspace(0, 2 / F0, 201)
    wave = np.cos(2 * np.pi * F0 * time)
    wave[50] = np.nan
    with pytest.raises(ValueError):
        tone(time, wave, F0)


# SPURS AND DRIFT
# A ramp of D across P whole periods puts D / (pi m) (peak) into the bin at m f0 / P, a
# quarter period out of phase with a cosine of whole cycles in the window, so the two add
# in power. A 2.5 kHz cosine has whole cycles in each period of 1 kHz too.

WINDOW_PERIODS = 8


def tail_time(seed, points_per_period=200):
    """Jittered time over 4 to 12 ms, the post's tail of a 12 ms record."""
    return jittered_time(WINDOW_PERIODS, points_per_period, seed) + 4e-3


def with_spur_and_drift(time, spurs_dbc, slope, amplitude=0.05, harmonics=None):
    """A tone of amplitude at 0.6 V, harmonics as in synthesised, cosines of
    {frequency: dBc}, and slope * time."""
    wave = synthesised(time, harmonics or {}, amplitude=amplitude)
    for frequency, dbc in spurs_dbc.items():
        wave += amplitude * 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * time)
    return wave + slope * time


def ramp_dbc(slope, bin_index, amplitude=0.05):
    drift = slope * WINDOW_PERIODS / F0
    return 20 * math.log10(drift / (math.pi * bin_index) / amplitude)


@pytest.mark.parametrize("levels", [(-40.0, -50.0), (-50.0, -40.0)])
def test_spurs_largest_first_in_both_orders(levels):
    time = tail_time(11, 400)
    frequencies = (2500.0, 3375.0)
    wave = with_spur_and_drift(time, dict(zip(frequencies, levels)), 0.0)
    found = spurs(time, wave, F0)
    ranked = sorted(zip(levels, frequencies), reverse=True)
    assert [frequency for frequency, _ in found[:2]] == [frequency for _, frequency in ranked]
    assert [level for _, level in found[:2]] == pytest.approx([level for level, _ in ranked], abs=0.02)
    assert found[2][1] < -90


def test_spurs_leave_out_harmonics_and_dc():
    time = tail_time(12, 400)
    wave = with_spur_and_drift(time, {1625.0: -55.0}, 0.0, harmonics={2: (-30.0, 0.3), 3: (-35.0, 1.1)})
    found = spurs(time, wave + 0.3, F0, count=1)
    assert found[0][0] == 1625.0
    assert found[0][1] == pytest.approx(-55.0, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_falls_as_one_over_bin(sign):
    time = tail_time(13)
    slope = sign * 1e-3 / (WINDOW_PERIODS / F0)  # 1 mV over the analysed 8 ms
    found = spurs(time, with_spur_and_drift(time, {}, slope), F0)
    assert [frequency for frequency, _ in found] == [125.0, 250.0, 375.0]
    assert [level for _, level in found] == pytest.approx([ramp_dbc(abs(slope), m) for m in (1, 2, 3)], abs=0.02)
    assert ramp_dbc(abs(slope), 1) == pytest.approx(-43.9, abs=0.05)


@pytest.mark.parametrize("spur_dbc", [-40.0, -47.0])
def test_spur_and_ramp_in_both_orders(spur_dbc):
    time = tail_time(14)
    slope = 1e-3 / (WINDOW_PERIODS / F0)
    found = spurs(time, with_spur_and_drift(time, {2500.0: spur_dbc}, slope), F0)
    expected = sorted([(spur_dbc, 2500.0), (ramp_dbc(slope, 1), 125.0), (ramp_dbc(slope, 2), 250.0)], reverse=True)
    assert [frequency for frequency, _ in found] == [frequency for _, frequency in expected]
    assert [level for _, level in found] == pytest.approx([level for level, _ in expected], abs=0.05)


@pytest.mark.parametrize("slope", [0.125, -0.125])
def test_dc_drift_of_known_ramp(slope):
    time = tail_time(15)
    wave = with_spur_and_drift(time, {2500.0: -40.0}, slope, harmonics={2: (-40.0, 0.5)})
    # the first period's mean lies at 4.5 ms and the last's at 11.5 ms
    assert dc_drift(time, wave, F0) == pytest.approx(slope * 7e-3, abs=2e-6)


def test_spurs_and_drift_refuse_bad_records():
    time = tail_time(16, 400)
    wave = with_spur_and_drift(time, {2500.0: -40.0}, 0.01)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        spurs(time, garbled, F0)
    with pytest.raises(ValueError):
        dc_drift(time, garbled, F0)
    with pytest.raises(ValueError):
        spurs(time[:10], wave, F0)
    with pytest.raises(ValueError):
        spurs(time[::-1], wave, F0)
    with pytest.raises(ValueError, match="bins beside the harmonics"):
        spurs(time[time <= 5.2e-3], wave[time <= 5.2e-3], F0)
    with pytest.raises(ValueError, match="two whole periods"):
        dc_drift(time[time <= 5.9e-3], wave[time <= 5.9e-3], F0)
    with pytest.raises(ValueError, match="no fundamental"):
        spurs(time, np.zeros_like(time), F0)
    with pytest.raises(ValueError, match="points"):
        spurs(time[::8], wave[::8], F0)
    with pytest.raises(ValueError):
        spurs(time, wave, F0, count=0)


# RING-DOWN


def second_order_step(zeta, start=50e-6, stop=250e-6, frequency=100e3, height=3e-3, offset=1.2):
    """Unit step of a second-order loop, whose overshoot and successive extremum
    ratio are both exp(-pi zeta / sqrt(1 - zeta^2))."""
    time = np.linspace(0, stop, 200001)
    omega = 2 * np.pi * frequency
    tau = np.clip(time - start, 0, None)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta**2)
        phase = math.acos(zeta)
        unit = 1 - np.exp(-zeta * omega * tau) * np.sin(damped * tau + phase) / math.sqrt(1 - zeta**2)
    else:
        unit = 1 - (1 + omega * tau) * np.exp(-omega * tau)
    return time, offset + height * unit


@pytest.mark.parametrize("zeta", [0.3, 0.5])
@pytest.mark.parametrize("height", [3e-3, -3e-3])
def test_ring_down_of_known_loop(zeta, height):
    time, response = second_order_step(zeta, height=height)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    overshoot, ratio = ring_down(time, response, 50e-6, 250e-6)
    assert overshoot == pytest.approx(expected * 100, rel=0.01)
    assert ratio == pytest.approx(expected, rel=0.01)


def test_ring_down_without_ring():
    time, response = second_order_step(1.0)
    assert ring_down(time, response, 50e-6, 250e-6) == (0.0, 0.0)


def test_ring_down_refuses_a_flat_record_or_a_short_one():
    time = np.linspace(0, 250e-6, 1001)
    with pytest.raises(ValueError):
        ring_down(time, np.full_like(time, 1.2), 50e-6, 250e-6)
    time, response = second_order_step(0.3)
    with pytest.raises(ValueError):
        ring_down(time, response, 50e-6, 300e-6)


# WORST CASE


@pytest.mark.parametrize(
    "values",
    [
        {"tt": 20.1, "ss_cold": 19.7, "ff_hot": 20.4},
        {"ff_hot": 20.4, "ss_cold": 19.7, "tt": 20.1},
    ],
)
def test_worst_in_both_orders(values):
    assert worst(values, "min") == ("ss_cold", 19.7)
    assert worst(values, "max") == ("ff_hot", 20.4)


def test_worst_with_negative_figures():
    values = {"tt": -45.2, "ss_cold": -41.0, "ff_hot": -48.3}
    assert worst(values, "max") == ("ss_cold", -41.0)
    assert worst(dict(reversed(values.items())), "min") == ("ff_hot", -48.3)


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss_cold": float("nan")}, "max")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "typ")


# POST_TRAN


def run_post_tran(directory):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if directory is not None:
        env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run(
        [sys.executable, "-m", "clavarn.post_tran"],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


PRINTED = ["gain_db", "thd_dbc", "tail_spur1_hz", "tail_spur1_dbc", "tail_spur2_hz", "tail_spur2_dbc",
           "tail_spur3_hz", "tail_spur3_dbc", "tail_drift_mv"]


def figures(stdout):
    lines = stdout.splitlines()
    found = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    assert list(found) == PRINTED and len(lines) == len(PRINTED)
    return {name: float(value) for name, value in found.items()}


def tran_vectors(duration=12e-3, extra=True, spurs_dbc=None, slope=0.0):
    time = jittered_time(round(duration * F0), 200, seed=6)
    source = synthesised(time, {})
    output = with_spur_and_drift(time, spurs_dbc or {}, slope, amplitude=0.05, harmonics={2: (-40.0, 1.0)})
    vectors = {"time": time, "v(src)": source, "v(out)": output}
    if extra:
        vectors["v(xdut.vd)"] = np.full_like(time, 1.2)
    return vectors


def test_post_tran_prints_gain_and_thd(tmp_path):
    write_raw(tmp_path / "tran.raw", tran_vectors())
    result = run_post_tran(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_post_tran_on_ngspice_record(tmp_path):
    subprocess.run(
        ["ngspice", "-b", str(CASES / "tran_tone.sp")],
        cwd=tmp_path, check=True, capture_output=True,
    )
    result = run_post_tran(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert found["thd_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["tail_spur1_dbc"] < -80
    assert abs(found["tail_drift_mv"]) < 1e-3


@pytest.mark.parametrize("spur_dbc", [-40.0, -47.0])
def test_post_tran_prints_spurs_and_drift(tmp_path, spur_dbc):
    slope = 1e-3 / 8e-3  # 1 mV across the analysed 8 ms, 0.875 mV between its first and last periods
    write_raw(tmp_path / "tran.raw", tran_vectors(spurs_dbc={2500.0: spur_dbc}, slope=slope))
    result = run_post_tran(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = sorted([(spur_dbc, 2500.0), (ramp_dbc(slope, 1), 125.0), (ramp_dbc(slope, 2), 250.0)], reverse=True)
    for rank, (level, frequency) in enumerate(expected, 1):
        assert found[f"tail_spur{rank}_hz"] == frequency
        assert found[f"tail_spur{rank}_dbc"] == pytest.approx(level, abs=0.05)
    assert found["tail_drift_mv"] == pytest.approx(0.875, abs=0.002)
    assert found["gain_db"] == pytest.approx(20.0, abs=0.01)


def test_post_tran_missing_file(tmp_path):
    result = run_post_tran(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tran.raw" in result.stderr


def test_post_tran_without_directory():
    result = run_post_tran(None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_tran_missing_vector(tmp_path):
    vectors = tran_vectors()
    del vectors["v(src)"]
    write_raw(tmp_path / "tran.raw", vectors)
    result = run_post_tran(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(src)" in result.stderr


def test_post_tran_short_record(tmp_path):
    write_raw(tmp_path / "tran.raw", tran_vectors(duration=7e-3))
    result = run_post_tran(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_tran_garbled_values(tmp_path):
    vectors = tran_vectors()
    vectors["v(out)"][2000] = np.nan
    write_raw(tmp_path / "tran.raw", vectors)
    result = run_post_tran(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tran.raw" in result.stderr


def test_post_tran_truncated_file(tmp_path):
    path = write_raw(tmp_path / "tran.raw", tran_vectors())
    path.write_bytes(path.read_bytes()[:-16])
    result = run_post_tran(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
