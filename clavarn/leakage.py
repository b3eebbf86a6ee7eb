import argparse
import math
import os
import re
import sys
from pathlib import Path

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
KELVIN = 273.15
HOT = 70.0  # C, top of the temperature range
TEMPERATURES = (0.0, 27.0, 70.0)  # C, ss_cold, tt and ff_hot

# Injected current in units of the node's saturation current. IN takes ten times, since
# the pad's own leakage adds to it there. INN and X take it once, because their largest
# junctions (the pseudo-resistors' drains) sit at zero bias across their elements, and
# ten times would hold those near Vt ln 11.
MULTIPLES = {"IN": 10, "INN": 1, "X": 1}

# DIODE PARAMETERS
# Source and drain junctions of the kit's BSIM4 cards (dioMod 1, tempMod 0), the same in
# every bin: pshort_model for pfet_01v8, plowvt_model for pfet_01v8_lvt.
DIODES = {
    "pfet_01v8": {"jss": 2.1483e-5, "jsws": 8.04e-10, "njs": 1.3632, "xtis": 5.2, "tnom": 30.0},
    "pfet_01v8_lvt": {"jss": 2.1483e-5, "jsws": 1.4472e-10, "njs": 1.3632, "xtis": 5.2, "tnom": 30.0},
}

# JUNCTIONS ON THE PSEUDO-RESISTOR NODES
# Every p+ diffusion on the node, with its area (um2) and perimeter (um) at or just above
# the drawn ones (0.1176 and 1.4 for the small drains, 0.56 and 4.56 for S_a2's), so the
# currents bound the kit's from above. Each well sits at the node's own level, at VREF or at
# an element's midpoint, so none of these junctions has DC bias in normal operation beyond
# A1's offset, which S_set's drain on INN carries against its well at VREF.
NODES = {
    "IN": [
        ("XFB.XMI1 drain", "pfet_01v8_lvt", 0.12, 1.42),
        ("XFB.XMSIN drain", "pfet_01v8_lvt", 0.12, 1.42),
    ],
    "INN": [
        ("XFB.XMF1 drain", "pfet_01v8", 0.12, 1.42),
        ("XBIAS.XMSET drain", "pfet_01v8_lvt", 0.12, 1.42),
    ],
    "X": [
        ("XA2.XMR1 drain", "pfet_01v8", 0.12, 1.42),
        ("XBIAS.XMSA2 drain", "pfet_01v8_lvt", 0.58, 4.58),
    ],
}


# FLOATING WELLS
# The midpoint n-wells of PR_fb and PR_a2 to the substrate (PR_in's sit on VREF), from the
# wells' netlist that make layout writes, under the kit's n-well diode card (area in um2,
# perimeter in um). ngspice scales the sidewall term with an emission coefficient of 1,
# since the card gives no ns.
WELLS_NETLIST = Path(__file__).parents[1] / "design" / "clavarn_wells.spice"
WELL_DIODE = {"js": 4.21e-18, "jsw": 4.94e-18, "n": 1.0791, "eg": 1.17, "xti": 5.2, "tref": 30.0}
WELL_BIAS = 0.6  # V, a midpoint at VREF
WELL_LINE = re.compile(r"^X(\w+)\s+(\w+)\s+VSS\s+nwell_junction\s+area=(\S+)\s+perimeter=(\S+)", re.I)


