"""Headroom bench: saturation margins, subtractor CMRR and device stress"""

import math
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import calib  # noqa: E402
from benches.session import Session, SessionError  # noqa: E402
from measure import headroom  # noqa: E402
from measure.headroom import HeadroomError  # noqa: E402

CALIBRATE, HOLD = "calibrate", "hold"
BOTH = (CALIBRATE, HOLD)

# current sources and tails, by instance and device; a device that a mode switches off on purpose is listed for
# the mode in which it conducts
SOURCES = [
    ("xdut.xdrv", ["XMKP", "XMKN", "XMGC"], BOTH),
    ("xdut.xmatch", ["XMP1", "XMNR"], BOTH),
    ("xdut.xcore", ["XMT", "XMCT", "XMQN", "XMQP", "XMBT", "XMBM2"], BOTH),
    ("xdut.xbias", ["XMO1", "XMO3"], BOTH),
    ("xdut.xbias", ["XMO5"], (CALIBRATE,)),
    ("xdut.xdet.xprei", ["XMT1", "XMT2P", "XMT2N", "XMT3"], (CALIBRATE,)),
    ("xdut.xdet.xpreq", ["XMT1", "XMT2P", "XMT2N", "XMT3"], (CALIBRATE,)),
    ("xdut.xdet.xmixi", ["XMVTP", "XMSBP", "XMDTA", "XMDTB"], (CALIBRATE,)),
    ("xdut.xdet.xmixq", ["XMVTP", "XMSBP", "XMDTA", "XMDTB"], (CALIBRATE,)),
    ("xdut.xdet.xlimi", ["XMTL", "XMCSL", "XMNBP"], (CALIBRATE,)),
    ("xdut.xdet.xlimq", ["XMTL", "XMCSL", "XMNBP"], (CALIBRATE,)),
    ("xdut.xdet.xquad", ["XMDIODE"], (CALIBRATE,)),
    ("xdut.xdet.xiso", ["XMREF", "XMKP", "XMKN"], (CALIBRATE,)),
]
# the device whose model Vdsat is printed beside a hand estimate
CHECKED = "xdut.xdet.xprei.xmt1"

# AC-coupled or boosted nodes, judged over a transient window in calibrate mode
COUPLED = [
    ("xdut.xmatch", ["RFIN", "GPM"]),
    ("xdut.xdrv", ["GFP", "GFN"]),
    ("xdut.xcore", ["GN", "GP", "XA", "XB"] + [f"BK{bit}" for bit in range(7)]),
    ("xdut.xdet.xiso", ["GP", "GN"]),
    ("xdut.xdet.xmixi", ["GL", "GLB", "XP", "XN"]),
    ("xdut.xdet.xmixq", ["GL", "GLB", "XP", "XN"]),
    ("xdut.xdet.xlimi", ["G", "G2", "G3", "G4", "G5"]),
    ("xdut.xdet.xlimq", ["G", "G2", "G3", "G4", "G5"]),
    ("xdut.xdet.xprei", ["CP", "CN"]),
    ("xdut.xdet.xpreq", ["CP", "CN"]),
]

# subtractor: its instance, input gates and outputs
SUBTRACTOR = {"path": "xdut.xcore", "gates": ("XA", "XB"), "outputs": ("SP", "SN")}
F_IN = 1.225e9

# transient in calibrate mode from the operating point, one clock period a window, so that every window sees the
# comparators fire once; the largest stress of two consecutive windows must agree. The preamps' coupled nodes move
# by 10 to 40 mV from one clock period to the next with the decisions, so single nodes are not held to this.
CLOCK_PERIOD = 25e-9
PERIOD = 1 / F_IN
WINDOWS = 6
AGREE = 10e-3
AZ_RELEASE = 5e-9

SPICE_LEVELS = [ROOT / "spice" / "bohx2.spice", ROOT / "spice" / "bohx2_det.spice"]
INCLUDES = ["fixture.sp", "codes_mid.sp", "enable_high.sp", "clock.sp", "rf_source.sp"]


class BenchError(RuntimeError):
    pass


def listed_sources(elements, table=SOURCES):
    """Every listed device with its modes; a device missing from the netlist fails the bench."""
    found = []
    for path, names, modes in table:
        for name in names:
            device = headroom.find_device(elements, f"{path}.{name}")
            found.append({**device, "polarity": headroom.KIT_MOS[device["cell"]], "modes": modes})
    return found


