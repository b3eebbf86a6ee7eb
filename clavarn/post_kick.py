import sys

from clavarn.measure import ring_down
from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

# Each kick, with the node that shows its ring-down and the window from the kick on.
KICKS = {"vd": ("v(xdut.vd)", 50e-6, 250e-6), "x": ("v(xdut.aout)", 300e-6, 480e-6)}


def main():
    names = ["time"] + [node for node, _, _ in KICKS.values()]
    try:
        path, vectors = read_vectors("kick.raw", names)
    except RawError as error:
        return fail(str(error))

    time = vectors["time"].real
    results = {}
    try:
        for key, (node, start, stop) in KICKS.items():
            results[key] = ring_down(time, vectors[node].real, start, stop)
    except ValueError as error:
        return fail(f"{path}: {error}")

    for key, (overshoot, ratio) in results.items():
        print(f"overshoot_{key}_pct = {overshoot:.3f}")
        print(f"peak_ratio_{key} = {ratio:.4f}")
    return 0


def fail(message):
    return post_fail("post_kick", message)


if __name__ == "__main__":
    sys.exit(main())