def wells(path=WELLS_NETLIST):
    """Every floating well of the netlist: (name, node, area in um2, perimeter in um)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing, run make layout")
    found = []
    for line in path.read_text().splitlines():
        match = WELL_LINE.match(line)
        if match:
            name, port, area, perimeter = match.groups()
            instance, node = port.split("_", 1)
            found.append((name, f"{instance}.{node}", float(area), float(perimeter)))
    if not found:
        raise ValueError(f"{path} places no well junction")
    return found


def well_current(area_um2, perimeter_um, temp_c, bias=WELL_BIAS):
    """Reverse current (A) of one n-well to the substrate at temp_c, as ngspice gives it for the kit's card."""
    if area_um2 < 0 or perimeter_um < 0:
        raise ValueError("well area and perimeter must not be negative")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise ValueError(f"{temp_c} C is below absolute zero")
    card = WELL_DIODE
    nominal = card["tref"] + KELVIN
    thermal = K_BOLTZMANN * kelvin / Q_ELECTRON

    def scale(emission):
        return math.exp((kelvin / nominal - 1) * card["eg"] / (emission * thermal)
                        + card["xti"] / emission * math.log(kelvin / nominal))

    saturation = (card["js"] * area_um2 * scale(card["n"]) + card["jsw"] * perimeter_um * scale(1.0))
    return saturation * (1 - math.exp(-bias / (card["n"] * thermal)))


def bandgap(kelvin):
    """Silicon bandgap (eV) as BSIM4 takes it: 1.16 - 7.02e-4 T^2 / (T + 1108)."""
    return 1.16 - 7.02e-4 * kelvin**2 / (kelvin + 1108.0)


def saturation_current(device, area_um2, perimeter_um, temp_c):
    """Reverse saturation current (A) of one junction at temp_c.

    Is = jss A + jsws P at the card's tnom, scaled by
    exp((Eg(Tnom)/Vt(Tnom) - Eg(T)/Vt(T) + xtis ln(T/Tnom)) / njs).
    The whole drawn perimeter is counted as sidewall, which bounds the current
    from above, because the card takes the gate edge at jswgs = 0.
    """
    if device not in DIODES:
        raise ValueError(f"no diode parameters for {device}")
    if area_um2 < 0 or perimeter_um < 0:
        raise ValueError("junction area and perimeter must not be negative")
    card = DIODES[device]
    nominal = card["tnom"] + KELVIN
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise ValueError(f"{temp_c} C is below absolute zero")

    def ratio(t):
        return bandgap(t) / (K_BOLTZMANN * t / Q_ELECTRON)

    exponent = (ratio(nominal) - ratio(kelvin) + card["xtis"] * math.log(kelvin / nominal)) / card["njs"]
    at_nominal = card["jss"] * area_um2 * 1e-12 + card["jsws"] * perimeter_um * 1e-6
    return at_nominal * math.exp(exponent)


def node_leakage(node, temp_c=HOT):
    """Sum of the saturation currents of every junction on the node (A)."""
    if node not in NODES:
        raise ValueError(f"no junction list for {node}")
    return sum(saturation_current(device, area, perimeter, temp_c)
               for _, device, area, perimeter in NODES[node])


def injection(node, temp_c):
    """Current injected into the node at temp_c (A): its multiple of the node's saturation current."""
    if node not in MULTIPLES:
        raise ValueError(f"no injection multiple for {node}")
    return MULTIPLES[node] * node_leakage(node, temp_c)


def temperature_law():
    """The (njs, xtis, tnom) that every card shares, which lets a deck scale a node's sum at once."""
    laws = {(card["njs"], card["xtis"], card["tnom"]) for card in DIODES.values()}
    if len(laws) != 1:
        raise ValueError("the diode cards differ in njs, xtis or tnom")
    return laws.pop()


def spice_lines():
    """Parameters and functions that give each node's saturation current at the circuit temperature."""
    njs, xtis, tnom = temperature_law()
    lines = [
        "* SATURATION CURRENT AT THE CIRCUIT TEMPERATURE",
        "* Written by python3 -m clavarn.leakage --spice from the kit's diode parameters. Regenerate",
        "* these lines, never edit them, because the leakage tests compare them with that output.",
        f".param leak_kq = {K_BOLTZMANN / Q_ELECTRON:.10e} leak_tnom = {tnom + KELVIN:.2f}"
        f" leak_xtis = {xtis:g} leak_njs = {njs:g}",
    ]
    for node in NODES:
        lines.append(f".param saturation_{node.lower()} = {node_leakage(node, tnom):.6e}")
    lines += [
        ".func leak_gap(kelvin) {1.16 - 7.02e-4*kelvin*kelvin/(kelvin + 1108)}",
        ".func leak_scale(kelvin) {exp((leak_gap(leak_tnom)/(leak_kq*leak_tnom)"
        " - leak_gap(kelvin)/(leak_kq*kelvin) + leak_xtis*ln(kelvin/leak_tnom))/leak_njs)}",
    ]
    return lines


