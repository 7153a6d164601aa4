"""Saturation margin, terminal stress and CMRR"""

import itertools
import math
import re

import numpy as np

# the kit's low-voltage MOS subcircuits and the polarity of each
KIT_MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TERMINALS = ("d", "g", "s", "b")
GROUND = "0"


class HeadroomError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise HeadroomError(f"continuation with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit definitions (name: ports, body lines) and the lines outside any of them."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise HeadroomError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current}")
            if len(words) < 2:
                raise HeadroomError("a .subckt line without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise HeadroomError(".ends without a .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise HeadroomError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def instance_words(line):
    """Instance name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise HeadroomError(f"an instance without nodes or subcircuit: {line!r}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def flatten(text):
    """Kit elements of the whole circuit, with their nodes as ngspice names them.

    Returns the elements (path, cell, nodes), for every instance path its local node names mapped to the flat
    ones, and the subcircuit that each instance path places."""
    subcircuits, top = parse(text)
    elements, scopes, cells = [], {"": {}}, {}

    def walk(lines, prefix, nodes):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, local, cell = instance_words(line)
            flat = [resolve(node, prefix, nodes) for node in local]
            path = f"{prefix}{name}"
            if cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(flat):
                    raise HeadroomError(f"{path} gives {len(flat)} nodes to {cell}, which has {len(ports)} ports")
                scope = dict(zip(ports, flat))
                scopes[path], cells[path] = scope, cell
                walk(body, path + ".", scope)
            else:
                elements.append({"path": path, "cell": cell, "nodes": flat})

    walk(top, "", {})
    return elements, scopes, cells


def resolve(node, prefix, scope):
    if node == GROUND:
        return GROUND
    if node in scope:
        return scope[node]
    return f"{prefix}{node}"


def local_node(scopes, path, node):
    """The flat name of a node of the instance at path."""
    path, node = path.lower(), node.lower()
    if path not in scopes:
        raise HeadroomError(f"the netlist has no instance {path}")
    return resolve(node, path + ".", scopes[path])


def find_device(elements, path):
    """The sg13_lv device at an instance path."""
    path = path.lower()
    found = [element for element in elements if element["path"] == path]
    if not found:
        raise HeadroomError(f"the netlist has no device {path}")
    if found[0]["cell"] not in KIT_MOS:
        raise HeadroomError(f"{path} is a {found[0]['cell']}, not an sg13_lv MOS")
    if len(found[0]["nodes"]) != 4:
        raise HeadroomError(f"{path} has {len(found[0]['nodes'])} terminals, not 4")
    return found[0]


def devices(elements):
    return [element for element in elements if element["cell"] in KIT_MOS]


def model_name(device):
    """The PSP instance inside the kit's subcircuit, as ngspice names it."""
    return f"n.{device['path']}.n{device['cell']}"


def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise HeadroomError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{what} is not finite")
    return value


def saturation_margin(polarity, drain, source, vdsat):
    """Vds - Vdsat for an NMOS, Vsd - |Vdsat| for a PMOS, in volts."""
    drain, source, vdsat = (finite(value, name) for value, name in ((drain, "drain"), (source, "source"),
                                                                    (vdsat, "vdsat")))
    if polarity == "n":
        return drain - source - abs(vdsat)
    if polarity == "p":
        return source - drain - abs(vdsat)
    raise HeadroomError(f"unknown polarity {polarity!r}")


def worst(rows, key="margin", largest=False):
    """The row with the smallest (or largest) value of key."""
    if not rows:
        raise HeadroomError("nothing to judge")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[key])


def terminal_stress(device, voltages):
    """Largest voltage across two terminals of a device at one point, and that pair."""
    levels = {}
    for terminal, node in zip(TERMINALS, device["nodes"]):
        if node != GROUND and node not in voltages:
            raise HeadroomError(f"no voltage for node {node} of {device['path']}")
        levels[terminal] = 0.0 if node == GROUND else finite(voltages[node], f"v({node})")
    pairs = [(abs(levels[first] - levels[second]), first, second)
             for first, second in itertools.combinations(TERMINALS, 2)]
    value, first, second = max(pairs)
    return {"stress": value, "device": device["path"], "pair": f"{first}-{second}",
            "nodes": (device["nodes"][TERMINALS.index(first)], device["nodes"][TERMINALS.index(second)])}


def peak_stress(node, wave, others, start, stop):
    """Largest |v(node) - v(other)| over a window, for each other node (name: waveform) of the devices that touch
    node; returns the largest with its other node."""
    time = np.asarray(wave[0], dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise HeadroomError(f"fewer than two time points of {node} in {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    level = np.asarray(wave[1], dtype=float)[inside]
    if not np.all(np.isfinite(level)):
        raise HeadroomError(f"v({node}) is not finite in the window")
    best = None
    for other, values in others.items():
        values = np.zeros_like(level) if values is None else np.asarray(values, dtype=float)[inside]
        if not np.all(np.isfinite(values)):
            raise HeadroomError(f"v({other}) is not finite in the window")
        value = float(np.max(np.abs(level - values)))
        if best is None or value > best[0]:
            best = (value, other)
    if best is None:
        raise HeadroomError(f"no device terminal faces {node}")
    return best


def cmrr_db(differential, common):
    """Subtractor CMRR from two AC runs, each a dict of complex v(sp), v(sn), v(xa), v(xb).

    Adm is (SP - SN) / (XB - XA) for the differential drive and Acm the output common mode over the input common
    mode for the common-mode drive."""
    for run, name in ((differential, "differential"), (common, "common-mode")):
        for node in ("sp", "sn", "xa", "xb"):
            if node not in run:
                raise HeadroomError(f"the {name} run has no v({node})")
            if not np.isfinite(complex(run[node])):
                raise HeadroomError(f"the {name} run's v({node}) is not finite")
    drive = differential["xb"] - differential["xa"]
    level = (common["xa"] + common["xb"]) / 2
    if abs(drive) == 0 or abs(level) == 0:
        raise HeadroomError("an AC run did not drive the subtractor gates")
    gain_dm = (differential["sp"] - differential["sn"]) / drive
    gain_cm = ((common["sp"] + common["sn"]) / 2) / level
    if abs(gain_cm) == 0:
        raise HeadroomError("the common-mode gain is zero, so the CMRR has no value")
    return 20 * math.log10(abs(gain_dm) / abs(gain_cm)), gain_dm, gain_cm


OP_FAILED = re.compile(r"transient op|operating point could not|no convergence|iteration limit", re.IGNORECASE)
OP_STEP = re.compile(r"stepping (completed|failed)", re.IGNORECASE)


def op_converged(log_text):
    """Whether ngspice solved a true operating point, from its notes: no transient op, and the last stepping note,
    if any, says completed."""
    if OP_FAILED.search(log_text):
        return False
    steps = OP_STEP.findall(log_text)
    return not steps or steps[-1].lower() == "completed"

