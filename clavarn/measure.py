import math

import numpy as np

POINTS_PER_PERIOD = 8  # least samples per period of the highest harmonic
OVERSAMPLE = 4  # uniform grid points per input sample


def tone(t, y, f0, harmonic=1):
    """Complex peak amplitude A of harmonic h of f0, with y ~ Re(A exp(j 2 pi h f0 t)).

    A single DFT bin of the record's last whole periods of f0, resampled onto a
    uniform grid, so DC and the other harmonics fall on zeros of the bin.
    """
    if harmonic < 1 or int(harmonic) != harmonic:
        raise ValueError(f"harmonic must be a positive integer, not {harmonic}")
    grid, uniform, _ = _window(t, y, f0, int(harmonic))
    omega = 2 * np.pi * harmonic * f0
    return 2.0 / uniform.size * np.sum(uniform * np.exp(-1j * omega * grid))


def thd_dbc(t, y, f0, harmonics=10):
    """THD = 20 log10( sqrt(sum |H_k|^2, k = 2..n) / |H_1| ), in dBc."""
    if harmonics < 2:
        raise ValueError("THD needs at least the second harmonic")
    h1 = abs(tone(t, y, f0, 1))
    if h1 == 0:
        raise ValueError("no fundamental")
    power = sum(abs(tone(t, y, f0, k)) ** 2 for k in range(2, harmonics + 1))
    return 20 * math.log10(math.sqrt(power) / h1)


def gain_db(t, vin, vout, f0):
    """Gain = 20 log10( |Vout(f0)| / |Vin(f0)| ), in dB."""
    vin_tone = abs(tone(t, vin, f0))
    if vin_tone == 0:
        raise ValueError("no input tone")
    return 20 * math.log10(abs(tone(t, vout, f0)) / vin_tone)


def ring_down(t, y, start, stop, settle=20e-6, floor=0.002):
    """Overshoot (%) and successive extremum ratio of a step response in [start, stop].

    The step starts at start. Its initial level is the mean over the settle time
    before start, its final level the mean over the settle time before stop.
    With d = sign(step) (y - final), the overshoot is max(d) / |step|, and the
    ratio is |d| at the extremum after the first overshoot peak over that peak, so
    a decaying ring gives a ratio below one. Extrema under floor |step| count as none.
    """
    t, y = _record(t, y)
    if not (t[0] <= start - settle and stop <= t[-1] and start + 2 * settle < stop):
        raise ValueError(f"record from {t[0]:.4g} to {t[-1]:.4g} s cannot hold {start:g} to {stop:g} s")
    before = (t >= start - settle) & (t <= start)
    after = (t >= stop - settle) & (t <= stop)
    initial = np.mean(y[before])
    final = np.mean(y[after])
    step = final - initial
    if step == 0:
        raise ValueError("no step")

    # EXTREMA
    span = (t > start) & (t <= stop)
    d = np.sign(step) * (y[span] - final)
    overshoot = max(float(np.max(d)), 0.0) / abs(step) * 100
    if overshoot < floor * 100:
        return 0.0, 0.0
    first = int(np.argmax(d))
    rest = d[first:]
    crossing = np.flatnonzero(rest < 0)
    if crossing.size == 0:
        return overshoot, 0.0
    swing = rest[crossing[0]:]
    ends = np.flatnonzero(swing >= 0)
    trough = swing[: ends[0]] if ends.size else swing
    ratio = float(-np.min(trough)) / float(np.max(d))
    if -np.min(trough) < floor * abs(step):
        ratio = 0.0
    return overshoot, ratio


def admittance(v, i, f):
    """From complex V and I (into the port) at f: Y = I/V, so
    zin = |V/I|, cin = Im(Y) / (2 pi f) and gin = Re(Y).
    """
    v = np.asarray(v, dtype=complex)
    i = np.asarray(i, dtype=complex)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(~np.isfinite(f)):
        raise ValueError("frequency must be positive and finite")
    if np.any(v == 0) or np.any(i == 0):
        raise ValueError("port voltage and current must be nonzero")
    y = i / v
    zin_ohm = np.abs(v / i)
    cin_f = y.imag / (2 * np.pi * f)
    gin_s = y.real
    return _scalar(zin_ohm), _scalar(cin_f), _scalar(gin_s)


def worst(values, bound):
    """Worst figure against a limit: the smallest for a "min" limit, the
    largest for a "max" limit. Returns (name, value).
    """
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be 'min' or 'max', not {bound!r}")
    if not values:
        raise ValueError("no values")
    for name, value in values.items():
        if math.isnan(value):
            raise ValueError(f"{name} is NaN")
    pick = min if bound == "min" else max
    name = pick(values, key=values.__getitem__)
    return name, values[name]


def spurs(t, y, f0, count=3, harmonics=10):
    """The count largest bins X_m of the DFT of the record's last P whole periods of f0,
    for 0 < m <= harmonics P and m not a multiple of P, largest first.

    Returns [(m f0 / P, 20 log10(|X_m| / |X_P|))], in Hz and dBc.
    """
    if count < 1 or int(count) != count:
        raise ValueError(f"count must be a positive integer, not {count}")
    if harmonics < 1 or int(harmonics) != harmonics:
        raise ValueError(f"harmonics must be a positive integer, not {harmonics}")
    _, uniform, periods = _window(t, y, f0, int(harmonics))
    spectrum = np.abs(np.fft.rfft(uniform))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("no fundamental")

    bins = [m for m in range(1, harmonics * periods + 1) if m % periods]
    if len(bins) < count:
        raise ValueError(f"{periods} periods hold {len(bins)} bins beside the harmonics, fewer than {count}")
    bins.sort(key=lambda m: (-spectrum[m], m))
    return [(m * f0 / periods, _dbc(spectrum[m], fundamental)) for m in bins[:count]]


def dc_drift(t, y, f0):
    """Mean of y over the last whole period of f0 minus its mean over the first, within
    the record's last whole periods. A tone at f0 and its harmonics average out of both."""
    _, uniform, periods = _window(t, y, f0, 1)
    if periods < 2:
        raise ValueError("a drift needs at least two whole periods")
    each = uniform.size // periods
    return float(np.mean(uniform[-each:]) - np.mean(uniform[:each]))


def _window(t, y, f0, highest):
    """The record's last P whole periods of f0 on a uniform grid with the same whole
    number of points in each period. Returns (grid, y on the grid, P)."""
    t, y = _record(t, y)
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, not {f0}")
    periods = math.floor((t[-1] - t[0]) * f0 + 1e-6)
    if periods < 1:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is shorter than one period")
    start = t[-1] - periods / f0
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    step = np.max(np.diff(t[first:]))
    if step > 1.0 / (POINTS_PER_PERIOD * highest * f0):
        raise ValueError(
            f"time step of {step:.3g} s gives fewer than {POINTS_PER_PERIOD} points"
            f" per period of harmonic {highest}"
        )

    each = math.ceil(max(OVERSAMPLE * (t.size - first), 4 * POINTS_PER_PERIOD * highest * periods) / periods)
    grid = start + np.arange(each * periods) / (each * f0)
    return grid, np.interp(grid, t, y), periods


def _dbc(level, fundamental):
    return 20 * math.log10(level / fundamental) if level > 0 else -math.inf


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("t and y must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("record has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    return t, y


def _scalar(array):
    return array.item() if array.ndim == 0 else array
