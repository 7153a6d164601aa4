"""Residue detector bench"""

import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path
from time import process_time

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import calib  # noqa: E402
from benches.session import MAX_STEP, Session, SessionError  # noqa: E402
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

# Every reading spans one clock period, so that the comparators' kickback averages out of its mean, and is
# compared with the period before it. The residue at SP-SN is read over READ_PERIODS of the input.
READ_PERIODS = 30

# longest waits, in clock periods, for the LO after enable and for each window
SERVO_PERIODS = 32
WINDOW_PERIODS = 8

# settled: two consecutive clock periods agree within these
SERVO_TOLERANCE = 1e-3
DUTY_TOLERANCE = 0.05e-2
OUTPUT_TOLERANCE = 0.05e-2
# Until three residue windows fix the gains, the tolerance of the outputs comes from rough gains that one clock
# period at each of these residues gives right after the auto-zero. The gain varies about thirtyfold over the
# corners, so no fixed voltage serves.
PROBE_RESIDUES = [0j, RESIDUE, RESIDUE * 1j]
LINEARITY = 0.1
SETTLE_FRACTION = 0.02

# axis outputs in the polarity of the comparator that each feeds
AXES = {"i": ("xdet.ain", "xdet.aip"), "q": ("xdet.aqp", "xdet.aqn")}
GATES = {"i": "xdet.xmixi", "q": "xdet.xmixq"}
SERVOS = {"i": "xdet.xlimi.vb", "q": "xdet.xlimq.vb"}

# Whole circuit at mid code: reads of 12 RF periods lie a clock period apart at one clock phase, from the end of
# the auto-zero, and two consecutive reads in each mode must agree within the larger of these, so that the shift
# is known to a tenth of itself.
SHIFT_PERIODS = calib.PERIODS
SHIFT_READS = 16
SHIFT_TOLERANCE = 0.1e-2
SHIFT_SHARE = 0.1


class BenchError(RuntimeError):
    pass


def until_settled(read, agree, count, what):
    """Call read until two consecutive results agree, at most count times; returns the second.

    A read may raise BenchError while its quantity is still on its way; that read counts and its cause is kept
    for the failure. Without agree, the first read that does not raise is taken.
    """
    readings, cause = [], None
    for _ in range(count):
        try:
            readings.append(read())
        except BenchError as error:
            readings.append(None)
            cause = str(error)
            print(f"waiting: {cause}", flush=True)
        if agree is None and readings[-1] is not None:
            return readings[-1]
        if agree is not None and len(readings) > 1 and None not in readings[-2:]:
            cause = agree(readings[-2], readings[-1])
            if cause is None:
                return readings[-1]
            print(f"waiting: {cause}", flush=True)
    raise BenchError(f"{what} has not settled within {count} reads: {cause}")


def schedule():
    """Windows as (2f phase in degrees, residue as a share of the 2f); residue steps follow the first window.

    Each direction gets two unequal residues, so that the gain fit sees a compression.
    """
    windows = [(0, 0j)] + [(0, RESIDUE * turn) for turn in (1, 1j, -2, -2j)]
    return windows + [(phase, 0j) for phase in OFFSET_PHASES[1:]]


def levels(window):
    """Control levels of one window: the 2f and the fundamental, each as cosine and sine parts."""
    phase, residue = window
    two_f = TWO_F * np.exp(1j * np.radians(phase))
    one_f = TWO_F * residue
    return {"c2": two_f.real, "s2": two_f.imag, "c1": one_f.real, "s1": one_f.imag}


def stepped_source(name, level, node):
    """A DC source that alter can step, through 100 ps of RC into node."""
    return f"V{name} {name}_src 0 dc {level:.6g}\nR{name} {name}_src {node} 10k\nC{name} {node} 0 10f"


