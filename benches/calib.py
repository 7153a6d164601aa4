"""Whole-circuit characterisation, model search and held code in one ngspice session"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.session import MAX_STEP, Session, SessionError  # noqa: E402
from measure import edges, tones  # noqa: E402
from model.doubler import Doubler, fit_axis  # noqa: E402
from model.search import SearchError, run_search  # noqa: E402

F_IN = 1.225e9
PERIOD = 1 / F_IN
CLOCK_PERIOD = 25e-9
GAIN_BITS = 8
PHASE_BITS = 7
GAIN_MID = 128
PHASE_MID = 64
GAIN_TOP = 255
PHASE_TOP = 127
LEVEL_DBM = -15
LOAD = 100.0
EN_TIME = 10e-9

# window timing: start-up, then a settle and whole periods of the tone after every change
START_UP = 150e-9
# the preamps auto-zero until the start-up ends, long before the first detector window
AZ_END = EN_TIME + START_UP
PERIODS = 12
MEASURE = PERIODS * PERIOD
# five time constants of the trim node (tau at most 5 ns), and of the baseband after a code step
TRIM_SETTLE = 25e-9
DETECTOR_SETTLE = 30e-9
# hold transition after DET_EN falls, and the input's coupling after a level step
HOLD_SETTLE = 50e-9
LEVEL_SETTLE = 30e-9

# a window read with the detector on ends just before the falling clock edge that fires the comparators, so every
# window sees the same clock ripple and none holds their kickback
CLOCK_EDGE = 14.55e-9
EDGE_GUARD = 0.2e-9

# settled means: the two halves of a window agree, held windows agree in pairs, and detector windows one clock
# cycle apart agree, each axis within DETECTOR_AGREE; at tt the preamp outputs scatter by 10 to 17 mV from one
# cycle to the next once settled, and sit 60 to 100 mV off two cycles after a fine step
HALF_RESIDUE = 0.0025
AGREE_DB = 0.5
HELD_WINDOWS = 10
DETECTOR_AGREE = 0.02
DETECTOR_WINDOWS = 4
SETTLE_WINDOWS = 4
# a code step must move the residue by this share of the 2f, toward the fitted plane's prediction
STEP_FLOOR = 0.003

# detector nodes read as DC, in the polarity of the comparator that each axis feeds, and the mixer outputs that
# feed the preamps
DETECTOR = {"det_i": ("xdut.xdet.ain", "xdut.xdet.aip"), "det_q": ("xdut.xdet.aqp", "xdut.xdet.aqn")}
MIXER = {"mix_i": ("xdut.xdet.bip", "xdut.xdet.bin"), "mix_q": ("xdut.xdet.bqp", "xdut.xdet.bqn")}
SAVES = ["v(lop)", "v(lon)", "v(rf_src)", "v(por_n)", "v(clk)", "i(vvdd)", "i(vvddd)"] + [
    f"v({node})" for pair in (*DETECTOR.values(), *MIXER.values()) for node in pair]

# the preamps' linear range at their outputs: the preamp_linear bench (one preamp swept after a parked auto-zero)
# keeps its incremental gain within 3 % of the small-signal gain out to 97 mV at sf_cold and fs_hot and to 131 to
# 163 mV elsewhere; the detector is fitted only from readings inside this
LINEAR_V = 0.095

# A learning test stores its live input from the rising edge where AZL rises and is read at the falling edge
# after AZL falls, 37.5 ns later. The drift that could flip it is read at the mixer outputs at mid code over the
# last 37.5 ns before the preamps' start-up auto-zero ends (EN + 105 to EN + 142.5 ns), when the bias, LO and
# duty servo have had less time to settle than at the first test (about EN + 125 ns).
LEARN_SPAN = 37.5e-9
DRIFT_START = EN_TIME + 105e-9
DRIFT_PERIODS = 6

# coarse steps that span the residue plane from mid code, then fine steps around its zero
COARSE_GAIN_STEP = 24
COARSE_PHASE_STEP = 12
FINE_GAIN_STEP = 8
FINE_PHASE_STEP = 2
# the first fine set steps up on each trim, then down
FINE_STEPS = ((FINE_GAIN_STEP, 0), (0, FINE_PHASE_STEP), (-FINE_GAIN_STEP, 0), (0, -FINE_PHASE_STEP))
# when the detector's own zero lies beyond the preamps' linear range from the residue's zero, up to two smaller
# sets are read around the detector's zero as the windows so far place it; half the gain step keeps a step's
# reading within about 50 mV of the centre's (33 mV per % of the 2f at ff_cold)
EXTRA_FINE_SETS = 2
EXTRA_STEPS = ((FINE_GAIN_STEP // 2, 0), (0, FINE_PHASE_STEP))
CODE_NAMES = [f"g{bit}" for bit in range(GAIN_BITS)] + [f"p{bit}" for bit in range(PHASE_BITS)] + ["det_en"]


class BenchError(RuntimeError):
    pass


class Setting:
    """Corner, sample and files handed over by the sign-off run."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdd_det = float(os.environ["SIGNOFF_VDD_DET"])
        except KeyError as missing:
            raise BenchError(f"the sign-off environment lacks {missing}") from None
        try:
            self.init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        except KeyError:
            raise BenchError("SPICE_USERINIT_DIR is not set, so the models cannot be loaded") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        for path in (self.header, self.netlist, self.init):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def code_levels(gain, phase, det_en, vdd_det):
    """Level of each code and DET_EN buffer input."""
    if not (0 <= gain <= GAIN_TOP and 0 <= phase <= PHASE_TOP):
        raise BenchError(f"code ({gain}, {phase}) is outside the trim range")
    return dict(zip(CODE_NAMES, [vdd_det * bit for bit in bits(gain, GAIN_BITS) + bits(phase, PHASE_BITS) + [det_en]]))