def deck_lines(path):
    """The generated block of a deck, from its first line to its last .func."""
    lines = Path(path).read_text().splitlines()
    first = spice_lines()[0]
    if first not in lines:
        raise ValueError(f"{path} has no block '{first}'")
    start = lines.index(first)
    block = lines[start:start + len(spice_lines())]
    return block


# FIGURES OF A RUN
# The inject_own bench prints the current that each B source injects, and this compares
# it with the node's multiple of the saturation current at the corner's temperature.
PRINTED = re.compile(r"^(injected_(in|inn|x)_a) = (\S+)$")


def check_run(log_text, temp_c, multiples):
    """Largest error (%) of the printed injected currents against each multiple of node_leakage at temp_c."""
    printed = {}
    for line in log_text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(2).upper()] = float(match.group(3))
    errors = []
    for node, multiple in multiples.items():
        if node not in printed:
            raise ValueError(f"the run printed no injected current for {node}")
        expected = multiple * node_leakage(node, temp_c)
        if expected == 0:
            if printed[node] != 0:
                raise ValueError(f"{node} took {printed[node]:.3e} A where no current was asked")
            continue
        errors.append(abs(printed[node] / expected - 1) * 100)
    if not errors:
        raise ValueError("no node took a current")
    return max(errors)


def post():
    """Post-processing of the inject_own bench: reads run.log in SIGNOFF_DIR."""
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        multiples = {node: float(os.environ[f"SIGNOFF_MULTIPLE_{node}"]) for node in NODES}
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        error = check_run(log.read_text(), temp_c, multiples)
    except (KeyError, ValueError, OSError) as problem:
        print(f"leakage: {problem}", file=sys.stderr)
        return 1
    print(f"current_error_pct = {error:.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clavarn.leakage")
    parser.add_argument("--temp", type=float, action="append", help="temperature in C, repeatable")
    parser.add_argument("--spice", action="store_true", help="print the lines of the inject_own deck")
    parser.add_argument("--post", action="store_true", help="check an inject_own run in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    if arguments.post:
        return post()
    if arguments.spice:
        print("\n".join(spice_lines()))
        return 0

    for node, junctions in NODES.items():
        for name, device, area, perimeter in junctions:
            current = saturation_current(device, area, perimeter, HOT)
            print(f"{node:<4} {name:<18} {device:<14} {area:6.4f} um2 {perimeter:5.2f} um"
                  f" {current:.3e} A at {HOT:g} C")
    print()
    print(f"{'well':<8} {'node':<7} {'area':>10} {'perimeter':>10}"
          + "".join(f" {f'{temp_c:g} C':>10}" for temp_c in TEMPERATURES))
    for name, node, area, perimeter in wells():
        print(f"{name:<8} {node:<7} {area:6.2f} um2 {perimeter:7.2f} um"
              + "".join(f" {well_current(area, perimeter, temp_c):.3e}" for temp_c in TEMPERATURES))
    print()
    temperatures = arguments.temp or TEMPERATURES
    print(f"{'node':<4} {'temp':>6} {'saturation':>12} {'multiple':>8} {'injected':>12}")
    for node in NODES:
        for temp_c in temperatures:
            print(f"{node:<4} {temp_c:5g} C {node_leakage(node, temp_c):.3e} A {MULTIPLES[node]:8d}"
                  f" {injection(node, temp_c):.3e} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
