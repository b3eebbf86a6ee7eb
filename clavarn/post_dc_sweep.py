import sys

import numpy as np

from clavarn.post import read_vectors
from clavarn.post import fail as post_fail
from clavarn.raw import RawError

SCALE = "v(v-sweep)"

# Each node: its source's current, its own voltage, the voltage that holds its level,
# and the source's span in units of VDD. X is forced against AOUT, so its source
# spans the difference either way.
NODES = {
    "in": ("i(vfin)", "v(in)", "v(vref)", (0.0, 1.0)),
    "inn": ("i(vfinn)", "v(xdut.inn)", "v(out)", (0.0, 1.0)),
    "x": ("i(vfx)", "v(xdut.x)", "v(xdut.vd)", (-1.0, 1.0)),
}

OFFSET = 0.3  # V either side of the level
RESOLUTION = 1e-16  # A, the runs' abstol; a smaller current has no sign
LARGEST_STEP = 0.06  # V
RAIL_TOLERANCE = 1e-3  # V


def merge(down, up):
    """One rising sweep from the half swept down from the level and the half swept up."""
    if down[SCALE][0] != up[SCALE][0]:
        raise ValueError(f"halves start at {down[SCALE][0]:.4g} and {up[SCALE][0]:.4g} V")
    return {name: np.concatenate((down[name][::-1], up[name][1:])) for name in down}


def check_span(scale, low, high):
    """Fail unless the sweep runs from low to high in steps of LARGEST_STEP at most."""
    steps = np.diff(scale)
    if scale.size < 2 or np.any(steps <= 0):
        raise ValueError("source values do not rise along the sweep")
    if abs(scale[0] - low) > RAIL_TOLERANCE or abs(scale[-1] - high) > RAIL_TOLERANCE:
        raise ValueError(f"sweep runs from {scale[0]:.4g} to {scale[-1]:.4g} V, not {low:.4g} to {high:.4g} V")
    if steps.max() > LARGEST_STEP:
        raise ValueError(f"step of {steps.max() * 1e3:.0f} mV, more than {LARGEST_STEP * 1e3:.0f} mV")


def crossings(current, resolution=RESOLUTION):
    """Sign changes of the current, skipping points below the resolution."""
    signs = np.sign(current[np.abs(current) > resolution])
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def level(scale, error, start=None):
    """Source value where the node meets its own level (error = 0), interpolated.

    Where it meets it more than once, the meeting nearest start (the closed-loop operating
    point, where both halves begin) is the node's level; the crossings show the others.
    """
    above = error > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0 or (changes.size > 1 and start is None):
        raise ValueError(f"node meets its level {changes.size} times")
    middles = (scale[changes] + scale[changes + 1]) / 2
    k = changes[0] if start is None else changes[np.argmin(np.abs(middles - start))]
    return scale[k] + (scale[k + 1] - scale[k]) * (0 - error[k]) / (error[k + 1] - error[k])


def current_at(scale, current, point):
    """Current at a source value, interpolated in log magnitude between points of one sign."""
    if not scale[0] <= point <= scale[-1]:
        raise ValueError(f"{point:.4g} V lies outside the sweep")
    k = min(int(np.searchsorted(scale, point, side="right")) - 1, scale.size - 2)
    fraction = (point - scale[k]) / (scale[k + 1] - scale[k])
    first, second = current[k], current[k + 1]
    if first * second > 0:
        return np.sign(first) * abs(first) ** (1 - fraction) * abs(second) ** fraction
    return first + (second - first) * fraction


def node_figures(node, down, up):
    current_name, voltage_name, level_name, (low, high) = NODES[node]
    sweep = merge(down, up)
    scale = sweep[SCALE]
    supply = sweep["v(vdd)"][0]
    check_span(scale, low * supply, high * supply)

    current = sweep[current_name]
    centre = level(scale, sweep[voltage_name] - sweep[level_name], down[SCALE][0])
    return {
        "crossings": crossings(current),
        "current_below_fa": current_at(scale, current, centre - OFFSET) * 1e15,
        "current_above_fa": current_at(scale, current, centre + OFFSET) * 1e15,
    }


def main():
    figures = {}
    for node, (current_name, voltage_name, level_name, _) in NODES.items():
        names = (SCALE, current_name, voltage_name, level_name, "v(vdd)")
        try:
            halves = [read_vectors(f"dc_sweep_{node}_{half}.raw", names) for half in ("down", "up")]
        except RawError as error:
            return fail(str(error))

        (path, down), (_, up) = halves
        try:
            results = node_figures(node, *({name: half[name].real for name in names} for half in (down, up)))
        except ValueError as error:
            return fail(f"{path}: {error}")
        figures.update({f"{node}_{key}": value for key, value in results.items()})

    for name, value in figures.items():
        print(f"{name} = {value}" if name.endswith("crossings") else f"{name} = {value:.5g}")
    return 0


def fail(message):
    return post_fail("post_dc_sweep", message)


if __name__ == "__main__":
    sys.exit(main())