def code_sources(gain, phase, det_en, vdd_det):
    """DC sources that alter can change between windows, each through 100 ps of RC to its buffer."""
    lines = []
    for name, level in code_levels(gain, phase, det_en, vdd_det).items():
        lines += [f"V{name} {name}_src 0 dc {level:.6g}", f"R{name} {name}_src {name}_in 10k",
                  f"C{name} {name}_in 0 10f"]
    return "\n".join(lines)


def db(value):
    return -20 * np.log10(abs(value))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Sample:
    """One mismatch sample: one netlist, one start-up, codes and input level changed between windows."""

    def __init__(self, setting, name):
        self.setting = setting
        self.code = (GAIN_MID, PHASE_MID, 1)
        self.deck = setting.folder / f"{name}.sp"
        self.deck.write_text(f"""bohx2 {name}
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/spice/bohx2.spice"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/fixture.sp"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={setting.vdd} vdd_det={setting.vdd_det}
Venable en_src 0 pwl(0 0 {EN_TIME:.6g} 0 {EN_TIME + 100e-12:.6g} {setting.vdd})
Renable en_src EN 100
Venvelope rf_envelope 0 dc {emf(LEVEL_DBM):.6g}
Brf rf_src 0 v={{v(rf_envelope)*sin(2*pi*f_in*time)}}
Rrf rf_src rf_ac 50
Crf rf_ac RFIN 50p
{code_sources(*self.code, setting.vdd_det)}
Vaz az_in 0 pwl(0 {setting.vdd_det:.6g} {AZ_END:.6g} {setting.vdd_det:.6g} {AZ_END + 100e-12:.6g} 0)
Vazl azl_in 0 0
.save {" ".join(SAVES)}
.end
""")
        print(f"starting {self.deck.name}", flush=True)
        try:
            self.session = Session(setting.folder / f"{name}.log", setting.init)
            self.session.load(self.deck)
        except SessionError as error:
            raise BenchError(str(error)) from None

    def set_code(self, gain, phase, det_en):
        before = code_levels(*self.code, self.setting.vdd_det)
        for name, level in code_levels(gain, phase, det_en, self.setting.vdd_det).items():
            if level != before[name]:
                self._alter(f"alter v{name} dc = {level:.6g}")
        self.code = (gain, phase, det_en)

    def set_level(self, dbm):
        self._alter(f"alter venvelope dc = {emf(dbm):.6g}")

    def _alter(self, command):
        try:
            self.session.command(command)
        except SessionError as error:
            raise BenchError(str(error)) from None

    def run(self, settle, aligned=False):
        """Run through a settle and one window; returns the window's start."""
        start = self.session.now + settle
        if aligned:
            start = aligned_start(start)

        # run a step past the window, since a stop may land a little short of its time, and an aligned window on
        # through its clock edge, so that the edge can be checked
        end = start + MEASURE + (2 * EDGE_GUARD if aligned else MAX_STEP)
        try:
            self.session.run_to(end)
        except SessionError as error:
            raise BenchError(str(error)) from None
        return start

    def waves(self):
        return self.session.waves(SAVES)

    def window(self, gain, phase, det_en, settle, read_detector=True):
        """Set a code, settle, read the residue and, in calibrate mode, both detector axes unless told not to."""
        self.set_code(gain, phase, det_en)
        read_detector = bool(det_en) and read_detector
        start = self.run(settle, aligned=read_detector)
        wave = self.waves()
        if read_detector:
            check_edge(wave, start + MEASURE + EDGE_GUARD, self.setting.vdd_det)
        value, carrier = settled_residue(wave, start)
        entry = {"gain": gain, "phase": phase, "hold": 1 - det_en, "residue": value, "carrier_v": carrier,
                 "det_i": None, "det_q": None, "start": start}
        if read_detector:
            entry.update(detector_reading(wave, start))
        read = f", I {1e3 * entry['det_i']:.1f} mV, Q {1e3 * entry['det_q']:.1f} mV" if read_detector else ""
        if read_detector and max(abs(entry["det_i"]), abs(entry["det_q"])) > LINEAR_V:
            read += " (outside the preamps' linear range)"
        print(f"window at {start * 1e9:.1f} ns, code ({gain}, {phase}), detector {'on' if det_en else 'off'}: "
              f"{db(value):.2f} dB{read}", flush=True)
        return entry

    def settled(self, gain, phase, settle):
        """A calibrate-mode window for the residue alone, repeated until its halves agree, up to SETTLE_WINDOWS."""
        for _ in range(SETTLE_WINDOWS - 1):
            entry = unless_moving(self, gain, phase, 1, settle, read_detector=False)
            if entry is not None:
                return entry
            settle = 0.0
        return self.window(gain, phase, 1, settle, read_detector=False)

    def calibrated(self, gain, phase, settle):
        """Calibrate-mode windows one clock cycle apart until the detector agrees in two of them."""
        readings, agreed = until_agreed(self, gain, phase, 1, settle, DETECTOR_WINDOWS, detector_agrees)
        if agreed:
            return readings[-1]
        found = ", ".join("(moving)" if entry is None else f"({1e3 * entry['det_i']:.1f}, {1e3 * entry['det_q']:.1f})"
                          for entry in readings)
        raise BenchError(f"the detector at code ({gain}, {phase}) has not settled within {DETECTOR_WINDOWS} clock "
                         f"cycles: {found} mV")

    def held(self, gain, phase, settle):
        """Hold a code with the detector off until two consecutive windows agree within AGREE_DB."""
        readings, agreed = until_agreed(self, gain, phase, 0, settle, HELD_WINDOWS, held_agree)
        if agreed:
            return readings[-2:]
        found = ", ".join("moving" if entry is None else f"{db(entry['residue']):.2f}" for entry in readings)
        raise BenchError(f"the held rejection at code ({gain}, {phase}) has not settled within {HELD_WINDOWS} "
                         f"windows: {found} dB")

    def por(self):
        """Time from enable to POR_N rising through half the supply, for good."""
        wave = self.waves()
        try:
            return edges.release_time(wave.time, wave.signal("v(por_n)"), self.setting.vdd_det / 2, EN_TIME)
        except ValueError as error:
            raise BenchError(f"POR_N {error}") from None


