"""Residue detector bench"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import calib  # noqa: E402
from measure import detector, tones  # noqa: E402

F_IN = calib.F_IN
RF_PERIOD = 1 / F_IN
CLOCK_PERIOD = calib.CLOCK_PERIOD

# The detector alone gets the V1 tone that the whole circuit makes at the same corner; its limiters' duty servos
# settle worse at smaller tones.
V1_AGREEMENT = 0.01
TWO_F = 0.15
RESIDUE = 0.015
OFFSET_PHASES = [45 * step for step in range(8)]

# The duty servos take about 450 ns to settle at tt after enable, far beyond the search's settle cycles, so the
# first window starts late. Every window reads one clock period, so that the comparators' kickback averages out
# of its mean.
START = 420e-9
# edge of every stepped control source
EDGE = 100e-12
SETTLE = 60e-9
WINDOW = SETTLE + CLOCK_PERIOD
# the preamps auto-zero until one settle before the first window
AZ_END = START - SETTLE
READ_PERIODS = 30

# settled: two consecutive clock periods agree within these
SERVO_TOLERANCE = 1e-3
DUTY_TOLERANCE = 0.05e-2
OUTPUT_TOLERANCE = 0.05e-2
LINEARITY = 0.1
SETTLE_FRACTION = 0.02

# axis outputs in the polarity of the comparator that each feeds
AXES = {"i": ("xdet.ain", "xdet.aip"), "q": ("xdet.aqp", "xdet.aqn")}
GATES = {"i": "xdet.xmixi", "q": "xdet.xmixq"}
SERVOS = {"i": "xdet.xlimi.vb", "q": "xdet.xlimq.vb"}

# The core's residue settles with a time constant of about 35 ns after enable, so the calibrate-mode reads
# start late and lie a clock period apart.
SHIFT_READS = [290e-9, 315e-9, 390e-9, 415e-9]
DET_EN_FALL = 327e-9
SHIFT_PERIODS = 12
# two reads agree within the larger of these, so that the shift is known to a tenth of itself
SHIFT_TOLERANCE = 0.1e-2
SHIFT_SHARE = 0.1


class BenchError(RuntimeError):
    pass


def schedule():
    """Windows as (2f phase in degrees, residue as a share of the 2f); residue steps follow the first window.

    Each direction gets two unequal residues, so that the gain fit sees a compression.
    """
    windows = [(0, 0j)] + [(0, RESIDUE * turn) for turn in (1, 1j, -2, -2j)]
    return windows + [(phase, 0j) for phase in OFFSET_PHASES[1:]]


def window_begin(index):
    return START + index * WINDOW


def control_source(name, values):
    """A PWL level that steps at each window's begin."""
    points, last = [(0.0, values[0])], values[0]
    for index, value in enumerate(values[1:], start=1):
        if value != last:
            points += [(window_begin(index), last), (window_begin(index) + EDGE, value)]
        last = value
    return f"V{name} {name} 0 pwl({' '.join(f'{time:.6g} {level:.6g}' for time, level in points)})"


