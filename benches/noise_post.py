"""Additive output noise against the transient carrier"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import tones  # noqa: E402

F_IN = 1.225e9
PERIODS = 12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # noise density at 2.45 GHz, V/sqrt(Hz) differential
    lines = [line.split() for line in (folder / "noise.txt").read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0][:2] != ["frequency", "onoise_spectrum"]:
        raise ValueError("noise.txt holds no onoise_spectrum")
    frequency, density = float(lines[1][0]), float(lines[1][1])
    if abs(frequency - 2 * F_IN) > 0.1e9 or not density > 0:
        raise ValueError(f"noise.txt: {density} V/sqrt(Hz) at {frequency} Hz")

    # carrier: the 2f amplitude over whole periods after the output settled
    waves = tones.read_wrdata(folder / "carrier.txt")
    start = waves.time[-1] - PERIODS / F_IN
    carrier = abs(tones.phasors(waves, ("v(lop)", "v(lon)"), F_IN, (2,), start, PERIODS)[2])
    if not carrier > 0:
        raise ValueError("no carrier at 2f")

    print(f"carrier_mv = {carrier * 1e3:.5g}")
    print(f"noise_nv_rt_hz = {density * 1e9:.5g}")
    print(f"noise_dbc_hz = {20 * math.log10(density / (carrier / math.sqrt(2))):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"noise post failed: {error}", file=sys.stderr)
        sys.exit(1)
