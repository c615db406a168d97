"""Gate oxide voltages: the largest voltage from a transistor's gate to its drain, source or body,
over every transistor of a subcircuit instance and every time point of a run."""

from collections import namedtuple

import numpy as np

GROUND = ("0", "gnd")

Subckt = namedtuple("Subckt", "ports lines")
Device = namedtuple("Device", "name drain gate source body")
Stress = namedtuple("Stress", "volts device terminal time")


class OxideError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined, comments and inline '$' comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OxideError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Every .subckt of a netlist by name: its ports and its element lines."""
    subckts, current = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise OxideError(f"subcircuit {current} has no .ends before {fields[1]}")
            if len(fields) < 2:
                raise OxideError("a .subckt line has no name")
            current = fields[1]
            subckts[current] = Subckt([f for f in fields[2:] if "=" not in f], [])
        elif fields[0] == ".ends":
            if current is None:
                raise OxideError(".ends with no .subckt")
            current = None
        elif current is not None:
            subckts[current].lines.append(fields)
    if current is not None:
        raise OxideError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, name, instance, nodes):
    """The transistors of one instance (instance "xdco" of subcircuit "dco" on the given nodes),
    with node names as ngspice gives them: a port becomes the node it is wired to, and an
    internal node takes the instance path ("xdco.x1.mp")."""
    if name not in subckts:
        raise OxideError(f"no subcircuit {name}")
    ports = subckts[name].ports
    if len(nodes) != len(ports):
        raise OxideError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    wired = dict(zip(ports, nodes))

    def node(local):
        if local in GROUND:
            return "0"
        return wired.get(local, f"{instance}.{local}")

    found = []
    for fields in subckts[name].lines:
        kind = fields[0][0]
        if kind in "nm":
            if len(fields) < 6:
                raise OxideError(f"{instance}: transistor line {' '.join(fields)} has too few fields")
            drain, gate, source, body = (node(f) for f in fields[1:5])
            found.append(Device(f"{instance}.{fields[0]}", drain, gate, source, body))
        elif kind == "x":
            connections = [f for f in fields[1:] if "=" not in f]
            if len(connections) < 2:
                raise OxideError(f"{instance}: instance line {' '.join(fields)} names no subcircuit")
            found += flatten(subckts, connections[-1], f"{instance}.{fields[0]}",
                             [node(f) for f in connections[:-1]])
    return found


def saved_nodes(devices):
    """Every node a transistor touches, ground left out, in a fixed order."""
    return sorted({n for d in devices for n in (d.drain, d.gate, d.source, d.body)} - {"0"})


def largest(devices, time, voltages, start=0.0):
    """The largest gate-to-terminal voltage from time start on: volts, device, terminal, time.
    voltages maps each saved node to its waveform over time."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(time)):
        raise OxideError("no usable time axis")
    span = time >= start
    if np.count_nonzero(span) < 2:
        raise OxideError(f"the run ends before {start:.4e} s")
    if not devices:
        raise OxideError("no transistors to judge")

    def wave(name):
        if name == "0":
            return np.zeros(np.count_nonzero(span))
        if name not in voltages:
            raise OxideError(f"no waveform for node {name}")
        values = np.asarray(voltages[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise OxideError(f"the waveform of node {name} is garbled")
        return values[span]

    worst = None
    for device in devices:
        gate = wave(device.gate)
        for terminal in ("drain", "source", "body"):
            across = np.abs(gate - wave(getattr(device, terminal)))
            index = int(np.argmax(across))
            if worst is None or across[index] > worst.volts:
                worst = Stress(float(across[index]), device.name, terminal, float(time[span][index]))
    return worst
