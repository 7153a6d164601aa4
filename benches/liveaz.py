"""Live auto-zero of the preamp and the comparator latch"""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import calib  # noqa: E402
from benches.detector import BenchError as DetectorBenchError, residue  # noqa: E402
from benches.session import ERROR  # noqa: E402
from measure import detector, liveaz, tones  # noqa: E402

F_IN = calib.F_IN
RF_PERIOD = 1 / F_IN
CLOCK_PERIOD = calib.CLOCK_PERIOD
# first rising edge of the clock source at mid-swing (benches/include/clock.sp), and the logic's clock to output
CLOCK_RISE = 2.05e-9
LOGIC_DELAY = 0.3e-9
EDGE = 100e-12
EN_TIME = calib.EN_TIME

# detector alone: ideal SP-SN with a 150 mV 2f and a stepped fundamental, V1 as a plain tone
TWO_F = 0.15
V1_AMPLITUDE = 0.2
RESIDUE = 0.02
AZ_END = 650e-9
FIRST_WINDOW = 700e-9
WINDOW_CYCLES = 3
WINDOWS = [RESIDUE, -RESIDUE, 1j * RESIDUE, -1j * RESIDUE, RESIDUE]
READ_PERIODS = 30
# a window's read agrees with the one before it, and the repeated first window with the first, within these
# shares of the spread of the outputs over the windows
SETTLED = 0.05
DRIFT = 0.1

# preamp alone: input offset, live levels and steps in % of the 2f at SP-SN, through the measured detector gain
OFFSET = 3.0
BIG = 2.0
SMALL = 0.3
TESTS = [("live", 0.0, 0.0),
         ("live", 0.0, BIG), ("live", 0.0, -BIG),
         ("live", 0.0, SMALL), ("live", 0.0, -SMALL),
         ("live", 10.0, BIG), ("live", 10.0, -BIG),
         ("live", 20.0, BIG), ("live", 20.0, -BIG),
         ("parked", 0.0, SMALL), ("parked", 0.0, -SMALL)]
# DET_EN rises from hold, as after the logic's synchroniser, and the tests begin after the wait for the bias and LO
FIRST_CYCLE = 8
DETECTOR_WAIT = 4
TEST_CYCLES = 4
STEP_RAMP = 1e-9
SOURCE_RESISTANCE = 1.5e3
# preamp outputs are read over this span before each firing edge
READ_SPAN = 1e-9
# the second comparator only loads the clock, from a fixed 5 mV
LOAD_INPUT = 5e-3

DETECTOR_SAVES = ["v(sp)", "v(sn)", "v(v1)", "v(clk)", "v(cmpi)", "v(cmpq)"] + [
    f"v(xdet.{node})" for node in ("bip", "bin", "bqp", "bqn")]
PREAMP_SAVES = ["v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(cmp)", "v(cmp2)"]


class BenchError(RuntimeError):
    pass


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def run_deck(folder, name, text, saves):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    log = deck.with_suffix(".log")
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    print(f"{name}: {spent / 60:.1f} CPU-minutes", flush=True)
    logged = log.read_text(errors="replace")
    if done.returncode or any(ERROR.search(line) for line in logged.splitlines()):
        raise BenchError(f"ngspice failed on {name}; see {log}")
    return read_waves(folder / f"{name}.txt", saves)


def read_waves(path, saves):
    """Waveforms of one run, which must hold every saved vector."""
    try:
        wave = tones.read_wrdata(path)
        for name in saves:
            wave.signal(name)
    except tones.WaveformError as error:
        raise BenchError(str(error)) from None
    return wave


def transient(name, stop, step, saves):
    nodes = " ".join(saves)
    return f""".save {nodes}
.control
set wr_singlescale
set wr_vecnames
tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}
wrdata {name}.txt {nodes}
.endc
.end
"""


def supplies(setting, det_en):
    return f"""Vvdd VDD 0 {setting.vdd:.6g}
Vvddd VDDD 0 {setting.vdd_det:.6g}
Venable en_src 0 pwl(0 0 {EN_TIME:.6g} 0 {EN_TIME + EDGE:.6g} {setting.vdd:.6g})
Renable en_src EN 100
xbias VDD 0 VDDD 0 EN POR_N NBIAS PBIAS IDET bohx2_bias
Vdet det_en_in 0 {det_en}
xbdet DET_EN det_en_in VDDD 0 sg13g2_buf_1"""


# ---- detector gain at the mixer output ----

def window_start(index):
    return FIRST_WINDOW + index * WINDOW_CYCLES * CLOCK_PERIOD