def detector_stimulus(setting, window, v1_dc, v1_amplitude):
    sources = "\n".join(stepped_source(name, level, name) for name, level in levels(window).items())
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
Venable en_src 0 pwl(0 0 {calib.EN_TIME:.6g} 0 {calib.EN_TIME + 100e-12:.6g} {vdd:.6g})
Renable en_src EN 100
xbias VDD VSS VDDD VSSD EN POR_N NBIAS PBIAS IDET bohx2_bias
Vdet det_en_in 0 {vdd_det:.6g}
xbdet DET_EN det_en_in VDDD VSSD sg13g2_buf_1
{stepped_source("az", vdd_det, "az_in")}
xbaz AZ az_in VDDD VSSD sg13g2_buf_1
Vazl azl_in 0 0
xbazl AZL azl_in VDDD VSSD sg13g2_buf_1
xdet VDDD VSSD V1 SP SN CLK DET_EN AZ AZL IDET CMPI CMPQ bohx2_det
xlci cmpi_logic CMPI VDDD VSSD sg13g2_buf_1
xlcq cmpq_logic CMPQ VDDD VSSD sg13g2_buf_1
"""


DETECTOR_SAVES = (["v(v1)", "v(sp)", "v(sn)", "v(xdet.clkg)"]
                  + [f"v({node})" for pair in AXES.values() for node in pair]
                  + [f"v({gate}.{pin})" for gate in GATES.values() for pin in ("gl", "glb", "vth")]
                  + [f"v({node})" for node in SERVOS.values()])


def write_deck(setting, name, title, body, saves):
    deck = setting.folder / f"{name}.sp"
    deck.write_text(f"""{title}