def series_sources(cells_text, elements, scopes, placed):
    """The cells with a zero-volt AC source between each subtractor gate and its coupling capacitor."""
    path = SUBTRACTOR["path"]
    cell = placed[path]
    lines = cells_text.split("\n")
    begin = next((index for index, line in enumerate(lines)
                  if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)), None)
    if begin is None:
        raise BenchError(f"the netlist has no .subckt {cell}")
    sources = []
    # a capacitor from a gate to an output is the pair's neutralization, not its input coupling
    outputs = {headroom.local_node(scopes, path, name) for name in SUBTRACTOR["outputs"]}
    for gate in SUBTRACTOR["gates"]:
        node = headroom.local_node(scopes, path, gate)
        caps = [element for element in elements if element["cell"] == "cap_cmim" and node in element["nodes"]
                and element["path"].startswith(path + ".") and not outputs & set(element["nodes"])]
        if len(caps) != 1:
            raise BenchError(f"gate {gate} of {path} has {len(caps)} coupling capacitors, not one")
        instance = caps[0]["path"][len(path) + 1:]
        index = next((number for number in range(begin, len(lines))
                      if lines[number].split() and lines[number].split()[0].lower() == instance), None)
        if index is None:
            raise BenchError(f"no line of {instance} in .subckt {cell}")
        words = lines[index].split()
        ends = [position for position in (1, 2) if words[position].lower() == gate.lower()]
        if len(ends) != 1:
            raise BenchError(f"{instance} does not end on {gate} in its first line")
        source = f"vcmrr_{gate.lower()}"
        words[ends[0]] = f"{gate}_coupled"
        lines[index] = " ".join(words) + f"\n{source} {gate} {gate}_coupled dc 0 ac 0"
        sources.append(f"v.{path}.{source}")
        print(f"CMRR drive at {path}.{gate}: {source} in series with {caps[0]['path']}", flush=True)
    return "\n".join(lines), dict(zip(SUBTRACTOR["gates"], sources))


def deck_text(setting, cells_path):
    includes = "\n".join(f'.include "{ROOT}/benches/include/{name}"' for name in INCLUDES)
    levels = "\n".join(f'.include "{level}"' for level in SPICE_LEVELS)
    return f"""bohx2 headroom
.include "{setting.header}"
.include "{cells_path}"
{levels}
{includes}
.param vdd={setting.vdd:g} vdd_det={setting.vdd_det:g} det_on=1
.end
"""


class Bench:
    def __init__(self, setting, deck):
        self.setting = setting
        self.log_path = setting.folder / "headroom.log"
        self.session = Session(self.log_path, setting.init)
        self.session.load(deck)

    def command(self, text):
        self.session.command(text)

    def operating_point(self, mode):
        """A true operating point in the given mode; a transient op or a failed stepping fails the bench."""
        detector = self.setting.vdd_det if mode == CALIBRATE else 0.0
        self.command(f"alter vdet dc = {detector:.6g}")
        # calibrate mode in its auto-zero phase, the only one in which the preamps' storage nodes have a DC path;
        # outside it they hold what the auto-zero left, which an operating point cannot know
        self.command(f"alter vaz dc = {detector:.6g}")
        start = self.log_path.stat().st_size
        self.command("op")
        with open(self.log_path, encoding="utf-8", errors="replace") as log:
            log.seek(start)
            notes = log.read()
        if not headroom.op_converged(notes):
            raise BenchError(f"the {mode}-mode operating point did not converge (see {self.log_path})")
        print(f"{mode}-mode operating point converged", flush=True)

    def value(self, name):
        try:
            return headroom.finite(self.session.vector(name)[-1], name)
        except SessionError as error:
            raise BenchError(str(error)) from None

    def voltages(self, nodes):
        return {node: self.value(f"v({node})") for node in nodes if node != headroom.GROUND}

    def complex_value(self, node):
        self.command(f"let headroom_re = real(v({node}))")
        self.command(f"let headroom_im = imag(v({node}))")
        return complex(self.value("headroom_re"), self.value("headroom_im"))


