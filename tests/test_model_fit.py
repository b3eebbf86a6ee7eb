import math

import numpy as np
import pytest

from clavarn.measure import thd_dbc
from clavarn.model_fit import (FitError, capacitance_groups, corner_frequency, cubic_from_thd, midband,
                               noise_fit, noise_total, one_pole)


def test_groups_follow_the_nets_that_track_in():
    groups = capacitance_groups({"vd": 600e-15, "VDR": 1e-15, "vs": 400e-15, "x": 2e-15, "inn": 10e-15,
                                 "OUT": 3e-15, "VSS": 5e-15, "xa1_n1": 12e-15, "IN": 99e-15})
    assert groups["well"] == pytest.approx(601e-15)
    assert groups["source"] == pytest.approx(402e-15)
    assert groups["inn"] == pytest.approx(10e-15)
    assert groups["out"] == pytest.approx(3e-15)
    assert groups["fixed"] == pytest.approx(17e-15)  # IN to itself is no capacitance


def test_corner_of_a_known_pole():
    frequency = np.logspace(2, 7, 101)
    response = 2.0 / (1 + 1j * frequency / 65e3)
    assert corner_frequency(frequency, response) == pytest.approx(65e3, rel=0.01)


def test_flat_or_bad_response_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(FitError, match="does not fall"):
        corner_frequency(frequency, np.ones_like(frequency))
    with pytest.raises(FitError, match="rising"):
        corner_frequency(frequency[::-1], np.ones_like(frequency))


def test_one_pole_from_one_point():
    for gain, pole in ((0.9966, 123e3), (1.0077, 726e3)):
        value = gain / (1 + 1j * 1e3 / pole)
        fitted_gain, fitted_pole = one_pole(1e3, value)
        assert fitted_gain == pytest.approx(gain, rel=1e-9)
        assert fitted_pole == pytest.approx(pole, rel=1e-9)
    with pytest.raises(FitError):
        one_pole(1e3, 1.0 + 0.01j)  # leading, not a pole


def test_midband_interpolates_and_refuses_outside():
    frequency = np.logspace(2, 5, 31)
    assert midband(frequency, 10 * np.ones_like(frequency)) == pytest.approx(10.0)
    with pytest.raises(FitError):
        midband(frequency, np.ones_like(frequency), at=10.0)


def test_cubic_gives_back_its_thd():
    # y + c y^3 on a 0.5 V tone, THD taken by the project's own measure
    cubic = cubic_from_thd(-50.0, 0.5)
    assert cubic < 0
    time = np.arange(0, 2e-3, 1e-6)
    tone = 0.5 * np.cos(2 * np.pi * 1e3 * time)
    thd = thd_dbc(time, tone + cubic * tone**3, 1e3)
    assert thd == pytest.approx(-50.0, abs=0.1)
    with pytest.raises(FitError):
        cubic_from_thd(-50.0, 0.0)


def test_noise_fit_of_a_known_density():
    frequency = np.logspace(0, 5, 51)
    white, flicker = 2.4e-15, 8.7e-13
    density = np.sqrt(white + flicker / frequency)
    fitted_white, fitted_flicker = noise_fit(frequency, density)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    expected = math.sqrt(white * (10e3 - 10) + flicker * math.log(1e3))
    assert noise_total(fitted_white, fitted_flicker) == pytest.approx(expected)


def test_noise_fit_refuses_short_or_empty_spectra():
    with pytest.raises(FitError):
        noise_fit(np.array([1e5, 2e5]), np.array([1e-8, 1e-8]))
    frequency = np.logspace(1, 4, 11)
    with pytest.raises(FitError):
        noise_fit(frequency, np.zeros_like(frequency))