.include "{setting.header}"
.include "{setting.netlist}"
{body}
.save {" ".join(saves)}
.end
""")
    return deck


def open_session(setting, deck):
    print(f"starting {deck.name}", flush=True)
    try:
        session = Session(deck.with_suffix(".log"), setting.init)
        session.load(deck)
    except SessionError as error:
        raise BenchError(str(error)) from None
    return session


def run_to(session, time):
    try:
        session.run_to(time)
    except SessionError as error:
        raise BenchError(str(error)) from None


def alter(session, command):
    try:
        session.command(command)
    except SessionError as error:
        raise BenchError(str(error)) from None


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


# ---- the detector alone ----

def read_lo(wave, begin, end):
    """Both duty servo biases and the four gate duties over one span."""
    servo = {axis: detector.mean(wave.time, signal(wave, node), begin, end) for axis, node in SERVOS.items()}
    duty = {}
    for axis, gate in GATES.items():
        threshold = signal(wave, f"{gate}.vth")
        for pin in ("gl", "glb"):
            try:
                duty[(axis, pin)] = detector.duty(wave.time, signal(wave, f"{gate}.{pin}") - threshold, 0.0,
                                                  begin, end)
            except detector.DetectorError as error:
                raise BenchError(f"the {axis.upper()} LO at {pin.upper()} does not switch around its threshold "
                                 f"between {begin * 1e9:.0f} and {end * 1e9:.0f} ns ({error}); the "
                                 f"{axis.upper()} limiter's duty servo bias is {servo[axis]:.3g} V there") from None
    return {"servo": servo, "duty": duty, "end": end}


def lo_agrees(first, second):
    """None when the servos and duties of two spans agree, else what moved."""
    causes = [f"the {axis.upper()} limiter's duty servo bias moved by {(second['servo'][axis] - value) * 1e3:.3g} mV"
              for axis, value in first["servo"].items() if abs(second["servo"][axis] - value) > SERVO_TOLERANCE]
    causes += [f"the {item[0].upper()} LO duty at {item[1].upper()} moved by {(second['duty'][item] - value) * 100:.3g} %"
               for item, value in first["duty"].items() if abs(second["duty"][item] - value) > DUTY_TOLERANCE]
    if causes:
        return f"by {second['end'] * 1e9:.0f} ns " + "; ".join(causes)
    return None


def read_window(wave, index, begin, vdd_det):
    """Every figure of one clock period from begin, and the same over the period before it for the checks."""
    end = begin + CLOCK_PERIOD
    earlier = begin - CLOCK_PERIOD
    time = wave.time
    value, two_f, _ = residue(wave, "v(sp)", "v(sn)", "v(v1)", begin, READ_PERIODS)
    lo, lo_before = read_lo(wave, begin, end), read_lo(wave, earlier, begin)
    entry = {"index": index, "begin": begin, "end": end, "residue": value, "two_f": two_f, "output": {},
             "before": {}, "duty": lo["duty"], "duty_before": lo_before["duty"], "servo": lo["servo"],
             "servo_before": lo_before["servo"], "ripple": {}}
    edges = detector.crossings(time, signal(wave, "xdet.clkg"), vdd_det / 2, begin, end)
    for axis, pair in AXES.items():
        trace = signal(wave, pair)
        entry["output"][axis] = detector.mean(time, trace, begin, end)
        entry["before"][axis] = detector.mean(time, trace, earlier, begin)
        entry["ripple"][axis] = detector.ripple_before(time, trace, edges, entry["output"][axis], RF_PERIOD)
    return entry


def window_settled(entry, tolerance):
    """None when the outputs, servos and duties of a window agree with the period before it, else what moved."""
    causes = [f"the {axis.upper()} axis output moved by {(value - entry['before'][axis]) * 1e3:.3g} mV"
              for axis, value in entry["output"].items() if abs(value - entry["before"][axis]) > tolerance[axis]]
    moved = lo_agrees({"servo": entry["servo_before"], "duty": entry["duty_before"], "end": entry["begin"]},
                      {"servo": entry["servo"], "duty": entry["duty"], "end": entry["end"]})
    causes += [moved] if moved else []
    return "; ".join(causes) or None


class DetectorRun:
    """The detector alone in one session: servos settled first, then one window after each step of the sources."""

    def __init__(self, setting, windows, v1_dc, v1_amplitude):
        self.setting = setting
        self.windows = windows
        self.levels = levels(windows[0])
        deck = write_deck(setting, "detector", "bohx2 detector alone", f"""\
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/clock.sp"
{detector_stimulus(setting, windows[0], v1_dc, v1_amplitude)}""", DETECTOR_SAVES)
        self.session = open_session(setting, deck)

    def keep(self):
        """Write the waveforms so far beside the deck, for a run that failed."""
        data = self.setting.folder / "detector.txt"
        try:
            self.session.command(f"wrdata {data} {' '.join(DETECTOR_SAVES)}")
        except SessionError as error:
            print(f"the waveforms could not be written: {error}", flush=True)
        else:
            print(f"waveforms so far in {data}", flush=True)

    def waves(self, since):
        try:
            return self.session.waves(DETECTOR_SAVES, since=since)
        except (SessionError, tones.WaveformError) as error:
            raise BenchError(str(error)) from None

    def period(self):
        """Run one clock period on; returns its begin."""
        begin = self.session.now
        run_to(self.session, begin + CLOCK_PERIOD)
        return begin

    def settle_lo(self):
        """Clock periods from enable until the servos and gate duties hold still; returns the time."""
        run_to(self.session, calib.EN_TIME)

        def read():
            begin = self.period()
            return read_lo(self.waves(begin), begin, begin + CLOCK_PERIOD)

        last = until_settled(read, lo_agrees, SERVO_PERIODS, "the LO at the switch gates")
        return last["end"]

    def set_window(self, window):
        for name, level in levels(window).items():
            if level != self.levels[name]:
                alter(self.session, f"alter v{name} dc = {level:.6g}")
                self.levels[name] = level

    def probe(self):
        """Rough gains from the mean output over one clock period after each step of the probe residues."""
        outputs = {axis: [] for axis in AXES}
        for value in PROBE_RESIDUES:
            self.set_window((self.windows[0][0], value))
            begin = self.period()
            wave = self.waves(begin)
            for axis, pair in AXES.items():
                outputs[axis].append(detector.mean(wave.time, signal(wave, pair), begin, begin + CLOCK_PERIOD))
        try:
            gains = {axis: detector.fit_axis(PROBE_RESIDUES, found)[0] for axis, found in outputs.items()}
        except detector.DetectorError as error:
            raise BenchError(f"the probe residues give no gain: {error}") from None
        print(f"rough gains {abs(gains['i']) * 10:.3g} and {abs(gains['q']) * 10:.3g} mV a % of residue", flush=True)
        return gains

    def window(self, index, gains):
        """Step the sources to a window and read clock periods until one agrees with the period before it."""
        self.set_window(self.windows[index])
        step_time = self.session.now
        self.period()
        tolerance = {axis: OUTPUT_TOLERANCE * abs(gains[axis]) for axis in AXES}

        def read():
            begin = self.period()
            entry = read_window(self.waves(begin - CLOCK_PERIOD), index, begin, self.setting.vdd_det)
            entry["step_time"] = step_time
            cause = window_settled(entry, tolerance)
            if cause:
                raise BenchError(cause)
            return entry

        entry = until_settled(read, None, WINDOW_PERIODS,
                                 f"window {index} of the detector alone")
        print(f"window {index} at {entry['begin'] * 1e9:.0f} ns, 2f at {self.windows[index][0]} deg, residue "
              f"{self.windows[index][1]:.3g}: I {entry['output']['i'] * 1e3:.3f} mV, "
              f"Q {entry['output']['q'] * 1e3:.3f} mV", flush=True)
        return entry


def provisional_gains(entries, windows, rough):
    """Gains from the residue windows read so far, or the rough ones while fewer than three fix them."""
    chosen = [entry for entry in entries if windows[entry["index"]][0] == windows[0][0]]
    if len(chosen) < 3:
        return rough
    try:
        return {axis: detector.fit_axis([entry["residue"] for entry in chosen],
                                        [entry["output"][axis] for entry in chosen])[0] for axis in AXES}
    except detector.DetectorError:
        return rough


def run_detector(setting, windows, v1_dc, v1_amplitude):
    """Every figure of the detector alone and the time by which its LO settled, in a session of its own."""
    run = DetectorRun(setting, windows, v1_dc, v1_amplitude)
    try:
        settled = run.settle_lo()
        print(f"LO at the switch gates settled by {settled * 1e9:.0f} ns", flush=True)

        # end the auto-zero once the LO holds still, since the duty error turns the 2f into DC that it must not store
        alter(run.session, "alter vaz dc = 0")
        rough = run.probe()
        entries = []
        for index in range(len(windows)):
            entries.append(run.window(index, provisional_gains(entries, windows, rough)))
        print(f"detector alone: {run.session.now * 1e9:.0f} ns in {process_time() / 60:.1f} CPU-minutes",
              flush=True)
        return detector_figures(run.waves(entries[0]["step_time"]), entries, windows), settled
    except BenchError:
        run.keep()
        raise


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
        entry = entries[index]
        for axis, pair in AXES.items():
            step = entry["output"][axis] - entries[index - 1]["output"][axis]
            if abs(step) < 0.5 * abs(gains[axis]) * RESIDUE:
                continue
            # settle to the window's own clock period, so that the comparators' kickback drops out
            try:
                grid, error = detector.periodic_error(wave.time, signal(wave, pair), entry["step_time"], entry["end"],
                                                      CLOCK_PERIOD)
                found = detector.settle_time(grid, error, entry["step_time"], 0.0, step, SETTLE_FRACTION, entry["end"],
                                             RF_PERIOD)
            except detector.DetectorError as error:
                raise BenchError(f"the {axis.upper()} axis does not settle after the residue step into window "
                                 f"{index}: {error}") from None
            longest = max(longest, found)
    if longest == 0.0:
        raise BenchError("no residue step moved an axis by half its expected step")
    return longest


def detector_figures(wave, entries, windows):
    """Every figure of the detector alone, referred to SP-SN in % of the 2f there."""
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
            ("duty_error_pct", 100 * abs(duty - 0.5)),
            ("settle_ns", settle * 1e9),
            ("settle_cycles", settle / CLOCK_PERIOD),
            ("ripple_pct", 100 * ripple),
            ("axis_deg", detector.angle_between_deg(gains["i"], gains["q"])),
            ("gain_i_mv_pct", abs(gains["i"]) * 10),
            ("gain_q_mv_pct", abs(gains["q"]) * 10)]


# ---- the whole circuit ----

SHIFT_SAVES = ["v(xdut.v1)", "v(xdut.sp)", "v(xdut.sn)", "v(xdut.xdet.xlimi.vb)", "v(xdut.xdet.xlimq.vb)"]


def read_shift(wave, begin):
    """Residue at SP-SN, its 2f, V1's DC and fundamental and both servo biases over one read."""
    value, two_f, v1 = residue(wave, "v(xdut.sp)", "v(xdut.sn)", "v(xdut.v1)", begin, SHIFT_PERIODS)
    v1_dc = tones.phasors(wave, "v(xdut.v1)", F_IN, (0,), begin, SHIFT_PERIODS)[0].real
    end = begin + SHIFT_PERIODS * RF_PERIOD
    servo = {axis: detector.mean(wave.time, signal(wave, f"xdut.{node}"), begin, end) for axis, node in SERVOS.items()}
    return {"begin": begin, "residue": value, "two_f": two_f, "v1": v1, "v1_dc": v1_dc, "servo": servo}


