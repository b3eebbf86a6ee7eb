import math
import sys

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
KELVIN = 273.15
HOT = 70.0  # C, top of the temperature range

# DIODE PARAMETERS
# Source and drain junctions of the kit's BSIM4 cards (dioMod 1, tempMod 0), the same in
# every bin: pshort_model for pfet_01v8, plowvt_model for pfet_01v8_lvt.
DIODES = {
    "pfet_01v8": {"jss": 2.1483e-5, "jsws": 8.04e-10, "njs": 1.3632, "xtis": 5.2, "tnom": 30.0},
    "pfet_01v8_lvt": {"jss": 2.1483e-5, "jsws": 1.4472e-10, "njs": 1.3632, "xtis": 5.2, "tnom": 30.0},
}

# JUNCTIONS ON THE PSEUDO-RESISTOR NODES
# Every p+ diffusion on the node, with its drawn area (um2) and perimeter (um). Each
# well sits at the node's own level or at an element's midpoint, so none of these
# junctions has DC bias in normal operation.
NODES = {
    "IN": [
        ("XFB.XMI1 drain", "pfet_01v8_lvt", 0.12, 1.42),
        ("XFB.XMSIN drain", "pfet_01v8_lvt", 0.12, 1.42),
    ],
    "INN": [
        ("XFB.XMF1 drain", "pfet_01v8", 0.12, 1.42),
        ("XBIAS.XMSET drain", "pfet_01v8_lvt", 0.58, 4.58),
    ],
    "X": [
        ("XA2.XMR1 drain", "pfet_01v8", 0.12, 1.42),
        ("XBIAS.XMSA2 drain", "pfet_01v8_lvt", 0.58, 4.58),
    ],
}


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


def main():
    for node, junctions in NODES.items():
        for name, device, area, perimeter in junctions:
            current = saturation_current(device, area, perimeter, HOT)
            print(f"{node:<4} {name:<18} {device:<14} {area:5.2f} um2 {perimeter:5.2f} um"
                  f" {current:.3e} A")
        print(f"{node:<4} total at {HOT:g} C {node_leakage(node):.3e} A")
    return 0


if __name__ == "__main__":
    sys.exit(main())
