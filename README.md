# bohx2

bohx2 is a self-calibrating CMOS frequency doubler for IHP SG13G2. It turns a 1.20 to 1.25 GHz VCO tone into a
differential 2.40 to 2.50 GHz LO, on sg13_lv devices from 1.08 to 1.32 V and from -40 to 105 C, with no on-chip
filter. The fundamental is removed by active cancellation (*Frequency Doubler Employing Active Fundamental
Cancellation in CMOS*, section II). An NMOS and a PMOS common-source device, each biased at its threshold, rectify
opposite half-cycles of the input. A subtractor takes the difference of their drains, so the even harmonics add and
the fundamental, which is common-mode at its input, cancels. At power-up a search trims the two gate paths (a 7-bit
MIM bank for phase, an 8-bit rppd ladder for gain) until an I/Q residue detector reads zero. The detector reads SP-SN through an isolation stage, its
limiters' duty servos sense the LO at the mixer switch gates, and its preamps are auto-zeroed in the search's settle
cycles. The code is then held and the detector is switched off.

```
RFIN --> match --V1--+--> N gate path + phase bank --> MN (threshold replica + gain ladder) --dN--+ MIM
 (50 ohm,            |                                                                        +--> subtractor --SP,SN--+--> driver --> LOP, LON
  AC-coupled)        +--> P gate path (fixed) ------> MP (VDD - threshold replica) ---------dP--+ MIM                  |
                     +--> RC/CR split --> limiter I + duty servo --> mixer I <--+                                      |
                                      +-> limiter Q + duty servo --> mixer Q <--+------ isolation stage <--------------+
                                          preamp I (auto-zero) --> StrongARM I --> CMPI --+
                                          preamp Q (auto-zero) --> StrongARM Q --> CMPQ --+--> bohx2_cal (search) --> GAIN[7:0], PHASE[6:0], DET_EN, AZ, DONE
CLK 40 MHz, EN, POR_N ----------------------------------------------------------+
bias: constant-gm reference with start-up and power-on reset
```

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads) in ngspice; none comes from an
extracted layout, because no block is drawn yet. They are from the clean-clone CI run of commit 5041749 on 2026-12-24
(`signoff run signoff/bohx2.toml` inside `.ci/run`), with no mismatch unless samples are named. That run ended
SIGNOFF FAIL only because the calibration-time row was missing from the pending list while two sf_cold samples gave
no figure; the row is listed again, and the run has not been repeated. Rows that are not met,
or not yet shown at every corner and seed, stand in `signoff/pending` with their reasons.

