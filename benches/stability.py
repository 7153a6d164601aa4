"""Phase margin of every feedback loop, by Tian's method at a break inside the cell"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loopgain  # noqa: E402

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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    cells_text = cells.read_text()
    for loop in LOOPS:
        probe = f"loop{loop['name']}"
        levels, driving = probed_netlist(cells_text, loop, probe)
        levels_path = folder / f"levels_{loop['name']}.spice"
        levels_path.write_text(levels)
        deck = folder / f"loop_{loop['name']}.sp"
        deck.write_text(deck_text(header, cells, levels_path, loop, probe, driving))

        # run both injections
        print(f"running loop {loop['name']}", flush=True)
        log = deck.with_suffix(".log")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode or re.search(r"(?m)^\s*Error", text):
            raise BenchError(f"ngspice failed on loop {loop['name']}; see {log}")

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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopgain.LoopError, KeyError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