def detector_stimulus(setting, windows, v1_dc, v1_amplitude):
    two_f = [TWO_F * np.exp(1j * np.radians(phase)) for phase, _ in windows]
    one_f = [TWO_F * residue for _, residue in windows]
    levels = {"c2": [value.real for value in two_f], "s2": [value.imag for value in two_f],
              "c1": [value.real for value in one_f], "s1": [value.imag for value in one_f]}
    sources = "\n".join(control_source(name, values) for name, values in levels.items())
    vdd, vdd_det = setting.vdd, setting.vdd_det
    return f"""{sources}
* The mixers are AC-coupled, so the SP and SN level only biases their coupling capacitors.
.param sp_dc={vdd - 0.45:.6g}
Bdiff diff 0 v={{v(c2)*cos(4*pi*{F_IN:g}*time) - v(s2)*sin(4*pi*{F_IN:g}*time) + v(c1)*cos(2*pi*{F_IN:g}*time) - v(s1)*sin(2*pi*{F_IN:g}*time)}}
Bsp sp_src 0 v={{sp_dc + 0.5*v(diff)}}
Bsn sn_src 0 v={{sp_dc - 0.5*v(diff)}}
* source resistance of the subtractor's load
xrsp sp_src SP VSS rppd w=1u l=1u m=1 b=0
xrsn sn_src SN VSS rppd w=1u l=1u m=1 b=0
Vv1 v1_src 0 dc {v1_dc:.6g} sin({v1_dc:.6g} {v1_amplitude:.6g} {F_IN:g})
Rv1 v1_src V1 50
Vvdd vdd_pkg 0 {vdd:.6g}
Rvdd vdd_pkg vdd_bond 0.1
Lvdd vdd_bond VDD 0.3n
Rvss 0 vss_bond 0.1
Lvss vss_bond VSS 0.3n
Vvddd vddd_pkg 0 {vdd_det:.6g}
Rvddd vddd_pkg vddd_bond 0.1
Lvddd vddd_bond VDDD 0.3n
Rvssd 0 vssd_bond 0.1
Lvssd vssd_bond VSSD 0.3n
Venable en_src 0 pwl(0 0 {calib.EN_TIME:.6g} 0 {calib.EN_TIME + EDGE:.6g} {vdd:.6g})
Renable en_src EN 100
xbias VDD VSS VDDD VSSD EN POR_N NBIAS PBIAS IDET bohx2_bias
Vdet det_en_in 0 {vdd_det:.6g}
xbdet DET_EN det_en_in VDDD VSSD sg13g2_buf_1
Vaz az_in 0 pwl(0 {vdd_det:.6g} {AZ_END:.6g} {vdd_det:.6g} {AZ_END + EDGE:.6g} 0)
xbaz AZ az_in VDDD VSSD sg13g2_buf_1
xdet VDDD VSSD V1 SP SN CLK DET_EN AZ IDET CMPI CMPQ bohx2_det
xlci cmpi_logic CMPI VDDD VSSD sg13g2_buf_1
xlcq cmpq_logic CMPQ VDDD VSSD sg13g2_buf_1
"""


DETECTOR_SAVES = (["v(v1)", "v(sp)", "v(sn)", "v(xdet.clkg)"]
                  + [f"v({node})" for pair in AXES.values() for node in pair]
                  + [f"v({gate}.{pin})" for gate in GATES.values() for pin in ("gl", "glb", "vth")]
                  + [f"v({node})" for node in SERVOS.values()])


def batch_deck(setting, name, netlist, stop, saves):
    """A deck that runs one transient and writes the saved nodes."""
    deck = setting.folder / f"{name}.sp"
    data = setting.folder / f"{name}.txt"
    nodes = " ".join(saves)
    deck.write_text(f"""{netlist}
.save {nodes}
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 10p
wrdata {data} {nodes}
.endc
.end
""")
    return deck, data


def detector_deck(setting, windows, v1_dc, v1_amplitude):
    return batch_deck(setting, "detector", f"""bohx2 detector alone
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/clock.sp"
{detector_stimulus(setting, windows, v1_dc, v1_amplitude)}""", window_begin(len(windows)), DETECTOR_SAVES)


SHIFT_SAVES = ["v(xdut.v1)", "v(xdut.sp)", "v(xdut.sn)", "v(xdut.xdet.xlimi.vb)", "v(xdut.xdet.xlimq.vb)"]