def detector_deck(setting):
    stop = window_start(len(WINDOWS)) + 1e-9
    points = {"c1": [(0, 0)], "s1": [(0, 0)]}
    for index, value in enumerate(WINDOWS):
        begin = window_start(index)
        for name, level in (("c1", value.real), ("s1", value.imag)):
            points[name] += [(begin, points[name][-1][1]), (begin + EDGE, TWO_F * level)]
    return f"""bohx2 detector gain at the mixer outputs
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/spice/bohx2_det.spice"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={setting.vdd:.6g} vdd_det={setting.vdd_det:.6g}
{supplies(setting, f'{setting.vdd_det:.6g}')}
Vaz az_in 0 pwl(0 {setting.vdd_det:.6g} {AZ_END:.6g} {setting.vdd_det:.6g} {AZ_END + EDGE:.6g} 0)
xbaz AZ az_in VDDD 0 sg13g2_buf_1
Vazl azl_in 0 0
xbazl AZL azl_in VDDD 0 sg13g2_buf_1
Vc1 c1 0 {pwl(points["c1"])}
Vs1 s1 0 {pwl(points["s1"])}
* SP and SN through the subtractor's load resistance
Bdiff diff 0 v={{{TWO_F}*cos(4*pi*{F_IN:g}*time) + v(c1)*cos(2*pi*{F_IN:g}*time) - v(s1)*sin(2*pi*{F_IN:g}*time)}}
Bsp sp_src 0 v={{{setting.vdd - 0.45:.6g} + 0.5*v(diff)}}
Bsn sn_src 0 v={{{setting.vdd - 0.45:.6g} - 0.5*v(diff)}}
xrsp sp_src SP 0 rppd w=1u l=1u m=1 b=0
xrsn sn_src SN 0 rppd w=1u l=1u m=1 b=0
Vv1 v1_src 0 dc {setting.vdd / 2:.6g} sin({setting.vdd / 2:.6g} {V1_AMPLITUDE} {F_IN:g})
Rv1 v1_src V1 50
xdet VDDD 0 V1 SP SN CLK DET_EN AZ AZL IDET CMPI CMPQ bohx2_det
xlci cmpi_logic CMPI VDDD 0 sg13g2_buf_1
xlcq cmpq_logic CMPQ VDDD 0 sg13g2_buf_1
{transient("detector", stop, 10e-12, DETECTOR_SAVES)}"""


def mixer_dc(wave, pair, end):
    begin = end - READ_PERIODS * RF_PERIOD
    return tones.phasors(wave, pair, F_IN, (0,), begin, READ_PERIODS)[0].real


def detector_figures(wave, supply):
    """Each axis's gain at the mixer output in V per unit residue, and the latch entries of CMPI and CMPQ."""
    axes = {"i": ("v(xdet.bip)", "v(xdet.bin)"), "q": ("v(xdet.bqp)", "v(xdet.bqn)")}
    reads, residues = [], []
    for index in range(len(WINDOWS)):
        end = window_start(index + 1)
        last = {axis: mixer_dc(wave, pair, end) for axis, pair in axes.items()}
        before = {axis: mixer_dc(wave, pair, end - CLOCK_PERIOD) for axis, pair in axes.items()}
        begin = end - READ_PERIODS * RF_PERIOD
        residues.append(residue(wave, "v(sp)", "v(sn)", "v(v1)", begin, READ_PERIODS)[0])
        reads.append((last, before))

    step = {axis: np.ptp([last[axis] for last, _ in reads[:-1]]) for axis in axes}
    for axis in axes:
        if step[axis] == 0:
            raise BenchError(f"residues of {RESIDUE:.0%} do not move the {axis.upper()} mixer output")
        for index, (last, before) in enumerate(reads):
            if abs(last[axis] - before[axis]) > SETTLED * step[axis]:
                raise BenchError(f"the {axis.upper()} mixer output of window {index} moved by "
                                 f"{(last[axis] - before[axis]) * 1e3:.3g} mV over its last clock period")
        if abs(reads[-1][0][axis] - reads[0][0][axis]) > DRIFT * step[axis]:
            raise BenchError(f"the {axis.upper()} mixer output drifted by "
                             f"{(reads[-1][0][axis] - reads[0][0][axis]) * 1e3:.3g} mV between equal windows, so "
                             "the LO had not settled")

    try:
        gains = {axis: abs(detector.fit_axis(residues[:-1], [last[axis] for last, _ in reads[:-1]])[0])
                 for axis in axes}
    except detector.DetectorError as error:
        raise BenchError(f"the mixer outputs give no gain: {error}") from None

    entries = []
    for node in ("v(cmpi)", "v(cmpq)"):
        for fire, read, next_fire in liveaz.clock_edges(wave.time, wave.signal("v(clk)"), supply, FIRST_WINDOW,
                                                        wave.time[-1]):
            entries.append(liveaz.latch(wave.time, wave.signal(node), fire, read, next_fire, supply))
    return gains, entries


