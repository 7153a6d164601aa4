# bohx2

bohx2 is a self-calibrating CMOS frequency doubler for IHP SG13G2. It turns a 1.20 to 1.25 GHz VCO tone into a
differential 2.40 to 2.50 GHz LO, on sg13_lv devices from 1.08 to 1.32 V and from -40 to 105 C, with no on-chip
filter. The fundamental is removed by active cancellation (*Frequency Doubler Employing Active Fundamental
Cancellation in CMOS*, section II). An NMOS and a PMOS common-source device, each biased at its threshold, rectify
opposite half-cycles of the input. A subtractor takes the difference of their drains, so the even harmonics add and
the fundamental, which is common-mode at its input, cancels. At power-up a search trims the two gate paths (a 7-bit
MIM bank for phase, an 8-bit rppd ladder for gain) until an I/Q residue detector reads zero. The detector reads SP-SN through an isolation stage, its
limiters' duty servos sense the LO at the mixer switch gates, and its preamps are auto-zeroed in the search's settle
cycles. A second auto-zero mode stores the preamps' live input, so that the search can read the sign of a code step
with the detector's offsets cancelled. The code is then held and the detector is switched off.

```
RFIN --> match --V1--+--> N gate path + phase bank --> MN (threshold replica + gain ladder) --dN--+ MIM
 (50 ohm,            |                                                                        +--> subtractor --SP,SN--+--> driver --> LOP, LON
  AC-coupled)        +--> P gate path (fixed) ------> MP (VDD - threshold replica) ---------dP--+ MIM                  |
                     +--> RC/CR split --> limiter I + duty servo --> mixer I <--+                                      |
                                      +-> limiter Q + duty servo --> mixer Q <--+------ isolation stage <--------------+
                                          preamp I (auto-zero) --> StrongARM I --> CMPI --+
                                          preamp Q (auto-zero) --> StrongARM Q --> CMPQ --+--> bohx2_cal (search) --> GAIN[7:0], PHASE[6:0], DET_EN, AZ, AZL, DONE
CLK 40 MHz, EN, POR_N ----------------------------------------------------------+
bias: constant-gm reference with start-up and run flag (POR_N)
```

## Results

All figures below come from the schematic (xschem netlists with estimated wire loads) in ngspice; none comes from an
extracted layout, because no block is drawn yet. They are from the clean-clone CI run of commit 8915381 on 2026-12-26
(`signoff run signoff/bohx2.toml` inside `.ci/run`), with no mismatch unless samples are named; that run ended
SIGNOFF OPEN. Rows that are not met, or not yet shown at every corner and seed, stand in `signoff/pending` with their
reasons. The conversion gain is the 2f power in the 100 ohm load over the power available from the 50 ohm source.