def shift_agrees(first, second, tolerance, mode):
    """None when two reads agree, else what moved, with the servos' drift, the usual cause in calibrate mode."""
    causes = []
    moved = abs(second["residue"] - first["residue"])
    if moved > tolerance:
        causes.append(f"the residue at SP-SN of the whole circuit moved by {moved * 100:.3g} % of the 2f in {mode} "
                      f"mode between {first['begin'] * 1e9:.0f} and {second['begin'] * 1e9:.0f} ns")
    if mode == "calibrate" and abs(second["v1"] - first["v1"]) > V1_AGREEMENT * second["v1"]:
        causes.append(f"V1 of the whole circuit moved from {first['v1'] * 1e3:.4g} to {second['v1'] * 1e3:.4g} mV")
    if causes:
        causes += [f"its {axis.upper()} duty servo bias moved by {(second['servo'][axis] - value) * 1e3:.3g} mV"
                   for axis, value in first["servo"].items()]
        return "; ".join(causes)
    return None


class ShiftRun:
    """The whole circuit at mid code in one session: calibrate-mode reads until two agree, then DET_EN dropped
    and hold-mode reads until two agree."""

    def __init__(self, session):
        self.session = session
        self.begin = calib.aligned_start(calib.AZ_END, SHIFT_PERIODS * RF_PERIOD)

    def read(self):
        """One read a clock period after the last."""
        begin = self.begin
        self.begin += CLOCK_PERIOD
        run_to(self.session, begin + SHIFT_PERIODS * RF_PERIOD + MAX_STEP)
        try:
            wave = self.session.waves(SHIFT_SAVES, since=begin)
            return read_shift(wave, begin)
        except (SessionError, tones.WaveformError, detector.DetectorError) as error:
            raise BenchError(str(error)) from None

    def calibrate(self):
        return until_settled(self.read, lambda first, second: shift_agrees(first, second, SHIFT_TOLERANCE,
                                                                            "calibrate"),
                             SHIFT_READS, "the whole circuit in calibrate mode")

    def hold(self, calibrate):
        alter(self.session, "alter vdet_en dc = 0")

        def agree(first, second):
            tolerance = max(SHIFT_TOLERANCE, SHIFT_SHARE * abs(second["residue"] - calibrate["residue"]))
            return shift_agrees(first, second, tolerance, "hold")

        return until_settled(self.read, agree, SHIFT_READS, "the whole circuit in hold mode")


