Design failures
===============

Each failure met while designing, with its cause and the fix. All were found in schematic simulations at the typical
corner unless a corner is named.

RF path
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Match gain 0.36 V/V
     - The feedback rppd (4u by 1u) was about 65 ohm.
     - Lengthened to 3.6 um (about 270 ohm).
   * - Subtractor tail in triode (76 mV)
     - The pair's input common mode was 0.71 V.
     - Common mode raised to about 0.81 V and the pair widened to 64 um.
   * - Gain-ladder DNL of 5.6 LSB
     - The R-2R ladder loaded its tap string.
     - 240 uA string with a 347 ohm span and a 50 kohm ladder (load ratio about 0.007); replica widened to keep its
       current density. DNL is now -0.64 / +0.52 LSB.
   * - Phase-bank DNL of 1.1 LSB at the major carries
     - Each bit had one fixed wire load, so the low bits carried more off-capacitance for their weight.
     - Every bit is built from identical unit capacitors with a wire load that scales with the bit; each bit's
       switch has one finger a unit. DNL is now 0.25 LSB.
   * - MIM unit and one rppd below the kit's minimum sizes
     - A 1.14 um MIM is under 1.3 um^2, and an rppd was 0.05 um long.
     - MIM unit 1.15 um; the rppd moved to 4 um by 0.5 um.
   * - Gain bias took 365 ns to settle
     - A 100 kohm ladder output against a 0.94 pF gate node.
     - 50 kohm ladder, 24 fF decoupling, 5.2 kohm gate-bias resistor and a 384 fF coupling capacitor (118 ns).
   * - Subtractor common mode took 316 ns to settle
     - The coupling capacitors' charge drained through 44 kohm.
     - 80 uA into 10.4 kohm and 10.4 kohm input-bias resistors (99 ns).
   * - A gain step settled with a time constant of about 30 ns (192 ns of start-up at ss_hot)
     - The 50 kohm gain ladder charged CCN and MN's gate (about 0.45 pF) directly.
     - A PMOS-input follower drives VBN from the ladder output; a gain step now leaves 0.4 % or less at GN after
       25 ns at every corner, and start-up is 117.9 ns at worst (ss_hot).
   * - Follower tail in triode at ss_hot (57 uA, 146 mV)
     - A narrow input pair and a 16 um tail, against VBN plus Vsg at 1.08 V.
     - Four times the tail from PBIAS, and a wide pair in its own well.
   * - Ladder output still 2 ns slow behind a 25 kohm ladder
     - The 96u/0.5u input pair loaded it with about 160 fF.
     - A 32u/0.25u pair.
   * - A 25 kohm ladder gave code steps of +3.1 and -1.0 LSB
     - The ladder's code-dependent current through the tap string.
     - 75 kohm legs.
   * - Gain ladder not monotonic (MSB step -8.36 LSB at sf_cold, -1.35 at ss_hot)
     - 2 um switches with 0.55 V of gate drive against their legs.
     - 16 um switches; the smallest step is now +0.11 LSB (sf_cold).
   * - Residue tail after a full-scale gain step (2.3 % left after 25 ns at tt)
     - The subtractor input XA recovering through 10.4 kohm and 0.6 pF.
     - RXA and RXB at 5.2 kohm (1.2 % left); the rest stays open.
   * - Mid-code phase balance moved by +28 mrad
     - The RF ground at the foot of RBN moved with the new CVBN.
     - CP1 at 7.2 um (-63.1 mrad at tt, against -63.9 before).
   * - Whole-circuit transients far over the CPU budget
     - One switch a unit capacitor put 127 MOS devices in the phase bank alone.
     - One multi-finger switch a bit (2^bit fingers of the unit switch), with the unit capacitors kept.
   * - Match current from 0.78 mA (sf_cold) to 5.03 mA (ff_cold), S11 -6.6 dB at slow and cold (ss, 1.08 V, -40 C)
     - The self-biased inverter's current was set by the supply and both thresholds, so its gm, gain and input
       resistance followed the corner.
     - MP1 became a current source at 19 times a replica diode fed from NBIAS (constant-gm current), with its
       gate AC-coupled to RFIN through 3 pF, and MN1 self-biases through the feedback resistor. Match current 2.0
       to 3.6 mA, V1/RFIN 3.4 to 4.9, S11 -17.8 dB at worst over the corners and -20.7 dB over the crossings.
   * - Conversion gain printed 3.01 dB high
     - The sweep bench printed 20 log10 of the 2f over the source's peak voltage into a matched load, a voltage
       ratio, so -12.6 dB at ss_hot read as -9.6 dB and the row counted as met.
     - The gain is the 2f power in the 100 ohm load over the power available from the source, with a unit test
       of a known answer (20 mV pk at -15 dBm is -12.0 dB).
   * - Driver sinks 0.12 V (ss_hot) and 0.14 V (fs_hot) into triode, driver gain 0.33 there
     - The followers were DC-coupled, so LOP sat one follower Vgs below SP, which is 0.41 V below VDD. The sinks
       copy the dense NBIAS diode and need about 0.22 V at 105 C.
     - Followers AC-coupled through 1.9 pF, their gates biased 0.12 V below VDD through 5 kohm, 128 um wide at
       2.9 mA. The sinks keep 0.12 V of margin at ss_hot and the driver gain is 0.47 there.
   * - Subtractor tail 0.10 V into triode at sf_cold, CMRR at f 4.7 dB
     - VCM was a PBIAS copy into a resistor and did not follow the pair's Vgs, which is largest when cold.
     - VCM from a replica stack: two pair fingers as a diode on a copy of the tail, with a bleed resistor beside
       the copy. The tail keeps 73 mV at ss_hot and 0.17 V at sf_cold, and CMRR at f is 21.2 dB or more.
   * - PMOS-fed VCM replica out of saturation at 1.08 V and 105 C
     - VCM has to sit about 0.13 V below VDD there, and a PBIAS copy needs 0.3 V.
     - The stack hangs from a 0.64 kohm rppd to VDD, and the tail copy sets its current.
   * - Subtractor input XB peaked at 1.43 V at ff_cold
     - With the stack hanging from VDD, VCM followed the supply one for one (1.18 V at 1.32 V).
     - A 2.7 kohm bleed beside the tail copy draws more current as VDD rises, so VCM follows at about 0.8 V/V. XB
       now peaks at 1.40 V and the driver gates at 1.39 V.
   * - CMRR at f fell to 13.9 dB with a tail biased from its own diode
     - The tail's Cgd drove its own gate node, which had only a 150 fF decoupling capacitor.
     - The tail stays on NBIAS, whose large decoupling and gate load keep it quiet at f.
   * - Drain pole at 3.1 GHz, where the schematic said above 6 GHz
     - MN, MP and the pair's Miller input capacitance through CSA and CSB load the 0.3 kohm drain loads.
     - 54 fF cross-coupled capacitors neutralize the pair's Cgd and raise the pole to 3.6 to 3.8 GHz. The rest
       (0.8 of the DC gain at 2.45 GHz) is counted in the gain budget, since halving the loads would lose about
       5 dB of 2f.
   * - Subtractor pair 14 mV from triode at fs_hot
     - The tail current is highest there (3.2 mA), and the load drop grew to 0.51 V.
     - Loads 1.05 um wide (22 mV of margin). A wider pair moved the replica's VCM and did worse.