def unless_moving(sample, gain, phase, det_en, settle, read_detector=True):
    """A window, or None when its residue still moves within it."""
    try:
        return sample.window(gain, phase, det_en, settle, read_detector=read_detector)
    except BenchError as error:
        if "has not settled" not in str(error):
            raise
        print(f"waiting: {error}", flush=True)
        return None


def until_agreed(sample, gain, phase, det_en, settle, count, agrees):
    """Windows until two consecutive ones, each settled within itself, agree, at most count of them; returns the
    readings (None for a window that still moved) and whether the last two agree."""
    readings = []
    for _ in range(count):
        readings.append(unless_moving(sample, gain, phase, det_en, settle))
        settle = 0.0
        if len(readings) > 1 and None not in readings[-2:] and agrees(readings[-2], readings[-1]):
            return readings, True
    return readings, False


def aligned_start(earliest, measure=MEASURE):
    """First window start, at or after earliest, whose window of length measure ends EDGE_GUARD before a falling
    clock edge."""
    edges_after = np.ceil((earliest + measure + EDGE_GUARD - CLOCK_EDGE) / CLOCK_PERIOD - 1e-9)
    return CLOCK_EDGE + edges_after * CLOCK_PERIOD - measure - EDGE_GUARD


def check_edge(wave, edge, vdd_det):
    """The clock must fall through half the supply where the window schedule expects it."""
    time, clock = wave.time, wave.signal("v(clk)")
    near = (time > edge - CLOCK_PERIOD / 4) & (time < edge + CLOCK_PERIOD / 4)
    falling = np.nonzero(near[1:] & (clock[:-1] > vdd_det / 2) & (clock[1:] <= vdd_det / 2))[0]
    if len(falling) != 1 or abs(time[falling[0] + 1] - edge) > 0.1e-9:
        raise BenchError(f"the clock does not fall at {edge * 1e9:.2f} ns, where the detector window ends")


