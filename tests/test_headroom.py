"""Tests of the headroom measurements and of the bench's checks on its inputs"""

import math
import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import headroom as bench
from measure import headroom
from measure.headroom import HeadroomError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def flat_cells():
    return headroom.flatten((CASES / "headroom_cells.spice").read_text())


# saturation margin

def test_nmos_margin_is_vds_less_vdsat():
    print("NMOS: drain 0.50 V, source 0.10 V, Vdsat 0.15 V gives 0.25 V")
    assert headroom.saturation_margin("n", 0.50, 0.10, 0.15) == pytest.approx(0.25, abs=1e-12)


def test_pmos_margin_is_vsd_less_vdsat():
    print("PMOS: source 1.20 V, drain 0.80 V, Vdsat 0.20 V gives 0.20 V, whatever the sign of Vdsat")
    assert headroom.saturation_margin("p", 0.80, 1.20, 0.20) == pytest.approx(0.20, abs=1e-12)
    assert headroom.saturation_margin("p", 0.80, 1.20, -0.20) == pytest.approx(0.20, abs=1e-12)


def test_reversed_pmos_has_no_margin():
    print("PMOS with its drain above its source: negative margin, not |Vds| - Vdsat")
    assert headroom.saturation_margin("p", 1.20, 0.80, 0.20) == pytest.approx(-0.60, abs=1e-12)


def test_triode_nmos_margin_is_negative():
    print("NMOS with 0.10 V across it and a 0.22 V Vdsat: -0.12 V")
    assert headroom.saturation_margin("n", 0.10, 0.0, 0.22) == pytest.approx(-0.12, abs=1e-12)


