"""Phase margin of every feedback loop"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loopgain  # noqa: E402
from measure import servo, tones  # noqa: E402

# each loop: the cell that holds it, the instance and terminal where it is cut, whether that terminal drives the
# net, and the instance path of one copy of the cell in the whole circuit (its parent SPICE level and name there)
LOOPS = [
    {"name": "match", "cell": "bohx2_match", "instance": "XRF", "terminal": 2, "drives": True,
     "parent": "bohx2", "path": ["xdut", "xmatch"]},
    {"name": "bias", "cell": "bohx2_bias", "instance": "XMR3", "terminal": 2, "drives": False,
     "parent": "bohx2", "path": ["xdut", "xbias"]},
    {"name": "vbn_follower", "cell": "bohx2_core", "instance": "XMBI2", "terminal": 2, "drives": False,
     "parent": "bohx2", "path": ["xdut", "xcore"]},
]
SPICE_LEVELS = [ROOT / "spice" / "bohx2.spice", ROOT / "spice" / "bohx2_det.spice"]

# The duty servos close their loops through a switching limiter, which has no small-signal model at its operating
# point. Each loop is split where the switching ends: the static gain from the servo output VB to the averaged sense
# voltage comes from two transients with VB forced, and the averaging loads and the amplifier come from an AC run
# with the sense node driven by a current and the limiter's path cut.
SERVOS = [{"name": "servo_i", "limiter": "xlimi", "mixer": "xmixi", "sense": ("dsi", "dsib")},
          {"name": "servo_q", "limiter": "xlimq", "mixer": "xmixq", "sense": ("dsq", "dsqb")}]
LO_PERIOD = 1 / 1.225e9
# the small end of the input range, where the duty moves most per volt of VB
SERVO_V1 = 0.15
DET_EN_TIME = 20e-9
CLOSED_STOP = 220e-9
# windows of 31 LO periods, about one clock period, so that every window sees the comparators fire once
SETTLE_PERIODS = 31
DUTY_TOLERANCE = 0.15e-2
FORCE_STEP = 50e-3
FORCE_FLIP = 220e-9
FORCE_STOP = 270e-9
READ_PERIODS = 30
# the two halves of each forced read agree within this, or the response had not settled
SENSE_TOLERANCE = 0.5e-3
# the forced step must move the averaged sense by at least this (about 0.25 % of duty difference), or the loop gain
# is below what the two reads can resolve
SENSE_MINIMUM = 2e-3


class BenchError(RuntimeError):
    pass


def probed_netlist(cells_text, loop, probe):
    """The cells and SPICE levels, with one copy of the loop's cell swapped for a copy with a break."""
    levels = "\n".join(path.read_text() for path in SPICE_LEVELS)
    whole = cells_text + "\n" + levels
    copy, driving = loopgain.insert_break(whole, loop["cell"], loop["instance"], loop["terminal"], probe, loop["drives"])
    instance = loop["path"][-1]
    pattern = rf"(?im)^({re.escape(instance)}\s[^\n]*(?:\n\+[^\n]*)*\s){re.escape(loop['cell'])}(\s*)$"
    levels, count = re.subn(pattern, rf"\g<1>{loop['cell']}_probe\g<2>", levels)
    if count != 1:
        raise BenchError(f"{loop['parent']} has {count} instances {instance} of {loop['cell']}")
    return levels + "\n" + copy, driving


def deck_text(header, cells, levels, loop, probe, driving):
    node = ".".join(loop["path"] + [driving]).lower()
    source = "v." + ".".join(loop["path"] + [f"v{probe}"]).lower() + "#branch"
    return f"""bohx2 loop {loop['name']}
.include "{header}"
.include "{cells}"
.include "{levels}"
.include "{ROOT}/benches/include/fixture.sp"
.include "{ROOT}/benches/include/codes_mid.sp"
.include "{ROOT}/benches/include/enable_high.sp"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={os.environ['SIGNOFF_VDD']} vdd_det={os.environ['SIGNOFF_VDD_DET']} det_on=0
.param {probe}_v=1 {probe}_i=0
Vrf rf_src 0 0
Rrf rf_src rf_ac 50
Crf rf_ac RFIN 50p
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1k 100g
let v_voltage = v({node})
let i_voltage = {source}
alterparam {probe}_v=0
alterparam {probe}_i=1
reset
ac dec 40 1k 100g
let v_current = v({node})
let i_current = {source}
let v_voltage = ac1.v_voltage
let i_voltage = ac1.i_voltage
wrdata loop_{loop['name']}.txt v_voltage i_voltage v_current i_current
.endc
.end
"""


