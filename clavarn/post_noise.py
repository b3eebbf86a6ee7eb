import math
import os
import re
import sys

import numpy as np

from clavarn.post import read_run
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

K_BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (10.0, 10e3)  # Hz, the row's band

# Each noise source has one total, input-referred and integrated over the band.
MOSFET = re.compile(r"v\(inoise_total\.m\.(?:xdut\.)?(.+)\.msky130_fd_pr__\w+\)")
RESISTOR = re.compile(r"v\(inoise_total_r\.(?:xdut\.)?(.+?)\)")
PART = re.compile(r"_(1overf|thermal)$")

# Pseudo-resistor elements: PR_fb, PR_in and PR_a2.
PSEUDO_RESISTOR = re.compile(r"^(xfb\.xm[fi]\d|xa2\.xmr\d)")

# Stacks, each with its transfer from a unit current at its high-impedance end to OUT
# and its conductance, named as the noise bench writes them.
STACKS = {"in": ("v(z_in)", "g_in"), "inn": ("v(z_inn)", "g_inn"), "x": ("v(z_x)", "g_x")}
GAIN = "v(h)"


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


def thermal_shares(vectors, temp_c):
    """Input-referred rms noise of each pseudo-resistor stack over the band.

    The stack's current noise 4kT G drives OUT through the transfer z (V/A), and
    the signal gain h (V/V) refers it to the input:
    vn^2 = integral of 4kT G |z|^2 / |h|^2 df, taken in ln f.
    """
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise ValueError(f"temperature of {temp_c} C")
    frequency = np.real(vectors["frequency"])
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RawError("frequency is not a rising positive sweep")
    if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
        raise RawError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses the band")
    gain = np.abs(vectors[GAIN])
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise RawError("signal gain is zero or not finite")

    result = {}
    for key, (transfer, conductance) in STACKS.items():
        g = np.real(vectors[conductance])
        if not np.all(np.isfinite(g)) or np.any(g < 0) or np.ptp(g) > 1e-6 * abs(g[0]):
            raise RawError(f"conductance {conductance} is not one positive value")
        density = 4 * K_BOLTZMANN * kelvin * g[0] * np.abs(vectors[transfer]) ** 2 / gain**2
        result[key] = math.sqrt(np.trapezoid(density * frequency, np.log(frequency)))
    return result


def print_shares():
    """Shares of the blocks, from a bench that places them one by one."""
    try:
        path, vectors = read_run("noise.raw")
        result = shares(vectors)
    except RawError as error:
        return fail(str(error))
    except (KeyError, IndexError) as error:
        return fail(f"noise.raw: no {error}")
    for key in ("a1", "a2", "pr", "bias"):
        if key not in result:
            return fail(f"{path} has no noise source in group {key}")
    for key in ("a1", "a2", "bias"):
        print(f"share_{key}_uvrms = {result[key] * 1e6:.4f}")
    print(f"share_pr_kit_uvrms = {result['pr'] * 1e6:.4f}")
    return 0


def print_total():
    """Total of the whole amplifier, with the computed pseudo-resistor share."""
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        return fail("SIGNOFF_TEMP is not set to a temperature")
    try:
        path, vectors = read_run("noise.raw")
        kit_total = float(np.real(vectors["v(inoise_total)"][0]))
        path, transfers = read_run("transfer.raw")
        thermal = thermal_shares(transfers, temp_c)
    except (RawError, ValueError) as error:
        return fail(str(error))
    except (KeyError, IndexError) as error:
        return fail(f"{path}: no {error}")
    if not kit_total > 0:
        return fail(f"{path}: total noise of {kit_total}")

    # The kit gives a zero-bias element far less than 4kT G, and the extracted core's
    # devices cannot be told apart by name, so the computed share is added to the whole
    # of the kit's total, which still holds the kit's own small share for the elements.
    computed = math.sqrt(sum(value**2 for value in thermal.values()))
    total = math.hypot(kit_total, computed)
    for key, value in thermal.items():
        print(f"share_pr_{key}_computed_uvrms = {value * 1e6:.4f}")
    print(f"share_pr_computed_uvrms = {computed * 1e6:.4f}")
    print(f"vn_uvrms = {total * 1e6:.4f}")
    return 0


def main(arguments):
    if arguments == ["--shares"]:
        return print_shares()
    if not arguments:
        return print_total()
    return fail(f"unknown arguments {arguments}")


def fail(message):
    return post_fail("post_noise", message)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