def margins(bench, sources, mode, voltages):
    rows = []
    for device in sources:
        if mode not in device["modes"]:
            continue
        drain, _, source, _ = device["nodes"]
        vdsat = bench.value(f"@{headroom.model_name(device)}[vdss]")
        levels = {node: (0.0 if node == headroom.GROUND else voltages[node]) for node in (drain, source)}
        margin = headroom.saturation_margin(device["polarity"], levels[drain], levels[source], vdsat)
        rows.append({"device": device["path"], "mode": mode, "margin": margin, "vdsat": vdsat,
                     "vds": levels[drain] - levels[source]})
    return rows


def vdsat_check(bench, device):
    """Model Vdsat of one device beside the square-law estimate (Vgs - Vth) / n, with n = 1 + gmb / gm."""
    name = headroom.model_name(device)
    vgs, vth, vdsat, gm, gmb = (bench.value(f"@{name}[{key}]") for key in ("vgs", "vth", "vdss", "gm", "gmb"))
    slope = 1 + gmb / gm
    print(f"vdsat check {device['path']}: Vgs {abs(vgs):.3f} V, Vth {abs(vth):.3f} V, n {slope:.3f}, "
          f"(Vgs - Vth) / n {(abs(vgs) - abs(vth)) / slope:.3f} V, model Vdsat {vdsat:.3f} V", flush=True)


def cmrr(bench, scopes, sources):
    """Subtractor CMRR at the input frequency, in hold mode."""
    path = SUBTRACTOR["path"]
    nodes = {key: headroom.local_node(scopes, path, name)
             for key, name in zip(("xa", "xb", "sp", "sn"), SUBTRACTOR["gates"] + SUBTRACTOR["outputs"])}
    runs = {}
    for drive, phases in (("differential", (180, 0)), ("common", (0, 0))):
        for source, phase in zip(sources.values(), phases):
            bench.command(f"alter {source} acmag = 0.5")
            bench.command(f"alter {source} acphase = {phase}")
        bench.command(f"ac lin 1 {F_IN:g} {F_IN:g}")
        runs[drive] = {key: bench.complex_value(node) for key, node in nodes.items()}
    for source in sources.values():
        bench.command(f"alter {source} acmag = 0")
    value, gain_dm, gain_cm = headroom.cmrr_db(runs["differential"], runs["common"])
    print(f"subtractor at {F_IN / 1e9:.4g} GHz: Adm {20 * math.log10(abs(gain_dm)):.2f} dB, "
          f"Acm {20 * math.log10(abs(gain_cm)):.2f} dB", flush=True)
    return value


def coupled_nodes(elements, scopes):
    """Each AC-coupled node with the other terminals of every device that touches it."""
    judged = {}
    mos = headroom.devices(elements)
    for path, names in COUPLED:
        for name in names:
            node = headroom.local_node(scopes, path, name)
            others = {other for device in mos if node in device["nodes"] for other in device["nodes"]
                      if other != node}
            if not others:
                raise BenchError(f"no device touches {path}.{name}")
            judged[node] = {"name": f"{path}.{name}", "others": sorted(others),
                            "devices": [device["path"] for device in mos if node in device["nodes"]]}
    return judged


def ac_stress(bench, judged):
    """Largest voltage at the coupled nodes over one settled window in calibrate mode, with each node's own."""
    saved = sorted({node for entry in judged.values() for node in entry["others"] if node != headroom.GROUND}
                   | set(judged))
    for first in range(0, len(saved), 20):
        bench.command("save " + " ".join(saved[first:first + 20]))
    # an auto-zero for the first AZ_RELEASE, then comparing with the storage nodes holding, as in a search step
    bench.command(f"alter @vaz[pulse] = [ {bench.setting.vdd_det:.6g} 0 {AZ_RELEASE:g} 100p 100p 1 2 ]")
    previous = None
    for index in range(WINDOWS):
        start = index * CLOCK_PERIOD
        try:
            bench.session.run_to(start + CLOCK_PERIOD + PERIOD)
            waves = bench.session.waves([f"v({node})" for node in saved], since=start)
        except SessionError as error:
            raise BenchError(str(error)) from None
        peaks = {}
        for node, entry in judged.items():
            others = {other: (None if other == headroom.GROUND else waves.signal(f"v({other})"))
                      for other in entry["others"]}
            peaks[node] = headroom.peak_stress(node, (waves.time, waves.signal(f"v({node})")), others, start,
                                               start + CLOCK_PERIOD)
        largest = max(value for value, _ in peaks.values())
        print(f"window at {start * 1e9:.0f} ns: largest {largest:.4f} V", flush=True)
        if previous is not None and abs(largest - previous) <= AGREE:
            return peaks
        previous = largest
    raise BenchError(f"the stress at the coupled nodes has not settled within {WINDOWS} clock periods")


