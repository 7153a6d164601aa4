"""Loop gain by Tian's method and its phase margin"""

import re

import numpy as np


class LoopError(ValueError):
    pass


def tian(voltage_run, current_run):
    """Loop gain T from the two injections at one break.

    Each run is (v, i): the voltage at the driving side of the break and the current through the series probe, as
    complex arrays over one frequency list. voltage_run has the series voltage probe on, current_run the shunt
    current probe. T is positive at low frequency for negative feedback.
    """
    v1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.ndim != 1 or not len(v1):
        raise LoopError("the two injections need complex arrays of one length")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first fall of |T| through 1.

    Returns (margin, crossover frequency). A loop whose gain stays below 1 over the whole sweep has no crossover and
    cannot reach -1, so its margin is returned as 180 with crossover None.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise LoopError("frequency and loop gain need one length of at least 3")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] < 1:
        if np.all(magnitude < 1):
            return 180.0, None
        raise LoopError("the loop gain is below 1 at the lowest frequency but rises above it later")
    if abs((phase[0] + 180) % 360 - 180) > 90:
        raise LoopError("the loop gain is above 1 with positive feedback at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise LoopError("the loop gain never falls below 1 within the sweep")
    k = falls[0]
    # interpolate on log frequency and log magnitude
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    # refer the phase to that of T at the lowest frequency, which is 0 for negative feedback
    angle -= 360 * np.round(phase[0] / 360)
    return 180.0 + angle, crossing


def read_ac(path, names):
    """Complex vectors from an ngspice wrdata file of an ac run (wr_singlescale and wr_vecnames set)."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    header = lines[0].split() if lines else []
    if not header or header[0] != "frequency":
        raise LoopError(f"{path} has no wrdata header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise LoopError(f"{path} line {number} is not numbers") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] != 1 + 2 * (len(header) - 1) // 2 or len(table) < 3:
        raise LoopError(f"{path} does not hold complex columns for {' '.join(header[1:])}")
    vectors = {}
    for index, name in enumerate(header[1::2]):
        vectors[name.lower()] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise LoopError(f"{path} lacks {' '.join(missing)}")
    return table[:, 0], [vectors[name.lower()] for name in names]


def insert_break(text, subcircuit, instance, terminal, probe, device_drives):
    """Copy subcircuit as subcircuit_probe with one terminal of one instance cut off its net.

    The cut end of the instance gets node PROBE_cut and the net keeps its name. A series voltage probe V<probe> runs
    from the driving side to the driven side, and a shunt current probe I<probe> feeds the driving side.
    device_drives tells whether the instance's terminal drives the net (a feedback resistor's end) or is driven
    by it (a gate). Returns the new subcircuit's text and the driving side's node.
    """
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"no .subckt {subcircuit} in the netlist")
    body = match[0].replace("\n+", " ")
    lines = body.split("\n")
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise LoopError(f"{subcircuit} has {len(found)} instances named {instance}")
    words = lines[found[0]].split()
    if not 1 <= terminal < len(words) or "=" in words[terminal]:
        raise LoopError(f"{instance} in {subcircuit} has no terminal {terminal}")
    net = words[terminal]
    words[terminal] = f"{probe}_cut"
    lines[found[0]] = " ".join(words)
    head = lines[0].split()
    head[1] = f"{subcircuit}_probe"
    lines[0] = " ".join(head)
    driving, driven = (f"{probe}_cut", net) if device_drives else (net, f"{probe}_cut")
    probes = [f"V{probe} {driving} {driven} dc 0 ac {{{probe}_v}}", f"I{probe} 0 {driving} dc 0 ac {{{probe}_i}}"]
    return "\n".join(lines[:1] + probes + lines[1:]) + "\n", driving