def test_margin_rejects_garbled_values():
    print("NaN, None or text in the op table fail")
    for drain in (float("nan"), None, "x"):
        with pytest.raises(HeadroomError):
            headroom.saturation_margin("n", drain, 0.0, 0.1)
    with pytest.raises(HeadroomError):
        headroom.saturation_margin("q", 0.5, 0.0, 0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_both_orders(order):
    print(f"two unequal margins in order {order}: the smaller is picked")
    rows = [{"device": "a", "margin": 0.08}, {"device": "b", "margin": -0.03}]
    rows = [rows[index] for index in order]
    assert headroom.worst(rows)["device"] == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_stress_in_both_orders(order):
    print(f"two unequal stresses in order {order}: the larger is picked")
    rows = [{"device": "a", "stress": 1.30}, {"device": "b", "stress": 1.25}]
    rows = [rows[index] for index in order]
    assert headroom.worst(rows, key="stress", largest=True)["device"] == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(HeadroomError):
        headroom.worst([])


# netlist

def test_flatten_names_nodes_as_ngspice_does():
    print("ports map to the parent's nodes, internal nodes get the instance path, ground stays 0")
    elements, scopes, cells = flat_cells()
    by_path = {element["path"]: element for element in elements}
    assert by_path["xdut.xleft.xmt"]["nodes"] == ["xdut.xleft.tail", "xdut.nb", "vss", "vss"]
    assert by_path["xdut.xright.xmt"]["nodes"] == ["xdut.xright.tail", "xdut.nb", "0", "0"]
    assert by_path["xdut.xleft.xmp"]["nodes"] == ["xdut.left", "xdut.nb", "vdd", "vdd"]
    assert by_path["xdut.xleft.xcc"] == {"path": "xdut.xleft.xcc", "cell": "cap_cmim",
                                         "nodes": ["in_a", "xdut.xleft.gate"]}
    assert by_path["xdut.xleft.xrb"]["nodes"] == ["xdut.xleft.gate", "xdut.nb", "vss"]
    assert cells == {"xdut": "top", "xdut.xleft": "pair", "xdut.xright": "pair"}
    assert headroom.local_node(scopes, "xdut.xright", "OUT") == "xdut.right"
    assert headroom.local_node(scopes, "xdut.xright", "GATE") == "xdut.xright.gate"
    assert len(headroom.devices(elements)) == 6


def test_find_device_and_its_model_name():
    elements, _, _ = flat_cells()
    device = headroom.find_device(elements, "xdut.xleft.XMP")
    assert device["cell"] == "sg13_lv_pmos"
    assert headroom.model_name(device) == "n.xdut.xleft.xmp.nsg13_lv_pmos"


def test_missing_device_fails():
    print("a listed device that the netlist lacks fails by name")
    elements, _, _ = flat_cells()
    with pytest.raises(HeadroomError, match="xdut.xleft.xmq"):
        headroom.find_device(elements, "xdut.xleft.xmq")
    with pytest.raises(HeadroomError, match="not an sg13_lv MOS"):
        headroom.find_device(elements, "xdut.xleft.xcc")
    with pytest.raises(HeadroomError, match="xdut.xmiddle.xmt"):
        bench.listed_sources(elements, [("xdut.xleft", ["XMT"], bench.BOTH), ("xdut.xmiddle", ["XMT"], bench.BOTH)])


def test_listed_sources_carry_polarity_and_modes():
    elements, _, _ = flat_cells()
    found = bench.listed_sources(elements, [("xdut.xleft", ["XMT", "XMP"], (bench.HOLD,))])
    assert [(device["path"], device["polarity"], device["modes"]) for device in found] == [
        ("xdut.xleft.xmt", "n", ("hold",)), ("xdut.xleft.xmp", "p", ("hold",))]


@pytest.mark.parametrize("text, cause", [
    (".subckt a X Y\nXM X Y 0 0 sg13_lv_nmos w=1u\n", "no .ends"),
    (".ends a\n", ".ends without"),
    ("+ w=1u\n", "continuation"),
    (".subckt a X Y\n.ends\nxa N1 a\n", "gives 1 nodes"),
    ("xa a\n", "without nodes"),
])
def test_garbled_netlist_fails(text, cause):
    print(f"garbled netlist: {cause}")
    with pytest.raises(HeadroomError, match=cause):
        headroom.flatten(text)


def test_unknown_instance_path_fails():
    _, scopes, _ = flat_cells()
    with pytest.raises(HeadroomError, match="xdut.xnone"):
        headroom.local_node(scopes, "xdut.xnone", "OUT")


# terminal stress

def test_terminal_stress_finds_the_widest_pair():
    print("gate at 1.40 V, source at ground: 1.40 V from g to s")
    device = {"path": "xdut.xleft.xms", "nodes": ["d", "g", "0", "b"]}
    found = headroom.terminal_stress(device, {"d": 0.9, "g": 1.40, "b": 0.2})
    assert found["stress"] == pytest.approx(1.40, abs=1e-12)
    assert found["pair"] == "g-s"
    assert found["nodes"] == ("g", "0")


def test_terminal_stress_counts_below_ground():
    print("PMOS with its drain at -0.15 V and its source at 1.32 V: 1.47 V")
    device = {"path": "xdut.xleft.xmp", "nodes": ["d", "g", "s", "s"]}
    found = headroom.terminal_stress(device, {"d": -0.15, "g": 0.5, "s": 1.32})
    assert found["stress"] == pytest.approx(1.47, abs=1e-12)
    assert found["pair"] == "d-s"


def test_terminal_stress_needs_every_node():
    device = {"path": "xdut.xleft.xmp", "nodes": ["d", "g", "s", "s"]}
    with pytest.raises(HeadroomError, match="node g"):
        headroom.terminal_stress(device, {"d": 0.1, "s": 1.2})
    with pytest.raises(HeadroomError):
        headroom.terminal_stress(device, {"d": 0.1, "g": float("inf"), "s": 1.2})


def lo_window():
    time = np.linspace(0, 10e-9, 2001)
    gate = 0.45 + 0.95 * np.sin(2 * np.pi * 1e9 * time)
    return time, gate


def test_peak_stress_of_a_coupled_gate():
    print("gate at 0.45 V +- 0.95 V: 1.40 V to a grounded source, 1.82 V to a 1.32 V rail")
    time, gate = lo_window()
    value, other = headroom.peak_stress("gl", (time, gate), {"0": None}, 2e-9, 8e-9)
    assert value == pytest.approx(1.40, abs=1e-3)
    assert other == "0"
    rail = np.full_like(time, 1.32)
    value, other = headroom.peak_stress("gl", (time, gate), {"0": None, "vddd": rail}, 2e-9, 8e-9)
    assert value == pytest.approx(1.32 + 0.50, abs=1e-3)
    assert other == "vddd"


def test_peak_stress_reads_only_its_window():
    print("a 2 V spike before the window is not judged")
    time, gate = lo_window()
    gate = gate.copy()
    gate[time < 1e-9] = 2.0
    value, _ = headroom.peak_stress("gl", (time, gate), {"0": None}, 2e-9, 8e-9)
    assert value == pytest.approx(1.40, abs=1e-3)


def test_garbled_or_short_waveform_fails():
    time, gate = lo_window()
    broken = gate.copy()
    broken[1000] = float("nan")
    with pytest.raises(HeadroomError, match="not finite"):
        headroom.peak_stress("gl", (time, broken), {"0": None}, 2e-9, 8e-9)
    with pytest.raises(HeadroomError, match="fewer than two"):
        headroom.peak_stress("gl", (time, gate), {"0": None}, 20e-9, 30e-9)
    with pytest.raises(HeadroomError, match="no device terminal"):
        headroom.peak_stress("gl", (time, gate), {}, 2e-9, 8e-9)


# CMRR

def ac_runs(gain_dm, gain_cm, level=0.5):
    """Runs of a subtractor with the given gains; the common-mode drive is uneven, so the input's common mode is
    its mean."""
    differential = {"xa": -0.5, "xb": 0.5, "sp": gain_dm / 2 + 0.01, "sn": -gain_dm / 2 + 0.01}
    common = {"xa": level * 0.8, "xb": level * 1.2, "sp": gain_cm * level + 0.02, "sn": gain_cm * level - 0.02}
    return differential, common


def test_cmrr_known_answer():
    print("Adm 3.2, Acm 0.32: 20 dB")
    value, gain_dm, gain_cm = headroom.cmrr_db(*ac_runs(3.2, 0.32))
    assert value == pytest.approx(20.0, abs=1e-9)
    assert gain_dm == pytest.approx(3.2)
    assert gain_cm == pytest.approx(0.32)


def test_cmrr_of_complex_gains():
    print("Adm 10 at -90 deg, Acm 0.1 at 30 deg: 40 dB")
    value, _, _ = headroom.cmrr_db(*ac_runs(10 * np.exp(-0.5j * np.pi), 0.1 * np.exp(1j * np.pi / 6)))
    assert value == pytest.approx(40.0, abs=1e-9)


def test_cmrr_does_not_depend_on_drive_polarity():
    print("swapping the differential drive and outputs leaves the CMRR; a halved Acm adds 6.02 dB")
    differential, common = ac_runs(3.2, 0.32)
    swapped = {"xa": 0.5, "xb": -0.5, "sp": differential["sn"], "sn": differential["sp"]}
    assert headroom.cmrr_db(swapped, common)[0] == pytest.approx(20.0, abs=1e-9)
    assert headroom.cmrr_db(*ac_runs(3.2, 0.16))[0] == pytest.approx(20 + 20 * math.log10(2), abs=1e-9)


def test_cmrr_missing_or_undriven_fails():
    differential, common = ac_runs(3.2, 0.32)
    with pytest.raises(HeadroomError, match="v\\(sn\\)"):
        headroom.cmrr_db({key: value for key, value in differential.items() if key != "sn"}, common)
    with pytest.raises(HeadroomError, match="did not drive"):
        headroom.cmrr_db({**differential, "xa": 0.5}, common)
    with pytest.raises(HeadroomError, match="not finite"):
        headroom.cmrr_db({**differential, "sp": complex("nan")}, common)


# operating point

def test_op_converged_by_newton_or_stepping():
    assert headroom.op_converged("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n")
    assert headroom.op_converged("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert headroom.op_converged("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                                 "Note: True gmin stepping completed\n")


def test_op_by_transient_is_not_converged():
    print("a transient op after failed stepping is not an operating point")
    assert not headroom.op_converged("Warning: source stepping failed\nNote: Transient op started\n"
                                     "Note: Transient op finished successfully\n")
    assert not headroom.op_converged("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")


# the coupling sources for the CMRR runs

def series_run(monkeypatch, case, gate, output):
    """series_sources on a test netlist, with the subtractor placed at xdut.xleft."""
    text = (CASES / case).read_text()
    elements, scopes, cells = headroom.flatten(text)
    monkeypatch.setattr(bench, "SUBTRACTOR", {"path": "xdut.xleft", "gates": (gate,), "outputs": (output,)})
    return bench.series_sources(text, elements, scopes, cells)


def test_series_sources_go_between_gate_and_capacitor(monkeypatch):
    print("a 0 V AC source between each gate and its coupling capacitor, DC path kept")
    edited, sources = series_run(monkeypatch, "headroom_cells.spice", "GATE", "OUT")
    assert sources == {"GATE": "v.xdut.xleft.vcmrr_gate"}
    lines = edited.split("\n")
    assert "XCC IN GATE_coupled cap_cmim w=10u l=10u m=1" in lines
    assert "vcmrr_gate GATE GATE_coupled dc 0 ac 0" in lines
    new_elements, _, _ = headroom.flatten(edited)
    resistor = next(element for element in new_elements if element["path"] == "xdut.xleft.xrb")
    assert resistor["nodes"][0] == "xdut.xleft.gate"


def test_neutralization_capacitor_is_not_the_coupling(monkeypatch):
    print("a gate with its coupling capacitor and one to the output: the source goes beside the coupling one")
    edited, _ = series_run(monkeypatch, "headroom_neutralized.spice", "GATE", "OUT")
    lines = edited.split("\n")
    assert "XCC IN GATE_coupled cap_cmim w=10u l=10u m=1" in lines
    assert "XCN GATE OUT cap_cmim w=2u l=2u m=1" in lines
    with pytest.raises(bench.BenchError, match="2 coupling capacitors"):
        series_run(monkeypatch, "headroom_neutralized.spice", "GATE", "TAIL")


def test_gate_without_one_coupling_capacitor_fails(monkeypatch):
    with pytest.raises(bench.BenchError, match="0 coupling capacitors"):
        series_run(monkeypatch, "headroom_cells.spice", "TAIL", "OUT")


def test_coupled_nodes_list_the_facing_terminals(monkeypatch):
    elements, scopes, _ = flat_cells()
    monkeypatch.setattr(bench, "COUPLED", [("xdut.xleft", ["TAIL"])])
    judged = bench.coupled_nodes(elements, scopes)
    assert judged["xdut.xleft.tail"]["others"] == ["in_a", "vss", "xdut.left", "xdut.nb"]
    assert judged["xdut.xleft.tail"]["devices"] == ["xdut.xleft.xmt", "xdut.xleft.xms"]
    monkeypatch.setattr(bench, "COUPLED", [("xdut.xleft", ["NOWHERE"])])
    with pytest.raises(bench.BenchError, match="no device touches"):
        bench.coupled_nodes(elements, scopes)


# the whole bench on bad netlists: non-zero exit, a message that names the cause, no figure

@pytest.mark.parametrize("netlist, cause", [("headroom_missing.spice", "no device xdut.xdrv.xmkp"),
                                            ("headroom_garbled.spice", "opens inside bohx2_drv"),
                                            ("no_such_netlist.spice", "missing")])
def test_bench_fails_on_a_bad_netlist(tmp_path, netlist, cause):
    print(f"bench on {netlist}: expects '{cause}'")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.sp").write_text("* no models\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
                   "SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD_DET": "1.2",
                   "SIGNOFF_CORNER": "tt", "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom.py")], env=environment, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert cause in done.stderr
    assert " = " not in done.stdout