def shift_deck(setting):
    """The whole circuit at mid code, DET_EN falling at DET_EN_FALL."""
    stop = SHIFT_READS[-1] + SHIFT_PERIODS * RF_PERIOD + 1e-9

    # mid code held by DC sources, DET_EN stepping down
    levels = calib.code_levels(calib.GAIN_MID, calib.PHASE_MID, 1, setting.vdd_det)
    det_en = levels.pop("det_en")
    codes = "\n".join(f"V{name} {name}_in 0 {level:.6g}" for name, level in levels.items())
    return batch_deck(setting, "shift", f"""bohx2 calibrate to hold
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/spice/bohx2.spice"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/fixture.sp"
.include "{ROOT}/benches/include/clock.sp"
.include "{ROOT}/benches/include/rf_source.sp"
.param vdd={setting.vdd} vdd_det={setting.vdd_det}
Venable en_src 0 pwl(0 0 {calib.EN_TIME:.6g} 0 {calib.EN_TIME + EDGE:.6g} {setting.vdd})
Renable en_src EN 100
{codes}
Vdet_en det_en_in 0 pwl(0 {det_en:.6g} {DET_EN_FALL:.6g} {det_en:.6g} {DET_EN_FALL + EDGE:.6g} 0)
Vaz az_in 0 pwl(0 {det_en:.6g} {calib.AZ_END:.6g} {det_en:.6g} {calib.AZ_END + EDGE:.6g} 0)""", stop, SHIFT_SAVES)


def simulate(deck):
    """Run ngspice in batch mode into a log; any error voids the run."""
    print(f"running {deck.name}", flush=True)
    with open(deck.with_suffix(".log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    text = deck.with_suffix(".log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|error:|.*[Tt]imestep too small|.*simulation\(s\) aborted)", line)]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name}: {(errors or ['exit code %d' % code])[0].strip()}")
    print(f"finished {deck.name}", flush=True)


def signal(wave, name):
    if isinstance(name, tuple):
        return wave.signal(tuple(f"v({node})" for node in name))
    return wave.signal(f"v({name})")


def residue(wave, first, second, reference, begin, periods):
    """Fundamental of first-second over its 2f amplitude, its phase referred to the reference's fundamental."""
    found = tones.phasors(wave, (first, second), F_IN, (1, 2), begin, periods)
    tone = tones.phasors(wave, reference, F_IN, (1,), begin, periods)[1]
    if abs(found[2]) == 0 or abs(tone) == 0:
        raise BenchError(f"no tone at {begin * 1e9:.1f} ns")
    return found[1] / abs(found[2]) * np.conj(tone) / abs(tone), abs(found[2]), abs(tone)


def read_window(wave, index, vdd_det):
    """Every figure of one window, and the same over the clock period before it for the settling checks."""
    begin = window_begin(index) + SETTLE
    end = begin + CLOCK_PERIOD
    earlier = begin - CLOCK_PERIOD
    time = wave.time
    value, two_f, _ = residue(wave, "v(sp)", "v(sn)", "v(v1)", begin, READ_PERIODS)
    entry = {"index": index, "residue": value, "two_f": two_f, "output": {}, "before": {}, "duty": {},
             "duty_before": {}, "servo": {}, "servo_before": {}, "ripple": {}}
    edges = detector.crossings(time, signal(wave, "xdet.clkg"), vdd_det / 2, begin, end)
    for axis, pair in AXES.items():
        trace = signal(wave, pair)
        entry["output"][axis] = detector.mean(time, trace, begin, end)
        entry["before"][axis] = detector.mean(time, trace, earlier, begin)
        entry["ripple"][axis] = detector.ripple_before(time, trace, edges, entry["output"][axis], RF_PERIOD)
        servo = signal(wave, SERVOS[axis])
        entry["servo"][axis] = detector.mean(time, servo, begin, end)
        entry["servo_before"][axis] = detector.mean(time, servo, earlier, begin)
        threshold = signal(wave, f"{GATES[axis]}.vth")
        for pin in ("gl", "glb"):
            gate = signal(wave, f"{GATES[axis]}.{pin}") - threshold
            try:
                entry["duty"][(axis, pin)] = detector.duty(time, gate, 0.0, begin, end)
                entry["duty_before"][(axis, pin)] = detector.duty(time, gate, 0.0, earlier, begin)
            except detector.DetectorError as error:
                raise BenchError(f"the {axis.upper()} LO at {pin.upper()} does not switch around its threshold "
                                 f"in or before window {index} ({error}); the {axis.upper()} limiter's duty servo "
                                 f"bias is {entry['servo'][axis]:.3g} V there") from None
    return entry


