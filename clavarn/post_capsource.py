import sys

import numpy as np

from clavarn.measure import gain_db
from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

F0 = 1e3  # test tone

# Analysis windows from 1 ms after EN rising and after the TEST pulse's falling edge,
# each a whole number of tone periods.
WINDOWS = {"en": (1.05e-3, 3.05e-3), "test": (4.3e-3, 7.3e-3)}


def window_gain(time, source, output, start, stop):
    """1 kHz gain from source to OUT over [start, stop], in dB."""
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise ValueError(f"record from {time[0]:.4g} to {time[-1]:.4g} s misses {start:g} to {stop:g} s")
    first = int(np.searchsorted(time, start + 1e-12, side="right")) - 1
    last = int(np.searchsorted(time, stop - 1e-12, side="left")) + 1
    span = slice(first, last)
    return gain_db(time[span], source[span], output[span], F0)


def main():
    try:
        path, vectors = read_vectors("capsource.raw", ("time", "v(src)", "v(out)"))
    except RawError as error:
        return fail(str(error))

    time = vectors["time"].real
    source = vectors["v(src)"].real
    output = vectors["v(out)"].real
    results = {}
    try:
        for key, (start, stop) in WINDOWS.items():
            results[key] = window_gain(time, source, output, start, stop)
    except ValueError as error:
        return fail(f"{path}: {error}")

    for key, value in results.items():
        print(f"gain_{key}_db = {value:.4f}")
    return 0


def fail(message):
    return post_fail("post_capsource", message)


if __name__ == "__main__":
    sys.exit(main())