def emf(dbm):
    """Open-circuit amplitude of a 50 ohm source that delivers dbm into a match."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def residue(wave, start, periods=PERIODS):
    """Fundamental at LOP-LON over its 2f amplitude, its phase referred to the source tone."""
    out = tones.phasors(wave, ("v(lop)", "v(lon)"), F_IN, (1, 2), start, periods)
    source = tones.phasors(wave, "v(rf_src)", F_IN, (1,), start, periods)
    if abs(out[2]) == 0 or abs(source[1]) == 0:
        raise BenchError(f"no tone at {start * 1e9:.1f} ns")
    return out[1] / abs(out[2]) * np.conj(source[1]) / abs(source[1]), abs(out[2])


def settled_residue(wave, start):
    """Residue over a whole window, once its two halves agree."""
    half = PERIODS // 2
    first, _ = residue(wave, start, half)
    second, _ = residue(wave, start + half * PERIOD, half)
    if abs(second - first) > HALF_RESIDUE:
        raise BenchError(f"the residue at {start * 1e9:.1f} ns has not settled: it moved by "
                         f"{100 * abs(second - first):.2f} % of the 2f within the window")
    return residue(wave, start)


def detector_reading(wave, start, periods=PERIODS, nodes=None):
    """DC of each detector axis, and of each mixer output, over whole periods of the tone."""
    readings = {}
    for key, (positive, negative) in (nodes or {**DETECTOR, **MIXER}).items():
        readings[key] = tones.phasors(wave, (f"v({positive})", f"v({negative})"), F_IN, (0,), start, periods)[0].real
    return readings


def learning_drift(wave):
    """Change of each mixer output (V) over a learning test's span at mid code, before the first test."""
    if DRIFT_START + LEARN_SPAN + DRIFT_PERIODS * PERIOD > AZ_END:
        raise BenchError("the drift windows run past the end of the start-up auto-zero")
    first = detector_reading(wave, DRIFT_START, DRIFT_PERIODS, MIXER)
    second = detector_reading(wave, DRIFT_START + LEARN_SPAN, DRIFT_PERIODS, MIXER)
    return {key: second[key] - first[key] for key in MIXER}