def largest_move(entries, key, before, item):
    """The largest change of one reading over the clock period before a window, and that window."""
    moves = [(entry[key][item] - entry[before][item], entry["index"]) for entry in entries]
    return max(moves, key=lambda move: abs(move[0]))


def check_servos(entries):
    """Both duty servos and the four gate duties must hold still; every one that does not is named."""
    causes = []
    for axis in AXES:
        moved, index = largest_move(entries, "servo", "servo_before", axis)
        if abs(moved) > SERVO_TOLERANCE:
            causes.append(f"the {axis.upper()} limiter's duty servo bias moved by {moved * 1e3:.3g} mV (window {index})")
    for item in entries[0]["duty"]:
        moved, index = largest_move(entries, "duty", "duty_before", item)
        if abs(moved) > DUTY_TOLERANCE:
            causes.append(f"the {item[0].upper()} LO duty at {item[1].upper()} moved by {moved * 100:.3g} % "
                          f"(window {index})")
    if causes:
        raise BenchError("the LO is not settled over the clock period before a window: " + "; ".join(causes))


def fit_gains(entries, windows):
    """Each axis's complex gain from the windows that share the first window's 2f phase."""
    chosen = [entry for entry, (phase, _) in zip(entries, windows) if phase == windows[0][0]]
    gains = {}
    for axis in AXES:
        gain, _, residual = detector.fit_axis([entry["residue"] for entry in chosen],
                                              [entry["output"][axis] for entry in chosen])
        if residual > LINEARITY * abs(gain) * RESIDUE:
            raise BenchError(f"the {axis.upper()} axis is not linear over the injected residues: the fit misses by "
                             f"{residual / (abs(gain) * RESIDUE):.0%} of a residue step")
        gains[axis] = gain
    return gains


def check_outputs(entries, gains):
    causes = []
    for axis, gain in gains.items():
        moved, index = largest_move(entries, "output", "before", axis)
        if abs(moved) / abs(gain) > OUTPUT_TOLERANCE:
            causes.append(f"the {axis.upper()} axis output moved by {abs(moved) / abs(gain) * 100:.3g} % of the 2f "
                          f"(window {index})")
    if causes:
        raise BenchError("the baseband is not settled over the clock period before a window: " + "; ".join(causes))


def settling(wave, entries, windows, gains):
    """Longest settling to the fraction of a residue step, over the steps between residue windows."""
    longest = 0.0
    for index in range(1, len(windows)):
        if windows[index][1] == windows[index - 1][1] or windows[index][0] != windows[index - 1][0]:
            continue
        begin = window_begin(index)
        for axis, pair in AXES.items():
            step = entries[index]["output"][axis] - entries[index - 1]["output"][axis]
            if abs(step) < 0.5 * abs(gains[axis]) * RESIDUE:
                continue
            try:
                found = detector.settle_time(wave.time, signal(wave, pair), begin, entries[index]["output"][axis],
                                             step, SETTLE_FRACTION, begin + WINDOW, RF_PERIOD)
            except detector.DetectorError as error:
                raise BenchError(f"the {axis.upper()} axis does not settle after the residue step into window "
                                 f"{index}: {error}") from None
            longest = max(longest, found)
    if longest == 0.0:
        raise BenchError("no residue step moved an axis by half its expected step")
    return longest


def match_tone(wave):
    """DC and fundamental amplitude of V1 in calibrate mode, which must agree between the two reads."""
    tones_read = [tones.phasors(wave, "v(xdut.v1)", F_IN, (0, 1), begin, SHIFT_PERIODS) for begin in SHIFT_READS[:2]]
    first, second = (abs(found[1]) for found in tones_read)
    if abs(second - first) > V1_AGREEMENT * second:
        raise BenchError(f"V1 of the whole circuit is not settled: {first * 1e3:.4g} and {second * 1e3:.4g} mV")
    return tones_read[1][0].real, second


