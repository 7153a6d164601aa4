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
     - no operating point
     - no operating point
     - no operating point
     - no operating point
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

Every limit holds at three of the four crossings. At slow and cold, ngspice finds no operating point for the whole
circuit in any bench: gmin and source stepping fail and the transient operating point stops with "timestep too
small". Whether the circuit has no bias point there or only the solver fails has not been found yet, so the case is
listed in ``signoff/pending`` and is not mended. The limiter duty servos are not in the stability bench yet, so their
margins are not in this table.
