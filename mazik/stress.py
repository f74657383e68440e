"""Terminal voltages of the kit's MOS devices in a flattened netlist, and their largest values over a run."""

import re
from typing import NamedTuple

import numpy as np

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"


class Device(NamedTuple):
    name: str
    model: str
    nodes: dict


class Worst(NamedTuple):
    volts: float
    device: str


def subcircuits(text):
    """{name: (ports, instance lines)} for every .subckt in a SPICE text, names in lower case."""
    lines = []
    for line in text.lower().split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped.split(";")[0].split("$ ")[0])

    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append(words)
    return found


def flatten(library, line):
    """Every kit MOS device under one top-level instance line, with its terminals as ngspice node names.

    A node of a subcircuit that is not a port is named by its instance path (xvco.xcore.tail).
    Instances of the kit's other devices (resistors, capacitors) are left out.
    """
    words = line.lower().split()
    devices = []
    _flatten(library, words, "", {}, devices)
    return devices


def _flatten(library, words, prefix, ports, devices):
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise ValueError(f"instance {words[0]} has no model")
    model, nodes = positional[-1], [_node(word, prefix, ports) for word in positional[:-1]]
    name = prefix + words[0]
    if MOS_MODEL.match(model):
        if len(nodes) != len(TERMINALS):
            raise ValueError(f"{name}: {len(nodes)} terminals on {model}")
        devices.append(Device(name, model, dict(zip(TERMINALS, nodes))))
        return
    if model not in library:
        if model.startswith("sky130_fd_pr__"):
            return
        raise ValueError(f"{name}: subcircuit {model} is not in the netlist")
    inner_ports, instances = library[model]
    if len(inner_ports) != len(nodes):
        raise ValueError(f"{name}: {len(nodes)} nodes on {model}, which has {len(inner_ports)} ports")
    mapping = dict(zip(inner_ports, nodes))
    for instance in instances:
        _flatten(library, instance, name + ".", mapping, devices)


def _node(word, prefix, ports):
    if word == GROUND:
        return GROUND
    if word in ports:
        return ports[word]
    return prefix + word


def nodes(devices):
    """Every node that the devices touch, ground left out, in a fixed order."""
    return sorted({node for device in devices for node in device.nodes.values() if node != GROUND})


def each(columns, devices):
    """{device name: {figure: volts}} with the largest gate-oxide, drain-source and junction voltages
    and the largest forward junction bias of each device.

    columns holds one array of node voltages a node (the late part of a run). The oxide figure takes
    the gate against drain, source and body. A junction is forward-biased when an nfet's body rises
    above its drain or source, or a pfet's drain or source rises above its body.
    """
    if not devices:
        raise ValueError("no devices")
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("node columns are empty or of unequal length")
    ground = np.zeros(lengths.pop())

    def voltage(node):
        if node == GROUND:
            return ground
        if node not in columns:
            raise ValueError(f"node {node} was not saved")
        values = np.asarray(columns[node], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"node {node} has non-finite values")
        return values

    found = {}
    for device in devices:
        d, g, s, b = (voltage(device.nodes[terminal]) for terminal in TERMINALS)
        sign = 1.0 if "nfet" in device.model else -1.0
        found[device.name] = {
            "oxide": float(max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(g - b)))),
            "drain": float(np.max(np.abs(d - s))),
            "junction": float(max(np.max(np.abs(d - b)), np.max(np.abs(s - b)))),
            "forward": float(max(np.max(sign * (b - d)), np.max(sign * (b - s)))),
        }
    return found


def worst(columns, devices):
    """{figure: Worst} over the devices, each figure's largest value with the device that reaches it."""
    found = {}
    for name, figures in each(columns, devices).items():
        for key, value in figures.items():
            if key not in found or value > found[key].volts:
                found[key] = Worst(value, name)
    return found
