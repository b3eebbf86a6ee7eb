import math
import sys

import numpy as np

from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

F0 = 1e3  # test tone
OMEGA = 2 * math.pi * F0
SERIES_CAPACITANCE = 1e-12
HOLD = 150e-6  # tone held at its DC level after each edge
POINTS_PER_PERIOD = 200

# Each reading, two whole tone periods from 1 ms after the hold before it
READINGS = {
    "direct_normal": (1.2e-3, 3.2e-3),
    "direct_test": (4.4e-3, 6.4e-3),
    "series_normal": (7.7e-3, 9.7e-3),
    "series_test": (10.9e-3, 12.9e-3),
}

# Bounds of C_test on good parts over the corners and crossings, read with no stray capacitance.
# TEST ties the wells to the supply, so any part's C_test lies between them, whatever its well drive.
LARGEST_TEST_CAPACITANCE = 674.1e-15
LEAST_TEST_CAPACITANCE = 580.4e-15

# The edge that starts each window. After the relay change it is EN rising.
EDGES = {"en": 50e-6, "test_rise": 3.25e-3, "relay": 6.55e-3, "test_rerise": 9.75e-3}

NODES = ("time", "v(out)", "v(in)", "v(vref)", "v(socket)", "v(xdut.setb)", "v(vdd)")


def fit_tone(time, value, start, stop, frequency=F0):
    """Complex phasor and mean level of a tone over [start, stop], with a linear drift.

    The span must hold a whole number of periods. It is resampled onto a uniform
    grid and fitted by least squares to a + b (t - mid) + c cos + d sin, so a slow
    drift of the baseline neither leaks into the tone nor shifts the mean. The cosine
    and sine are of absolute time, so phasors of different spans share one phase
    reference, and the tone is the real part of phasor * exp(j 2 pi f t).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise ValueError(f"record from {time[0]:.4g} to {time[-1]:.4g} s misses {start:g} to {stop:g} s")
    periods = (stop - start) * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"{start:g} to {stop:g} s is not a whole number of periods")

    # STEP CHECK
    inside = (time >= start) & (time <= stop)
    first = max(int(np.argmax(inside)) - 1, 0)
    last = min(int(np.flatnonzero(inside)[-1]) + 1, time.size - 1)
    step = np.max(np.diff(time[first:last + 1]))
    if step > 1.0 / (POINTS_PER_PERIOD * frequency):
        raise ValueError(f"time step of {step:.3g} s is too coarse for a {frequency:g} Hz tone")

    # LEAST SQUARES
    count = int(round(periods)) * 4 * POINTS_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    uniform = np.interp(grid, time, value)
    middle = 0.5 * (start + stop)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones(count), grid - middle, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, uniform, rcond=None)
    return complex(coefficients[2], -coefficients[3]), coefficients[0]


def admittance(direct, series):
    """Capacitance and conductance at IN from the phasors read directly and through the series capacitor.

    The gain from IN to OUT is the same complex number in both readings, so their ratio is
    the divider that Cs forms with the admittance Y at IN, and Y = j omega Cs (ratio - 1).
    """
    if not abs(series) > 0:
        raise ValueError("no tone through the series capacitor")
    excess = direct / series - 1
    return SERIES_CAPACITANCE * excess.real, -OMEGA * SERIES_CAPACITANCE * excess.imag


def admittance_bound(difference, conductance):
    """Largest |Y| at IN in normal mode that a part with this difference and conductance can have.

    C_normal lies between the least and the largest C_test less the difference, and the
    stray capacitance cancels in the difference, so the bound needs no calibration.
    """
    susceptance = OMEGA * max(LARGEST_TEST_CAPACITANCE - difference, difference - LEAST_TEST_CAPACITANCE)
    return math.hypot(susceptance, conductance)


def window_end(time, setb, threshold, edge):
    """First rise of SETB through threshold after edge, which must come within HOLD."""
    after = np.flatnonzero(time > edge)
    if after.size == 0:
        raise ValueError(f"record ends before the edge at {edge:g} s")
    start = after[0]
    rising = np.flatnonzero((setb[start:-1] < threshold) & (setb[start + 1:] >= threshold))
    if rising.size == 0:
        raise ValueError(f"no window after the edge at {edge:g} s")
    index = start + rising[0]
    fraction = (threshold - setb[index]) / (setb[index + 1] - setb[index])
    end = time[index] + fraction * (time[index + 1] - time[index])
    if end > edge + HOLD:
        raise ValueError(f"window after the edge at {edge:g} s ends {(end - edge) * 1e6:.1f} us"
                         f" after it, past the {HOLD * 1e6:g} us hold")
    return end


def figures(vectors):
    time = vectors["time"].real
    out = vectors["v(out)"].real
    node_in = vectors["v(in)"].real
    vref = vectors["v(vref)"].real
    socket = vectors["v(socket)"].real
    setb = vectors["v(xdut.setb)"].real
    threshold = 0.5 * vectors["v(vdd)"].real[0]
    results = {}

    # WINDOWS
    for name, edge in EDGES.items():
        results[f"window_{name}_us"] = (window_end(time, setb, threshold, edge) - edge) * 1e6

    # READINGS
    phasor = {}
    level = {}
    for name, (start, stop) in READINGS.items():
        phasor[name], level[name] = fit_tone(time, out, start, stop)
    socket_direct, _ = fit_tone(time, socket, *READINGS["direct_normal"])
    socket_series, _ = fit_tone(time, socket, *READINGS["series_normal"])

    # ADMITTANCE
    c_normal, g_normal = admittance(phasor["direct_normal"], phasor["series_normal"])
    c_test, g_test = admittance(phasor["direct_test"], phasor["series_test"])
    c_open, g_open = admittance(socket_direct, socket_series)
    c_normal_cal = c_normal - c_open
    if c_normal_cal == 0:
        raise ValueError("calibrated normal capacitance is zero")
    results["c_normal_ff"] = c_normal * 1e15
    results["c_test_ff"] = c_test * 1e15
    results["c_difference_ff"] = (c_test - c_normal) * 1e15
    results["c_open_ff"] = c_open * 1e15
    results["c_normal_cal_ff"] = c_normal_cal * 1e15
    results["ratio_cal"] = (c_test - c_open) / c_normal_cal
    results["g_normal_ns"] = g_normal * 1e9
    results["g_test_ns"] = g_test * 1e9
    results["g_open_ns"] = g_open * 1e9
    results["y_bound_ns"] = admittance_bound(c_test - c_normal, g_normal) * 1e9

    # DC AFTER EACH SERIES RESET
    # OUT is held against its level in the direct reading, where IN sits at VREF.
    for name, key in (("series_normal", "relay"), ("series_test", "test")):
        start, stop = READINGS[name]
        span = (time >= start) & (time <= stop)
        _, in_level = fit_tone(time, node_in, start, stop)
        results[f"in_dc_{key}_mv"] = (in_level - np.mean(vref[span])) * 1e3
        results[f"out_dc_{key}_mv"] = (level[name] - level["direct_normal"]) * 1e3
    return results


def main():
    try:
        path, vectors = read_vectors("tester.raw", NODES)
    except RawError as error:
        return fail(str(error))

    try:
        results = figures(vectors)
    except ValueError as error:
        return fail(f"{path}: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


def fail(message):
    return post_fail("post_tester", message)


if __name__ == "__main__":
    sys.exit(main())