| row | limit | typical (tt, 1.2 V, 27 C) | worst corner | bench |
|---|---|---|---|---|
| S11, 1.20 to 1.25 GHz, hold mode | at most -10 dB | -24.2 dB | -11.0 dB (ss_hot); no operating point at sf_cold in the CI run of commit bddb7ff (open) | sparam |
| Phase margin: match, bias reference, VBN follower | at least 45 deg | 147.3, no crossover, 93.9 deg | 92.3 deg, VBN follower (ff_cold) | stability |
| Phase margin: the two duty-servo loops | at least 45 deg | no figure: the gate duties still move when the bench reads them (open) | no figure at any corner (open) | stability |
| Settling after EN, every bias and output within 1 % | at most 150 ns | 87.8 ns (LOP) | 124.2 ns (ss_hot, detector bias) | startup |
| Additive output noise at 2.45 GHz (.noise at the held bias point, no folding) | at most -120 dBc/Hz | -142.1 dBc/Hz | -134.5 dBc/Hz (ss_hot) | noise |
| Fundamental rejection, code found by the search on the fitted model, held | at least 30 dB | 51.4, 27.4, 39.2, 43.8 and 30.0 dB over the five samples (open) | 2.4 to 3.5 dB at ss_hot, 10.2 to 11.6 dB at ff_cold, 9.8 to 17.1 dB at sf_cold (two samples stop), 19.9 to 25.6 dB at fs_hot | cal |
| Calibration time, EN to POR_N plus 36 search cycles | at most 1000 ns | 901.4 ns | 902.2 ns (ss_hot); 901.5 ns in every sf_cold sample once held windows are read again (`signoff sim`) | cal |
| Conversion gain at -15 dBm | at least -12 dB | +2.8 dB | -9.6 dB (ss_hot) | sweep |
| H3 and H4 below 2f, -20 to -10 dBm | at least 20 and 15 dB | 34.8 and 21.7 dB at worst | H3 11.9 dB (sf_cold, open), H4 18.1 dB (ff_cold) | sweep |
| Supply current, code held, both supplies | at most 16 mA | 10.5 mA | | sweep |
| Power-up calibration with the search RTL in d_cosim, then rejection once two held windows agree | at least 20 dB (function) | 37.5 dB, DONE 883 ns after EN | 3.5 dB (ss_hot), 17.9 dB (sf_cold), 22.5 dB (fs_hot), 9.3 dB (ff_cold); open | powerup |
| The same from a 200 ns supply ramp with EN tied high (own row `function_ramp`) | at least 20 dB | 37.0 dB, DONE 928 ns after EN crosses half the supply | 3.5 dB (ss_hot), 9.3 dB (ff_cold), 17.9 dB (sf_cold), 22.5 dB (fs_hot); open | powerup_ramp |
| Search logic bench | 0 failures | 0 of 10 080 cases, at most 36 cycles; 0 unknown outputs after reset | | logic |

The detector has an isolation stage between SP/SN and the mixers, a duty servo in each limiter that senses the LO
at the mixer switch gates, and auto-zeroed, source-degenerated preamps. At tt the found code holds 27 to 51 dB over
the samples. The slow and fast corners still fail, for two reasons found with the cal fits and the detector bench.
The detector's axes turn with the delay of the LO path, so the I axis stands at 23 to 41 deg to the gain trim's
direction over the tt samples but at -104 to +83 deg over all corners, and the search converges only within about
45 deg. The duty servo's sense pair answers only below balance, so 0.3 to 1.0 % of duty error is left at the switch
gates, which turns the 2f into DC after the auto-zero. The table above is from the CI run of commit 5041749, before
the degenerated preamps, the larger comparators and the cal bench's repeated held windows. Since then, `signoff sim`
gave the same power-up result at tt (37.5 dB, the same code) and a figure in every sf_cold sample (rejection 8.0 to
17.1 dB, calibration time 901.5 ns).

### Detector bench

The detector bench (`make detector`, outside CI) ran nominal at the five corners and with five mismatch seeds at tt
(`signoff sim signoff/design/design.toml detector --corner C`, schematic, after the degenerated preamps and the larger
comparators). Offsets, duty error, shift and ripple are referred to SP-SN in % of the 2f there. Figures outside the
plan's budget are marked open.

| figure | budget | tt | tt, five seeds | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| offset of the I axis, worst of eight 2f phases | 1.1 % | 1.16 (open) | 0.48 to 1.74 (open) | 1.50 (open) | 0.97 | 0.32 | 0.63 |
| offset of the Q axis | 1.1 % | 0.99 | 0.74 to 2.50 (open) | 1.58 (open) | 0.85 | 0.18 | 0.46 |
| LO duty error at the switch gates, worst of four | 0.15 % | 0.31 (open) | 0.45 to 0.77 (open) | 0.57 (open) | 0.35 (open) | 0.97 (open) | 0.99 (open) |
| calibrate-to-hold shift at mid code | 0.45 % | 0.15 | 0.15 to 0.19 | 0.16 | 0.22 | 0.45 | 0.13 |
| baseband settling to 2 % of a residue step | 1 cycle | 2.8 (open) | 1.4 to 4.0 (open) | 2.0 (open) | 3.9 (open) | 2.0 (open) | 1.4 (open) |
| ripple at the decision instant | | 0.047 | 0.044 to 0.048 | 0.031 | 0.097 | 0.035 | 0.038 |
| angle between the I and Q axes (deg) | | -108.5 | -111.2 to -102.2 | -120.4 | -103.0 | -135.5 | -111.4 |
| axis gain, I and Q (mV at the comparator per % of the 2f) | | 33.3, 34.1 | 30.7 to 35.1 | 21.7, 21.9 | 40.4, 41.4 | 29.9, 30.8 | 22.5, 22.7 |
| LO settled after DET_EN (ns) | | 335 | 310 to 360 | 660 | 235 | 535 | 335 |
| CPU-minutes | 3 | 20 (all six runs at once) | | 18.0 | 19.1 | 16.8 | 15.6 |