def run_shift(setting):
    """Calibrate and hold reads of the whole circuit at mid code in a session of its own; a hold mode that does
    not settle is returned as its cause, so that the detector alone still runs."""
    code = calib.code_levels(calib.GAIN_MID, calib.PHASE_MID, 1, setting.vdd_det)
    det_en = code.pop("det_en")
    codes = "\n".join(f"V{name} {name}_in 0 {level:.6g}" for name, level in code.items())
    deck = write_deck(setting, "shift", "bohx2 calibrate to hold", f"""\
.include "{ROOT}/spice/bohx2.spice"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/fixture.sp"
.include "{ROOT}/benches/include/clock.sp"
.include "{ROOT}/benches/include/rf_source.sp"
.param vdd={setting.vdd} vdd_det={setting.vdd_det}
Venable en_src 0 pwl(0 0 {calib.EN_TIME:.6g} 0 {calib.EN_TIME + 100e-12:.6g} {setting.vdd})
Renable en_src EN 100
{codes}
{stepped_source("det_en", det_en, "det_en_in")}
Vaz az_in 0 pwl(0 {det_en:.6g} {calib.AZ_END:.6g} {det_en:.6g} {calib.AZ_END + 100e-12:.6g} 0)
Vazl azl_in 0 0""", SHIFT_SAVES)
    run = ShiftRun(open_session(setting, deck))
    calibrate = run.calibrate()
    print(f"calibrate mode settled by {calibrate['begin'] * 1e9:.0f} ns: residue "
          f"{100 * abs(calibrate['residue']):.3f} % of the 2f, V1 {calibrate['v1'] * 1e3:.2f} mV around "
          f"{calibrate['v1_dc'] * 1e3:.1f} mV", flush=True)
    try:
        hold = run.hold(calibrate)
    except BenchError as error:
        return calibrate, None, str(error)
    print(f"hold mode settled by {hold['begin'] * 1e9:.0f} ns: residue {100 * abs(hold['residue']):.3f} % of the 2f",
          flush=True)
    print(f"whole circuit: {run.session.now * 1e9:.0f} ns in {process_time() / 60:.1f} CPU-minutes", flush=True)
    return calibrate, hold, None