| row | limit | typical (tt, 1.2 V, 27 C) | worst corner | bench |
|---|---|---|---|---|
| S11, 1.20 to 1.25 GHz, hold mode | at most -10 dB | -29.9 dB | -17.8 dB (ff_cold) | sparam |
| Phase margin: match, bias reference, VBN follower | at least 45 deg | 153.4, no crossover, 91.1 deg | 87.8 deg, VBN follower (ff_cold) | stability |
| Phase margin: the two duty-servo loops | at least 45 deg | no figure: the gate duties still move when the bench reads them (open) | no figure at any corner (open) | stability |
| Settling after EN, every bias and output within 1 % | at most 150 ns | 68.3 ns (LOP) | 85.5 ns (ss_hot, LOP) | startup |
| Additive output noise at 2.45 GHz (.noise at the held bias point, no folding) | at most -120 dBc/Hz | -141.7 dBc/Hz (carrier 89.2 mV pk) | -138.3 dBc/Hz (fs_hot, carrier 55.1 mV pk) | noise |
| Fundamental rejection, code found by the search on the fitted model, held | at least 30 dB | 24.8, 23.2, 21.8, 20.5 and 22.7 dB over the five samples (open) | 26.7 to 35.1 dB at ss_hot, 18.6 to 26.1 dB at ff_cold, 18.8 to 35.8 dB at sf_cold, 18.9 to 35.1 dB at fs_hot (open) | cal |
| Calibration time, EN to POR_N plus 35 search cycles | at most 1000 ns | 876.4 ns | 877.2 ns (ss_hot) | cal |
| Conversion gain at -15 dBm, power into 100 ohm over available power | at least -12 dB | +0.95 dB | -3.7 dB (fs_hot) | sweep |
| H3 and H4 below 2f, -20 to -10 dBm | at least 20 and 15 dB | 17.1 and 20.9 dB at worst (H3 open) | H3 12.4 dB (fs_hot, open), H4 17.9 dB (ff_cold) | sweep |
| Supply current, code held, both supplies | at most 16 mA | 13.6 mA | 15.7 mA (ff_cold, printed) | sweep |
| Power-up calibration with the search RTL in d_cosim, then rejection once two held windows agree | at least 20 dB (function) | 24.2 dB, DONE 857 ns after EN | 21.2 dB (fs_hot); 32.3 dB at ss_hot, 28.5 dB at ff_cold, 24.2 dB at sf_cold | powerup |
| The same from a 200 ns supply ramp with EN tied high (own row `function_ramp`; a 2 us ramp fails) | at least 20 dB | 24.3 dB, DONE 903 ns after EN crosses half the supply | 21.2 dB (fs_hot); 32.2 dB at ss_hot, 28.5 dB at ff_cold, 24.1 dB at sf_cold | powerup_ramp |
| Search logic bench | 0 failures | 0 of 34 992 cases, at most 35 cycles; 0 unknown outputs after reset; 477 misses of the search's own, listed (Search, below) | | logic |
| Saturation margin, every listed current source and tail, calibrate and hold mode | at least 50 mV | 187 mV (VBN follower tail XMBT) | 57.4 mV (ss_hot, isolation sink XMKP) | headroom |
| Subtractor CMRR at 1.225 GHz, hold mode | at least 20 dB | 23.0 dB | 21.2 dB (fs_hot) | headroom |
| Largest voltage across two terminals of an sg13_lv device, operating point | at most 1.32 V at ff_cold | 1.20 V | 1.32 V (ff_cold, rail to rail, clock inverter) | headroom |
| Largest voltage at the AC-coupled nodes over one settled clock period, calibrate mode, -15 dBm | at most 1.42 V at ff_cold | 1.33 V (mixer gate GL) | 1.40 V (ff_cold, isolation gate GN) | headroom |

In hold mode, and at -10 dBm in either mode, the AC-coupled gates exceed 1.42 V (failing).

The RF path and the bias now hold their operating points at 1.08 V and at both temperature ends: the match's PMOS is
a current source set from the constant-gm reference, the driver's followers are AC-coupled with their own gate bias,
the subtractor's input common mode comes from a replica stack, the VBN follower's tail copies a low-density diode of
its own, and every gated detector node is tied to a rail in hold. The `headroom` bench lists each current source and
tail by name and prints its saturation margin in both modes, the subtractor's CMRR at 1.225 GHz and the largest
voltage across any device; its rows are above.

The search now learns the detector's axes at power-up (Search, below), and the power-up calibration on transistors
holds 20 dB at every corner from EN and from a supply ramp (21.2 dB at worst, fs_hot). The rejection row still
fails at every corner, tt included, for the detector's own offset: the search nulls the detector, and the model
fitted in each cal sample agrees with the transistors within 0.8 dB at the found code, and the held residue there is
still 1.6 to 11.7 % of the 2f (35.8 to 18.6 dB). The LO duty at the mixer switch gates is off by 1.15 to 2.27 % over the
corners: the duty servo balances only the difference of the two gate duties, and in five detector runs at tt their
error followed the mixer common mode, which came down from 0.55 V to about 0.3 V so that the detector's sources keep
their margin at 1.08 V and its gates stay within the stress limit. That duty error turns the 2f into DC after the
auto-zero (`doc/failures.rst`, Detector, with four attempts). The cal bench prints the detector's geometry at every
corner and seed (each axis's angle to the gain trim's residue vector, the trim angle and the I/Q angle, from the
model it fits), and the learning tests' margin: the smallest change that a test gives either comparator, against the
drift of the mixer outputs over a test's 37.5 ns at mid code before the first test. From the same CI run, over the
five samples of each corner (degrees; changes and drift in % of the 2f along each axis):

