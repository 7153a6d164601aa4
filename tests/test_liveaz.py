"""Tests of the live auto-zero and latch measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import liveaz as bench
from measure import liveaz, tones

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2
PERIOD = 25e-9


def clock(time):
    """The bench clock: rising at 2.05 ns, falling 12.5 ns later, 100 ps edges."""
    phase = np.mod(time - 2e-9, PERIOD)
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((12.6e-9 - phase) / 100e-12, 0, 1)
    return SUPPLY * np.minimum(rising, falling)


def waves(time, columns):
    return tones.Waveforms(["time", *columns], np.column_stack([time, *columns.values()]))


# ---- decisions and the latch ----

def test_decision_reads_either_rail():
    time = np.linspace(0, 10e-9, 101)
    print("an output at 1.15 V is high, one at 0.05 V low")
    assert liveaz.decision(time, np.full_like(time, 1.15), 5e-9, SUPPLY) is True
    assert liveaz.decision(time, np.full_like(time, 0.05), 5e-9, SUPPLY) is False


@pytest.mark.parametrize("level", [0.6, 0.2, 1.0])
def test_decision_between_the_rails_fails(level):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(liveaz.LiveError, match="between the rails"):
        liveaz.decision(time, np.full_like(time, level), 5e-9, SUPPLY)


def test_decision_outside_the_data_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(liveaz.LiveError, match="outside the data"):
        liveaz.decision(time, np.full_like(time, 1.2), 11e-9, SUPPLY)


def test_clock_edges_of_the_bench_clock():
    time = np.arange(0, 100e-9, 10e-12)
    edges = liveaz.clock_edges(time, clock(time), SUPPLY, 0, time[-1])
    print(f"edges {edges}")
    assert len(edges) == 3
    fire, read, next_fire = edges[0]
    assert fire == pytest.approx(14.55e-9, abs=1e-12)
    assert read == pytest.approx(27.05e-9, abs=1e-12)
    assert next_fire == pytest.approx(39.55e-9, abs=1e-12)


def test_clock_that_stops_fails():
    time = np.arange(0, 100e-9, 10e-12)
    values = clock(time)
    values[time > 20e-9] = 0
    with pytest.raises(liveaz.LiveError, match="no whole clock period"):
        liveaz.clock_edges(time, values, SUPPLY, 0, time[-1])


def latch_wave(delay, glitch=0.0, high=True):
    """An output that leaves 0 V at the firing edge (14.55 ns), reaches its rail over 1 ns after delay, and
    optionally dips by glitch at the read edge."""
    time = np.arange(0, 50e-9, 10e-12)
    start = 14.55e-9 + delay
    rise = np.clip((time - start) / 1e-9, 0, 1)
    values = SUPPLY * rise if high else np.zeros_like(time)
    values = values - glitch * np.exp(-((time - 28e-9) / 0.5e-9) ** 2) * (1 if high else -1)
    return time, values


def test_latch_margin_of_a_known_settling():
    time, values = latch_wave(2e-9)
    high, margin, stray = liveaz.latch(time, values, 14.55e-9, 27.05e-9, 39.55e-9, SUPPLY)
    print(f"settles at 14.55 + 2.9 ns, read at 27.05 ns: margin {margin * 1e9:.3f} ns")
    assert high is True
    assert margin == pytest.approx(27.05e-9 - (14.55e-9 + 2e-9 + 0.9e-9), abs=2e-12)
    assert stray == 0


def test_latch_that_lets_go_in_the_precharge_is_seen():
    time, values = latch_wave(2e-9, glitch=0.5)
    _, _, stray = liveaz.latch(time, values, 14.55e-9, 27.05e-9, 39.55e-9, SUPPLY)
    print(f"a 0.5 V dip after the read edge strays {stray:.3f} V")
    assert stray == pytest.approx(0.5, abs=5e-3)


def test_latch_holding_low_from_the_firing_edge():
    time, values = latch_wave(0.0, high=False)
    high, margin, stray = liveaz.latch(time, values, 14.55e-9, 27.05e-9, 39.55e-9, SUPPLY)
    assert high is False
    assert margin == pytest.approx(12.5e-9, abs=1e-12)
    assert stray == 0


def test_latch_edges_out_of_order_fail():
    time, values = latch_wave(2e-9)
    with pytest.raises(liveaz.LiveError, match="out of order"):
        liveaz.latch(time, values, 27.05e-9, 14.55e-9, 39.55e-9, SUPPLY)


@pytest.mark.parametrize("entries", [[(True, 3e-9, 0.01), (False, 9e-9, 0.2)],
                                     [(False, 9e-9, 0.2), (True, 3e-9, 0.01)]])
def test_worst_latch_in_either_order(entries):
    assert liveaz.worst_latch(entries) == (3e-9, 0.2)


def test_worst_latch_of_nothing_fails():
    with pytest.raises(liveaz.LiveError, match="no decision"):
        liveaz.worst_latch([])


# ---- gain and overdrive ----

def test_step_gain_of_a_known_step():
    print("+40 mV and -40 mV after 1 mV steps: a gain of 40")
    assert liveaz.step_gain(0.040, -0.040, 1e-3) == pytest.approx(40)
    assert liveaz.step_gain(0.045, -0.035, 1e-3) == pytest.approx(40)
    assert liveaz.step_gain(-0.040, 0.040, 1e-3) == pytest.approx(-40)


def test_step_gain_needs_a_positive_step():
    with pytest.raises(liveaz.LiveError, match="positive"):
        liveaz.step_gain(0.04, -0.04, 0.0)


@pytest.mark.parametrize("up, down, least", [(0.008, -0.003, 0.003), (0.003, -0.008, 0.003),
                                             (-0.002, -0.008, -0.002)])
def test_least_overdrive_in_either_order(up, down, least):
    assert liveaz.least_overdrive(up, down) == pytest.approx(least)


def test_level_before_an_instant():
    time = np.linspace(0, 10e-9, 1001)
    values = time * 1e8
    print("a ramp of 0.1 V a ns, averaged over 1 ns before 5 ns: 0.45 V")
    assert liveaz.level_before(time, values, 5e-9, 1e-9) == pytest.approx(0.45, abs=1e-4)
    with pytest.raises(liveaz.LiveError, match="outside the data"):
        liveaz.level_before(time, values, 12e-9, 1e-9)


# ---- the preamp bench's reading of a known preamp ----

VOLTS_A_PCT = 0.5e-3
GAIN = 60.0


def preamp_waves(gain=GAIN, polarity=1, store_error=0.0, droop=0.0):
    """An ideal live-auto-zero preamp on the bench's schedule: the output is the gain times the input's change
    since its last store (plus a store error and a droop in V at the input a second), and the comparator reads its
    sign 1 ns after each falling edge and holds it."""
    level, control = bench.preamp_sources(VOLTS_A_PCT, SUPPLY)
    stop = bench.release_time(len(bench.TESTS)) + PERIOD
    time = np.arange(0, stop, 20e-12)
    source = np.interp(time, *zip(*level))

    # filter the source as the bench's 1.5 kohm into the preamp's 1 pF does
    filtered = source.copy()
    for index in range(1, len(time)):
        filtered[index] = filtered[index - 1] + (source[index] - filtered[index - 1]) * 20e-12 / 1.5e-9
    source = filtered
    live = np.interp(time, *zip(*control["live"])) > SUPPLY / 2
    parked = np.interp(time, *zip(*control["parked"])) > SUPPLY / 2
    stored = np.zeros_like(time)
    since = np.zeros_like(time)
    value, released = 0.0, 0.0
    for index in range(len(time)):
        if live[index]:
            value, released = source[index], time[index]
        elif parked[index]:
            value, released = 0.0, time[index]
        stored[index], since[index] = value, time[index] - released
    output = gain * (source - stored + store_error + droop * since)
    output[live | parked] = 0.0
    clk = clock(time)
    falls = np.nonzero((clk[:-1] > SUPPLY / 2) & (clk[1:] <= SUPPLY / 2))[0]
    decided = np.zeros_like(time)
    for index in falls:
        decided[time > time[index] + 1e-9] = SUPPLY if polarity * output[index] > 0 else 0.0
    columns = {"v(clk)": clk, "v(outp)": 0.4 + output / 2, "v(outn)": 0.4 - output / 2, "v(cmp)": decided,
               "v(cmp2)": np.full_like(time, SUPPLY)}
    return waves(time, columns)


def test_preamp_bench_reads_a_known_preamp():
    reads, entries = bench.preamp_reads(preamp_waves(), SUPPLY)
    figures, wrong = bench.preamp_figures(reads, VOLTS_A_PCT)
    print(figures)
    assert figures["gain"] == pytest.approx(GAIN, rel=5e-3)
    assert figures["gain_first"] == pytest.approx(GAIN, rel=5e-3)
    assert figures["linear_10pct"] == pytest.approx(1, rel=5e-3)
    assert abs(figures["store_error_pct"]) < 2e-3 and abs(figures["droop_uv"]) < 1e-2
    assert figures["small_out_mv"] == pytest.approx(GAIN * bench.SMALL * VOLTS_A_PCT * 1e3, rel=5e-3)
    assert wrong == []
    margin, stray = liveaz.worst_latch(entries)
    assert margin == pytest.approx(12.5e-9 - 1e-9, abs=30e-12) and stray == 0


def test_preamp_bench_reads_a_store_error_and_a_droop():
    # 0.1 % of the 2f left by the store, and 0.05 % more over the two cycles between the first and third reads
    reads, _ = bench.preamp_reads(preamp_waves(store_error=0.1 * VOLTS_A_PCT, droop=0.05 * VOLTS_A_PCT / 50e-9),
                                  SUPPLY)
    figures, _ = bench.preamp_figures(reads, VOLTS_A_PCT)
    assert figures["droop_pct"] == pytest.approx(0.05, rel=0.02)
    assert figures["droop_uv"] == pytest.approx(0.05 * VOLTS_A_PCT * 1e6, rel=0.02)
    assert figures["store_error_pct"] == pytest.approx(0.1 + 0.05 * 12.2 / 50, rel=0.02)


def test_preamp_bench_counts_swapped_decisions():
    reads, _ = bench.preamp_reads(preamp_waves(polarity=-1), SUPPLY)
    _, wrong = bench.preamp_figures(reads, VOLTS_A_PCT)
    print(f"{len(wrong)} wrong decisions from a swapped comparator")
    live = sum(1 for mode, _, step in bench.TESTS if mode == "live" and step != 0)
    parked = sum(1 for mode, _, step in bench.TESTS if mode == "parked")
    assert len(wrong) == 3 * live + parked


def test_preamp_bench_refuses_an_inverting_preamp():
    reads, _ = bench.preamp_reads(preamp_waves(gain=-GAIN), SUPPLY)
    with pytest.raises(bench.BenchError, match="does not follow"):
        bench.preamp_figures(reads, VOLTS_A_PCT)


def test_preamp_bench_without_a_comparator_trace_fails():
    wave = preamp_waves()
    columns = {name: wave.signal(name) for name in wave.names[1:] if name != "v(cmp)"}
    with pytest.raises(tones.WaveformError, match="no vector 'v\\(cmp\\)'"):
        bench.preamp_reads(waves(wave.time, columns), SUPPLY)


# ---- the detector's gain at the mixer outputs ----

def detector_waves(gain_i=0.05, gain_q=0.03j, drift=0.0):
    """Ideal SP-SN with the bench's residue windows, and mixer outputs Re(conj(gain) * residue) in V, with an
    optional drift in V a second on the I output."""
    begin = bench.FIRST_WINDOW - 2 * PERIOD
    stop = bench.window_start(len(bench.WINDOWS)) + 1e-9
    time = np.arange(begin, stop, 5e-12)
    omega = 2 * np.pi * bench.F_IN
    window = np.clip(((time - bench.FIRST_WINDOW) // (bench.WINDOW_CYCLES * PERIOD)).astype(int), 0,
                     len(bench.WINDOWS) - 1)
    value = np.array(bench.WINDOWS)[window]
    value[time < bench.FIRST_WINDOW] = 0
    two_f = 0.15
    diff = two_f * np.cos(2 * omega * time) + two_f * np.real(value * np.exp(1j * omega * time))
    outputs = {"i": np.real(np.conj(gain_i) * value) + drift * (time - begin), "q": np.real(np.conj(gain_q) * value)}
    columns = {"v(sp)": 0.75 + diff / 2, "v(sn)": 0.75 - diff / 2, "v(v1)": 0.6 + 0.2 * np.cos(omega * time),
               "v(clk)": clock(time), "v(cmpi)": np.full_like(time, SUPPLY), "v(cmpq)": np.zeros_like(time)}
    for axis, (plus, minus) in (("i", ("bip", "bin")), ("q", ("bqp", "bqn"))):
        columns[f"v(xdet.{plus})"] = 0.3 + outputs[axis] / 2
        columns[f"v(xdet.{minus})"] = 0.3 - outputs[axis] / 2
    return waves(time, columns)


def test_detector_gain_of_known_axes():
    gains, entries = bench.detector_figures(detector_waves(), SUPPLY)
    print(f"gains {gains['i'] * 10:.4f} and {gains['q'] * 10:.4f} mV a %")
    assert gains["i"] == pytest.approx(0.05, rel=5e-3)
    assert gains["q"] == pytest.approx(0.03, rel=5e-3)
    assert liveaz.worst_latch(entries)[1] == 0


def test_detector_drift_between_equal_windows_fails():
    with pytest.raises(bench.BenchError, match="I mixer output"):
        bench.detector_figures(detector_waves(drift=0.2 * 0.05 * 0.04 / 400e-9), SUPPLY)


@pytest.mark.parametrize("gains", [{"i": 0.0459, "q": 0.0465}, {"i": 0.0465, "q": 0.0459}])
def test_step_scale_takes_the_smaller_gain_in_either_order(gains):
    assert bench.volts_per_pct(gains) == pytest.approx(0.459e-3)


@pytest.mark.parametrize("gains", [{}, {"i": 0.0459, "q": 0.0}])
def test_step_scale_without_a_gain_fails(gains):
    with pytest.raises(bench.BenchError, match="no positive detector gain"):
        bench.volts_per_pct(gains)


# ---- waveform files ----

def test_garbled_waveform_file_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_waves(CASES / "liveaz_garbled.txt", ["v(clk)"])


def test_waveform_file_without_a_saved_vector_fails():
    with pytest.raises(bench.BenchError, match="no vector 'v\\(cmp\\)'"):
        bench.read_waves(CASES / "liveaz_short.txt", ["v(clk)", "v(cmp)"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_waves(tmp_path / "preamp.txt", ["v(clk)"])