def detector_deck(title, header, cells, levels, extra, body, steady=False):
    """The detector alone on a V1 tone through 50 ohm, with DET_EN rising after the bias is up.

    A steady deck holds EN and DET_EN high from the start, so that its operating point has the detector on.
    """
    vdd, vdd_det = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_DET"])
    enable = f"{vdd}" if steady else f"pwl(0 0 1n 0 1.1n {vdd})"
    detector = f"{vdd_det}" if steady else f"pwl(0 0 {DET_EN_TIME:.6g} 0 {DET_EN_TIME + 100e-12:.6g} {vdd_det})"
    return f"""{title}
.include "{header}"
.include "{cells}"
.include "{levels}"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={vdd} vdd_det={vdd_det}
Vvdd vdd_pkg 0 {vdd}
Rvdd vdd_pkg vdd_bond 0.1
Lvdd vdd_bond VDD 0.3n
Rvss 0 vss_bond 0.1
Lvss vss_bond VSS 0.3n
Vvddd vddd_pkg 0 {vdd_det}
Rvddd vddd_pkg vddd_bond 0.1
Lvddd vddd_bond VDDD 0.3n
Rvssd 0 vssd_bond 0.1
Lvssd vssd_bond VSSD 0.3n
Venable en_src 0 {enable}
Renable en_src EN 100
xbias VDD VSS VDDD VSSD EN POR_N NBIAS PBIAS IDET bohx2_bias
Vdet det_en_in 0 {detector}
xbdet DET_EN det_en_in VDDD VSSD sg13g2_buf_1
Vaz az_in 0 0
xbaz AZ az_in VDDD VSSD sg13g2_buf_1
Vazl azl_in 0 0
xbazl AZL azl_in VDDD VSSD sg13g2_buf_1
Vv1 v1_src 0 dc {vdd / 2:.6g} sin({vdd / 2:.6g} {SERVO_V1} {1 / LO_PERIOD:.6g})
Rv1 v1_src V1 50
Vsp sp_src 0 {vdd - 0.45:.6g}
xrsp sp_src SP VSS rppd w=1u l=1u m=1 b=0
xrsn sp_src SN VSS rppd w=1u l=1u m=1 b=0
xdet VDDD VSSD V1 SP SN CLK DET_EN AZ AZL IDET CMPI CMPQ bohx2_det
xlci cmpi_logic CMPI VDDD VSSD sg13g2_buf_1
xlcq cmpq_logic CMPQ VDDD VSSD sg13g2_buf_1
{extra}
{body}
.end
"""


def limiter_lines(cells_text):
    match = re.search(r"(?ims)^\.subckt\s+bohx2_lim\s.*?^\.ends\b[^\n]*", cells_text)
    if not match:
        raise BenchError("no .subckt bohx2_lim in the netlist")
    lines = match[0].replace("\n+", " ").split("\n")
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].upper() == "XRB"]
    if len(found) != 1:
        raise BenchError(f"bohx2_lim has {len(found)} resistors XRB")
    words = lines[found[0]].split()
    if words[1].upper() != "VB" or words[2].upper() in ("VB", "VSSD", "VDDD", "VL"):
        raise BenchError(f"XRB runs from {words[1]} to {words[2]}, not from VB into the chain")
    return lines, found[0]


def injection_node(cells_text):
    """The chain node that the servo resistor RB pulls on."""
    lines, index = limiter_lines(cells_text)
    return lines[index].split()[2]


def limiter_copy(cells_text, suffix, port, rewire, added):
    """A copy of bohx2_lim with one more port, RB rewired and some elements added."""
    lines, index = limiter_lines(cells_text)
    lines[0] = lines[0].replace("bohx2_lim", f"bohx2_lim_{suffix}", 1) + f" {port}"
    lines[index] = " ".join(rewire(lines[index].split()))
    return "\n".join(lines[:1] + added + lines[1:]) + "\n"


def servo_levels(cells_text, copies):
    """The SPICE levels with chosen limiter instances swapped for copies (instance: (subcircuit, extra node))."""
    levels = "\n".join(path.read_text() for path in SPICE_LEVELS)
    for instance, (name, node) in copies.items():
        pattern = rf"(?im)^({re.escape(instance)}\s[^\n]*?)\s+bohx2_lim\s*$"
        levels, count = re.subn(pattern, rf"\g<1> {node} {name}", levels)
        if count != 1:
            raise BenchError(f"bohx2_det has {count} limiters {instance}")
    return levels


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    logged = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*Error|[Tt]imestep too small|simulation\(s\) aborted", logged):
        raise BenchError(f"ngspice failed on {name}; see {log}")