| corner | I axis to gain trim | Q axis to gain trim | phase trim to gain trim | Q axis to I axis | largest fit misfit | smallest test change | largest drift | readings the drift could flip |
|---|---|---|---|---|---|---|---|---|
| tt | +26.8 to +30.6 | -82.3 to -80.4 | -128.2 to -124.8 | -111.6 to -107.8 | 0.012 | 1.29 | 0.010 | 0 |
| ss_hot | -78.7 to -73.0 | +164.4 to +169.2 | -134.2 to -129.5 | -122.5 to -112.1 | 0.053 | 0.18 | 0.017 | 0 |
| ff_cold | +81.1 to +82.9 | -20.3 to -18.7 (+151.6 in sample 1) | -125.5 to -116.1 | -102.3 to -100.6 (+68.6 in sample 1) | 0.051 | 0.20 | 0.009 | 0 |
| sf_cold | -48.4 to -30.5 | -174.0 to -165.6 | -135.6 to -131.5 | -139.8 to -122.0 | 0.029 | 0.095 | 0.051 | 0 |
| fs_hot | -19.6 to -14.6 | -127.1 to -122.9 | -126.7 to -119.8 | -110.8 to -103.4 | 0.021 | 0.26 | 0.009 | 0 |

The smallest change is that of a test whose direction lies near a gradient's boundary, where its sign matters least;
the drift stays below it in every sample. In ff_cold sample 1 the fitted Q axis stands
about 170 deg from the other four samples' (its I axis does not); the search, which learns the axes, found a code of
26.1 dB there, the best at that corner, and the cause of the turned fit was not looked into. Each axis is fitted from
4 to 8 readings inside the linear range; 15 of the 25 samples needed one or two further fine sets for that.

### Detector bench

The detector bench (`make detector`, outside CI) ran nominal at the five corners and with five mismatch seeds at tt
(`signoff sim signoff/design/design.toml detector --corner C`, schematic, on the tree with the mixer common mode near
0.3 V). Offsets, duty error, shift and ripple are referred to SP-SN in % of the 2f there. Figures outside the plan's
budget are marked open. At ff_cold the bench stops: window 5 of the detector alone has not settled within 8 reads.

| figure | budget | tt | tt, five seeds | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| offset of the I axis, worst of eight 2f phases | 1.1 % | 1.97 (open) | 0.25 to 5.00 (open) | 1.63 (open) | no figure | 3.97 (open) | 0.51 |
| offset of the Q axis | 1.1 % | 1.67 (open) | 0.86 to 5.64 (open) | 1.28 (open) | no figure | 2.80 (open) | 0.37 |
| LO duty error at the switch gates, worst of four | 0.15 % | 1.21 (open) | 0.49 to 2.49 (open) | 1.52 (open) | no figure | 2.27 (open) | 1.15 (open) |
| calibrate-to-hold shift at mid code | 0.45 % | 0.16 | 0.14 to 0.18 | 0.11 | no figure | 0.36 | 0.09 |
| baseband settling to 2 % of a residue step | 1 cycle | 2.0 (open) | 2.0 (open) | 2.0 (open) | no figure | 2.0 (open) | 2.0 (open) |
| ripple at the decision instant | | 0.087 | 0.082 to 0.094 | 0.052 | no figure | 0.067 | 0.082 |
| angle between the I and Q axes (deg) | | -108.4 | -111.5 to -104.7 | -119.1 | no figure | -133.8 | -111.5 |
| axis gain, I and Q (mV at the comparator per % of the 2f) | | 28.1, 28.5 | 24.5 to 29.7 | 22.8, 22.8 | no figure | 23.1, 23.9 | 22.9, 23.3 |
| LO settled after DET_EN (ns) | | 385 | 360 to 410 | 610 | no figure | 210 | 360 |