def volts_per_pct(gains):
    """Volts at the preamp input for 1 % of the 2f, through the smaller axis gain (V per unit residue)."""
    if not gains or not all(value > 0 for value in gains.values()):
        raise BenchError(f"no positive detector gain among {gains}")
    return min(gains.values()) / 100


# ---- the preamp alone ----

def release_time(index):
    """Source time at which test index leaves its store cycle."""
    cycle = FIRST_CYCLE + index * TEST_CYCLES + 1
    return CLOCK_RISE - EDGE / 2 + cycle * CLOCK_PERIOD + LOGIC_DELAY


def preamp_sources(volts_a_pct, supply):
    """Input level and AZ and AZL levels for every test, as PWL points."""
    level = [(0, OFFSET * volts_a_pct)]
    control = {"live": [(0, 0)], "parked": [(0, 0)]}
    for index, (mode, live, step) in enumerate(TESTS):
        release = release_time(index)
        store = release - CLOCK_PERIOD
        at_a = (OFFSET + live) * volts_a_pct
        level += [(store, level[-1][1]), (store + STEP_RAMP, at_a),
                  (release, at_a), (release + STEP_RAMP, at_a + step * volts_a_pct)]
        control[mode] += [(store, 0), (store + EDGE, supply), (release, supply), (release + EDGE, 0)]
    return level, control


def preamp_deck(setting, volts_a_pct):
    level, control = preamp_sources(volts_a_pct, setting.vdd_det)
    stop = release_time(len(TESTS)) + CLOCK_PERIOD
    common = 0.25 * setting.vdd_det
    det_en = release_time(0) - (DETECTOR_WAIT + 1) * CLOCK_PERIOD
    return f"""bohx2 live auto-zero of one preamp
.include "{setting.header}"
.include "{setting.netlist}"
.include "{ROOT}/benches/include/clock.sp"
.param vdd={setting.vdd:.6g} vdd_det={setting.vdd_det:.6g}
{supplies(setting, pwl([(0, 0), (det_en, 0), (det_en + EDGE, setting.vdd_det)]))}
xenb DET_ENB DET_EN VDDD 0 sg13g2_inv_1
Vv1 V1 0 {setting.vdd / 2:.6g}
xquad VDDD 0 V1 DET_EN DET_ENB IDET LI LQ PB bohx2_quad
Vaz az_in 0 {pwl(control["parked"])}
xbaz AZ az_in VDDD 0 sg13g2_buf_1
Vazl azl_in 0 {pwl(control["live"])}
xbazl AZL azl_in VDDD 0 sg13g2_buf_1
* mixer output: the live level about the mixer common mode, through the mixer's output resistance
Vlevel level 0 {pwl(level)}
Binp inp_src 0 v={{{common:.6g} + 0.5*v(level)}}
Binn inn_src 0 v={{{common:.6g} - 0.5*v(level)}}
Rinp inp_src INP {SOURCE_RESISTANCE:g}
Rinn inn_src INN {SOURCE_RESISTANCE:g}
xpre VDDD 0 PB INP INN AZ OUTP OUTN DET_ENB AZL bohx2_preamp
* comparators on the falling clock edge, as in the detector
xclk CLKG CLK DET_ENB VDDD 0 sg13g2_nor2_1
xcmp VDDD 0 CLKG OUTP OUTN CMP CMPB bohx2_strongarm
xlc cmp_logic CMP VDDD 0 sg13g2_buf_1
Vloadp loadp 0 {0.4 + LOAD_INPUT / 2:.6g}
Vloadn loadn 0 {0.4 - LOAD_INPUT / 2:.6g}
xcmp2 VDDD 0 CLKG loadp loadn CMP2 CMP2B bohx2_strongarm
xlc2 cmp2_logic CMP2 VDDD 0 sg13g2_buf_1
{transient("preamp", stop, 20e-12, PREAMP_SAVES)}"""


def preamp_reads(wave, supply):
    """For every test: the output before each of the three firing edges after its release, and those decisions."""
    time, clock = wave.time, wave.signal("v(clk)")
    output = wave.signal(("v(outp)", "v(outn)"))
    reads, entries = [], []
    for index in range(len(TESTS)):
        release = release_time(index)
        edges = liveaz.clock_edges(time, clock, supply, release, release + TEST_CYCLES * CLOCK_PERIOD)
        if len(edges) < 2:
            raise BenchError(f"test {index} has {len(edges)} whole clock periods after its release")
        fires = [edge[0] for edge in edges] + [edges[-1][2]]
        found = [liveaz.latch(time, wave.signal("v(cmp)"), *edge, supply) for edge in edges]
        entries += found + [liveaz.latch(time, wave.signal("v(cmp2)"), *edge, supply) for edge in edges]
        levels = [liveaz.level_before(time, output, fire, READ_SPAN) for fire in fires[:3]]
        reads.append({"outputs": levels, "decisions": [entry[0] for entry in found]})
    return reads, entries