# the bench's own reads of the operating point

class FakeSession:
    """Writes the given op notes to the log and serves fixed vectors."""

    def __init__(self, log_path, notes, vectors):
        self.log_path, self.notes, self.vectors, self.commands = log_path, notes, vectors, []

    def command(self, text):
        self.commands.append(text)
        if text == "op":
            with open(self.log_path, "a", encoding="utf-8") as log:
                log.write(self.notes)

    def vector(self, name):
        if name not in self.vectors:
            raise bench.SessionError(f"ngspice has no real vector {name!r}")
        return np.array([self.vectors[name]])


def fake_bench(tmp_path, notes, vectors=None):
    log_path = tmp_path / "headroom.log"
    log_path.write_text("Circuit: bohx2 headroom\n")
    fake = object.__new__(bench.Bench)
    fake.setting = SimpleNamespace(vdd_det=1.08)
    fake.log_path = log_path
    fake.session = FakeSession(log_path, notes, vectors or {})
    return fake


def test_operating_point_sets_the_mode(tmp_path):
    print("calibrate mode: DET_EN and AZ at the detector supply (the auto-zero phase); hold mode: both low")
    fake = fake_bench(tmp_path, "Note: Dynamic gmin stepping completed\n")
    fake.operating_point(bench.CALIBRATE)
    assert fake.session.commands == ["alter vdet dc = 1.08", "alter vaz dc = 1.08", "op"]
    fake.operating_point(bench.HOLD)
    assert fake.session.commands[3:] == ["alter vdet dc = 0", "alter vaz dc = 0", "op"]


