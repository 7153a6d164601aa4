# bohx2

bohx2 is a self-calibrating CMOS frequency doubler for IHP SG13G2. It turns a 1.20 to 1.25 GHz VCO tone into a
differential 2.40 to 2.50 GHz LO, on sg13_lv devices from 1.08 to 1.32 V and from -40 to 105 C, with no on-chip
filter. The fundamental is removed by active cancellation (*Frequency Doubler Employing Active Fundamental
Cancellation in CMOS*, section II). An NMOS and a PMOS common-source device, each biased at its threshold, rectify
opposite half-cycles of the input. A subtractor takes the difference of their drains, so the even harmonics add and
the fundamental, which is common-mode at its input, cancels. At power-up a search trims the two gate paths (a 7-bit
MIM bank for phase, an 8-bit rppd ladder for gain) until an I/Q residue detector reads zero. The code is then held and
the detector is switched off.

```
RFIN --> match --V1--+--> N gate path + phase bank --> MN (threshold replica + gain ladder) --dN--+ MIM
 (50 ohm,            |                                                                        +--> subtractor --SP,SN--+--> driver --> LOP, LON
  AC-coupled)        +--> P gate path (fixed) ------> MP (VDD - threshold replica) ---------dP--+ MIM                  |
                     +--> RC/CR split --> limiter I + duty servo --> mixer I <-------------------------------------------+
                                      +-> limiter Q + duty servo --> mixer Q <-------------------------------------------+
                                          preamp I --> StrongARM I --> CMPI --+
                                          preamp Q --> StrongARM Q --> CMPQ --+--> bohx2_cal (search) --> GAIN[7:0], PHASE[6:0], DET_EN, DONE
CLK 40 MHz, EN, POR_N ----------------------------------------------------------+
bias: constant-gm reference with start-up and power-on reset
```

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads) in ngspice; none comes from an
extracted layout, because no block is drawn yet. Rows that are not met, or not yet shown at every corner and
seed, stand in `signoff/pending` with their reasons. `signoff run signoff/bohx2.toml` gives the full table at every
corner.

| row | limit | result (typical, 1.2 V, 27 C) | run that made it |
|---|---|---|---|
| S11, 1.20 to 1.25 GHz | at most -10 dB | -24.1 dB, hold mode (-10.8 dB at ss_hot, the worst corner) | `signoff run`, sparam bench |
| Phase margin, match loop | at least 45 deg | 146.6 deg (crossover 450 MHz); 130.1 deg at ff_cold, the worst corner | `signoff run`, stability bench |
| Phase margin, bias reference | at least 45 deg | loop gain -5.8 dB at DC, no crossover at any corner | `signoff run`, stability bench |
| Settling after EN | at most 150 ns | 148.3 ns (slowest node LON); 192.0 ns at ss_hot and 150.7 ns at sf_cold, open | `signoff run`, startup bench |
| Calibration time, POR_N plus 33 search cycles | at most 1000 ns | 826.4 ns (POR_N 1.4 ns after EN) | `signoff run`, cal bench |
| Fundamental rejection, code found by the search on the fitted model and held on transistors | at least 30 dB | 34.0 dB at -15 dBm with no mismatch; 0.1 to 21.6 dB over five mismatch samples (-7.9 to 28.7 dB over all corners), open | `signoff run`, sweep and cal benches |
| Rejection at mid code, detector off | printed | 16.7 to 34.5 dB over five mismatch samples | `signoff run`, cal bench |
| Conversion gain at -15 dBm | at least -12 dB | +2.2 dB (-8.3 dB at ss_hot) | `signoff run`, sweep bench |
| H3 and H4 below 2f, -20 to -10 dBm | at least 20 and 15 dB | 35.7 and 21.5 dB at worst; H3 is open at ss_hot, fs_hot and sf_cold | `signoff run`, sweep bench |
| Supply current, code held, both supplies | at most 16 mA | 10.4 mA | `signoff run`, sweep bench |
| Power-up calibration on transistors with the search RTL in d_cosim, then rejection with the detector off | at least 20 dB (function) | 27.5 dB, DONE 808 ns after EN; 18.4 dB at ff_cold, 12.5 dB at fs_hot, 2.7 dB at sf_cold and -2.1 dB at ss_hot, open | `signoff run`, powerup bench |
| Additive output noise at 2.45 GHz (.noise estimate at the held bias point, no folding) | at most -120 dBc/Hz | -141.8 dBc/Hz (4.2 nV/sqrt(Hz) against a 72 mV carrier); -134.1 dBc/Hz at ss_hot | `signoff run`, noise bench |
| Search logic bench | 0 failures | 0 of 10 080 cases; 0 unknown outputs after reset | `signoff run`, logic bench |

The figures come from the clean-clone CI run (`.ci/run`, that is `signoff run signoff/bohx2.toml`) of this tree on
2026-12-24, all from the schematic.

## Set-up and use

Two commands do all of the set-up on a fresh machine with the chip tools installed:

| command | what it does |
|---|---|
| `make typ` | builds everything from source and runs every bench at the typical corner |
| `.ci/run` (that is, `make test`) | installs the system and Python packages, builds, runs the unit tests and the whole sign-off |

The project needs these tools on the machine: ngspice 45 (with d_cosim and `vlnggen`), xschem, Verilator, Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run
signoff/bohx2.toml` ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which CI prints.

Other targets are `make corners` (the whole sign-off), `make cal` (power-up calibration on transistors at typical,
written to `runs/`), and `make core`, `make model` and `make datasheet`, which are not built yet and fail with a
message that says so.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted to `build/xschem/` |
| `spice/` | the levels above the leaves: `bohx2_det` and the top `bohx2` |
| `rtl/` | the search `bohx2_cal` and its d_cosim wrapper |
| `model/` | the Python model of residue and detector, and the search harness (cocotb on Verilator) |
| `measure/` | tone phasors from ngspice waveforms, used by every bench that needs a spectrum |
| `benches/` | ngspice decks, command benches and their post scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests (pytest), the logic tests, and test inputs in `tests/cases/` |
| `doc/` | design review, design failures |

## What the sign-off does not show by itself

The configuration is of kind `models`. In that kind `signoff` does not check that the corners are present, that the
blocks are transistors, that a cell was extracted, or that a script's figure comes from a simulation. In this tree:

- every bench simulates the whole circuit with every analog block as transistors from the xschem netlists, at the
  corner that `signoff` hands over (`$SIGNOFF_HEADER` in the command benches, the corner's models in the decks);
- no block is drawn yet, so every figure comes from the schematic with estimated wire loads, never from an extracted
  layout; the rows that ask for the extracted core stay in `signoff/pending`;
- the cal and sweep benches fit the model from their own transient of the whole circuit, run the search RTL on it,
  and hold the found code on the transistors, so their rejection figures come from the transistors and
  `model_rejection_db` from the model;
- `powerup` runs the search RTL in d_cosim (Verilator) with standard-cell buffers between the logic and the analog.