def main():
    began = time.process_time()

    # read the netlist and find every listed device before simulating
    setting = calib.Setting()
    folder = setting.folder
    cells_text = setting.netlist.read_text()
    whole = "\n".join([cells_text] + [level.read_text() for level in SPICE_LEVELS]
                      + [(ROOT / "benches" / "include" / "fixture.sp").read_text()])
    elements, scopes, placed = headroom.flatten(whole)
    sources = listed_sources(elements)
    judged = coupled_nodes(elements, scopes)

    # write the deck with AC sources in series with the subtractor's coupling capacitors, zero at DC
    cells_ac, ac_sources = series_sources(cells_text, elements, scopes, placed)
    cells_path = folder / "cells_headroom.spice"
    cells_path.write_text(cells_ac)
    deck = folder / "headroom.sp"
    deck.write_text(deck_text(setting, cells_path))
    print(f"starting {deck.name}", flush=True)
    bench = Bench(setting, deck)

    # read both operating points, hold mode first for the CMRR runs
    mos = headroom.devices(elements)
    nodes = sorted({node for device in mos for node in device["nodes"]})
    rows, stress = [], []
    for mode in (HOLD, CALIBRATE):
        bench.operating_point(mode)
        voltages = bench.voltages(nodes)
        rows += margins(bench, sources, mode, voltages)
        stress += [{**headroom.terminal_stress(device, voltages), "mode": mode} for device in mos]
        if mode == HOLD:
            cmrr_value = cmrr(bench, scopes, ac_sources)
        else:
            vdsat_check(bench, next(device for device in sources if device["path"] == CHECKED))

    # print every margin, then the worst
    for row in rows:
        print(f"margin {row['device']:<28} {row['mode']:<9} Vds {row['vds']:+.3f} V  Vdsat {row['vdsat']:.3f} V  "
              f"{row['margin'] * 1e3:+.1f} mV", flush=True)
    least = headroom.worst(rows)
    print(f"worst margin: {least['device']} in {least['mode']} mode", flush=True)
    print(f"margin_mv = {least['margin'] * 1e3:.4g}", flush=True)
    print(f"cmrr_db = {cmrr_value:.4g}", flush=True)

    # print the five largest inside the IP, since the fixture's code buffers sit at the rail
    inside = [row for row in stress if row["device"].startswith("xdut.")]
    for row in sorted(inside, key=lambda row: -row["stress"])[:5]:
        print(f"stress {row['device']:<26} {row['stress']:.3f} V {row['pair']} ({row['nodes'][0]} to "
              f"{row['nodes'][1]}) in {row['mode']} mode", flush=True)
    most = headroom.worst(inside, key="stress", largest=True)
    print(f"largest operating-point stress: {most['device']} {most['pair']} ({most['nodes'][0]} to "
          f"{most['nodes'][1]}) in {most['mode']} mode", flush=True)
    print(f"stress_op_v = {most['stress']:.4g}", flush=True)

    # run the LO and judge the coupled nodes
    peaks = ac_stress(bench, judged)
    for node, (value, other) in sorted(peaks.items(), key=lambda item: -item[1][0]):
        print(f"stress {judged[node]['name']:<26} {value:.3f} V to {other}", flush=True)
    node = max(peaks, key=lambda key: peaks[key][0])
    value, other = peaks[node]
    print(f"largest AC stress: {judged[node]['name']} to {other}, devices "
          f"{', '.join(judged[node]['devices'])}", flush=True)
    print(f"stress_ac_v = {value:.4g}", flush=True)
    print(f"cpu_minutes = {(time.process_time() - began) / 60:.3g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, calib.BenchError, HeadroomError, SessionError, OSError, ValueError) as error:
        print(f"headroom bench failed: {error}", file=sys.stderr)
        sys.exit(1)
