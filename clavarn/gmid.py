from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parents[1] / "build" / "gmid"
WIDTH = 10.0  # um, width of every swept device
COLUMNS = ["v-sweep", "id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "vth"]
PER_WIDTH = {"id", "gm", "gds", "cgg", "cgs", "cgd", "cgb"}
POINTS = 181  # VGS from 0 to 1.8 V in 10 mV steps
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (1, 2, 4, 8, 10, 20)


class TableError(ValueError):
    """A gm/ID table is malformed or a look-up falls outside it."""


class Table:
    """One device and length at |VDS| = 0.6 V, VSB = 0, 27 C.

    Currents, conductances and capacitances are returned per um of width.
    Look-ups cover the table from the peak of gm/ID (weak inversion) up to
    |VGS| = 1.8 V and raise outside it. Capacitances are intrinsic (no
    overlap), and widths under 7 um sit in other model bins, where scaling
    by W is only approximate.
    """

    def __init__(self, device, length, directory=None):
        device = device.removeprefix("sky130_fd_pr__")
        if device not in DEVICES or length not in LENGTHS:
            raise TableError(f"no table for {device} at L = {length} um")
        self.device = device
        self.length = length
        self.path = Path(directory or TABLE_DIR) / f"{device}_l{length}.txt"
        if not self.path.is_file():
            raise FileNotFoundError(f"{self.path} is missing, run the gmid make target first")

        # LOAD
        lines = self.path.read_text().splitlines()
        if not lines or lines[0].split() != COLUMNS:
            raise TableError(f"{self.path}: header is not {' '.join(COLUMNS)}")
        try:
            data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
        except ValueError:
            raise TableError(f"{self.path}: unreadable number") from None
        if data.shape != (POINTS, len(COLUMNS)) or not np.all(np.isfinite(data)):
            raise TableError(f"{self.path}: expected {POINTS} finite rows of {len(COLUMNS)}")
        if not np.allclose(data[:, 0], np.linspace(0.0, 1.8, POINTS), atol=1e-9):
            raise TableError(f"{self.path}: VGS is not 0 to 1.8 V in 10 mV steps")
        if np.any(data[:, 1] <= 0):
            raise TableError(f"{self.path}: drain current is not positive")

        self.columns = {name: data[:, index] for index, name in enumerate(COLUMNS)}
        self.columns["vgs"] = self.columns.pop("v-sweep")
        self.columns["gm_id"] = self.columns["gm"] / self.columns["id"]
        for name in PER_WIDTH:
            self.columns[name] = self.columns[name] / WIDTH

        # BRANCH
        peak = int(np.argmax(self.columns["gm_id"]))
        self.branch = slice(peak, POINTS)
        if np.any(np.diff(self.columns["id"][self.branch]) <= 0):
            raise TableError(f"{self.path}: drain current does not rise with VGS")

    def at_gm_id(self, name, gm_id):
        """Column value at a given gm/ID (1/V)."""
        return self.at_vgs(name, self.vgs_at_gm_id(gm_id))

    def at_id_per_w(self, name, id_per_w):
        """Column value at a given ID/W (A/um)."""
        return self.at_vgs(name, self.vgs(id_per_w))

    def id_per_w(self, gm_id):
        return self.at_gm_id("id", gm_id)

    def cgg_per_w(self, gm_id):
        return self.at_gm_id("cgg", gm_id)

    def gm_id(self, id_per_w):
        return self.at_id_per_w("gm_id", id_per_w)

    def vgs(self, id_per_w):
        """|VGS| at a given ID/W, interpolated in ln(ID)."""
        if not id_per_w > 0:
            raise TableError(f"ID/W must be positive, not {id_per_w}")
        current = self.columns["id"][self.branch]
        self._check_range(id_per_w, current[0], current[-1], "ID/W (A/um)")
        return float(np.interp(np.log(id_per_w), np.log(current), self.columns["vgs"][self.branch]))

    def vgs_at_gm_id(self, gm_id):
        """|VGS| at a given gm/ID.

        The regular pfet_01v8 has a small bump in gm/ID near |VGS| = 0.95 V,
        so a value met on more than one segment is refused as ambiguous.
        """
        ratio = self.columns["gm_id"][self.branch]
        vgs = self.columns["vgs"][self.branch]
        self._check_range(gm_id, ratio.min(), ratio.max(), "gm/ID")
        crossings = set()
        for index in np.flatnonzero((ratio[:-1] - gm_id) * (ratio[1:] - gm_id) <= 0):
            span = ratio[index + 1] - ratio[index]
            fraction = (gm_id - ratio[index]) / span if span else 0.0
            crossings.add(round(float(vgs[index] + fraction * (vgs[index + 1] - vgs[index])), 9))
        if len(crossings) != 1:
            raise TableError(f"{self.device} L = {self.length}: gm/ID = {gm_id} is ambiguous")
        return crossings.pop()

    def at_vgs(self, name, vgs):
        if name not in self.columns:
            raise TableError(f"no column {name!r}")
        grid = self.columns["vgs"][self.branch]
        self._check_range(vgs, grid[0], grid[-1], "|VGS|")
        column = self.columns[name][self.branch]
        if name == "id":
            return float(np.exp(np.interp(vgs, grid, np.log(column))))
        return float(np.interp(vgs, grid, column))

    def _check_range(self, value, low, high, label):
        if not np.isfinite(value) or value < low or value > high:
            raise TableError(
                f"{self.device} L = {self.length}: {label} = {value:.4g} is outside"
                f" {low:.4g} to {high:.4g}"
            )
