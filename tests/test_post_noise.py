import math
import os
import subprocess
import sys

import numpy as np
import pytest

from clavarn.post_noise import shares, thermal_shares
from clavarn.raw import RawError
import posts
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


# COMPUTED PSEUDO-RESISTOR SHARE

TEMP_C = 27.0
FOUR_KT = 4 * 1.380649e-23 * (TEMP_C + 273.15)


def transfer_vectors(conductances, capacitance=10e-12, gain=10.0, points_per_decade=50):
    """A current into a capacitance C reaches OUT as gain / (j w C), and the signal
    gain is flat, so each share is sqrt(4kT G / (2 pi C)^2 (1/f1 - 1/f2))."""
    frequency = np.logspace(1, 4, 3 * points_per_decade + 1)
    transfer = gain / (2j * np.pi * frequency * capacitance)
    vectors = {"frequency": frequency.astype(complex), "v(h)": np.full(frequency.size, gain + 0j)}
    for key, value in conductances.items():
        vectors[f"v(z_{key})"] = transfer
        vectors[f"g_{key}"] = np.full(frequency.size, value + 0j)
    return vectors


def expected_share(conductance, capacitance=10e-12):
    return math.sqrt(FOUR_KT * conductance / (2 * np.pi * capacitance) ** 2 * (1 / 10 - 1 / 10e3))


CONDUCTANCES = {"in": 1e-10, "inn": 1e-12, "x": 4e-12}


def test_thermal_share_of_known_node():
    result = thermal_shares(transfer_vectors(CONDUCTANCES), TEMP_C)
    for key, value in CONDUCTANCES.items():
        assert result[key] == pytest.approx(expected_share(value), rel=1e-3)
    # 1 pS on 10 pF gives 0.648 uVrms from 10 Hz to 10 kHz at 27 C.
    assert result["inn"] == pytest.approx(0.648e-6, rel=0.005)


def test_thermal_share_scales_with_temperature_and_conductance():
    cold = thermal_shares(transfer_vectors(CONDUCTANCES), 0.0)["inn"]
    hot = thermal_shares(transfer_vectors(CONDUCTANCES), 70.0)["inn"]
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-6)
    double = thermal_shares(transfer_vectors({**CONDUCTANCES, "inn": 2e-12}), TEMP_C)["inn"]
    assert double / thermal_shares(transfer_vectors(CONDUCTANCES), TEMP_C)["inn"] == pytest.approx(
        math.sqrt(2), rel=1e-9)


def test_thermal_share_refuses_a_short_sweep():
    vectors = transfer_vectors(CONDUCTANCES)
    short = {name: value[: value.size // 2] for name, value in vectors.items()}
    with pytest.raises(RawError):
        thermal_shares(short, TEMP_C)


def test_thermal_share_refuses_negative_conductance():
    with pytest.raises(RawError):
        thermal_shares(transfer_vectors({**CONDUCTANCES, "x": -1e-12}), TEMP_C)


def run_post(directory, temp_c=TEMP_C, arguments=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    environment.pop("SIGNOFF_TEMP", None)
    if temp_c is not None:
        environment["SIGNOFF_TEMP"] = str(temp_c)
    return subprocess.run([sys.executable, "-m", "clavarn.post_noise", *arguments], env=environment,
                          capture_output=True, text=True)


def write_both(directory):
    write_raw(directory / "noise.raw", noise_vectors(CASE), plotname="Integrated Noise")
    write_raw(directory / "transfer.raw", transfer_vectors(CONDUCTANCES), plotname="AC Analysis")


def test_post_prints_each_block_share(tmp_path):
    write_raw(tmp_path / "noise.raw", noise_vectors(CASE), plotname="Integrated Noise")
    result = run_post(tmp_path, arguments=["--shares"])
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    assert printed["share_a1_uvrms"] == pytest.approx(np.hypot(3, 1), rel=1e-3)
    assert printed["share_bias_uvrms"] == pytest.approx(1.5, rel=1e-3)
    assert printed["share_pr_kit_uvrms"] == pytest.approx(np.hypot(0.5, 0.25), rel=1e-3)


def test_post_shares_of_unnamed_devices_fail(tmp_path):
    flat = {f"x{index}": value for index, value in enumerate(CASE.values())}
    write_raw(tmp_path / "noise.raw", noise_vectors(flat), plotname="Integrated Noise")
    result = run_post(tmp_path, arguments=["--shares"])
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_total_adds_the_computed_share(tmp_path):
    write_both(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = posts.printed_figures(result)
    computed = math.sqrt(sum(expected_share(value) ** 2 for value in CONDUCTANCES.values()))
    assert printed["share_pr_computed_uvrms"] == pytest.approx(computed * 1e6, rel=1e-3)
    kit_total = math.sqrt(sum(value**2 for value in CASE.values()))
    assert printed["vn_uvrms"] == pytest.approx(math.hypot(kit_total, computed) * 1e6, rel=1e-3)


def test_post_fails_without_a_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_fails_without_the_transfers(tmp_path):
    write_raw(tmp_path / "noise.raw", noise_vectors(CASE), plotname="Integrated Noise")
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_post_fails_without_a_temperature(tmp_path):
    write_both(tmp_path)
    result = run_post(tmp_path, temp_c=None)
    assert result.returncode != 0
    assert result.stdout == ""