These runs were not timed; on the tree before they cost 15.6 to 19.1 CPU-minutes a corner (5 in the plan).

### Live auto-zero

Each preamp stores the output of its second stage on CSP and CSN against VREF, in one of two modes. The search uses
the live mode for its learning tests: it stores the live input at code A, moves the code to B, and reads the sign of
the change on both comparators, so the detector's offsets drop out of the reading. The two inputs come from the logic
through standard-cell buffers and are never high together.

| AZ | AZL | preamp |
|---|---|---|
| low | low | amplifies the change of its input since the last store |
| high | low | inputs parked, its own offset stored |
| low | high | live input stored, offsets included |

The comparators fire on CLK's falling edge (a NOR of CLK and DET_ENB clocks them) and their output latches hold each
decision through the precharge, so the logic reads it on the next rising edge, where the codes move.

The `liveaz` bench (`signoff sim signoff/design/design.toml liveaz --corner C`, outside CI, 10.7 CPU-minutes at
tt) first measures the detector's gain at the mixer outputs. It runs the detector alone with an ideal SP-SN
(150 mV of 2f and fundamental residues of 2 % at four phases) and a 200 mV V1 tone, and fails if an output still
moves over a window's last clock period or differs between the first and a repeated window. It then runs one preamp
alone at its bias, with a comparator on the gated falling-edge clock and a second comparator for the clock load. The
input comes from a differential source through 1.5 kohm a side and always carries an offset of 3 % of the 2f.
DET_EN rises from hold four cycles before the first test. Each test stores for one clock cycle at a level A, and the
input steps to B with a 1 ns ramp as AZL falls; the outputs are read before each of the next three falling edges and
the decisions at the rising edges after them. Levels are in % of the 2f at SP-SN, through the smaller of the two
measured gains. The bench fails on a wrong decision and on a comparator output that strays more than 10 % of the
supply from its rail before the next falling edge. It ran nominal only (no mismatch samples), on the schematic:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| detector gain at the mixer outputs, I and Q (mV per % of the 2f) | 0.459, 0.465 | 0.454, 0.454 | 0.465, 0.474 |
| 0.3 % of the 2f at the preamp input (uV) | 137.6 | 136.1 | 139.6 |
| gain to a 2 % step, read at the first falling edge after AZL falls and two cycles later | 52.4, 55.2 | 42.9, 46.4 | 62.7, 64.9 |
| gain of a step stored at 13 % and at 23 % of the 2f, over that at 3 % | 1.003, 0.955 | 1.053, 1.021 | 0.975, 0.902 |
| error left by the store, at the input (% of the 2f) | -0.015 | 0.027 | -0.021 |
| droop over two cycles, at the input (uV) | 0.82 | 1.48 | 0.31 |
| smaller output after a step of 0.3 % at the first falling edge (mV) | 7.19 | 5.93 | 8.68 |
| wrong decisions (steps of 0.3 and 2 % each way, three reads each) | 0 | 0 | 0 |
| least time from a settled comparator output to the read edge, preamp alone and CMPI/CMPQ (ns) | 11.15, 11.34 | 10.75, 10.71 | 11.82, 11.77 |
| largest stray from the rail from the read edge to the next falling edge, the same (mV) | 0.024, 0.028 | 0.022, 0.025 | 0.018, 0.029 |

As a control, the same 0.3 % steps after a one-cycle auto-zero with parked inputs decide with the offset's sign both
ways at every corner, so the offset would win without the live store. The gain at 13 % includes what is left of the
10 % level change at the start of its store. Note that the detector gain at the mixer outputs is about 0.46 mV per %,
so a 0.3 % step is about 0.14 mV at the preamp input, and the preamp's gain sets the decision's margin against the
comparator's offset (1.1 to 1.6 mV, estimated).

Until the first store after DET_EN rises from hold, the storage nodes follow the second stage up: at ss_hot they sit
at 0.48 V against a VREF of 0.22 V, which leaves the third stage's tail 0.11 V (in triode). The first live store
brings them to 0.35 V (tail at 0.22 V), four stores to within 14 mV of VREF and eight to within 5 mV. The search
therefore holds AZ (parked inputs) over the first two of its three wait cycles, so that the storage starts the
learning tests near VREF; the storage nodes were not read again after that change.

