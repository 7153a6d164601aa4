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
extracted layout, because no block is drawn yet. They are from `signoff sim signoff/bohx2.toml BENCH --corner C` runs
of this tree on 2026-12-24, with no mismatch unless samples are named; the worst-corner column and the ramp figures
come from the clean-clone CI run of the same tree. Rows that are not met, or not yet shown at
every corner and seed, stand in `signoff/pending` with their reasons, and `signoff run signoff/bohx2.toml` gives the
full table at every corner.

| row | limit | typical (tt, 1.2 V, 27 C) | worst corner | bench |
|---|---|---|---|---|
| S11, 1.20 to 1.25 GHz, hold mode | at most -10 dB | -24.3 dB | -10.9 dB (ss_hot) | sparam |
| Phase margin: match, bias reference, VBN follower | at least 45 deg | 147.3, no crossover, 93.9 deg | 92.3 deg, VBN follower (ff_cold) | stability |
| Settling after EN, every bias and output within 1 % | at most 150 ns | 87.1 ns (LOP) | 117.9 ns (ss_hot) | startup |
| Additive output noise at 2.45 GHz (.noise at the held bias point, no folding) | at most -120 dBc/Hz | -142.0 dBc/Hz | -134.4 dBc/Hz (ss_hot) | noise |
| Fundamental rejection, code found by the search on the fitted model, held | at least 30 dB | 24.0 to 28.8 dB in tt samples 2 to 5; sample 1 stops on an unsettled detector; open | 15.4 to 35.4 dB over ff_cold samples; no figure at ss_hot, sf_cold and fs_hot | cal |
| Calibration time, EN to POR_N plus 33 search cycles | at most 1000 ns | 826.4 ns | no figure where the cal bench stops (open) | cal |
| Conversion gain at -15 dBm | at least -12 dB | +2.4 dB | +6.7 dB at ff_cold; no figure at ss_hot, sf_cold and fs_hot (open) | sweep |
| H3 and H4 below 2f, -20 to -10 dBm | at least 20 and 15 dB | 36.0 and 21.5 dB at worst | 23.2 and 18.6 dB at ff_cold; no figure at ss_hot, sf_cold and fs_hot (open) | sweep |
| Supply current, code held, both supplies | at most 16 mA | 10.5 mA | | sweep |
| Power-up calibration with the search RTL in d_cosim, then rejection once two held windows agree | at least 20 dB (function) | 30.0 dB, DONE 808 ns after EN | 0.1 dB (ss_hot), 2.8 dB (sf_cold), 14.7 dB (ff_cold), 16.2 dB (fs_hot); open | powerup |
| The same from a 200 ns supply ramp with EN tied high (own row `function_ramp`) | at least 20 dB | 34.5 dB | 3.3 dB (sf_cold), 7.0 dB (ss_hot), 14.7 dB (ff_cold); open | powerup_ramp |
| Search logic bench | 0 failures | 0 of 10 080 cases; 0 unknown outputs after reset | | logic |

The detector limits the calibration. Its duty servos take about 450 ns to settle at tt and oscillate at ss_hot and
sf_cold, its offset is 0.6 to 0.7 % of the 2f at tt, and the residue moves by 1.3 to 2.1 % of the 2f when DET_EN
falls. These come from the detector bench, which runs outside CI (see below), and from the cal bench.

## Simulation cost

One run of each bench at tt on this tree, on one thread a run. The cal and sweep benches run each sample as one
ngspice session through libngspice, with one start-up of 150 ns, and change the codes with `alter` between windows.

| bench | CPU-minutes a run at tt | budget of the plan | rows |
|---|---|---|---|
| sparam | 0.1 | 2 | s11 |
| noise | 0.5 | 2 | noise |
| stability | 0.2 | 2 | stability |
| startup | 4.8 | 2 | startup |
| logic | 0.5 | 1 | logic_bench, logic_reset |
| cal | 14.4 a sample (71.8 for the five tt samples, one of which stopped early) | 8 a sample | rejection, cal_time, rejection_mid, model_rejection |
| sweep | 13.1 | 10 | h3, h4, gain, idd |
| powerup | 28.5 | 18 | function_typ, function, powerup_rejection, powerup_time |
| powerup_ramp | 28.7 (on the tree before the follower) | 21 | function_ramp |
| detector (outside CI) | 23.3 | 3 | design figures only |

A sample of cal or sweep that stops on an unsettled window costs less, which is the case at the slow corners today.
The clean-clone CI run of this tree took 88 minutes on 8 cores, over the plan's 75 minutes and far over the
specification's aim of 30 minutes. The cal and powerup benches take most of it, and the cal and sweep samples at
ss_hot, sf_cold and fs_hot stop early today, so a detector that settles will make the run longer.

## Design runs outside CI

`make detector` runs the detector bench at the five corners, and `make crossings` runs the short benches at four
corners that cross the sign-off corners (slow and cold, fast and hot at low supply, and the passives against the
transistors); both use `signoff/design/design.toml`, which includes the sign-off configuration. The crossings table
is in `doc/crossings.rst`. The detector bench runs the detector alone (with the bias block) from an ideal SP-SN
source through the subtractor's load resistor and an ideal V1 tone, whose amplitude and DC come from a
whole-circuit run at the same corner that also gives the calibrate-to-hold shift.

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
written to `runs/`), `make detector` and `make crossings` (see Design runs outside CI), and `make core`, `make model`
and `make datasheet`, which are not built yet and fail with a message that says so.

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
  `model_rejection_db` from the model; a window is read only once its halves agree, a detector window only once
  two windows one clock cycle apart agree, and a held rejection only once two windows agree within 0.5 dB;
- `powerup` runs the search RTL in d_cosim (Verilator) with standard-cell buffers between the logic and the analog.
