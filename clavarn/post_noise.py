import re
import sys

import numpy as np

from clavarn.post import read_run
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

# Each noise source has one total, input-referred and integrated over the band.
MOSFET = re.compile(r"v\(inoise_total\.m\.xdut\.(.+)\.msky130_fd_pr__\w+\)")
RESISTOR = re.compile(r"v\(inoise_total_r\.xdut\.(.+?)\)")
PART = re.compile(r"_(1overf|thermal)$")

# Pseudo-resistor elements: PR_fb, PR_in and PR_a2.
PSEUDO_RESISTOR = re.compile(r"^(xfb\.xm[fi]\d|xa2\.xmr\d)")


def group(path):
    if PSEUDO_RESISTOR.match(path):
        return "pr"
    return path.split(".")[0].removeprefix("x")


def shares(vectors):
    total = float(np.real(vectors["v(inoise_total)"][0]))
    power = {}
    for name, value in vectors.items():
        match = MOSFET.fullmatch(name) or RESISTOR.fullmatch(name)
        if not match or PART.search(match.group(1)):
            continue
        key = group(match.group(1))
        power[key] = power.get(key, 0.0) + float(np.real(value[0])) ** 2

    # Sources outside the DUT (the bench's pin resistors) are noiseless or tiny,
    # so the groups must account for the whole total.
    accounted = sum(power.values())
    if not np.isclose(accounted, total**2, rtol=0.02, atol=0.0):
        raise RawError(f"device shares give {np.sqrt(accounted):.4g} V, total {total:.4g} V")
    return {key: np.sqrt(value) for key, value in power.items()}


def main():
    try:
        path, vectors = read_run("noise.raw")
        result = shares(vectors)
    except RawError as error:
        return fail(str(error))
    except (KeyError, IndexError) as error:
        return fail(f"{path}: no {error}")

    for key in ("a1", "a2", "pr", "bias"):
        if key not in result:
            return fail(f"{path} has no noise source in group {key}")
        print(f"share_{key}_uvrms = {result[key] * 1e6:.4f}")
    return 0


def fail(message):
    return post_fail("post_noise", message)


if __name__ == "__main__":
    sys.exit(main())
