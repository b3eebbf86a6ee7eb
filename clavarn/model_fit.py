import math

import numpy as np

# Nets of the core grouped by how they follow IN at 1 kHz. VD and the nets of R_bw follow
# the well drive, VS and A2's feedback node follow the pair's source, INN follows OUT
# through C1 and C2. Any other net is held.
WELL = {"vd", "vdr", "aout"}
SOURCE = {"vs", "x"}
GROUPS = ("fixed", "well", "source", "inn", "out")


class FitError(Exception):
    """A block run gave no figure that a model parameter can be fitted from."""


def group_of(net):
    net = net.lower()
    if net in WELL:
        return "well"
    if net in SOURCE:
        return "source"
    if net in ("inn", "out"):
        return net
    return "fixed"


def capacitance_groups(to_net):
    """Capacitance from IN to each net, {net: F}, summed into the model's groups."""
    totals = dict.fromkeys(GROUPS, 0.0)
    for net, value in to_net.items():
        if net.lower() == "in":
            continue
        totals[group_of(net)] += value
    return totals


def corner_frequency(frequency, response):
    """-3 dB frequency of a low-pass response, against its value at the first frequency."""
    frequency = np.real(np.asarray(frequency))
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequency is not a rising positive sweep")
    if not magnitude[0] > 0 or not np.all(np.isfinite(magnitude)):
        raise FitError("response is zero or not finite")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise FitError(f"response does not fall by 3 dB between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    last = below[0]
    # Interpolated in log f against dB, between the points either side.
    level = 20 * np.log10(relative[last - 1 : last + 1])
    position = np.log10(frequency[last - 1 : last + 1])
    return float(10 ** np.interp(-20 * math.log10(math.sqrt(2)), level[::-1], position[::-1]))


def one_pole(frequency, value):
    """H0 and pole frequency of H0/(1 + j f/fp) from its complex value at one frequency."""
    if not value.real > 0 or not value.imag < 0:
        raise FitError(f"{value:.6g} at {frequency:g} Hz is not a lagging positive transfer")
    pole = frequency * value.real / -value.imag
    return abs(value) * math.sqrt(1 + (frequency / pole) ** 2), pole


def midband(frequency, response, at=1e3):
    """|response| at one frequency, interpolated in log f."""
    frequency = np.real(np.asarray(frequency))
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {at:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), np.abs(np.asarray(response))))


def cubic_from_thd(thd_dbc, out_peak):
    """Cubic coefficient c of y + c y^3 on OUT - VREF, compressive, from THD at one amplitude.

    For y = Y cos(wt) the third harmonic is c Y^3/4 against a fundamental of about Y,
    so THD = |c| Y^2/4 when the third harmonic dominates.
    """
    if not out_peak > 0:
        raise FitError(f"output amplitude of {out_peak} V")
    return -4 * 10 ** (thd_dbc / 20) / out_peak**2


def noise_fit(frequency, density, band=(10.0, 10e3)):
    """White and flicker parts of an input-referred density: S(f) = white + flicker/f.

    density is in V/sqrt(Hz); white in V^2/Hz and flicker in V^2/Hz at 1 Hz. The fit is a
    least-squares one on S, weighted by 1/S, so each point counts by its relative error.
    """
    frequency = np.real(np.asarray(frequency))
    power = np.abs(np.asarray(density)) ** 2
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three noise points between {band[0]:g} and {band[1]:g} Hz")
    f, s = frequency[inside], power[inside]
    if not np.all(s > 0):
        raise FitError("noise density is zero")
    matrix = np.column_stack((np.ones_like(f), 1 / f)) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if white < 0 or flicker < 0:
        raise FitError(f"noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


def noise_total(white, flicker, band=(10.0, 10e3)):
    """rms of white + flicker/f over the band, in V."""
    return math.sqrt(white * (band[1] - band[0]) + flicker * math.log(band[1] / band[0]))