def mixer_gains(windows):
    """Each mixer output's gain in V per unit residue, fitted like a detector axis over the given windows."""
    gains = {}
    for key in MIXER:
        try:
            (a, b, _), _ = fit_axis([entry["residue"] for entry in windows], [entry[key] for entry in windows])
        except ValueError:
            raise BenchError("the detector windows do not span the residue plane for the mixer outputs") from None
        gains[key] = float(np.hypot(a, b))
        if not gains[key] > 1e-6:
            raise BenchError(f"the {key} mixer output does not follow the residue")
    return gains


def learning_figures(model, tests, drift, gains):
    """Smallest change that a learning test gives either axis, the drift over a test's span, both in % of the 2f
    along the axis, and how many test readings the drift exceeds."""
    if len(tests) != 4:
        raise BenchError(f"the search ran {len(tests)} learning tests, not 4")
    changes = [abs(model.test_change_pct(axis, stored, read)) for stored, read in tests for axis in ("i", "q")]
    drifts = [100 * abs(drift[f"mix_{axis}"]) / gains[f"mix_{axis}"] for axis in ("i", "q")]
    largest = max(drifts)
    return {"learn_change_pct": min(changes), "learn_drift_pct": largest,
            "learn_flippable": sum(change <= largest for change in changes)}


def held_agree(first, second):
    return abs(db(second["residue"]) - db(first["residue"])) <= AGREE_DB


def detector_agrees(first, second):
    return all(abs(second[key] - first[key]) <= DETECTOR_AGREE for key in DETECTOR)


def plane(windows):
    """Residue plane r0 + kg*(g - mid) + kp*(p - mid) through the given windows."""
    design = np.array([[1, entry["gain"] - GAIN_MID, entry["phase"] - PHASE_MID] for entry in windows], dtype=complex)
    values = np.array([entry["residue"] for entry in windows])
    if np.linalg.matrix_rank(design.real) < 3:
        raise BenchError("the coarse windows do not span gain and phase")
    return np.linalg.lstsq(design, values, rcond=None)[0]


def check_step(reference, stepped, kg, kp):
    """A code step must move the residue by at least STEP_FLOOR, within 90 degrees of the plane's prediction."""
    moved = stepped["residue"] - reference["residue"]
    expected = kg * (stepped["gain"] - reference["gain"]) + kp * (stepped["phase"] - reference["phase"])
    step = f"({reference['gain']}, {reference['phase']}) to ({stepped['gain']}, {stepped['phase']})"
    if abs(moved) < STEP_FLOOR:
        raise BenchError(f"the step {step} moved the residue by {100 * abs(moved):.3f} % of the 2f only")
    if expected != 0 and (moved * np.conj(expected)).real <= 0:
        raise BenchError(f"the step {step} moved the residue {np.degrees(np.angle(moved / expected)):.0f} deg "
                         f"away from the fitted plane's direction")


def clamp(code, top, margin=0):
    return int(min(max(round(code), margin), top - margin))