def isolated(function, *args):
    """Run one session in a process of its own, since libngspice holds one circuit a process."""
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn")) as pool:
        try:
            return pool.submit(function, *args).result()
        except BrokenProcessPool:
            raise BenchError(f"the process that ran {function.__name__} died") from None


def main():
    setting = calib.Setting()
    windows = schedule()

    # whole circuit first, for the shift and for the V1 tone that the detector alone gets
    calibrate, hold, unsettled = isolated(run_shift, setting)
    if hold is not None:
        calib.report("shift_pct", 100 * abs(hold["residue"] - calibrate["residue"]))
        calib.report("residue_mid_pct", 100 * abs(calibrate["residue"]))
        calib.report("sp_2f_mv", calibrate["two_f"] * 1e3)
        calib.report("v1_mv", calibrate["v1"] * 1e3)

    # read and check every window of the detector alone
    try:
        figures, settled = isolated(run_detector, setting, windows, calibrate["v1_dc"], calibrate["v1"])
    except BenchError as error:
        raise BenchError("; ".join(filter(None, [str(error), unsettled]))) from None
    if unsettled:
        raise BenchError(unsettled)
    calib.report("lo_settled_ns", settled * 1e9)
    for name, value in figures:
        calib.report(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, calib.BenchError, SessionError, detector.DetectorError, tones.WaveformError,
            OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
