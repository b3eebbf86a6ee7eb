import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from clavarn import model_fit
from clavarn.measure import thd_dbc, tone
from clavarn.model_fit import FitError
from clavarn.netlist import NetlistError, capacitors, devices, node_capacitance
from clavarn.raw import RawError, read_raw

DECKS = Path("benches/model")
WELLS_NETLIST = Path("design/clavarn_wells.spice")
WELLS_LINE = Path("benches/core_wells.inc")
OSDI = Path("build/model/clavarn.osdi")
CELL = "clavarn"
F0 = 1e3
THD_AMPLITUDE = 50e-3  # V peak at the source: OUT swings 1 Vpp, near where THD reaches -40 dBc
CLIP_AMPLITUDE = 0.15  # V peak, three times the swing that the rails allow

# Ports of the core and the bench nodes they sit on
PORTS = {"in": "in", "out": "out", "vref": "vref", "ibias": "ibias", "en": "en", "test": "test",
         "vdd": "vdd", "vss": "0"}
ECHO = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    """A deck failed or left out a figure."""


def node(net):
    """The bench's name for a net of the core."""
    return PORTS.get(net.lower(), f"xdut.{net.lower()}")


def run(name, deck, directory):
    """Run one deck under ngspice in the run folder and return what it echoed."""
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{path} ended with code {result.returncode}, see {log}")
    if "Transient op started" in text:
        raise BenchError(f"{path} fell back to a transient operating point, see {log}")
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: {line.strip()!r} is not a number") from None
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"deck {deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"deck {deck} printed {', '.join(bad)} not finite")
    return [values[name] for name in names]


def wells(root):
    """The wells' netlist and the line that places it, with the extracted core's flat node names."""
    netlist = (root / WELLS_NETLIST).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing, run make layout")
    lines = [line for line in (root / WELLS_LINE).read_text().splitlines() if line.startswith("XWELLS ")]
    if len(lines) != 1:
        raise BenchError(f"{WELLS_LINE} holds no single XWELLS line")
    flat = re.sub(r"(?i)\b(xdut\.)(x\w+)\.", r"\1\2_", lines[0])
    return f".include {netlist}\n{flat}"


def well_junctions(root, renamed):
    """The junction of each floating well among the copied nets, by the extracted core's flat name."""
    netlist = (root / WELLS_NETLIST).resolve()
    lines = [f".include {netlist}"]
    for line in netlist.read_text().splitlines():
        match = re.match(r"(?i)^X(\w+)\s+\w+\s+VSS\s+(nwell_junction\s+.*?)\s*(;.*)?$", line)
        if match and match.group(1).lower() in renamed:
            node = renamed[match.group(1).lower()]
            lines.append(f"XW_{node} {node} 0 {match.group(2)}")
    return "\n".join(lines)


def template(name, **fields):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise BenchError(f"deck {name} keeps {', '.join(left)}")
    return text


def chain(parts, first, last):
    """Devices of a two-terminal chain from net first to net last, such as a PR stack.

    Each device joins exactly two nets by drain, gate and source, with its body on one
    of them or on last, and each net inside the chain touches only two devices of the
    whole core.
    """
    def ends(device):
        return set(n.lower() for n in device.nodes[:3])

    touching = {}
    for device in parts:
        for net in ends(device):
            touching.setdefault(net, set()).add(device.name)
    by_name = {device.name: device for device in parts}
    path, net, previous = [], first.lower(), None
    while net != last.lower():
        candidates = [
            by_name[name] for name in touching.get(net, ())
            if name != previous and by_name[name].model.startswith("sky130_fd_pr__pfet")
            and len(by_name[name].nodes) == 4 and len(ends(by_name[name])) == 2
            and by_name[name].nodes[3].lower() in ends(by_name[name]) | {last.lower()}
        ]
        onward = []
        for device in candidates:
            other = (ends(device) - {net}).pop()
            if other == last.lower() or len(touching.get(other, ())) == 2:
                onward.append((device, other))
        if len(onward) != 1:
            raise NetlistError(f"no single chain from {first} to {last} at net {net}")
        device, net = onward[0]
        path.append(device)
        previous = device.name
        if len(path) > 16:
            raise NetlistError(f"chain from {first} to {last} does not end")
    return path


