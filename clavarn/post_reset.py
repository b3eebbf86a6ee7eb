import sys

import numpy as np

from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

START_EDGE = 5e-6        # EN rising at start-up
PULSE_EDGE = 4.001e-3    # EN rising after its 1 us low pulse
BEFORE_STEP = (0.8e-3, 0.95e-3)
DELAY = 1e-3             # from the end of the window to the reading
READING = 0.2e-3
VD_BAND = 2e-3           # V_D counts as settled within this of its later level
VD_LEAD = 0.5e-6         # V_D is read this long before S_in opens

EDGES = {"step": PULSE_EDGE, "offset": START_EDGE, "level": START_EDGE}
NODES = ("time", "v(vdd)", "v(vref)", "v(in)", "v(out)", "v(xdut.setb_in)", "v(xdut.setb)", "v(xdut.vd)")


def rising_edge(time, signal, threshold, after):
    """First rise of signal through threshold after the time after, interpolated."""
    start = int(np.searchsorted(time, after))
    rising = np.flatnonzero((signal[start:-1] < threshold) & (signal[start + 1:] >= threshold))
    if rising.size == 0:
        raise ValueError(f"no rise through {threshold:.3g} V after {after:.4g} s")
    index = start + rising[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def releases(time, setb_in, setb, threshold, edge):
    """Release of S_in, then of S_set and S_a2, after the EN edge."""
    release_in = rising_edge(time, setb_in, threshold, edge)
    release_set = rising_edge(time, setb, threshold, edge)
    if release_set <= release_in:
        raise ValueError(f"S_set opens at {release_set:.6g} s, not after S_in at {release_in:.6g} s")
    return release_in, release_set


def mean_over(time, signal, start, stop):
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"record from {time[0]:.4g} to {time[-1]:.4g} s misses {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, signal)))


def settling_time(time, signal, level, band, edge, until):
    """Time from edge to the last moment before until at which signal is off level by more than band."""
    span = (time >= edge) & (time <= until)
    outside = np.flatnonzero(span & (np.abs(signal - level) > band))
    if outside.size == 0:
        return 0.0
    return float(time[outside[-1]] - edge)


def measure(runs):
    """Figures from the runs of the three cases, each a dict of real vectors."""
    results = {}

    # PHASES
    release = {}
    for case, run in runs.items():
        threshold = run["v(vdd)"][0] / 2
        try:
            release[case] = releases(run["time"], run["v(xdut.setb_in)"], run["v(xdut.setb)"], threshold, EDGES[case])
        except ValueError as error:
            raise ValueError(f"{case} case: {error}") from None
    for case, name in (("level", "start"), ("step", "pulse")):
        release_in, release_set = release[case]
        results[f"{name}_first_us"] = (release_in - EDGES[case]) * 1e6
        results[f"{name}_gap_us"] = (release_set - release_in) * 1e6

    def reading(case, node):
        start = release[case][1] + DELAY
        try:
            return mean_over(runs[case]["time"], runs[case][node], start, start + READING)
        except ValueError as error:
            raise ValueError(f"{case} case: {error}") from None

    # STEP AND PULSE
    step = runs["step"]
    out_move = reading("step", "v(out)") - mean_over(step["time"], step["v(out)"], *BEFORE_STEP)
    in_move = reading("step", "v(in)") - mean_over(step["time"], step["v(in)"], *BEFORE_STEP)
    results["follow_mv"] = (out_move - in_move) * 1e3

    # START-UP
    difference = {case: reading(case, "v(out)") - reading(case, "v(in)") for case in ("offset", "level")}
    results["offset_mv"] = (difference["offset"] - difference["level"]) * 1e3
    vref = float(np.mean(runs["offset"]["v(vref)"]))
    results["in_offset_mv"] = (reading("offset", "v(in)") - vref) * 1e3

    # V_D BEFORE S_IN OPENS
    level = runs["level"]
    release_in, release_set = release["level"]
    later = reading("level", "v(xdut.vd)")
    results["vd_release_mv"] = (float(np.interp(release_in - VD_LEAD, level["time"], level["v(xdut.vd)"])) - later) * 1e3
    settle = settling_time(level["time"], level["v(xdut.vd)"], later, VD_BAND, START_EDGE, release_in - VD_LEAD)
    results["vd_settle_us"] = settle * 1e6
    results["vd_margin_us"] = (release_in - START_EDGE - settle) * 1e6
    return results


def main():
    runs = {}
    try:
        for case in EDGES:
            path, vectors = read_vectors(f"reset_{case}.raw", NODES)
            runs[case] = {name: vectors[name].real for name in NODES}
        results = measure(runs)
    except RawError as error:
        return fail(str(error))
    except ValueError as error:
        return fail(str(error))
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


def fail(message):
    return post_fail("post_reset", message)


if __name__ == "__main__":
    sys.exit(main())