### Search

`bohx2_cal` counts rising clock edges from EN. EN must rise only once VDD and VDDD have settled and the input tone
is present, because POR_N reports that the bias reference runs and does not sense the supply level. EN tied high was
run only from a 200 ns supply ramp. From a 2 us ramp the search runs on the rising supply and fails. The code is found
once, at the input level, temperature and supply of the calibration, and is not tracked. Cycle EN to calibrate again
after any of them moves: at tt the code found at -15 dBm gives 11.5 dB of fundamental rejection at -20 dBm and 15.1 dB
at -10 dBm (sweep bench, schematic). The search learns, for each comparator, the code direction along which its
reading changes, and then steps each axis's error toward zero along the direction that leaves the other comparator's
reading unchanged, so the detector's axes may stand at any angle to the trims.

| rising edges after EN | what the search does |
|---|---|
| 1 | DET_EN rises ahead of the synchroniser, so that the limiters, mixers and preamps start with the bias |
| 1, 2 | two-flop synchroniser of the clear |
| 3 to 5 | wait for the bias and the LO; AZ high from edge 3 to edge 5, then a cycle with AZ and AZL low |
| 6 to 14 | four learning tests of two cycles: AZL high for a cycle at code A, then the code steps by 16 codes along a test direction; both comparators fire at the falling edge after the step and the logic reads them at the next rising edge |
| 14 to 16 | offset auto-zero with parked inputs, back at mid code |
| 17 to 22 | six coarse steps of one cycle |
| 24 to 34 | six fine steps of two cycles |
| 35 | DONE rises and DET_EN falls; the code is held |

The first two tests step the gain and then the phase code, which places each comparator's code gradient in a
quadrant. The third halves the quadrant of I's gradient, and the fourth halves Q's, or, when the third test has
already placed Q too, halves I's octant. Each gradient is then taken at the centre of its sector, within 22.5 deg
of the true one (11.25 deg where the fourth test refined it), and gradients that read parallel or opposite are split
by one unit in the sense that holds at every measured corner.
Each axis steps along the direction square to the other's gradient, by a step list (72 to 0.5 codes) scaled by
1/|sin| of the angle between the gradients (capped at 22.5 deg), so that its reach of up to 374 codes exceeds the
largest coefficient of a range corner. A move that would leave the range slides along the edge it would cross.

The `logic` bench runs the RTL on Verilator against the model of the detector (signs only, with the comparators
firing on the falling edge and a live store giving the sign of the change), over 34 992 cases: the I axis at every
15 deg of the full turn, the Q axis 65 to 150 deg from it, the phase trim 111, 131 and 151 deg from the gain trim,
trim strength ratios of 0.6, 1.16 and 1.6, offsets of up to 1.5 % on each axis, and optima over the whole range and
beyond it. It fails a case when DONE never rises, rises after more than 35 cycles, leaves the detector on, leaves
an unknown output, or gives a code out of range; a case below 30 dB with its optimum inside the range, or more than
1 dB under the best code in range with its optimum outside, is a miss. Misses are listed in the bench's output and
in `misses.txt` of its run folder, and counted in three kinds:

| figure (logic bench, this tree) | value |
|---|---|
| failures, of 34 992 cases; unknown outputs after reset | 0; 0 |
| largest cycle count from EN | 35 |
| misses, optimum and detector zero inside the range, detector zero at 30 dB or better (the search's own) | 477 |
| misses, optimum inside the range, detector zero itself below 30 dB (the offsets') | 1 322 |
| misses, optimum inside the range, detector zero at 30 dB or better but beyond the code range (the offsets') | 807 |
| misses, optimum outside the range | 6 847 |
| worst rejection with the optimum inside the range, and where the search's own misses are counted | 6.26 dB, 15.82 dB |

A search that nulls the detector cannot pass where the detector's own zero is below 30 dB or beyond the code range;
the offsets put it there in 2 184 and 7 084 of the 21 168 cases with the optimum inside the range. The aim is no
miss of the search's own; about three quarters of them reach 27 dB or better and end a median of 2.3 codes from the
detector's zero (a reading of `misses.txt` with the model, not a bench figure).

The cal bench fits each detector axis only from readings inside the preamps' linear range of 95 mV. The
`preamp_linear` bench (`signoff sim signoff/design/design.toml preamp_linear --corner C`, outside CI, about a
CPU-minute) auto-zeroes one preamp with parked inputs, ramps its input through its whole swing and finds the
output level up to which the incremental gain stays within 3 % of its small-signal value:

| corner | small-signal gain | linear to, up and down (mV) |
|---|---|---|
| tt | 55.5 | +163, -158 |
| ss_hot | 46.3 | +137, -131 |
| ff_cold | 65.2 | +137, -133 |
| sf_cold | 45.8 | +97, -130 |
| fs_hot | 46.1 | +98, -131 |

The output is read once a clock period, about 38 mV of output apart, so each edge is known to that step.

## Simulation cost

Wall time of each run in the clean-clone CI run of commit 8915381, with all eight cores busy for most of it, which is
close to its CPU time; one thread a run. Every run uses `method=gear reltol=1e-3` with a 1 Tohm shunt on each node,
and the truncation tolerance at ngspice's 7, which the search logic's include sets again with `set xtrtol=7` because
its bridges would otherwise cut it to 1. The cal and sweep benches run each sample as one ngspice session through
libngspice, with one start-up of 150 ns, and change the codes with `alter` between windows.

| bench | minutes a run at tt (slowest corner) | budget of the plan | rows |
|---|---|---|---|
| sparam | under 0.1 | 2 | s11 |
| noise | 0.7 | 2 | noise |
| stability | 1.8 (1.9; it stops at the duty-servo loops, see the results) | 2 | stability |
| headroom | 1.4 | 2 | headroom_margin, headroom_cmrr, headroom_stress_op, headroom_stress_ac |
| startup | 6.7 (9.5 at ff_cold) | 2 | startup |
| logic | 1.4 (34 992 cases) | 1 | logic_bench, logic_reset |
| cal | 12.4 to 13.0 a sample (14.9 to 18.9 at ff_cold, with two further fine sets in four samples) | 6 a sample | rejection, cal_time, rejection_mid, model_rejection |
| sweep | 11.9 (13.2 at ff_cold) | 8 | h3, h4, gain, idd |
| powerup | 15.3 (15.7 at ff_cold) | 18 | function_typ, function, powerup_rejection, powerup_time |
| powerup_ramp | 14.8 (14.9 at ff_cold) | 20 | function_ramp |
| liveaz (outside CI) | 10.7 CPU-minutes (9.3 for the detector alone, 1.4 for the preamp), on the tree before | | none; figures above |
| preamp_linear (outside CI) | about 1 CPU-minute a corner | | none; figures above |
| detector (outside CI) | not timed on this tree; 15.6 to 19.1 on an earlier tree | 5 | the detector's budgets, rows of `signoff/design/design.toml` |

The runs add up to 595 CPU-minutes, and the clean-clone CI run of commit 8915381 took 80 minutes on 8 cores (79 for
commit b62d9e4, before the learning search): within the 120 that a run may take, but over the plan's 75 minutes and
far over the specification's aim of 30 minutes. The cal samples are the largest part (336 of the 595 minutes), and
for its last 11 minutes only the five powerup_ramp runs were left, on five of the eight cores.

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
outside CI because it costs 15 to 20 CPU-minutes a corner (the LO alone needs 210 to 610 ns to settle on this tree), which would
take the CI run, at 79 minutes without it, to about 100 of its 120 and past the plan's 75.

## Set-up and use

Two commands do all of the set-up on a fresh machine with the chip tools installed:

| command | what it does |
|---|---|
| `make typ` | builds everything from source and runs every bench at the typical corner, each to its end, into `build/signoff/typ/`; it then lists the benches that missed a row or failed and exits non-zero if any did |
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