Detector
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - No preamp gain
     - The input common mode drifted to 0.8 V in hold and cut the PMOS pair off.
     - Common mode of about 0.48 V from an NMOS diode, with 10 kohm bias resistors on both mixer sides.
   * - Preamp input pair smaller than planned
     - 1000 um^2 a side against the mixer's 1.5 kohm gives a 12 ns time constant.
     - 300u by 2u (600 um^2); the offset share is met on paper only, and a step still needs about 2.5 cycles.
   * - Duty error of 0.6 %
     - A five-transistor error amplifier gained only 6 to 25.
     - Two-stage Miller error amplifier.
   * - Limit cycle in the duty servo
     - The self-biased first inverter multiplied the servo's injection, about ten times the intended loop gain.
     - 50 kohm feedback against 400 kohm injection, a 10 uA tail and a small Miller capacitor.
   * - 3.8 to 7 % of the 2f turned into DC
     - Unequal switch on-times from slow, skewed LO edges.
     - Wider supply header with decoupling, larger drivers, AC-coupled switch gates at a threshold replica, a pass
       gate on the LOB path and cross-coupled keepers: now 0.63 % (I) and 0.24 % (Q), still above the budget.
   * - Detector bench read an LO that did not switch (window at 220 ns)
     - The duty servos take about 450 ns to settle at tt and oscillate at V1 of about 157 mV (ss_hot, sf_cold).
     - The bench's first window moved to 420 ns with a settling check, so it names the cause; the servo loop itself
       is still open.
   * - Detector reference current starved (IDET at 0.1 V)
     - The PMOS switch that opens the IDET path sat at the diode, where its gate drive was only the diode voltage.
     - NMOS switch at the low end, gated by DET_EN.
   * - Calibrate-to-hold shift of 1.3 % of the 2f at tt and 1.6 % at ff_cold, at mid code
     - Both mixers hung on SP/SN through 300 fF and 0.94 kohm. Their LO-switched load (17 to 20 fF with 1.5 mS,
       unequal on SP and SN) put 1.4 mV of LO into SP-SN and changed when DET_EN fell.
     - AC-coupled source followers in ``bohx2_iso`` drive the mixers and load SP/SN with about 7 fF a side (3.5 to
       4.5 % of the node). The shift is now 0.30 % at tt and 0.34 % at ff_cold, of which the stage's own share is
       about 0.02 %. The rest comes from the rest of the detector turning off.
   * - Auto-zero storage reset too weak at sf_cold
     - A 1 um storage reset and NMOS-only input shorts at the mixers' 0.4 V common mode barely conducted, so about
       0.13 % of the 2f was stored as offset with no mismatch.
     - Transmission gates for the shorts and a 2u/4u reset.
   * - Preamp third stage starved at 1.08 V
     - Fed from a fixed 0.6 V reference, its tail had no headroom (outputs at 0.1 to 0.4 V at sf_cold and ss_hot).
     - The reference is 0.6 of the second stage's common mode.
   * - Wrong decisions on a -0.5 % residue at ss_hot after auto-zero
     - Behind 100 kohm of isolation, the preamp gate common mode lagged the mixer's during auto-zero, and the
       second stage turned the jump at release into 0.5 % of the 2f of offset.
     - 10 kohm isolation, bypassed by a transmission gate outside auto-zero.
   * - Q limiter skipped LO cycles at ss_hot and sf_cold with V1 of 150 mV pk, once the servo sensed the switch gates
     - An inverter gains only 1.5 to 2 at 1.2 GHz there, while the DC-coupled chain multiplied any offset or servo
       shift at its input far more, so the later stages left their trip points; the cross-coupled pair also held LO
       through weak cycles.
     - Stages X2, X3, X5 and X6 AC-coupled and self-biased, the servo injected at G4, the cross-coupled pair at a
       quarter of the drivers. Every LO cycle is kept from 30 ns after DET_EN at the five corners.
   * - 0.94 mA from VDDD in hold
     - Holding the servo's first-stage output and VB at VSSD turned the output device on into VB.
     - That output is held at VDDD through a local enable (10.6 nA in hold).
   * - Servo loop gain read as 0.002 V/V, a false 180 deg margin
     - The stability bench's AC deck took EN and DET_EN from PWL sources that are 0 at t = 0, so its operating point
       had the detector off.
     - DC sources in the AC decks, and a loop fails when a forced step of VB moves the sense by less than 2 mV or
       the wrong way.
   * - Preamp out of its linear range within about 3 % of the 2f at ff_cold (small-signal gain 199, 46 at fs_hot)
     - The second and third stages were not degenerated, and the third stage's drains had little headroom at an
       output common mode of 0.58 V.
     - Source-degenerated second and third stages (2 kohm rppd, split tails, one shared tail for the third stage)
       and 10 kohm third-stage loads. From short decks of the detector with an ideal LO, the gain is 18.5 to 39.7 mV
       per % of the 2f over the five corners, and within 4 % of linear up to 12 % of residue.
   * - Comparator offset of about 3 mV (estimate from each device's share and the kit's threshold mismatch)
     - The latch devices set as much of it as the input pair (0.11 to 0.49 of their mismatch reaches the input).
     - Input pair 16u/0.5u, cross-coupled PMOS 4u/0.26u, NMOS latch 4u/0.5u: about 1.1 to 1.6 mV. The larger pair
       kicks back about 60 mV at ff_cold when the comparator resets, which has decayed to about 2 mV by the next
       decision.
   * - Duty servo leaves 0.3 to 1.0 % of duty error at the switch gates and gives no static loop gain
     - The sense pair answers only below balance. Its loads hold DS and DSB near 0.6 V against a VTH of about
       1.03 V, so the pair's far device stays on while GL is high, and above balance a 100 mV step of VB moves
       DS-DSB by about 0.05 mV. The sum of the GL and GLB duties (99.5 % at tt, 98.8 % at ss_hot) is set by the
       output drivers and is out of the servo's reach.
     - Not mended. A faster servo (RB 50 kohm, CM 62 fF) with trimmed output drivers brought the duties to 49.9 to
       50.1 % at tt, ss_hot and ff_cold, but the match loop of the stability bench found no operating point at
       sf_cold with it, so it was withdrawn. Next: a sense pair that steers fully on both sides of balance.
   * - Search reads the gain error on the phase comparator at ff_cold, sf_cold and ss_hot
     - The I and Q axes turn with the LO path's delay (the quadrature split and the limiters, 0.44 deg a ps at
       1.225 GHz), while the isolation stage, mixers and preamps turn them by -161 to -173 deg over the corners. In
       the cal fits of the clean-clone CI run the I axis stands at 23 to 41 deg to the gain trim over the tt samples,
       -23 to -42 deg at fs_hot, -54 to -62 deg at sf_cold, -85 to -104 deg at ss_hot and 36 to 83 deg at ff_cold.
       At ff_cold the I comparator reads 0.009 V a gain code and -0.060 V a phase code, so the gain code follows the
       phase error.
     - Not mended: the LO path's delay must track the trims' axes over the corners, or the search must learn the
       axes' angle.
   * - No operating point for the whole circuit in hold mode at sf_cold, so s11 gave no figure there
     - The detector's gated nodes were held only by leakage once DET_EN fell: the limiters' gated rail at 0.24 V,
       the mixers' VCM at 41 mV, VTH, the sense tails' common sources, the preamps' tail nodes and their offset
       storage nodes.
     - Each is tied to a rail in hold by a small NMOS on DET_ENB (the storage nodes to VREF, which then sits at
       VSSD), and the mixer VCM comes from a divider whose PMOS enable opens in hold. s11 is -13.0 dB at sf_cold.
   * - Mixer common mode at 0.51 to 0.56 V: the VTH replica's PMOS in triode (12 to 28 uA against 40), the duty
       sense pair with -0.12 V of margin at fs_hot, and the AC-coupled gate LO at 1.61 V at tt
     - VCM came from an NMOS diode, which put VTH 70 to 170 mV below VDDD.
     - VCM from a 7 kohm over 2 kohm rppd divider (0.26 to 0.33 V), the replica at 20 uA (VTH 0.67 to 0.79 V),
       the sense tails at 10 uA from a diode of their own (16u/0.5u), and a 4u sense pair so that its common
       source stays above the tails' Vdsat at 105 C.
   * - LO duty error at the switch gates 1.21 % at tt (0.31 % before), detector offsets 1.97 % (I) and 1.67 % (Q),
       and the power-up rejection at tt 26.1 dB (37.5 before), after the mixer common mode moved from 0.55 to 0.27 V
       (detector bench nominal at tt, ``signoff sim signoff/design/design.toml detector --corner tt``; powerup at tt)
     - The duty at the gates, read at VTH, follows the mixer common mode: the servo balances only the difference
       of the GL and GLB duties, and their sum, which the lower common mode moved, is out of its reach (R4.9).
       Four attempts, each a detector run at tt nominal: sense tails 8u/0.5u, 1.24 %; sense pair 2u, 1.89 %; the
       old sense sizes (pair 1u, tails 1u/1u) on the new common mode, 1.51 %; the old limiter bias, 1.00 %; and a
       common mode of 0.36 V (divider 7 kohm over 3 kohm), 0.59 % with offsets of 0.22 and 0.10 %.
     - Not mended: the 0.36 V common mode scales with VDDD to 0.40 V at ff_cold, which would lift the gate LO to
       about 1.50 V, over the 1.42 V stress limit, so the common mode stays near 0.3 V and the duty error waits for
       the duty sense that slices the gate LO. Rejection, function and the detector bench stay in
       ``signoff/pending``; function at tt is still met.
   * - Preamp tails in triode at every corner (XMT1 -0.07 V at tt, -0.20 V at ss_hot and fs_hot), so the axis gain
       fell from 33 to 22 mV per % of the 2f at ss_hot
     - Every PB mirror copied a 4u/1u diode at 20 uA, whose Vdsat is 0.25 to 0.34 V, while the first stage sat on
       the 0.55 V mixer common mode and the second on 0.6 V of load drop.
     - PB diode 16u/0.5u and every PB mirror at 0.5 um with four times the width (Vdsat 0.13 to 0.19 V), first
       loads 8 kohm, second loads 12 kohm with 500 ohm of degeneration, third-stage degeneration 1 kohm a side and
       VREF at half the second stage's common mode. The preamp gain is 32.8 to 37.8 dB over the corners, against
       32.9 to 38.0 dB before, and every detector current source keeps at least 70 mV of margin.
   * - A live store (AZL) left 7.6 % of a level change unstored at tt, so a ±2 % step stored at 13 % of the 2f
       read 17 % high (``liveaz`` bench, first cut with 1 pF storage)
     - While the storage reset is closed, CSP and CSN (1 pF) load the second stage's outputs directly, and RL2
       (12 kohm) charges them with a time constant of 9 to 12 ns, against a store of one 25 ns cycle that begins
       with the level change.
     - CSP and CSN at 500 fF: 0.6 % of a 10 % level change is left, and the gain of a stored step at 13 % of the
       2f is within 0.3 % of that at 3 % (5.3 % at ss_hot). The preamp's gain falls from 64 to 55 at tt, because
       the storage now divides against the third stage's input (about 140 fF).

