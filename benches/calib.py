"""Whole-circuit characterisation, model search and held code"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, tones  # noqa: E402
from model.doubler import Doubler  # noqa: E402
from model.search import SearchError, run_search  # noqa: E402

F_IN = 1.225e9
PERIOD = 1 / F_IN
CLOCK_PERIOD = 25e-9
GAIN_BITS = 8
PHASE_BITS = 7
GAIN_MID = 128
PHASE_MID = 64
EDGE = 100e-12

# start-up before the first window: bias, duty servos and coupling capacitors
START = 260e-9
EN_TIME = 10e-9
# every run starts at mid code with the detector on, so that all runs of a sample share one operating point;
# the run's own codes are applied before EN rises
CODE_TIME = 5e-9
# each window settles, then measures whole periods of the tone
SETTLE = 15e-9
PERIODS = 12
WINDOW = SETTLE + PERIODS * PERIOD + 3e-9
# the detector's DC settles about 20 ns after a code step (the residue in under 15 ns)
DETECTOR_SETTLE = 30e-9
DETECTOR_WINDOW = DETECTOR_SETTLE + PERIODS * PERIOD + 3e-9

# detector nodes read as DC, in the polarity of the comparator that each axis feeds
DETECTOR = {"det_i": ("xdut.xdet.ain", "xdut.xdet.aip"), "det_q": ("xdut.xdet.aqp", "xdut.xdet.aqn")}

# first pass: coarse steps that span the residue plane, then a held window at mid code
COARSE = [(GAIN_MID, PHASE_MID, 1), (GAIN_MID + 24, PHASE_MID, 1), (GAIN_MID, PHASE_MID + 12, 1),
          (GAIN_MID, PHASE_MID, 0)]
# second pass: steps around the predicted optimum, where the detector is linear; the gain step moves the
# residue by about as much as the phase step (about 1.5 % and 2 % of the 2f at tt)
FINE_GAIN_STEP = 8
FINE_PHASE_STEP = 2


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
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def code_sources(schedule, vdd_det, det_level=None):
    """PWL sources for the code and DET_EN buffer inputs. schedule: [(time, gain, phase, det_en)]."""
    names = [f"g{bit}_in" for bit in range(GAIN_BITS)] + [f"p{bit}_in" for bit in range(PHASE_BITS)] + ["det_en_in"]
    levels = {name: [] for name in names}
    for time, gain, phase, det_en in schedule:
        for name, level in zip(names, bits(gain, GAIN_BITS) + bits(phase, PHASE_BITS) + [det_en]):
            levels[name].append((time, level * vdd_det))
    lines = []
    for name in names:
        points, last = [], None
        for time, level in levels[name]:
            if last is None:
                points.append((0.0, level))
            elif level != last:
                points += [(time, last), (time + EDGE, level)]
            last = level
        if len(points) == 1:
            lines.append(f"V{name} {name} 0 {points[0][1]:.6g}")
            continue
        text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        lines.append(f"V{name} {name} 0 pwl({text})")
    return "\n".join(lines)


def write_deck(setting, name, title, stimulus, stop, saves, extra_control=""):
    """A whole-circuit transient deck; every run of one sample shares its netlist lines."""
    deck = setting.folder / f"{name}.sp"
    data = setting.folder / f"{name}.txt"
    nodes = " ".join(saves)
    deck.write_text(f"""{title}
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/spice/bohx2.spice"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/fixture.sp"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={setting.vdd} vdd_det={setting.vdd_det}
{stimulus}
.save {nodes}
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6g} 0 10p
wrdata {data} {nodes}
{extra_control}
.endc
.end
""")
    return deck, data


def simulate(deck):
    """Run ngspice in batch mode; any error voids the run."""
    log = deck.with_suffix(".log")
    print(f"running {deck.name}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|error:|.*[Tt]imestep too small)", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name}: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return text


def enable_source(setting):
    return (f"Venable en_src 0 pwl(0 0 {EN_TIME:.6g} 0 {EN_TIME + EDGE:.6g} {setting.vdd})\n"
            "Renable en_src EN 100\n")


def tone_source(dbm=-15):
    return (f".param rf_dbm={dbm}\n"
            "Vrf rf_src 0 dc 0 sin(0 {rf_emf} {f_in})\nRrf rf_src rf_ac 50\nCrf rf_ac RFIN 50p\n")


WAVE_SAVES = ["v(lop)", "v(lon)", "v(rf_src)", "v(por_n)"] + [f"v({node})" for pair in DETECTOR.values() for node in pair]


def residue(wave, start):
    """Fundamental at LOP-LON over its 2f amplitude, its phase referred to the source tone."""
    out = tones.phasors(wave, ("v(lop)", "v(lon)"), F_IN, (1, 2), start, PERIODS)
    source = tones.phasors(wave, "v(rf_src)", F_IN, (1,), start, PERIODS)
    if abs(out[2]) == 0 or abs(source[1]) == 0:
        raise BenchError(f"no tone at {start * 1e9:.1f} ns")
    return out[1] / abs(out[2]) * np.conj(source[1]) / abs(source[1]), abs(out[2])


def detector_reading(wave, start):
    readings = {}
    for key, (positive, negative) in DETECTOR.items():
        readings[key] = tones.phasors(wave, (f"v({positive})", f"v({negative})"), F_IN, (0,), start, PERIODS)[0].real
    return readings


def run_windows(setting, name, windows, window=WINDOW):
    """One transient that steps the codes; returns a measured dict for each window and the POR_N release time.
    Detector readings are kept only for windows long enough for the detector to settle."""
    schedule, starts, time = [(0.0, GAIN_MID, PHASE_MID, 1)], [], 0.0
    for index, (gain, phase, det_en) in enumerate(windows):
        begin = CODE_TIME if index == 0 else time
        schedule.append((begin, gain, phase, det_en))
        time = (START if index == 0 else time + window)
        starts.append(time - PERIODS * PERIOD - 3e-9)
    stimulus = enable_source(setting) + tone_source() + code_sources(schedule, setting.vdd_det)
    deck, data = write_deck(setting, name, f"bohx2 {name}", stimulus, time, WAVE_SAVES)
    simulate(deck)
    wave = tones.read_wrdata(data)
    measured = []
    for (gain, phase, det_en), start in zip(windows, starts):
        value, carrier = residue(wave, start)
        entry = {"gain": gain, "phase": phase, "hold": 1 - det_en, "residue": value, "carrier_v": carrier,
                 "det_i": None, "det_q": None}
        if det_en and window >= DETECTOR_WINDOW:
            entry.update(detector_reading(wave, start))
        measured.append(entry)
    return measured, release_time(wave, setting.vdd_det)


def release_time(wave, vdd_det):
    """Time from enable to POR_N rising through half the supply, for good."""
    try:
        return edges.release_time(wave.time, wave.signal("v(por_n)"), vdd_det / 2, EN_TIME)
    except ValueError as error:
        raise BenchError(f"POR_N {error}") from None


def clamp(code, top, margin=0):
    return int(min(max(round(code), margin), top - margin))


def characterise(setting):
    """Two transients: coarse steps for the residue plane, fine steps around its zero for the detector."""
    coarse, por = run_windows(setting, "coarse", COARSE)
    plane = np.array([[1, entry["gain"] - GAIN_MID, entry["phase"] - PHASE_MID] for entry in coarse if not entry["hold"]], dtype=complex)
    values = np.array([entry["residue"] for entry in coarse if not entry["hold"]])
    r0, kg, kp = np.linalg.lstsq(plane, values, rcond=None)[0]
    # zero of r0 + kg*dg + kp*dp with real dg, dp
    matrix = np.array([[kg.real, kp.real], [kg.imag, kp.imag]])
    dg, dp = np.linalg.solve(matrix, [-r0.real, -r0.imag])
    # keep the fine steps inside the range, so that their five codes stay distinct
    gain, phase = clamp(GAIN_MID + dg, 255, FINE_GAIN_STEP), clamp(PHASE_MID + dp, 127, FINE_PHASE_STEP)
    fine_codes = [(gain, phase, 1), (gain + FINE_GAIN_STEP, phase, 1), (gain - FINE_GAIN_STEP, phase, 1),
                  (gain, phase + FINE_PHASE_STEP, 1), (gain, phase - FINE_PHASE_STEP, 1), (gain, phase, 0)]
    fine, _ = run_windows(setting, "fine", fine_codes, window=DETECTOR_WINDOW)
    return coarse, fine, por


def fit(coarse, fine):
    """The model: the residue plane from every window, the detector where the search ends (around the predicted
    zero, where it is linear, with windows long enough for it to settle)."""
    return Doubler.fit(fine, plane_only=coarse)


def held(setting, gain, phase):
    """The found code on the transistors: calibrate mode, then DET_EN dropped in the same run."""
    measured, _ = run_windows(setting, "held", [(gain, phase, 1), (gain, phase, 0)])
    return measured


def db(value):
    return -20 * np.log10(abs(value))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def held_levels(setting, gain, phase, levels_dbm):
    """The found code held with the detector off while the input steps through the given levels."""
    envelope, starts, time = [], [], 0.0
    for index, dbm in enumerate(levels_dbm):
        emf = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
        envelope += [(time + (EDGE if index else 0.0), emf)]
        time = START if index == 0 else time + WINDOW + SETTLE
        envelope += [(time, emf)]
        starts.append(time - PERIODS * PERIOD - 3e-9)
    points = " ".join(f"{moment:.6g} {level:.6g}" for moment, level in envelope)
    stimulus = (enable_source(setting)
                + f"Venvelope rf_envelope 0 pwl({points})\n"
                + "Brf rf_src 0 v={v(rf_envelope)*sin(2*pi*f_in*time)}\nRrf rf_src rf_ac 50\nCrf rf_ac RFIN 50p\n"
                + code_sources([(0.0, GAIN_MID, PHASE_MID, 1), (CODE_TIME, gain, phase, 0)], setting.vdd_det))
    saves = ["v(lop)", "v(lon)", "v(rf_src)", "i(vvdd)", "i(vvddd)"]
    deck, data = write_deck(setting, "levels", "bohx2 held code input levels", stimulus, time, saves)
    simulate(deck)
    wave = tones.read_wrdata(data)
    measured = []
    for dbm, start in zip(levels_dbm, starts):
        out = tones.phasors(wave, ("v(lop)", "v(lon)"), F_IN, (1, 2, 3, 4), start, PERIODS)
        supply = tones.phasors(wave, "i(vvdd)", F_IN, (0,), start, PERIODS)[0].real
        supply += tones.phasors(wave, "i(vvddd)", F_IN, (0,), start, PERIODS)[0].real
        available = np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
        measured.append({"dbm": dbm, "h1": abs(out[1]), "h2": abs(out[2]), "h3": abs(out[3]), "h4": abs(out[4]),
                         "gain_db": 20 * np.log10(abs(out[2]) / available), "idd_a": -supply})
    return measured


def calibrate(setting):
    """Characterise, fit the model and run the search RTL on it. Returns the windows, POR_N time, model and code."""
    coarse, fine, por = characterise(setting)
    model = fit(coarse, fine)
    model_path = setting.folder / "model.json"
    model_path.write_text(model.to_json())
    # run_search raises when DONE never rises
    found = run_search(model_path, setting.folder / "search", setting.seed)
    return coarse, por, model, found