def preamp_figures(reads, volts_a_pct):
    """Figures of the preamp alone from its reads, each test's in the order of TESTS."""
    by_test = dict(zip(TESTS, reads))
    big = BIG * volts_a_pct
    small = SMALL * volts_a_pct

    def outputs(mode, live, step):
        return by_test[(mode, live, step)]["outputs"]

    gain_first = liveaz.step_gain(outputs("live", 0.0, BIG)[0], outputs("live", 0.0, -BIG)[0], big)
    gain = liveaz.step_gain(outputs("live", 0.0, BIG)[2], outputs("live", 0.0, -BIG)[2], big)
    if not gain > 0:
        raise BenchError(f"the preamp's gain to a step is {gain:.4g}: its output does not follow the input")
    held = outputs("live", 0.0, 0.0)
    figures = {"gain_first": gain_first, "gain": gain,
               "linear_10pct": liveaz.step_gain(outputs("live", 10.0, BIG)[2], outputs("live", 10.0, -BIG)[2], big)
               / gain,
               "linear_20pct": liveaz.step_gain(outputs("live", 20.0, BIG)[2], outputs("live", 20.0, -BIG)[2], big)
               / gain,
               "store_error_pct": held[0] / gain / volts_a_pct,
               "droop_uv": (held[2] - held[0]) / gain * 1e6,
               "droop_pct": (held[2] - held[0]) / gain / volts_a_pct,
               "small_out_mv": 1e3 * liveaz.least_overdrive(outputs("live", 0.0, SMALL)[0],
                                                            outputs("live", 0.0, -SMALL)[0])}

    # count live decisions against the sign of the step, and parked ones against the offset's
    wrong = []
    for (mode, live, step), read in by_test.items():
        if step == 0:
            continue
        wanted = (step if mode == "live" else OFFSET) > 0
        decisions = read["decisions"] if mode == "live" else read["decisions"][:1]
        wrong += [(mode, live, step, number) for number, found in enumerate(decisions) if found != wanted]
    return figures, wrong


def main():
    setting = calib.Setting()
    supply = setting.vdd_det

    # measure the detector's gain at the mixer outputs, and the latch of CMPI and CMPQ
    wave = run_deck(setting.folder, "detector", detector_deck(setting), DETECTOR_SAVES)
    try:
        gains, det_entries = detector_figures(wave, supply)
    except (liveaz.LiveError, tones.WaveformError, DetectorBenchError) as error:
        raise BenchError(f"detector alone: {error}") from None
    for axis, gain in gains.items():
        report(f"mixer_gain_{axis}_mv_pct", gain * 10)
    volts_a_pct = volts_per_pct(gains)
    margin, distance = liveaz.worst_latch(det_entries)
    report("det_latch_margin_ns", margin * 1e9)
    report("det_latch_stray_mv", distance * 1e3)

    # step the preamp alone through its tests, in % of the 2f through the smaller axis gain
    print(f"0.3 % of the 2f is {SMALL * volts_a_pct * 1e6:.1f} uV at the preamp input; offset "
          f"{OFFSET * volts_a_pct * 1e3:.3f} mV", flush=True)
    wave = run_deck(setting.folder, "preamp", preamp_deck(setting, volts_a_pct), PREAMP_SAVES)
    try:
        reads, entries = preamp_reads(wave, supply)
    except (liveaz.LiveError, tones.WaveformError) as error:
        raise BenchError(f"preamp alone: {error}") from None
    for (mode, live, step), read in zip(TESTS, reads):
        outputs = ", ".join(f"{value * 1e3:+.2f}" for value in read["outputs"])
        decisions = "".join("1" if found else "0" for found in read["decisions"])
        print(f"{mode:<6} at {OFFSET:g} + {live:g} %, step {step:+g} %: outputs {outputs} mV, decisions {decisions}",
              flush=True)
    figures, wrong = preamp_figures(reads, volts_a_pct)
    for name, value in figures.items():
        report(name, value)
    margin, distance = liveaz.worst_latch(entries)
    report("latch_margin_ns", margin * 1e9)
    report("latch_stray_mv", distance * 1e3)
    report("wrong_decisions", len(wrong))

    # fail on a wrong sign or on a latch that lets go
    failures = [f"{mode} test at {live:g} % with a step of {step:+g} % decided wrong at firing edge {number + 1}"
                for mode, live, step, number in wrong]
    band = liveaz.RAIL_BAND * supply
    failures += [f"a comparator output strays {value * 1e3:.0f} mV from its rail before the next firing edge"
                 for value in (distance, liveaz.worst_latch(det_entries)[1]) if value > band]
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, calib.BenchError, liveaz.LiveError, tones.WaveformError, OSError) as error:
        print(f"live auto-zero bench failed: {error}", file=sys.stderr)
        sys.exit(1)