def transient_body(name, stop, saves):
    nodes = " ".join(f"v({node})" for node in saves)
    return f""".save {nodes}
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 10p
wrdata {name}.txt {nodes}
.endc"""


def servo_loops(folder, header, cells, cells_text):
    """Settling, operating point and phase margin of both duty servos."""
    levels_path = folder / "levels_servo.spice"
    levels_path.write_text(servo_levels(cells_text, {}))

    # closed loops from DET_EN: gate duties and servo outputs
    saves = [f"xdet.{loop['mixer']}.{pin}" for loop in SERVOS for pin in ("gl", "glb", "vth")]
    saves += [f"xdet.{loop['limiter']}.vb" for loop in SERVOS]
    run_deck(folder, "servo_closed", detector_deck("bohx2 duty servos closed", header, cells, levels_path, "",
                                                   transient_body("servo_closed", CLOSED_STOP, saves)))
    closed = tones.read_wrdata(folder / "servo_closed.txt")
    results = {}
    for loop in SERVOS:
        threshold = closed.signal(f"v(xdet.{loop['mixer']}.vth)")
        figures = {}
        for pin in ("gl", "glb"):
            gate = closed.signal(f"v(xdet.{loop['mixer']}.{pin})") - threshold
            rows = servo.window_duties(closed.time, gate, DET_EN_TIME, CLOSED_STOP, SETTLE_PERIODS, LO_PERIOD)
            figures[pin] = (servo.settle_time(rows, DUTY_TOLERANCE) - DET_EN_TIME, rows[-1][1])
        start = CLOSED_STOP - READ_PERIODS * LO_PERIOD
        level = servo.mean_over(closed.time, closed.signal(f"v(xdet.{loop['limiter']}.vb)"), start, CLOSED_STOP)
        results[loop["name"]] = {"settle": max(value[0] for value in figures.values()), "vb": level,
                                 "gl": figures["gl"][1], "glb": figures["glb"][1]}

        # report the closed loop now, so that a later failure still leaves the duties in the log
        found = results[loop["name"]]
        print(f"{loop['name']}_vb_v = {found['vb']:.4g}", flush=True)
        print(f"{loop['name']}_settle_ns = {found['settle'] * 1e9:.4g}", flush=True)
        print(f"{loop['name']}_gl_duty_pct = {found['gl'] * 100:.4g}", flush=True)
        print(f"{loop['name']}_glb_duty_pct = {found['glb'] * 100:.4g}", flush=True)

    # VB forced below and above its closed-loop level: static gain to the averaged sense voltage
    forced = limiter_copy(cells_text, "forced", "VBF", lambda words: [words[0], "VBF"] + words[2:], [])
    levels_path = folder / "levels_servo_forced.spice"
    copies = {loop["limiter"]: ("bohx2_lim_forced", f"vbf_{loop['name']}") for loop in SERVOS}
    levels_path.write_text(servo_levels(cells_text, copies) + "\n" + forced)
    sources = "\n".join(
        f"Vforce_{loop['name']} vbf_{loop['name']} 0 pwl(0 {results[loop['name']]['vb'] - FORCE_STEP:.6g} "
        f"{FORCE_FLIP:.6g} {results[loop['name']]['vb'] - FORCE_STEP:.6g} {FORCE_FLIP + 100e-12:.6g} "
        f"{results[loop['name']]['vb'] + FORCE_STEP:.6g})" for loop in SERVOS)
    saves = [f"xdet.{node}" for loop in SERVOS for node in loop["sense"]]
    run_deck(folder, "servo_forced", detector_deck("bohx2 duty servos forced", header, cells, levels_path, sources,
                                                   transient_body("servo_forced", FORCE_STOP, saves)))
    waves = tones.read_wrdata(folder / "servo_forced.txt")
    span = READ_PERIODS * LO_PERIOD
    low, high = (FORCE_FLIP - 2e-9 - span, FORCE_FLIP - 2e-9), (FORCE_STOP - span, FORCE_STOP)
    for loop in SERVOS:
        sense = waves.signal(tuple(f"v(xdet.{node})" for node in loop["sense"]))
        gain = servo.static_gain(waves.time, sense, low, high, FORCE_STEP, SENSE_TOLERANCE)

        # The sense falls as VB rises, because the amplifier raises VB when the sense rises. The sign of the
        # whole loop is checked where the amplifier's response is known.
        if 2 * FORCE_STEP * abs(gain) < SENSE_MINIMUM:
            raise BenchError(f"{loop['name']}: a {2 * FORCE_STEP * 1e3:.3g} mV step of VB moved the averaged sense by "
                             f"{2 * FORCE_STEP * abs(gain) * 1e3:.3g} mV only, too little to read a loop gain")
        results[loop["name"]]["gain"] = gain

    # AC with the limiter path cut: RB ends on a node that follows the injection node at DC and is ground at
    # AC, and VB is held at its closed-loop level through an inductor, so the amplifier keeps its operating point
    cut = [f"LCUT GCUT {injection_node(cells_text)} 1e9", "CCUT GCUT VSSD 1", "LHOLD VB VBHOLD 1e9"]
    plain = limiter_copy(cells_text, "ac", "VBHOLD", lambda words: words[:2] + ["GCUT"] + words[3:], cut)
    driven = limiter_copy(cells_text, "acdrive", "VBHOLD", lambda words: words[:2] + ["GCUT"] + words[3:],
                          cut + ["IDRIVEA DS VSSD dc 0 ac 0.5", "IDRIVEB DSB VSSD dc 0 ac -0.5"])
    for loop in SERVOS:
        name = loop["name"]
        copies = {other["limiter"]: ("bohx2_lim_acdrive" if other is loop else "bohx2_lim_ac", f"vbh_{other['name']}")
                  for other in SERVOS}
        levels_path = folder / f"levels_{name}_ac.spice"
        levels_path.write_text(servo_levels(cells_text, copies) + "\n" + plain + "\n" + driven)
        holds = "\n".join(f"Vhold_{other['name']} vbh_{other['name']} 0 {results[other['name']]['vb']:.6g}"
                          for other in SERVOS)
        first, second = (f"v(xdet.{node})" for node in loop["sense"])
        body = f""".control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let output = v(xdet.{loop['limiter']}.vb)
let sense = {first} - {second}
wrdata {name}_ac.txt output sense
.endc"""
        run_deck(folder, f"{name}_ac", detector_deck(f"bohx2 {name} cut", header, cells, levels_path, holds, body,
                                                          steady=True))
        frequency, (output, sense) = loopgain.read_ac(folder / f"{name}_ac.txt", ["output", "sense"])
        loop_gain = servo.servo_loop(frequency, output, sense, results[name]["gain"], LO_PERIOD)
        results[name]["margin"] = loopgain.phase_margin(frequency, loop_gain)
        results[name]["dc"] = abs(loop_gain[0])
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    cells_text = cells.read_text()
    for loop in LOOPS:
        probe = f"loop{loop['name']}"
        levels, driving = probed_netlist(cells_text, loop, probe)
        levels_path = folder / f"levels_{loop['name']}.spice"
        levels_path.write_text(levels)

        # run both injections
        run_deck(folder, f"loop_{loop['name']}", deck_text(header, cells, levels_path, loop, probe, driving))

        # margin at the crossover
        frequency, (v1, i1, v2, i2) = loopgain.read_ac(folder / f"loop_{loop['name']}.txt",
                                                       ["v_voltage", "i_voltage", "v_current", "i_current"])
        loop_gain = loopgain.tian((v1, i1), (v2, i2))
        margin, crossing = loopgain.phase_margin(frequency, loop_gain)
        print(f"pm_deg = {margin:.4g}", flush=True)
        print(f"{loop['name']}_pm_deg = {margin:.4g}", flush=True)
        print(f"{loop['name']}_dc_loop_gain_db = {20 * math.log10(abs(loop_gain[0])):.4g}", flush=True)
        if crossing is None:
            print(f"{loop['name']}_note: loop gain below 0 dB over the whole sweep, so no crossover; 180 is printed", flush=True)
        else:
            print(f"{loop['name']}_crossover_mhz = {crossing / 1e6:.4g}", flush=True)

    # duty servos of both limiters
    for name, found in servo_loops(folder, header, cells, cells_text).items():
        margin, crossing = found["margin"]
        print(f"pm_deg = {margin:.4g}", flush=True)
        print(f"{name}_pm_deg = {margin:.4g}", flush=True)
        print(f"{name}_dc_loop_gain_db = {20 * math.log10(found['dc']):.4g}", flush=True)
        if crossing is not None:
            print(f"{name}_crossover_mhz = {crossing / 1e6:.4g}", flush=True)
        print(f"{name}_static_gain = {found['gain']:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopgain.LoopError, servo.ServoError, tones.WaveformError, KeyError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