Whole circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The powerup transient at ss_hot stops at 903 ns (883 ns after EN), on the clock edge where DONE rises and DET_EN
       falls, with a time step too small at node vss
       (clean-clone CI run of commit 51888a2); the same corner from a supply ramp runs to its end
     - First put down to the hold-mode ties of the mixers, preamps and limiters, since the same deck ran to its end
       with those ties held off; that was wrong. The stop falls 1.095 ns after a clock edge, where the search
       logic's outputs change: the clock crosses the bridge's threshold at a time point, the bridge adds 20 ps and
       d_cosim its default 1 ns, so with the steps at their 10 ps largest the output event lands within rounding of
       a time point. ngspice then takes time points at one instant until the step is too small. The same deck at tt
       with the truncation tolerance at 7 stopped the same way at 503.095 ns, and at ss_hot with a 5 ps largest step
       at 253 ns: every stop was an output event on the time grid.
     - The logic's clock to output is 305 ps, a flop's at the slow corner, so its events land half a step off the
       grid (``benches/include/search_logic.sp``). The powerup bench ran to its end at all five corners
       (``signoff sim signoff/bohx2.toml powerup``): 16.8 dB at ss_hot, and tt, sf_cold and fs_hot within 0.03 dB
       of the clean-clone CI run of commit 51888a2. The hold-mode ties stay as they were.
   * - A powerup run cost 25.5 CPU-minutes at tt and 34.8 at ff_cold, against 14 for a cal sample of 790 ns
     - The bridges and d_cosim are XSPICE 'A' devices, and with any of them in a deck ngspice cuts the truncation
       tolerance from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in the run log), so the powerup
       benches alone took 4 to 7 ps steps in calibrate mode (about 18 500 time points every 100 ns at ff_cold and
       13 300 at tt, against 10 000 at the 10 ps largest step), while every other bench ran at 7.
     - ``set xtrtol=7`` beside the bridges (``benches/include/search_logic.sp``). Powerup at 13.5 (tt) to 14.4 (ff_cold) CPU-minutes and powerup_ramp at
       15.6 to 16.7, against 18 to 35 and 18 to 31 before. Rejection after the power-up from EN is 25.76 dB at tt,
       22.98 at sf_cold and 25.53 at fs_hot, within 0.03 dB of the runs at 1; from the supply ramp it is 22.91 at
       sf_cold, 25.69 at fs_hot and 16.79 at ss_hot, within 0.1 dB, but 24.01 at tt against 25.76 (``signoff sim``
       of both benches at the five corners, with the logic's 305 ps delay). The decks do not save the codes, so
       whether the tt ramp run ends on a neighbouring code was not checked. At ff_cold, where the search fails for
       the detector faults under rejection, both runs end at 11.3 dB instead of 8.4.
   * - Model fitted to nonsense (optimum at gain code -107)
     - The first window was read at 180 ns, while the residue still settled with a time constant of about 30 ns.
     - 260 ns of start-up before the first window.
   * - Power-up calibration ended at 4 dB
     - The detector axes were 40 to 60 degrees off the trim directions, and the gain decision had the wrong sign,
       so the search ran both codes to an end.
     - The RC/CR split moved to wRC = 0.49, which turns both LO phases until each axis reads one trim, and the I
       comparator inputs swapped.
   * - Calibration-mode S11 run failed
     - The operating point with the limiters and comparators running does not converge.
     - S11 is taken in hold mode, the mode of normal operation.
   * - Search on the model ran to the code ends in most mismatch samples (held rejection below 0 dB, h3
       rejection 8 dB at ff_cold)
     - The detector was fitted from fine windows of 15 ns settling, while its DC needs about 20 ns after a step,
       and from gain steps of 3 codes (0.5 % of the 2f), below its offsets and drift; fitted axis angles came out
       anywhere from -170 to +150 degrees.
     - Fine windows with 30 ns of settling, gain steps of 8 codes (about 1.5 %), and the residue plane fitted from
       the coarse and fine windows together, the detector from the fine ones alone. This is not enough: in tt
       mismatch sample 1 the I preamp output stays pinned at about -0.8 V through every fine window, and four of
       five tt samples still end at or near a code end, so the detector's own offset under mismatch is still open.
   * - Held-code run stopped at its operating point (sf_cold, sample 3)
     - Each run started at its own code, so its operating point differed from the characterisation run's, and
       this one did not converge.
     - Every run of a sample starts at mid code with the detector on and applies its own codes 5 ns later, before
       EN rises, so all runs share the operating point of the characterisation run.
   * - POR_N toggled every 4 ns at ff_cold and sf_cold, so the search was reset over and over and DONE never rose
     - The bias-good detector compared a 1/8 copy of the reference (MS1) with a fixed pull-down (MS2) that is
       stronger at the cold corners. RUN sat near 0.65 V, half-enabled the start-up kick and relaxed between the two.
     - MS1 copies half the reference at MR4's length and MS2 is twice as long, so RUN sits within 0.06 V of the
       supply at every corner. The start-up post and the cal bench now fail when POR_N falls again after release.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Every cal sample stopped at its operating point with "Unknown model type pspnqs103va"
     - libngspice reads no ``.spiceinit``, so the OSDI models of the run were never loaded.
     - The session runs the lines of the run's ``.spiceinit`` (from ``SPICE_USERINIT_DIR``) as commands before
       it loads the deck.
   * - First cal window refused as "outside the data"
     - ``stop when time = T`` may stop a fraction of a step short of T, so a window ending at T lacked its last
       point.
     - Every run goes one step past its window; a detector window runs on through its clock edge.
   * - First cal window at 150 ns refused at tt in every sample: the residue moved by 1.7 to 1.8 % of the 2f
       within the window
     - MN's gate bias still settled with a time constant of about 30 ns behind the gain ladder.
     - MN's gate bias from a follower (see the trim entries). The first window of tt sample 1 still moved by
       0.40 %, and a 24-code step at ss_hot left 0.77 % moving after 25 ns, so a residue-only window is repeated,
       up to four windows, until its halves agree.
   * - Detector windows one clock cycle apart disagree by 10 to 17 mV at tt once settled, and by about 100 mV in
       tt sample 1, whose Q axis rings
     - Cycle-to-cycle scatter of the preamp outputs, and a duty servo that rings.
     - A calibrate window counts once two windows one cycle apart agree within 20 mV on both axes (up to four
       windows); tt sample 1 still fails, which is a fault of the detector and stays open.
   * - Detector reading refused as unsettled (21.8 mV between the halves of a window at 300 ns)
     - The comparator clock leaves about 12 mV of ripple on the preamp outputs, and a window that straddles a
       clock edge splits it unevenly.
     - Every window read with the detector on ends 0.2 ns before a rising clock edge, so all windows see the same
       ripple and the fit's offset term takes it; the bench checks that the clock rises where the window ends.
   * - Powerup rejection read while the hold still settled (27.5 dB at DONE + 10 ns at tt)
     - The post read one window right after DONE.
     - Windows from DONE + 50 ns until two in a row agree within 0.5 dB: 31.1 dB at tt (30.0 dB with the follower).
   * - No operating point for the whole circuit at slow and cold (ss, 1.08 V, -40 C), and in tt sample 5 of the
       cal bench once the relative tolerance was relaxed to 1e-3: every node voltage became NaN
     - With the detector powered down, its gated nodes have no DC path but junction leakage, which is too small at
       -40 C for the DC matrix. The whole circuit on ideal supplies still converged, so the circuit has an
       operating point there.
     - Every run adds 1 Tohm from each node to ground (``rshunt=1e12``, 1 pA at 1 V). Both cases converge; S11,
       noise and phase margin at the five sign-off corners did not move.
   * - No operating point for the whole circuit at sf_cold in the sparam deck once the degenerated preamps and the
       larger comparators went in together (every node NaN; clean-clone CI run of bddb7ff)
     - With either change alone the same deck converged (S11 -13.0 dB), so the DC solution at -40 C sat on a
       numerical edge, as it did before the 1 Tohm shunt: the detector's gated nodes were held only by leakage.
     - Every gated node is tied to a rail in hold (Detector, above). S11 is -25.5 dB at sf_cold and the planted
       match fault is caught at every corner (clean-clone CI run of commit 51888a2).
   * - A whole-circuit transient cost 17 CPU-minutes a simulated microsecond at tt
     - ``reltol=1e-4`` forced steps far below what the residue needs.
     - ``reltol=1e-3``: a cal sample takes 0.66 of the time, and the cal figures of tt samples 2 to 4 moved by at most
       0.09 dB (rejection and untrimmed rejection).
   * - Detector bench stopped after 19 CPU-minutes at tt: the Q servo bias moved by 1.18 mV in window 3
     - Fixed 85 ns windows, while a servo bias moves by about 1.1 mV in the third clock period after every source
       step.
     - One libngspice session a circuit, stepped one clock period at a time: the LO is waited for (at most 32
       periods), and every window is read once a period agrees with the one before it (at most 8 periods).
   * - Detector settling read 3.86 cycles at tt
     - The comparators' kickback in the last clock period counted as settling.
     - Settling is read against the window's own clock period (1.32 cycles).
   * - Cal bench stopped at sf_cold samples 2 and 5: the held window at mid code still moved by 0.32 and 0.38 % of
       the 2f 50 ns after the code step
     - A held window was read a fixed number of times.
     - A held or calibrate-mode window whose halves disagree counts as unsettled, and reading goes on until two
       settled windows agree, up to ten windows; when the count runs out the bench fails with the values read.
   * - Headroom bench stopped at ff_cold after 2.9 CPU-minutes: the peak stress at the coupled nodes never agreed
       within 10 mV in ten windows of twelve input periods
     - The windows fell at different phases of the 40 MHz clock, and the preamps' coupled nodes (CP, CN) move by
       10 to 40 mV from one clock period to the next with the comparator decisions.
     - One clock period a window from the operating point, and only the largest stress of the window must agree
       with the window before: it settles in the third window (1.6 CPU-minutes at ff_cold).
   * - The live auto-zero bench stopped after its first simulation with "cannot process flags argument with a
       compiled pattern"
     - It searched the ngspice log with the sessions' compiled error pattern and a flag of its own.
     - The log is searched line by line with that pattern, as the sessions do.
   * - Cal rejection at tt moved from 22.1 and 28.0 dB to 23.7 and 23.2 dB (samples 1 and 2) once the comparators
       fired on CLK's falling edge
     - The clock edge, by elimination: the same samples with the rising-edge clock gave 22.1 and 28.0 dB, and with
       1 pF preamp storage 23.7 and 23.2 dB. The cal bench ends each detector window 0.2 ns before a rising edge,
       which is now the comparators' precharge, so the firing kickback, whose sign follows the decision, falls
       2.5 ns into every window and enters the fitted detector (suspected, not checked).
     - The cal bench's detector windows end 0.2 ns before the falling edge, and the bench checks that the clock falls
       there. The same two samples then gave 24.8 and 22.6 dB (23.7 and 23.2 before), with the model at 24.9 and
       22.7 dB, so the kickback was at most a small part; what is left is the detector's offset (Detector, above).
   * - The cal bench's fine windows, centred on the residue's zero, read outside the preamps' linear range of 95 mV
       on an axis in 15 of 25 samples (at tt sample 2 the detector read 144 and 117 mV there; at ff_cold -382 and
       -251 mV), so a fit inside the range had too few readings
     - The detector's offset, not the residue: at the residue's zero the detector still reads its offset times the
       preamps' gain, about 5 % of the 2f at tt sample 2 (144 mV at about 28 mV per %).
     - Up to two smaller sets (a gain step of 4 codes and a phase step of 2) around the detector's zero as the
       windows so far place it. A first version centred them on the residue plane's zero again, which read -379 mV
       at ff_cold; a second took each step on a fixed side, and at ff_cold the phase step read -98 mV, 3 mV outside,
       which left two readings on I and failed the fit; each step now goes the way the estimated detector reads
       nearer zero, and every sample of the CI run fits 4 to 8 readings an axis. When the first set's centre is
       already outside the range its two steps down are skipped, which keeps the bench's time near what it was.
   * - A change to the logic tests' target dropped ``tests/test_tones.py`` from ``make logic-test``
     - An edit on the search's branch took the file for one that did not exist there; it did. The whole test run
       (``make pytest``) ran it all along.
     - The list was restored when the branches were merged.
   * - Five powerup runs, started in parallel, stopped at the start of the transient with a segmentation fault
       (exit -11), and the same decks ran to their end when started again a minute later
     - Not found. The d_cosim object ``build/logic/bohx2_cal_cosim.so`` was rebuilt about two minutes after the
       stop, so a rewrite of it under the runs is not the cause of that stop; but ``make cosim`` copied the new
       object over the old one in place, which would break any ngspice that has it loaded.
     - ``make cosim`` now writes the object beside the old one and moves it into place, so a running ngspice keeps
       the object it loaded. The stop was not seen again in ten powerup and powerup_ramp runs.

Headroom
--------

The headroom bench (schematic, mid code, operating point in both modes, ``signoff sim signoff/bohx2.toml headroom
--corner C`` at the five corners) first listed the operating-point findings of the fourth review round: driver sinks
120 mV (ss_hot) and 142 mV (fs_hot) into triode, preamp tails in triode at every corner, the subtractor's CMRR at
1.225 GHz 4.7 dB at sf_cold, and the mixer gates at 1.63 V and the isolation gate GN at 1.53 V at ff_cold. The driver,
subtractor, match and detector changes above mend those; the rows below are what the bench found after them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The third preamp stage's tail XMT3 read 128 mV (tt) to 186 mV (fs_hot) into triode at the calibrate-mode
       operating point
     - The bench read calibrate mode with AZ low, where the stage 3 inputs CP and CN have no DC path (they hold what
       the last auto-zero left), so the operating point let junction leakage pull them to VDDD and turned the pair
       off.
     - The bench reads calibrate mode in its auto-zero phase, the only state with a DC path at CP and CN, and starts
       its stress transient there with AZ released after 5 ns. Every preamp tail keeps 104 mV or more.
   * - The VBN follower's tail XMBT kept 34 mV of margin at tt and was 99 mV (ss_hot), 50 mV (sf_cold) and 45 mV
       (fs_hot) into triode
     - A PBIAS copy has 0.23 to 0.28 V of Vdsat, and the PMOS pair above it needs VBN plus 0.47 to 0.50 V of Vsg,
       which leaves too little of 1.08 V.
     - The tail copies a local PMOS diode at a fifth of the PBIAS density, fed from NBIAS (Vdsat 0.12 to 0.19 V), and
       the pair is 128u/0.25u instead of 32u (Vsg 60 to 90 mV lower). The tail keeps 58 mV (ss_hot) and 61 mV
       (sf_cold); the follower's phase margin is 91 deg at tt.
   * - The isolation stage's gates GN and GP peaked at 1.46 V against VSSD at ff_cold, over the 1.42 V limit
     - They were biased at VDDD through rhigh, and SP/SN's swing rides on top.
     - Gate bias at 0.95 of VDDD from an rhigh divider that a PMOS switch opens in hold, and sinks at half the
       density (24 units of 6u/0.5u, two in the mirror diode) so that they keep their margin at 1.08 V. GN peaks at
       1.40 V at ff_cold, and the sinks keep 57 mV at ss_hot.
   * - The headroom bench stopped on the subtractor: its gates had two capacitors each
     - The cross-coupled neutralization capacitors also touch XA and XB.
     - The bench takes as the coupling capacitor the one that does not end on a subtractor output, with a test of a
       gate that has both.

Open rows and their attempts
----------------------------

Rejection and h3 stay open; function and function_ramp are met since the seventh attempt. Each was attempted seven
times, and the figures below are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - attempt
     - change
     - result
   * - 1
     - Fine windows with 30 ns of settling, gain steps of 8 codes, and the residue plane fitted from coarse and
       fine windows together (the cal bench of three transients a sample).
     - Rejection 0.1 to 21.6 dB over tt samples; four of five samples ended at a code end.
   * - 2
     - POR_N held released at the cold corners (bias-good fix), and every run of a sample started from the same
       operating point.
     - Rejection -7.9 to 28.7 dB over all corners, function 27.5 dB at tt and -2.1 dB at ss_hot (clean-clone CI
       run of that tree).
   * - 3
     - One ngspice session a sample with windows read only once settled and clock-aligned, and MN's gate bias from
       a follower.
     - Rejection 24.0, 28.6, 28.8 and 28.3 dB in tt samples 2 to 5, sample 1 unsettled (Q axis rings), 15.4 to
       35.4 dB over ff_cold samples; function 30.0 dB at tt and 0.1 to 16.2 dB elsewhere (clean-clone CI run). The
       duty servos oscillate at ss_hot and sf_cold, where no rejection is read.
   * - 4
     - The detector of the plan: an isolation stage between SP/SN and the mixers, a duty servo that senses the
       switch gates with AC-coupled limiter stages, preamps auto-zeroed in the search's settle cycles (36 cycles).
     - Rejection 27.4 to 51.4 dB over the tt samples, 19.9 to 25.6 dB at fs_hot, 9.8 to 17.1 dB at sf_cold, 10.2
       to 11.6 dB at ff_cold, 2.4 to 3.5 dB at ss_hot; function 37.5 dB at tt, 22.5 dB at fs_hot, 17.9 dB at sf_cold, 9.3 dB at ff_cold and 3.5 dB at ss_hot; h3 34.8 dB at tt and
       11.9 dB at sf_cold (clean-clone CI run of commit 5041749).
   * - 5
     - Source-degenerated preamps and larger comparators (the preamps linear within 4 % up to 12 % of residue at
       every corner), and a cal bench that reads a held window again until two agree.
     - Every sf_cold sample now gives a figure: 8.0 to 17.1 dB over the five; 10.2 dB in ff_cold samples 1 and 2;
       the power-up search at tt finds the same code as before (37.5 dB). From ``signoff sim`` runs of the cal and
       powerup benches, before the clean-clone CI run of the same tree.
   * - 6
     - Headroom at 1.08 V: the match's PMOS as a current source, AC-coupled driver followers, the subtractor's
       common mode from a replica stack (CMRR at f 21.2 dB or more), the VBN follower's tail from a low-density
       diode, and the detector's mixer common mode near 0.3 V with every gated node tied in hold.
     - Rejection 22.1 to 30.6 dB over the tt samples, 12.0 to 37.5 dB at ss_hot (2.4 to 3.5 before), 7.2 to 11.7 dB
       at ff_cold, 21.0 to 31.0 dB at sf_cold, 18.3 to 25.4 dB at fs_hot; function 25.8 dB at tt, 8.4 dB at ff_cold,
       and no figure at ss_hot (the transient stops on the edge where DONE rises); h3 17.1 dB at tt and 12.4 dB at fs_hot
       (clean-clone CI run of commit 51888a2). The slow, hot corner gains, while tt loses to the larger duty error
       that the lower mixer common mode brought (Detector, above).

   * - 7
     - The search learns each comparator's code direction at power-up by four live auto-zero tests and steps along
       the learned directions (35 cycles from EN, comparators on the falling clock edge, AZ held over the wait), and
       the cal bench fits the detector only from readings inside the preamps' linear range.
     - Rejection 20.5 to 24.8 dB over the tt samples, 26.7 to 35.1 dB at ss_hot, 18.6 to 26.1 dB at ff_cold, 18.8 to
       35.8 dB at sf_cold and 18.9 to 35.1 dB at fs_hot; function 24.2 dB at tt, 32.3 dB at ss_hot, 28.5 dB at
       ff_cold, 24.2 dB at sf_cold and 21.2 dB at fs_hot, so function and function_ramp are met at every corner; h3
       17.1 dB at tt and 12.4 dB at fs_hot (clean-clone CI run of commit 8915381). ss_hot and ff_cold gain most, but
       tt and fs_hot lose (the tt samples from 22.1 to 30.6 dB to 20.5 to 24.8 dB, function at fs_hot from 25.5 to
       21.2 dB). That loss was not traced: the comparators' clock edge and the preamps' storage changed in the same
       tree, and both searches end where the detector, offset and all, reads zero.

The analysis behind the first three attempts pointed at the detector, and the fourth bears it out at tt. The fifth
shows that the preamps were not what failed at the other corners. Two faults remain, both outside the preamps. The
detector's axes turn with the LO path's delay, so the I axis stands at -104 to +83 deg to the gain trim over the
corners, and the search, which steps the gain code on CMPI and the phase code on CMPQ, converges only within about
45 deg. The duty servo's sense pair answers only below balance, so 0.3 to 1.0 % of duty error is left at the switch
gates, which turns the 2f into DC after the auto-zero. The next attempt is an LO path whose delay tracks the trims'
axes over the corners, or a search that learns the axes' quadrant in its settle cycles, and a sense pair that steers
fully on both sides of balance. The seventh attempt takes the second way for the axes; the duty error is left, and
with it the detector's offset that now sets the rejection.
