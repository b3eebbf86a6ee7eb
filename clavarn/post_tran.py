import sys

import numpy as np

from clavarn.measure import dc_drift, gain_db, spurs, thd_dbc
from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

F0 = 1e3  # test tone
RECORD = 8e-3  # analysed tail of the transient
SPURS = 3  # largest bins beside DC and the harmonics


def main():
    try:
        path, vectors = read_vectors("tran.raw", ("time", "v(src)", "v(out)"))
    except RawError as error:
        return fail(str(error))

    # TAIL
    # The tail starts at the last point at or before its nominal start, so
    # that the analysis window can be interpolated across its first edge.
    time = vectors["time"].real
    start = time[-1] - RECORD
    if time[0] > start + 1e-12:
        return fail(f"{path} holds {time[-1] - time[0]:.4g} s, fewer than {RECORD:g} s")
    first = int(np.searchsorted(time, start + 1e-12, side="right")) - 1
    time = time[first:]
    source = vectors["v(src)"].real[first:]
    output = vectors["v(out)"].real[first:]

    try:
        gain = gain_db(time, source, output, F0)
        thd = thd_dbc(time, output, F0)
        largest = spurs(time, output, F0, SPURS)
        drift = dc_drift(time, output, F0)
    except ValueError as error:
        return fail(f"{path}: {error}")

    print(f"gain_db = {gain:.4f}")
    print(f"thd_dbc = {thd:.3f}")

    # REPORTED
    # No row reads these. A baseline drift across the tail falls as 1/m in the bins at
    # m f0 / 8 and leaks into the harmonics' bins too, where it raises thd_dbc.
    for rank, (frequency, level) in enumerate(largest, 1):
        print(f"tail_spur{rank}_hz = {frequency:.6g}")
        print(f"tail_spur{rank}_dbc = {level:.2f}")
    print(f"tail_drift_mv = {drift * 1e3:.4f}")
    return 0


def fail(message):
    return post_fail("post_tran", message)


if __name__ == "__main__":
    sys.exit(main())