def characterise(sample):
    """Coarse steps for the residue plane, fine steps around its zero for the detector.

    The coarse windows read the residue alone, since the detector's servos may still settle behind them."""
    coarse = [sample.settled(GAIN_MID, PHASE_MID, START_UP - sample.session.now)]
    coarse.append(sample.settled(GAIN_MID + COARSE_GAIN_STEP, PHASE_MID, TRIM_SETTLE))
    coarse.append(sample.settled(GAIN_MID, PHASE_MID + COARSE_PHASE_STEP, TRIM_SETTLE))
    r0, kg, kp = plane(coarse)
    for stepped in coarse[1:]:
        check_step(coarse[0], stepped, kg, kp)
    # one step up on each trim first; the steps down follow unless the centre already reads outside the preamps'
    # linear range, since a further set is then as good as certain and reads nearer the detector's zero
    fine = fine_set(sample, *plane_zero(r0, kg, kp), kg, kp, FINE_STEPS[:2])
    if linear_enough(fine[:1], needed=1):
        fine += steps_from(sample, fine[0], kg, kp, FINE_STEPS[2:])

    # a fine window whose reading the preamps compress stays out of the fit; when too few are left on an axis, a
    # smaller set is read around the detector's zero as every window so far places it
    centres = [(fine[0]["gain"], fine[0]["phase"])]
    for _ in range(EXTRA_FINE_SETS):
        if linear_enough(fine):
            break
        r0, kg, kp = plane(coarse + fine)
        model = estimated_detector(coarse, fine)
        gain, phase = estimated_detector_zero(model)
        # a zero beyond the range clamps to the same code again, where a set would read nothing new
        if (gain, phase) in centres:
            break
        centres.append((gain, phase))
        print(f"too few fine windows inside the preamps' linear range of {1e3 * LINEAR_V:g} mV: a further set "
              f"around ({gain}, {phase}), where the detector reads zero", flush=True)
        fine += fine_set(sample, gain, phase, kg, kp, [toward_zero(model, gain, phase, step) for step in EXTRA_STEPS])
    return coarse, fine


def toward_zero(model, gain, phase, step):
    """The step or its opposite, whichever the estimated detector reads nearer zero on its larger axis."""
    def larger(code):
        return max(abs(float(reading)) for reading in model.detector(*code))
    ahead = (gain + step[0], phase + step[1])
    behind = (gain - step[0], phase - step[1])
    return step if larger(ahead) <= larger(behind) else (-step[0], -step[1])


def estimated_detector(coarse, fine):
    """The detector fitted from the fine windows inside the linear range when they span the plane on each axis,
    else from all of them, with its readings unclipped."""
    try:
        model = Doubler.fit(fine, plane_only=coarse, shift=False, linear_v=LINEAR_V, min_codes=3)
    except ValueError:
        try:
            model = Doubler.fit(fine, plane_only=coarse, shift=False, min_codes=3)
        except ValueError as error:
            raise BenchError(f"no detector zero from the fine windows: {error}") from None
    model.linear_v = None
    return model


def estimated_detector_zero(model):
    """Code where both axes of the estimated detector read zero, kept inside the range so that the fine codes
    stay distinct."""
    try:
        gain, phase = model.detector_zero()
    except ValueError as error:
        raise BenchError(f"no detector zero from the fine windows: {error}") from None
    return clamp(gain, GAIN_TOP, FINE_GAIN_STEP), clamp(phase, PHASE_TOP, FINE_PHASE_STEP)


def plane_zero(r0, kg, kp):
    """Zero of r0 + kg*dg + kp*dp with real dg, dp, kept inside the range so that the fine codes stay distinct."""
    matrix = np.array([[kg.real, kp.real], [kg.imag, kp.imag]])
    dg, dp = np.linalg.solve(matrix, [-r0.real, -r0.imag])
    return clamp(GAIN_MID + dg, GAIN_TOP, FINE_GAIN_STEP), clamp(PHASE_MID + dp, PHASE_TOP, FINE_PHASE_STEP)



def fine_set(sample, gain, phase, kg, kp, steps=FINE_STEPS):
    """Detector windows at a code and at each step from it."""
    centre = sample.calibrated(gain, phase, DETECTOR_SETTLE)
    return [centre] + steps_from(sample, centre, kg, kp, steps)


def steps_from(sample, centre, kg, kp, steps):
    """Detector windows at each step from a centre window's code, each checked against the residue plane."""
    windows = []
    for step_gain, step_phase in steps:
        windows.append(sample.calibrated(centre["gain"] + step_gain, centre["phase"] + step_phase, DETECTOR_SETTLE))
        check_step(centre, windows[-1], kg, kp)
    return windows