def test_transient_op_fails_the_bench(tmp_path):
    print("an op that ngspice reached by transient fails, and names the mode")
    fake = fake_bench(tmp_path, "Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(bench.BenchError, match="hold-mode operating point did not converge"):
        fake.operating_point(bench.HOLD)


def test_op_notes_before_this_op_do_not_count(tmp_path):
    print("a transient op earlier in the log does not void a later op")
    fake = fake_bench(tmp_path, "No. of Data Rows : 1\n")
    with open(fake.log_path, "a") as log:
        log.write("Note: Transient op started\n")
    fake.operating_point(bench.CALIBRATE)


def test_garbled_or_missing_op_values_fail(tmp_path):
    fake = fake_bench(tmp_path, "", {"v(a)": 0.5, "v(b)": float("nan")})
    assert fake.voltages(["a", "0"]) == {"a": 0.5}
    with pytest.raises(HeadroomError, match="not finite"):
        fake.voltages(["b"])
    with pytest.raises(bench.BenchError, match="no real vector"):
        fake.voltages(["c"])


def test_margins_read_each_mode_and_pmos_sign(tmp_path):
    print("NMOS sink: 0.30 - 0.18 = +120 mV; PMOS source in calibrate mode only: (1.08 - 0.90) - 0.25 = -70 mV")
    vectors = {"@n.xdut.xa.xmn.nsg13_lv_nmos[vdss]": 0.18, "@n.xdut.xa.xmp.nsg13_lv_pmos[vdss]": 0.25}
    fake = fake_bench(tmp_path, "", vectors)
    sources = [{"path": "xdut.xa.xmn", "cell": "sg13_lv_nmos", "nodes": ["dn", "g", "0", "0"], "polarity": "n",
                "modes": bench.BOTH},
               {"path": "xdut.xa.xmp", "cell": "sg13_lv_pmos", "nodes": ["dp", "g", "vdd", "vdd"], "polarity": "p",
                "modes": (bench.CALIBRATE,)}]
    voltages = {"dn": 0.30, "dp": 0.90, "vdd": 1.08, "g": 0.6}
    hold = bench.margins(fake, sources, bench.HOLD, voltages)
    assert [(row["device"], round(row["margin"], 9)) for row in hold] == [("xdut.xa.xmn", 0.12)]
    calibrate = bench.margins(fake, sources, bench.CALIBRATE, voltages)
    assert [round(row["margin"], 9) for row in calibrate] == [0.12, -0.07]
    assert headroom.worst(hold + calibrate)["device"] == "xdut.xa.xmp"
