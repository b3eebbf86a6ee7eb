import re
from pathlib import Path

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkg])?[a-z]*$")


class NetlistError(Exception):
    """The netlist is missing, garbled or lacks what was asked for."""


def spice_number(text):
    """SPICE value with an optional scale suffix and unit: '2.5f', '1e-15', '3.1fF'."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_lines(path, subckt):
    """Logical lines inside one flat subcircuit, each split into words."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    found = None
    lines = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is None and len(words) > 1 and words[1].lower() == subckt.lower():
                found = True
            elif found is True:
                raise NetlistError(f"{path}: nested .subckt in {subckt}")
            continue
        if keyword == ".ends":
            if found is True:
                found = False
            continue
        if found is True:
            lines.append(words)
    if found is None:
        raise NetlistError(f"{path} has no subcircuit {subckt}")
    if found is True:
        raise NetlistError(f"{path}: subcircuit {subckt} has no .ends")
    return lines


def capacitors(path, subckt):
    """Plain capacitors (C elements) of one subcircuit: a list of (node, node, farads)."""
    elements = []
    for words in subcircuit_lines(path, subckt):
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor line too short: {' '.join(words)!r}")
            value = words[3].split("=")[-1]
            elements.append((words[1], words[2], spice_number(value)))
    return elements


def node_capacitance(elements, node):
    """Capacitance from one node to each other node: {other node: farads}."""
    totals = {}
    for first, second, value in elements:
        if first.lower() == node.lower() and second.lower() != node.lower():
            other = second
        elif second.lower() == node.lower() and first.lower() != node.lower():
            other = first
        else:
            continue
        totals[other] = totals.get(other, 0.0) + value
    return totals


class Device:
    """One instance of a kit device: its nodes in order, model name and parameters."""

    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = tuple(nodes)
        self.model = model
        self.parameters = dict(parameters)

    def line(self, name, nodes):
        """The instance again under another name, on other nodes."""
        values = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{name} {' '.join(nodes)} {self.model} {values}"


def devices(path, subckt):
    """Subcircuit calls (X elements) of one flat subcircuit, as Device objects."""
    result = []
    for words in subcircuit_lines(path, subckt):
        if not words[0].lower().startswith("x"):
            continue
        line = " ".join(words)
        positional = [word for word in words[1:] if "=" not in word]
        assignments = [word for word in words[1:] if "=" in word]
        if len(positional) < 2 or words[len(positional)] != positional[-1]:
            raise NetlistError(f"{path}: instance line not understood: {line!r}")
        parameters = {}
        for word in assignments:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}: parameter not understood in {line!r}")
            parameters[key.lower()] = value
        result.append(Device(words[0], positional[:-1], positional[-1], parameters))
    return result