def linear_enough(windows, needed=3):
    """At least `needed` windows inside the preamps' linear range on each axis."""
    return all(sum(abs(entry[key]) <= LINEAR_V for entry in windows) >= needed for key in DETECTOR)


def calibrate(setting, name):
    """One session: characterise, fit the model and run the search RTL on it. Returns the sample, the coarse and
    fine windows and the found code with its learning tests."""
    sample = Sample(setting, name)
    coarse, fine = characterise(sample)

    # the model of calibrate mode drives the search; the hold shift is fitted once the code is held
    try:
        model = Doubler.fit(fine, plane_only=coarse, shift=False, linear_v=LINEAR_V)
    except ValueError as error:
        raise BenchError(f"model fit: {error}") from None
    model_path = setting.folder / "model_calibrate.json"
    model_path.write_text(model.to_json())
    # run_search raises when DONE never rises
    found = run_search(model_path, setting.folder / "search", setting.seed)
    print(f"search found ({found['gain']}, {found['phase']}) in {found['cycles']} cycles", flush=True)
    return sample, coarse, fine, found


def hold_found(sample, found):
    """The found code in calibrate mode, then DET_EN dropped; returns the calibrate window and the held pair."""
    calibrate_window = sample.calibrated(found["gain"], found["phase"], DETECTOR_SETTLE)
    return calibrate_window, sample.held(found["gain"], found["phase"], HOLD_SETTLE)


def fit_with_hold(setting, detector_windows, plane_windows):
    """The model with its calibrate-to-hold shift, from every window of the sample."""
    try:
        model = Doubler.fit(detector_windows, plane_only=plane_windows, linear_v=LINEAR_V)
    except ValueError as error:
        raise BenchError(f"model fit with the hold: {error}") from None
    (setting.folder / "model.json").write_text(model.to_json())
    return model


def levels(sample, dbm_levels):
    """Harmonics, conversion gain and supply current at each input level, with the code held."""
    measured = []
    for index, dbm in enumerate(dbm_levels):
        if index:
            sample.set_level(dbm)
        readings = [held_level(sample, dbm, LEVEL_SETTLE if index else 0.0)]
        while True:
            readings.append(held_level(sample, dbm, 0.0))
            if agree(readings[-2], readings[-1]):
                break
            if len(readings) == HELD_WINDOWS:
                raise BenchError(f"the held output at {dbm} dBm has not settled: "
                                 + ", ".join(f"{entry['gain_db']:.2f} dB gain" for entry in readings))
        measured.append(readings[-1])
    return measured


def agree(first, second):
    return all(abs(first[key] - second[key]) <= AGREE_DB for key in ("gain_db", "h1_db"))


def conversion_gain_db(second_peak, dbm, load=LOAD):
    """Power of the 2f in the differential load over the power available from the source."""
    if not second_peak > 0:
        raise BenchError(f"no 2f across the load at {dbm} dBm")
    delivered = second_peak ** 2 / (2 * load)
    available = 1e-3 * 10 ** (dbm / 10)
    return 10 * np.log10(delivered / available)


def held_level(sample, dbm, settle):
    start = sample.run(settle)
    wave = sample.waves()
    out = tones.phasors(wave, ("v(lop)", "v(lon)"), F_IN, (1, 2, 3, 4), start, PERIODS)
    supply = sum(tones.phasors(wave, name, F_IN, (0,), start, PERIODS)[0].real for name in ("i(vvdd)", "i(vvddd)"))
    if abs(out[2]) == 0:
        raise BenchError(f"no 2f at {dbm} dBm")
    entry = {"dbm": dbm, "gain_db": conversion_gain_db(abs(out[2]), dbm), "idd_a": -supply}
    for harmonic in (1, 3, 4):
        entry[f"h{harmonic}_db"] = 20 * np.log10(abs(out[2]) / abs(out[harmonic]))
    print(f"window at {start * 1e9:.1f} ns, {dbm} dBm: gain {entry['gain_db']:.2f} dB, "
          f"fundamental {entry['h1_db']:.2f} dB below 2f", flush=True)
    return entry