def main():
    try:
        return bench()
    except (BenchError, FitError, NetlistError, RawError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1


def bench():
    root = Path.cwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    directory = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not directory:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    directory = Path(directory)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    osdi = (root / OSDI).resolve()
    if not osdi.is_file():
        raise BenchError(f"{osdi} is missing, run make model")
    placed = wells(root)

    # NETLIST
    parts = devices(netlist, CELL)
    on_input = [device for device in parts if "in" in (n.lower() for n in device.nodes)]
    if not any(device.nodes[1].lower() == "in" for device in on_input):
        raise NetlistError(f"{netlist}: no device has its gate on IN")
    wires = capacitors(netlist, CELL)
    wiring = node_capacitance(wires, "IN")
    nets = sorted({n.lower() for device in on_input for n in device.nodes} | {"out"})
    probes = "\n".join(f'let op_{net} = v({node(net)})\necho "op_{net} = $&op_{net}"'
                       for net in nets if node(net) != "0")

    # CORE
    core = run("core", template("core", header=header, netlist=netlist, wells=placed, probes=probes), directory)
    operating = {net: (0.0 if node(net) == "0" else need(core, [f"op_{net}"], "core")[0]) for net in nets}
    idd, zin, cin, gin = need(core, ["idd_a", "zin_ohm", "cin_f", "gin_s"], "core")
    tracking, f_source = model_fit.one_pole(F0, complex(*need(core, ["tracking_re", "tracking_im"], "core")))
    k, f_a2 = model_fit.one_pole(F0, complex(*need(core, ["k_re", "k_im"], "core")))
    sweep = read_raw(directory / "core_ac.raw")
    frequency = np.real(sweep["frequency"])
    at = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[at] - F0) > 1e-6 * F0:
        raise BenchError("the core's sweep has no point at 1 kHz")
    _, f_well = model_fit.one_pole(F0, complex(sweep["well"][at]))
    above = frequency >= F0
    f_high = model_fit.corner_frequency(frequency[above], sweep["gain"][above])
    gain = model_fit.midband(frequency, sweep["gain"]) * abs(1 + 1j * F0 / f_high)

    # PSEUDO-RESISTOR ELEMENTS
    # Each stack is copied with the wiring on its inner nets. PR_fb's conductance on 1 pF
    # gives the low pole. PR_in's conductance is taken at 1 mHz, and its capacitance at
    # 1 kHz joins the input, since at ff_hot its inner nets follow IN through the channels.
    element, stacks, copied = [], {}, {}
    for label, first, last, end in (("fb", "inn", "out", "fb"), ("in", "in", "vref", "pin")):
        stack = chain(parts, first, last)
        stacks[label] = stack
        inner = {n.lower() for device in stack for n in device.nodes} - {first, last}
        copied.update({net: f"{label}_{net}" for net in inner})
        rename = {first: end, last: "vref"}
        for device in stack:
            element.append(device.line(f"X{label}_{device.name}",
                                       [rename.get(n.lower(), f"{label}_{n.lower()}") for n in device.nodes]))
        for index, (a, b, value) in enumerate(wires):
            if a.lower() in inner or b.lower() in inner:
                ends = [f"{label}_{n.lower()}" if n.lower() in inner else rename.get(n.lower(), "0")
                        for n in (a, b)]
                element.append(f"C{label}_{index} {ends[0]} {ends[1]} {value:.6g}")
    element.append(well_junctions(root, copied))
    values = run("element", template("element", header=header, elements="\n".join(element)), directory)
    f_low, g_in, g_in_1k, c_pr = need(values, ["f_low_hz", "g_in_s", "g_in_1k_s", "c_in_f"], "element")

    # DEVICE CAPACITANCES ON IN
    on_input = [device for device in on_input if device not in stacks["in"]]
    others = sorted({n.lower() for device in on_input for n in device.nodes} - {"in"})
    replicas, measures = [], []
    for index, excited in enumerate(others):
        for device in on_input:
            replicas.append(device.line(f"X{index}_{device.name}",
                                        [f"r{index}_{n.lower()}" for n in device.nodes]))
        for net in others + ["in"]:
            replicas.append(f"V{index}_{net} r{index}_{net} 0 dc {operating[net]:.9g} ac {1 if net == excited else 0}")
        measures.append(f"let c{index} = imag(i(v{index}_in))/(2*pi*1e3)\necho \"c{index}_f = $&c{index}\"")
    values = run("caps", template("caps", header=header, replicas="\n".join(replicas),
                                  measures="\n".join(measures)), directory)
    # Wiring from IN to PR_in's inner nets is already in the stack's admittance.
    inner = {n.lower() for device in stacks["in"] for n in device.nodes} - {"in", "vref"}
    to_net = {net: value for net, value in wiring.items() if net.lower() not in inner}
    for index, excited in enumerate(others):
        to_net[excited] = to_net.get(excited, 0.0) + need(values, [f"c{index}_f"], "caps")[0]
    groups = model_fit.capacitance_groups(to_net)
    groups["fixed"] += c_pr

    # NOISE
    run("noise", template("noise", header=header, netlist=netlist, wells=placed), directory)
    spectrum = read_raw(directory / "noise_density.raw")
    white, flicker = model_fit.noise_fit(spectrum["frequency"], spectrum["inoise_spectrum"])

    # CUBIC
    vref = float(os.environ["SIGNOFF_VREF"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    values = run("thd", template("thd", header=header, netlist=netlist, wells=placed, amplitude=THD_AMPLITUDE, vref=vref,
                                 clip_amplitude=CLIP_AMPLITUDE), directory)
    out_low, out_high = need(values, ["out_low_v", "out_high_v"], "thd")
    record = read_raw(directory / "thd.raw")
    time = np.real(record["time"])
    tail = time >= time[-1] - 2e-3
    out = np.real(record["v(out)"])[tail]
    out_peak = abs(tone(time[tail], out, F0))
    thd = thd_dbc(time[tail], out, F0)
    cubic = model_fit.cubic_from_thd(thd, out_peak)

    # WINDOW
    window, out_after = need(run("window", template("window", header=header, netlist=netlist, wells=placed), directory),
                             ["window_s", "out_after_v"], "window")
    step = out_after - operating["out"]

    # MODEL
    parameters = {
        "c_fixed": groups["fixed"], "c_well": groups["well"], "c_source": groups["source"],
        "c_inn": groups["inn"], "c_out": groups["out"], "g_in": g_in,
        "vs_tracking": tracking, "f_source": f_source, "k": k, "f_a2": f_a2, "f_well": f_well,
        "gain": gain, "f_low": f_low, "f_high": f_high,
        "cubic": cubic, "step_window": step, "swing_low": out_low, "swing_high": max(vdd - out_high, 0.0),
        "noise_white": white, "noise_flicker": flicker,
        "window": window, "idd": idd,
    }
    for name in ("c_fixed", "c_well", "c_source", "c_inn", "c_out"):
        if parameters[name] < 0:
            raise FitError(f"{name} of {parameters[name]:.4g} F is negative")
    (directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    line = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    model = run("model", template("model", header=header, parameters=line, osdi=osdi), directory)
    model_zin, model_cin, model_gin, model_gain, model_ratio, model_noise = need(
        model, ["model_zin_gohm", "model_cin_ff", "model_gin_ns", "model_gain_db", "model_test_ratio",
                "model_vn_uvrms"], "model")

    # FIGURES
    extracted_zin = zin * 1e-9
    figures = {
        "model_zin_gohm": model_zin,
        "model_cin_ff": model_cin,
        "model_gin_ns": model_gin,
        "model_gain_db": model_gain,
        "model_test_ratio": model_ratio,
        "model_vn_uvrms": model_noise,
        "extracted_zin_gohm": extracted_zin,
        "extracted_cin_ff": cin * 1e15,
        "extracted_gin_ns": gin * 1e9,
        "zin_error_pct": 100 * abs(model_zin - extracted_zin) / extracted_zin,
        "model_k": k,
        "model_a2_pole_khz": f_a2 * 1e-3,
        "model_vs_tracking": tracking,
        "model_source_pole_khz": f_source * 1e-3,
        "model_well_pole_khz": f_well * 1e-3,
        "model_c_fixed_ff": groups["fixed"] * 1e15,
        "model_c_well_ff": groups["well"] * 1e15,
        "model_c_source_ff": groups["source"] * 1e15,
        "model_c_inn_ff": groups["inn"] * 1e15,
        "model_c_out_ff": groups["out"] * 1e15,
        "model_g_in_ps": g_in * 1e12,
        "model_g_in_1k_ps": g_in_1k * 1e12,
        "model_gain": gain,
        "model_f_low_mhz": f_low * 1e3,
        "model_f_high_khz": f_high * 1e-3,
        "model_thd_fit_dbc": thd,
        "model_cubic_per_v2": cubic,
        "model_out_low_v": out_low,
        "model_out_high_v": out_high,
        "model_noise_white_nv": math.sqrt(white) * 1e9,
        "model_noise_flicker_nv": math.sqrt(flicker) * 1e9,
        "model_window_us": window * 1e6,
        "model_step_window_mv": step * 1e3,
        "model_idd_ua": idd * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
