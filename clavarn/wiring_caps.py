import os
import sys
from pathlib import Path

from clavarn.netlist import NetlistError, capacitors, node_capacitance

ESTIMATES = Path("design/clavarn.spice")  # clavarn_wires holds the schematic's estimates
NODES = ("IN", "X", "INN", "VD")


def totals(elements, node):
    """Wiring capacitance on a node in fF: all of it, the part to V_D, the part to VSS."""
    into = node_capacitance(elements, node)

    def part(net):
        return sum(value for other, value in into.items() if other.lower() == net) * 1e15

    return sum(into.values()) * 1e15, part("vd"), part("vss")


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("wiring_caps: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        extracted = capacitors(netlist, "clavarn")
        estimated = capacitors(ESTIMATES, "clavarn_wires")
    except NetlistError as error:
        print(f"wiring_caps: {error}", file=sys.stderr)
        return 1
    if not extracted:
        print(f"wiring_caps: {netlist} holds no wiring capacitance in clavarn", file=sys.stderr)
        return 1

    for node in NODES:
        total, guard, ground = totals(extracted, node)
        estimate, estimate_guard, estimate_ground = totals(estimated, node)
        name = node.lower()
        print(f"{name}_extracted_ff = {total:.3f}")
        print(f"{name}_estimated_ff = {estimate:.3f}")
        print(f"{name}_vss_extracted_ff = {ground:.3f}")
        print(f"{name}_vss_estimated_ff = {estimate_ground:.3f}")
        if node == "IN":
            print(f"in_guard_extracted_ff = {guard:.3f}")
            print(f"in_guard_estimated_ff = {estimate_guard:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
