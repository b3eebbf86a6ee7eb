import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parents[1]))
from test_raw import write_raw  # noqa: E402

SUPPLY = 1.8
VREF = 0.6
WIDTH = 0.1  # V, e-fold of the current away from the level

# Node: source current, start of both halves, span, level offset of the source, and the
# currents 300 mV below and above the level in A.
NODES = {
    "in": ("i(vfin)", VREF, (0.0, SUPPLY), 0.0, 2e-14, -5e-14),
    "inn": ("i(vfinn)", VREF, (0.0, SUPPLY), 0.0, 3e-9, -7e-7),
    "x": ("i(vfx)", 0.0, (-SUPPLY, SUPPLY), -0.013, 4e-13, -1e-12),
}


def current(distance, below, above):
    """Returned current at a distance from the level, exactly below and above at -0.3 and 0.3 V."""
    scale = np.expm1(np.abs(distance) / WIDTH) / np.expm1(0.3 / WIDTH)
    return np.where(distance < 0, below, above) * scale


def half(node, stop, step=0.05):
    current_name, start, _, offset, below, above = NODES[node]
    count = int(np.ceil(abs(stop - start) / step - 1e-9))
    scale = np.linspace(start, stop, count + 1)
    level = (start if node != "x" else 0.0) + offset
    vectors = {"v(v-sweep)": scale, current_name: current(scale - level, below, above)}
    if node == "in":
        vectors.update({"v(in)": scale, "v(vref)": np.full_like(scale, VREF)})
    elif node == "inn":
        vectors.update({"v(xdut.inn)": scale, "v(out)": np.clip(VREF - 100 * (scale - VREF), 0, SUPPLY)})
    else:
        vectors.update({"v(xdut.x)": np.full_like(scale, 1.0), "v(xdut.vd)": 1.0 - (scale - level)})
    vectors["v(vdd)"] = np.full_like(scale, SUPPLY)
    return vectors


def write(path, vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    write_raw(path, vectors, plotname="DC transfer characteristic", binary=False)


def generate(directory):
    """Write the one-state run into directory/one_state and the faulty halves into directory."""
    directory = Path(directory)

    # ONE STATE ON EVERY NODE
    for node, (_, _, (low, high), _, _, _) in NODES.items():
        write(directory / "one_state" / f"dc_sweep_{node}_down.raw", half(node, low))
        write(directory / "one_state" / f"dc_sweep_{node}_up.raw", half(node, high))

    # FAULTS, EACH REPLACING ONE HALF
    vectors = half("x", SUPPLY)
    flipped = (vectors["v(v-sweep)"] > 0.7) & (vectors["v(v-sweep)"] < 1.0)
    vectors["i(vfx)"] = np.where(flipped, 2e-13, vectors["i(vfx)"])
    write(directory / "x_up_three_crossings.raw", vectors)

    vectors = half("in", 0.0)
    vectors["i(vfin)"][1] = -5e-17
    vectors["i(vfin)"][5] = 1e-20
    vectors["i(vfin)"][7] = 0.0
    write(directory / "in_down_near_zero.raw", vectors)

    write(directory / "inn_up_short.raw", half("inn", 1.2))
    write(directory / "in_up_coarse.raw", half("in", SUPPLY, step=0.1))

    vectors = half("x", -SUPPLY)
    del vectors["i(vfx)"]
    write(directory / "x_down_no_current.raw", vectors)

    vectors = half("x", -SUPPLY)
    vectors["v(xdut.vd)"] = vectors["v(xdut.x)"] - 2.0
    write(directory / "x_down_no_level.raw", vectors)
    vectors = half("x", SUPPLY)
    vectors["v(xdut.vd)"] = vectors["v(xdut.x)"] - 2.0
    write(directory / "x_up_no_level.raw", vectors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: generate.py DIRECTORY")
    generate(sys.argv[1])
