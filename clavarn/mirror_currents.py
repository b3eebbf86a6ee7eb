"""Currents of the bias mirrors' outputs on the extracted core against the schematic.

The kit's fet models are binned on W and L, so a mirror whose reference is drawn in
fingers of another W than its outputs copies its current in another ratio, while LVS,
which merges parallel fingers, still passes. This command finds each mirror output by
its terminal nets (devices are renumbered in the extracted netlist), moves the drains of
its devices onto a new net through a 0 V source, and takes the operating point with EN
high at the corner, once on the extracted core ($SIGNOFF_NETLIST) and once on the
schematic of design/, flattened into one subcircuit with the extractor's net names.
It prints each group's current in uA on both and the extracted one's error in percent.
"""
import math
import os
import sys
from pathlib import Path

from clavarn.model_bench import BenchError, need, run
from clavarn.netlist import Device, NetlistError, devices, logical_lines, subcircuit_lines

CELL = "clavarn"
SCHEMATIC = (Path("design/clavarn.spice"), Path("design/clavarn_a1.spice"), Path("design/clavarn_a2.spice"),
             Path("design/clavarn_fb.spice"), Path("design/clavarn_bias.spice"))

# Mirror outputs with rows: name, gate net, drain net, what they are on the schematic.
# Nets are the extractor's: ports and top-level nets by name, a block's own nets as
# <instance>_<net>, all compared in lower case.
OUTPUTS = (
    ("a1_tail", "pbias", "vs", "A1 tail XMT1..4, 4 uA"),
    ("a1_stage", "pbias", "out", "A1 second-stage load XML1..8, 8 uA"),
    ("a2_tail", "nbias", "xa2_tl", "A2 tail XMT1/XMT2, 2 uA"),
)
# The references, printed beside them: the diodes and the nfet that feeds the pfet diode
REFERENCES = (
    ("nbias_diode", "nbias", "nbias", "XMNDIO, 1 uA"),
    ("pbias_branch", "nbias", "pbias", "XMNMIR, 1 uA"),
    ("pbias_diode", "pbias", "pbias", "XMPDIO, 1 uA"),
)
GROUPS = OUTPUTS + REFERENCES

DECK = """Clavarn mirror currents, operating point with EN high
.include {header}
.include {netlist}

* SUPPLY AND PINS
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Ibias vdd ibias {{ibias}}
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vtest test_src 0 0
Rtest test_src test 1k

* ELECTRODE
Vsrc src 0 dc {{vref}}
Rel src el {{rel}}
Cel el in {{cel}}

XDUT in out vref ibias en test vdd 0 clavarn
Cload out 0 {{cload}}

* The pseudo-resistor nodes start at their own levels, as in the zin bench.
.nodeset v(in)={{vref}} v(xdut.xfb_ia)={{vref}} v(xdut.xfb_ib)={{vref}} v(xdut.xfb_ic)={{vref}}
.nodeset v(xdut.inn)={{vref}} v(xdut.xfb_fa)={{vref}}

.control
set num_threads=1
optran 1 1 1 0 1u 0
op
{measures}
.endc
.end
"""


def ports(path, subckt):
    """Port names of one subcircuit, in order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            return words[2:]
    raise NetlistError(f"{path} has no subcircuit {subckt}")


def others(path, subckt):
    """Lines of one subcircuit that are not subcircuit calls, such as wiring capacitors."""
    return [" ".join(words) for words in subcircuit_lines(path, subckt) if not words[0].lower().startswith("x")]


def definitions(paths):
    """Where each subcircuit of the files is defined: {name in lower case: path}."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                name = words[1].lower()
                if name in found:
                    raise NetlistError(f"subcircuit {words[1]} is defined in {found[name]} and {path}")
                found[name] = path
    return found


def flatten(paths, subckt=CELL):
    """A netlist as one flat list of kit devices, with the extractor's net names.

    Nets of the top subcircuit keep their names; a block's own nets become
    <instance>_<net> in lower case, as Magic names them (xa2_tl). The extracted core is
    flat already, and its other elements (wiring capacitors) are kept as they are; a
    block that holds elements other than subcircuit calls fails.
    Returns the top subcircuit's ports, its devices and its other lines.
    """
    where = definitions(paths)
    if subckt.lower() not in where:
        raise NetlistError(f"no file of {', '.join(str(p) for p in paths)} defines {subckt}")

    def expand(name, nets, prefix, depth):
        path = where[name.lower()]
        if depth > 8:
            raise NetlistError(f"{name} nests too deep")
        extra = others(path, name)
        if extra and depth > 0:
            raise NetlistError(f"{path}: {name} holds elements other than subcircuit calls: {extra[0]!r}")
        formal = ports(path, name)
        if len(formal) != len(nets):
            raise NetlistError(f"{name} has {len(formal)} ports, called with {len(nets)}")
        mapping = {port.lower(): net for port, net in zip(formal, nets)}
        result = []
        for device in devices(path, name):
            nodes = [mapping.get(node.lower(), f"{prefix}{node.lower()}") for node in device.nodes]
            if device.model.lower() in where:
                result += expand(device.model, nodes, f"{prefix}{device.name.lower()}_", depth + 1)
            else:
                result.append(Device(f"{prefix}{device.name}", nodes, device.model, device.parameters))
        return result

    path = where[subckt.lower()]
    top = ports(path, subckt)
    return top, expand(subckt, top, "", 0), others(path, subckt)


