Design review
=============

The plan was reviewed once before any design work, by reading and arithmetic. Each finding below was checked
against the plan, and the plan was fixed without easing a requirement. A second reading of the plan added the
cases R2.1 to R2.4, and a third round, measured on the first whole circuit, added R3.1 to R3.10. A fourth round,
measured on the tree with the detector's isolation stage, duty servos and auto-zeroed preamps at every corner,
added R4.1 to R4.20. A reading of the README against the circuit added R5.1. "Built" says whether the test or
run that covers a case exists in this tree; an open case also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 20 5

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - built
   * - DR1
     - A binary search on both axes at once, with the detector axes 20 degrees off the trim directions, keeps a
       wrong gain MSB and cannot cross back (27.7 dB); the phase bank's own amplitude change tilts the axes further.
     - breaks rejection
     - Redundant signed-step search from mid code on both axes; the model carries the axis angle and the bank tilt.
     - Logic bench around the model (grid of optima, alpha 0 to 30 degrees, tilt 0 and 30 degrees); ``cal`` prints
       ``alpha_deg``.
     - yes
   * - DR2
     - One preamp stage and a small StrongARM leave 2.9 % of the 2f as offset against a 1.05 % allowance.
     - breaks rejection
     - Two preamp stages with a large PMOS input pair ahead of the StrongARM.
     - Detector bench with a shorted input over 5 seeds at sf_cold and fs_hot.
     - no
   * - DR3
     - A limiter duty error turns the 2f into DC (pi times the duty error); 3 sigma of an unservoed limiter is 7.5 %.
     - breaks rejection
     - Duty-cycle servo on each limiter; a 2f-to-DC term in the model's detector.
     - Detector bench with a pure 2f at eight phases over corners and seeds.
     - no
   * - DR4
     - A gain range of 20 % is used up by the NMOS/PMOS drift over temperature, skew, replica mismatch and the
       phase bank's amplitude change; the code clamps at ff_cold.
     - breaks rejection
     - 8-bit gain ladder with at least 45 % range and replicas matched to MN and MP.
     - ``cal`` prints the unclamped optimum of each axis (``gain_opt_code``, ``phase_opt_code``) at every corner
       and seed.
     - yes
   * - DR5
     - 5 mA of detector current in a shared return shifts the MN-MP bias between calibrate and hold; nothing
       measured the shift and the model had no term for it.
     - hides breaks of rejection
     - Detector and logic on their own supply VDDD/VSSD; the cal bench holds the found code in calibrate mode, then
       drops DET_EN in the same run; the model carries the shift vector.
     - ``cal`` prints ``shift_pct``; a planted model fault that drops the shift vector must fail the agreement row.
     - shift yes, fault no
   * - DR6
     - The noise and gain budgets were set against the typical carrier, so 105 C misses the noise limit.
     - breaks noise at the hot corners
     - A 28 mV carrier floor and 20 nV/sqrt(Hz) at 105 C.
     - ``noise`` and ``sweep`` at ss_hot and fs_hot, with that corner's carrier.
     - benches yes, run in the sign-off
   * - DR7
     - Calibration started on an EN edge never starts when EN is high through a supply ramp.
     - breaks function
     - Start on the level (EN high, DONE low); clear every state flop on EN low and on POR_N; synchronise the release.
     - Icarus reset test with EN high from time zero; ``startup`` and ``powerup`` with a 1 us supply ramp and EN high.
     - reset test and startup yes, powerup ramp no
   * - DR8
     - 25 cal samples of five transients each and five power-up runs leave no margin to the CI aim.
     - eats the CI aim
     - Few transients a sample with the codes stepped inside each; a CPU budget a bench.
     - CPU time of one tt cal sample and one powerup run, recorded with the run.
     - yes
   * - DR9
     - 50 dB of ripple rejection leaves four times the ripple claimed at the decision instant.
     - minor
     - Ripple entered in the error budget; baseband poles that settle a fine step in one cycle; two cycles a step.
     - The detector bench prints the ripple at the sampling edge.
     - no
   * - DR10
     - A truncating search leaves a whole step, not the half step budgeted.
     - minor
     - One step on both axes in the budget.
     - Logic bench around the model.
     - yes
   * - R2.1
     - With a -45 % gain error and 150 mrad of phase error at alpha 20 degrees, Q reads the wrong sign on the
       first phase step, and the remaining phase steps cannot undo it (24 dB).
     - breaks rejection
     - Gain takes its first two steps alone; the phase steps are spaced with more redundancy.
     - Logic bench over the whole trim range at the worst alpha and bank tilt.
     - yes
   * - R2.2
     - With EN tied high and the VCO still starting, the search reads offsets alone, clamps both codes and holds
       them.
     - breaks function in that sequence
     - The datasheet requires a settled input tone before calibration starts, and allows EN tied high only with the
       tone present before the supply ramp.
     - ``powerup`` runs with the tone present from time zero; the datasheet rule is not written yet.
     - no
   * - R2.3
     - The held code loses rejection as temperature moves away from the calibration point.
     - loses rejection in use
     - Give the allowed temperature change in the datasheet and tell the user to cycle EN beyond it.
     - A held-code run with the temperature moved from the calibration point.
     - no
   * - R2.4
     - The calibration time left out the bias start-up ahead of POR_N, so the 1 us row could pass while enable to
       DONE exceeded it.
     - breaks cal_time
     - ``cal_time_ns`` adds the time from EN to POR_N measured on the transistors to the cycles of the search.
     - ``cal`` measures POR_N in its characterisation transient; ``startup`` prints ``enable_por_ns``. Both fail
       when POR_N falls again after its release. Before the bias-good fix POR_N toggled at the cold corners, which
       the powerup run showed only as a DONE that never rose.
     - yes
   * - R3.1
     - The detector turns 1.4 % of the 2f into DC with no mismatch and 2.0 to 4.4 % over tt samples (limit 1.1 %),
       mostly through the LO duty error at the mixer switches (48.6 to 49.0 %), then the preamp offset and its
       rectified ripple.
     - breaks rejection
     - Duty servo that senses the LO at the switch gates and holds 50 +/- 0.15 %; offset cancellation of the preamp
       and comparator.
     - Detector bench: offset of each axis with a pure 2f at eight phases, LO duty at the switch gates, nominal at
       every corner in CI and five seeds a corner recorded.
     - partly: the detector bench runs outside CI (``make detector``), nominal at the five corners and with five
       seeds at tt so far. The servo senses the switch gates and the preamps are auto-zeroed, but the duty error
       at the gates is 0.31 % at tt nominal and 0.45 to 0.77 % over the tt seeds, outside 0.15 %
   * - R3.2
     - The mixers load SP/SN, so the residue moves by 3.1 to 3.6 % of the 2f (4 to 11 % over samples) when DET_EN
       falls, against 0.45 % in the budget, and the search zeroes the calibrate-mode residue.
     - breaks rejection
     - Isolation stage ``bohx2_iso`` between SP/SN and both mixers.
     - ``cal`` prints ``shift_pct``; the detector bench prints the shift.
     - yes: ``bohx2_iso`` is built; the shift at mid code is 0.01 to 0.34 % over the five corners
   * - R3.3
     - After a trim step the residue settles with a time constant of about 30 ns (MN gate bias behind CCN and the
       gain ladder), and the same node gives 192 ns of start-up at ss_hot.
     - breaks rejection and startup
     - MN's gate bias from a low impedance, time constant at most 5 ns at every corner.
     - ``startup`` at every corner; the cal bench fails on a window whose residue still moves.
     - yes
   * - R3.4
     - Benches read 15 ns after a code step or a DET_EN edge, so the coarse slopes came out low and the powerup post
       read 27.5 dB where the settled hold gives 31.5 dB.
     - hides the rejection
     - Windows start after five time constants of the slowest node they read, and a held rejection counts once two
       consecutive windows agree within 0.5 dB.
     - ``cal``, ``sweep`` and the powerup posts fail on an unsettled window; tests with waveforms that still move
       (``tests/test_benches.py``, ``tests/test_powerup_post.py``).
     - yes
   * - R3.5
     - CI took 108 of its 120 minutes, and a cal sample spent 70 % of its time on three start-ups.
     - blocks every landing
     - One ngspice session a cal or sweep sample, with one start-up of 150 ns and codes changed between windows.
     - The CPU table in the README, from one run of each bench at tt, and CI's wall time.
     - yes
   * - R3.6
     - LO chopping that needs its own settle cycle makes each step three cycles, 45 cycles in all, over the 1 us
       limit; auto-zero with parked inputs leaves the rectified ripple.
     - breaks cal_time
     - At most 38 cycles from EN to DONE, with chopping only on the last unit steps.
     - ``cal_time_ns`` at every corner and seed; the logic bench, which now fails a case over 35 cycles.
     - yes: auto-zero was chosen, so no chopping is used; with the learning tests the search takes 35 cycles from
       EN (R4.16)
   * - R3.7
     - Swapping LO and LOB after the limiter reverses the sense of a servo that senses at the switch gates, so one
       polarity is positive feedback.
     - breaks rejection and stability
     - Swap the servo's sense inputs on the same edge, or invert the limiter's input instead.
     - Stability bench with both servo loops in each polarity; the detector bench's duty in each polarity.
     - not needed while no chopping is used; both servo loops are in the stability bench, which gives no margin yet
   * - R3.8
     - The revised CPU table undercounted the powerup hold, a 1 us ramp case and the detector bench.
     - eats the CI budget
     - The ramp case is its own bench ``powerup_ramp`` with a 200 ns ramp; the detector bench runs nominal at every
       corner in CI.
     - ``powerup_ramp`` with its own row ``function_ramp``; the README's CPU table and CI's wall time.
     - partly: ``powerup_ramp`` runs in CI; the detector bench costs 15 to 20 CPU-minutes a corner (5 in the plan)
       and runs outside CI until its servo settles faster
   * - R3.9
     - The gain step per code goes as 1/V1, so quantization is 0.78 % of residue at ss_hot, not 0.5 %.
     - eats the error budget
     - Quantization budgeted as the root-sum-square of both axes at the corner with the largest step.
     - ``cal`` prints the optima and the codes; the model's quantization term from block simulations.
     - no
   * - R3.10
     - Codes changed by ``alterparam`` inside one transient take effect only after a ``reset``, so the fitted slope
       comes out zero and a two-window check still passes.
     - hides a break
     - Codes from sources changed with ``alter`` on the stopped run; the fit fails where a code step moved the
       residue by nothing or with the wrong sign.
     - Tests of the step check on a step that moved nothing and one with the wrong sign (``tests/test_benches.py``);
       a test of ``alter`` between windows on an RC (``tests/test_session.py``).
     - yes
   * - R4.1
     - The I axis stands -92 deg (ss_hot) to +78 deg (ff_cold) from the gain trim's direction, because the limiter
       chains' delay turns the detector's axes over the corners; the search converges only within about 45 deg.
     - breaks rejection, function, h3
     - The search learns each comparator's code direction at power-up and steps along the learned directions.
     - Logic bench with the I axis over the full turn, misses counted and listed (``benches/logic.py``); ``cal`` at
       every corner and seed prints each axis's angle to the gain vector; ``powerup`` at every corner runs the
       learning search in d_cosim; ``tests/logic/test_search.py`` checks four learning tests of 16 codes a run.
     - yes; the detector bench prints the I/Q angle but not each axis's angle to the gain vector
   * - R4.2
     - The Q axis stands 102 to 146 deg from I, since the RC/CR split gives Q 0.40 to 0.62 of I's amplitude.
     - breaks rejection
     - Equal split amplitudes, Q within 90 +/- 20 deg of I at every corner and seed.
     - The detector bench prints the I/Q angle at every corner and over five seeds a corner.
     - no
   * - R4.3
     - The phase trim's residue vector lies 127 to 136 deg from the gain trim's, so the trims are far from square.
     - eats the search's margin
     - The learned directions absorb it; the logic bench covers 131 +/- 20 deg.
     - Logic bench grid (trims 111, 131 and 151 deg apart); ``cal`` prints the trim angle (``trim_deg``).
     - yes
   * - R4.4
     - The sweep bench printed the conversion gain as a voltage ratio, 3.01 dB above the power gain into 100 ohm, so
       -12.6 dB at ss_hot read as -9.6 dB and the row counted as met.
     - hides a break of gain
     - The gain is the 2f power in the 100 ohm load over the power available from the source.
     - ``tests/test_benches.py`` (20 mV pk of 2f at -15 dBm is -12.0 dB; a factor of 2 in voltage and the 3 dB fail
       it); ``sweep`` at every corner.
     - yes
   * - R4.5
     - The driver's sinks were 0.12 V (ss_hot) and 0.14 V (fs_hot) into triode, since the followers sat one Vgs below
       SP and SN.
     - breaks gain, eats noise margin
     - Followers AC-coupled with their own gate bias below VDD.
     - ``headroom`` at every corner (the sinks XMKP, XMKN and their bias XMGC are listed); ``sweep`` gain at every
       corner.
     - yes
   * - R4.6
     - The subtractor's input common mode was a PBIAS copy into a resistor: at sf_cold its tail had 38 mV and the
       CMRR at f fell to 4.6 dB.
     - breaks h3 and gain
     - VCM from a replica stack (two pair fingers as a diode on a copy of the tail).
     - ``headroom`` prints the tail margins and the CMRR at 1.225 GHz at every corner; ``sweep`` h3 at every corner.
     - yes
   * - R4.7
     - The match inverter's current followed the supply and both thresholds, 0.78 to 5.03 mA, and S11 was -6.6 dB at
       the slow, cold crossing.
     - breaks s11 at a crossing
     - The PMOS of the inverter is a current source set from the constant-gm reference through a replica.
     - ``sparam`` at every corner; ``make crossings``; ``headroom`` lists the match's source and its mirror.
     - yes
   * - R4.8
     - The mixer common mode put VTH 70 to 170 mV below VDDD, left the VTH replica and the duty sense pair in triode
       and the preamp tails in triode at every corner, and the gate LO reached 1.61 V at tt.
     - breaks the detector over corners; overstresses gates
     - Mixer common mode near 0.3 V from an rppd divider; low-density PB mirrors; isolation gates biased at 0.95 of
       VDDD.
     - ``headroom``: margins of every listed detector source at every corner, and the largest voltage at the AC-
       coupled nodes at ff_cold.
     - yes
   * - R4.9
     - The duty servo nulls off 50 %: its sense pair steers only partly and answers only below balance.
     - breaks rejection
     - Slice the gate LO into full-swing levels, average through matched RC, compare with an offset-cancelled
       amplifier.
     - The detector bench's duty at the switch gates; both servo loops in the stability bench.
     - no
   * - R4.10
     - In hold mode the limiters' gated rail and the mixer VCM floated, so the whole circuit had no operating point
       at sf_cold and s11 and the planted match fault were not judged there.
     - breaks s11 at sf_cold and the fault
     - Every gated node tied to a rail in hold by a small switch on DET_ENB.
     - ``sparam`` at every corner; the planted match fault, caught at every corner; ``headroom`` reads the hold-mode
       operating point at every corner and fails when it does not converge.
     - yes
   * - R4.11
     - Learning adds cycles: at two cycles a step the search needs 62 cycles, far over the 38 that fit in 1 us.
     - breaks cal_time
     - Coarse steps of one cycle, fine steps and learning tests of two; 35 cycles from EN.
     - ``cal_time`` at every corner and seed; the logic bench fails a case with more than 35 cycles; the cocotb test
       of 12 runs at random EN phases. The detector bench's settling in half a cycle and in one is not built.
     - yes, but for the detector bench's settling
   * - R4.12
     - Axes fitted from large residues read 8 to 14 deg off the linear axes, because the preamps compress.
     - biases the model
     - Fit the detector only from windows inside the preamps' linear range.
     - The ``preamp_linear`` bench (outside CI) measures the range at each corner; the cal bench fits each axis only
       from readings within 95 mV, reads up to two further fine sets around the detector's zero when too few are
       left (15 of the 25 CI samples needed them), and prints each axis fit's residual and window count;
       ``tests/test_model.py`` fits through compressed readings with and without the range, and
       ``tests/test_cal_learning.py`` takes the further sets on a bowed residue and on an offset axis.
     - yes
   * - R4.13
     - The drain loads' pole was at 3.4 to 3.6 GHz, where the schematic said above 6 GHz; 2.2 dB of 2f was lost at
       2.45 GHz.
     - eats gain
     - Cross-coupled neutralization of the subtractor pair raises it to 3.6 to 3.8 GHz; the rest is counted in the
       gain budget and the schematic's comment gives the real pole.
     - ``sweep`` gain at every corner.
     - yes
   * - R4.14
     - ``make typ`` stopped at the first failing bench, so five of nine benches never ran.
     - misleads a new user
     - ``make typ`` runs every bench to its end, lists those that failed and exits non-zero.
     - Run from a clean clone; the target's own message lists the failures.
     - yes
   * - R4.15
     - CI took 91 of its 120 minutes before the core's extraction, the model's benches and the flow.
     - blocks landings
     - The plan's CPU table; CI within 75 minutes on 8 cores.
     - README's CPU table from the CI run; CI's wall time in each closing note.
     - no: the clean-clone CI run of commit 8915381 took 80 minutes
   * - R4.16
     - The cycle count started at the first clock edge, while the 1 us runs from EN.
     - breaks cal_time
     - Count from EN, with DET_EN rising with the first cycle.
     - ``cal_time`` at every corner and seed; ``startup`` prints EN to POR_N; ``powerup_time`` (DONE from EN) at
       every corner; the Icarus reset test checks DET_EN, AZ and AZL over the schedule.
     - yes
   * - R4.17
     - Comparators and codes on the same rising edge read a code one step stale.
     - breaks rejection or cal_time
     - Comparators on the falling edge, codes on the rising edge.
     - Logic bench and cocotb tests with the comparators firing on the falling edge; the ``liveaz`` bench (outside
       CI) reads the latch through the precharge; the cal bench's windows end before the falling edge. The detector
       bench's settling in half a cycle and in one is not built.
     - yes, but for the detector bench's settling
   * - R4.18
     - At the measured trim angle the map from codes to residue is ill-conditioned, and slanted moves clamp at the
       range ends.
     - breaks rejection
     - Step sizes per learned direction; clamping moves projected along the range edge; misses listed apart from
       failures.
     - Logic bench grid with misses listed and counted apart from failures, split into the search's own, those
       whose detector zero is itself below 30 dB or beyond the code range, and those with the optimum outside the
       range. The yield row over 200 model seeds is not built.
     - yes, but for the yield row
   * - R4.19
     - The noise budget's split at 27 C scales to exactly the limit on the 28 mV carrier at 105 C, so any new bias
       network breaks it.
     - eats noise margin
     - At most 17.6 nV/sqrt(Hz) at 105 C with the new bias networks inside it.
     - ``noise`` at every corner and at the crossings, with every new bias network in the netlist.
     - yes
   * - R4.20
     - A stress limit of 1.32 V on every terminal pair fails a sound circuit: rail-to-rail devices sit at 1.32 V at
       ff_cold, and a transient kick varies with the time steps.
     - a gate that fails a correct design
     - Settled samples at the operating point for every device; transient peaks only at the AC-coupled or boosted
       nodes, within 1.32 V plus 100 mV, with the worst device and node printed.
     - ``headroom`` at ff_cold (rows ``headroom_stress_op`` and ``headroom_stress_ac``), printed at every corner.
     - yes
   * - R5.1
     - The README showed EN tied high from any supply ramp, and a held code and the AC stress row without their
       conditions.
     - misleads a user
     - The README states the conditions.
     - ``powerup_ramp`` and ``headroom`` in CI, at their conditions.
     - yes