def shift(wave):
    """Residue at SP-SN in calibrate and in hold mode, each read twice to show that it has settled."""
    reads = [residue(wave, "v(xdut.sp)", "v(xdut.sn)", "v(xdut.v1)", begin, SHIFT_PERIODS) for begin in SHIFT_READS]
    tolerance = max(SHIFT_TOLERANCE, SHIFT_SHARE * abs(reads[3][0] - reads[1][0]))
    causes = []
    for pair, mode in ((slice(0, 2), "calibrate"), (slice(2, 4), "hold")):
        (first, second), (early, late) = reads[pair], SHIFT_READS[pair]
        moved = abs(second[0] - first[0])
        if moved > tolerance:
            causes.append(f"the residue at SP-SN of the whole circuit moved by {moved * 100:.3g} % of the 2f in "
                          f"{mode} mode between {early * 1e9:.0f} and {late * 1e9:.0f} ns")
    if causes:
        # name the duty servos' drift, the usual cause in calibrate mode
        for axis, node in SERVOS.items():
            servo = [detector.mean(wave.time, signal(wave, f"xdut.{node}"), begin, begin + SHIFT_PERIODS * RF_PERIOD)
                     for begin in SHIFT_READS[:2]]
            causes.append(f"its {axis.upper()} duty servo bias moved by {(servo[1] - servo[0]) * 1e3:.3g} mV "
                          f"between the calibrate-mode reads")
        raise BenchError("; ".join(causes))
    return reads[1], reads[3]


def main():
    setting = calib.Setting()
    windows = schedule()

    # whole circuit first, for the shift and for the V1 tone that the detector alone gets
    deck, data = shift_deck(setting)
    simulate(deck)
    whole = tones.read_wrdata(data)
    v1_dc, v1_amplitude = match_tone(whole)
    deck, data = detector_deck(setting, windows, v1_dc, v1_amplitude)
    simulate(deck)
    wave = tones.read_wrdata(data)

    # calibrate-to-hold shift of the whole circuit at mid code
    try:
        calibrate, hold = shift(whole)
        unsettled = None
    except BenchError as error:
        unsettled = str(error)
    else:
        calib.report("shift_pct", 100 * abs(hold[0] - calibrate[0]))
        calib.report("residue_mid_pct", 100 * abs(calibrate[0]))
        calib.report("sp_2f_mv", calibrate[1] * 1e3)
        calib.report("v1_mv", v1_amplitude * 1e3)

    # read and check every window of the detector alone
    try:
        figures = detector_figures(wave, windows, setting.vdd_det)
    except BenchError as error:
        raise BenchError("; ".join(filter(None, [str(error), unsettled]))) from None
    if unsettled:
        raise BenchError(unsettled)
    for name, value in figures:
        calib.report(name, value)


def detector_figures(wave, windows, vdd_det):
    """Every figure of the detector alone, referred to SP-SN in % of the 2f there."""
    entries = [read_window(wave, index, vdd_det) for index in range(len(windows))]
    check_servos(entries)
    gains = fit_gains(entries, windows)
    check_outputs(entries, gains)
    settle = settling(wave, entries, windows, gains)

    offsets = {axis: [entry["output"][axis] / abs(gain) for entry, (_, value) in zip(entries, windows) if value == 0]
               for axis, gain in gains.items()}
    duties = [value for entry in entries for value in entry["duty"].values()]
    duty = 0.5 + detector.worst([value - 0.5 for value in duties])
    ripple = max(entry["ripple"][axis] / abs(gain) for entry in entries for axis, gain in gains.items())
    return [("offset_i_pct", 100 * abs(detector.worst(offsets["i"]))),
            ("offset_q_pct", 100 * abs(detector.worst(offsets["q"]))),
            ("duty_pct", 100 * duty),
            ("duty_error_pct", 100 * (duty - 0.5)),
            ("settle_ns", settle * 1e9),
            ("settle_cycles", settle / CLOCK_PERIOD),
            ("ripple_pct", 100 * ripple),
            ("axis_deg", detector.angle_between_deg(gains["i"], gains["q"])),
            ("gain_i_mv_pct", abs(gains["i"]) * 10),
            ("gain_q_mv_pct", abs(gains["q"]) * 10)]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, calib.BenchError, detector.DetectorError, tones.WaveformError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