def is_fet(device):
    return "fet" in device.model.lower() and len(device.nodes) == 4


def polarity(device):
    model = device.model.lower()
    if "pfet" in model:
        return "p"
    if "nfet" in model:
        return "n"
    raise NetlistError(f"{device.name}: {device.model} is neither an nfet nor a pfet")


def find(parts, gate, drain):
    """Fets with their gate on net gate and one of source and drain on net drain.

    The extractor writes source and drain in either order, so the terminal on drain is
    taken as the drain. Returns [(device, index of that terminal)]."""
    gate, drain = gate.lower(), drain.lower()
    found = []
    for device in parts:
        if not is_fet(device):
            continue
        d, g, s, _ = (node.lower() for node in device.nodes)
        if g != gate or d == s:
            continue
        if d == drain:
            found.append((device, 0))
        elif s == drain:
            found.append((device, 2))
    return found


def groups(parts, where):
    """The devices of every group, each group of one polarity; fails where one is empty."""
    result = {}
    for name, gate, drain, about in GROUPS:
        found = find(parts, gate, drain)
        if not found:
            raise NetlistError(f"{where}: no fet has its gate on {gate} and its drain on {drain} ({name}: {about})")
        kinds = {polarity(device) for device, _ in found}
        if len(kinds) != 1:
            raise NetlistError(f"{where}: {name} mixes nfets and pfets")
        result[name] = (kinds.pop(), found)
    return result


def probe_source(name):
    return f"vm_{name}"


def measured(port_names, parts, extra, found):
    """The core as one subcircuit with each group's drains on its own net behind a 0 V source.

    The source is oriented so that the group's current reads positive: out of a pfet's
    drain, into an nfet's."""
    moved = {}
    for name, (kind, members) in found.items():
        for device, index in members:
            if device.name in moved:
                raise NetlistError(f"{device.name} falls in two groups, {moved[device.name][0]} and {name}")
            moved[device.name] = (name, index)
    lines = [f".subckt {CELL} {' '.join(port_names)}"]
    for device in parts:
        nodes = list(device.nodes)
        if device.name in moved:
            name, index = moved[device.name]
            nodes[index] = f"mirror_{name}"
        lines.append(device.line(device.name, nodes))
    lines += extra
    for name, (kind, members) in found.items():
        net = members[0][0].nodes[members[0][1]]
        new = f"mirror_{name}"
        ends = (new, net) if kind == "p" else (net, new)
        lines.append(f"{probe_source(name)} {ends[0]} {ends[1]} 0")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def measures(names):
    lines = []
    for name in names:
        lines.append(f"let {name}_a = i(v.xdut.{probe_source(name)})")
        lines.append(f'echo "{name}_a = $&{name}_a"')
    return "\n".join(lines)


def percent_error(value, reference):
    """Error of value against a positive finite reference, in percent."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise BenchError(f"current of {value} against {reference} is not finite")
    if reference <= 0:
        raise BenchError(f"schematic current of {reference} A is not positive")
    return 100.0 * (value - reference) / reference


def simulate(label, port_names, parts, extra, header, directory):
    found = groups(parts, label)
    netlist = directory / f"mirrors_{label}.spice"
    netlist.write_text(measured(port_names, parts, extra, found))
    deck = DECK.format(header=header, netlist=netlist.resolve(), measures=measures(found))
    values = run(f"mirrors_{label}", deck, directory)
    currents = need(values, [f"{name}_a" for name in found], f"mirrors_{label}")
    counts = {name: len(members) for name, (kind, members) in found.items()}
    return dict(zip(found, currents)), counts


def figures(extracted, schematic):
    """Each group's current in uA on both and, for the mirror outputs, the error in percent."""
    result = {}
    for name, gate, drain, about in GROUPS:
        if name not in extracted or name not in schematic:
            raise BenchError(f"no current for {name} ({about})")
        result[f"{name}_ua"] = extracted[name] * 1e6
        result[f"{name}_schematic_ua"] = schematic[name] * 1e6
        if (name, gate, drain, about) in OUTPUTS:
            result[f"{name}_error_pct"] = percent_error(extracted[name], schematic[name])
    return result


def bench():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    directory = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not directory:
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    header, netlist, directory = Path(header).resolve(), Path(netlist).resolve(), Path(directory)
    if not header.is_file():
        raise BenchError(f"{header} is missing")

    # The extracted core is flat; with --schematic the netlist holds the blocks, and is flattened.
    core = flatten([netlist])
    schematic_core = flatten(SCHEMATIC)
    groups(core[1], netlist)      # both netlists hold every group before anything runs
    groups(schematic_core[1], "schematic")
    extracted, extracted_counts = simulate("extracted", *core, header, directory)
    schematic, schematic_counts = simulate("schematic", *schematic_core, header, directory)
    for name, gate, drain, about in GROUPS:
        print(f"{name}: {extracted_counts[name]} extracted and {schematic_counts[name]} schematic devices, {about}",
              file=sys.stderr)
    for name, value in figures(extracted, schematic).items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    try:
        return bench()
    except (BenchError, NetlistError, OSError, ValueError) as error:
        print(f"mirror_currents: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