## Simulation cost

One run of each bench at tt, on one thread a run, from the clean-clone CI run of commit 5041749 (wall time of each run
with all eight cores busy, which is its CPU time). Every run uses `method=gear reltol=1e-3` with a 1 Tohm shunt on
each node; the relative tolerance of 1e-4 used before cost half as much again for the same figures. The cal and sweep
benches run each sample as one ngspice session through libngspice, with one start-up of 150 ns, and change the codes
with `alter` between windows.

| bench | CPU-minutes a run at tt | budget of the plan | rows |
|---|---|---|---|
| sparam | 0.1 | 2 | s11 |
| noise | 0.5 | 2 | noise |
| stability | 2.5 (it stops at the duty-servo loops, see the results) | 2 | stability |
| startup | 7.8 | 2 | startup |
| logic | 0.6 | 1 | logic_bench, logic_reset |
| cal | 12.0 a sample (60.2 for the five tt samples) | 8 a sample | rejection, cal_time, rejection_mid, model_rejection |
| sweep | 11.6 | 10 | h3, h4, gain, idd |
| powerup | 26.1 | 18 | function_typ, function, powerup_rejection, powerup_time |
| powerup_ramp | 28.7 | 21 | function_ramp |
| detector (outside CI) | 17.5 (15.6 to 19.1 at the other corners) | 3 | the detector's budgets, rows of `signoff/design/design.toml` |

The new detector (AC-coupled limiter stages, duty sensors, isolation stage, three-stage preamps) costs more a
simulated microsecond than the old one, and the search now takes 36 cycles, so the powerup benches run longer. The
clean-clone CI run of commit 5041749 took 102 minutes on 8 cores, and that of commit bddb7ff, with the detector bench outside CI, 91 minutes, within the 120 that a run may take but over the plan's 75 minutes and far over the specification's aim
of 30 minutes.

## Design runs outside CI

`make detector` runs the detector bench at the five corners, nominal and with five mismatch samples a corner, and
`make crossings` runs the short benches at four corners that cross the sign-off corners (slow and cold, fast and hot
at low supply, and the passives against the transistors). Both use `signoff/design/design.toml`, which includes the
sign-off configuration and holds the detector's budgets as rows. The crossings table is in `doc/crossings.rst`.

The detector bench first runs the whole circuit at mid code, one clock period at a time from the end of the
auto-zero, until two calibrate-mode reads of the residue at SP-SN agree, then drops DET_EN and reads again until two
hold-mode reads agree; their difference is the calibrate-to-hold shift. It then runs the detector alone (with the bias
block) from an ideal SP-SN source through the subtractor's load resistor and an ideal V1 tone with the whole circuit's
amplitude and DC. The detector is stepped one clock period at a time until the duty servos and the four gate duties
hold still, and then through twelve windows (known fundamental residues for the gains and the settling, and a pure
2f at eight phases for the offsets), each read once a clock period agrees with the one before it. The bench runs
outside CI because it costs 15 to 20 CPU-minutes a corner (the LO alone needs 235 to 660 ns to settle), which would
take the CI run to about 113 of its 120 minutes.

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
