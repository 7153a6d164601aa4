Crossings
=========

The sign-off corners pair slow devices with a hot, low supply and fast devices with a cold, high one. The crossings
below pair them the other way, and set the passives against the transistors, for the short benches of every block
(sparam, noise, startup, stability). They run outside CI with ``make crossings``, which calls ``signoff sim`` on
``signoff/design/design.toml``, a configuration that includes the sign-off one and adds these corners. All figures
come from the schematic with no mismatch, from one run of the tree that adds the MN gate-bias follower
(2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - crossing
     - corner
     - S11 (dB)
     - noise (dBc/Hz)
     - settling after EN (ns)
     - worst phase margin (deg)
   * - slow and cold
     - ss, 1.08 V, -40 C, typical passives
     - -6.6
     - -125.5
     - 99.5
     - 101.9 (VBN follower)
   * - fast and hot at low supply
     - ff, 1.08 V, 105 C, typical passives
     - -26.4
     - -139.6
     - 74.1
     - 94.8 (VBN follower)
   * - passives against fast devices
     - ff, 1.2 V, 27 C, res and cap wcs
     - -22.1
     - -144.2
     - 92.6
     - 92.8 (VBN follower)
   * - passives against slow devices
     - ss, 1.2 V, 27 C, res and cap bcs
     - -17.3
     - -137.9
     - 91.1
     - 97.3 (VBN follower)

Every limit holds at three of the four crossings. At slow and cold the match misses S11 (-6.6 dB against -10 dB),
and the 2f at the output is only 4.9 mV pk (the noise bench's carrier) against the plan's 28 mV floor. The match is the
cause: its output V1 is 82 mV pk there (a transient of the noise bench's deck, 158 mV at ss_hot), so the 2f, which
goes as V1 squared, collapses, and the match's input impedance moves with its gain. The self-biased inverter is not
mended yet, so the case is listed in ``signoff/pending``. The figures of that row come from a later
run of the same tree, once every run got a 1 Tohm shunt on each node: before it, ngspice found no operating point
there, because the powered-down detector's nodes had no DC path at -40 C. The table was run on the tree before the
isolation stage, the auto-zeroed preamps and the duty servo at the switch gates, and not again since, so the servo
loops, now in the stability bench, are not in it.
