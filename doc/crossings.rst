Crossings
=========

The sign-off corners pair slow devices with a hot, low supply and fast devices with a cold, high one. The crossings
below pair them the other way, and set the passives against the transistors, for the short benches of every block
(sparam, noise, startup, stability). They run outside CI with ``make crossings``, which calls ``signoff sim`` on
``signoff/design/design.toml``, a configuration that includes the sign-off one and adds these corners. All figures
come from the schematic with no mismatch, from one run of ``make crossings`` on the tree with the headroom changes
(the match's PMOS as a current source, the driver's AC-coupled followers, the subtractor's replica common mode, the
detector's mixer common mode near 0.3 V and its hold-mode ties; 2026-12-25).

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
     - -20.7
     - -141.4
     - 80.7
     - 92.2 (VBN follower); duty servos: no figure
   * - fast and hot at low supply
     - ff, 1.08 V, 105 C, typical passives
     - -37.0
     - -138.7
     - 70.7
     - 91.9 (VBN follower); duty servos: no figure
   * - passives against fast devices
     - ff, 1.2 V, 27 C, res and cap wcs
     - -36.5
     - -142.0
     - 75.2
     - 91.0 (VBN follower); duty servos: no figure
   * - passives against slow devices
     - ss, 1.2 V, 27 C, res and cap bcs
     - -25.4
     - -141.1
     - 63.9
     - 91.1 (VBN follower); duty servos: no figure

S11, noise and settling hold at all four crossings. At slow and cold, where the self-biased match inverter gave
-6.6 dB and a 4.9 mV pk carrier before, the match's PMOS now runs at a current set by the constant-gm reference:
S11 is -20.7 dB and the noise bench's carrier is 57.0 mV pk (54.1 to 94.7 mV over the four crossings, against the
plan's 28 mV floor). The stability bench prints the match, bias and VBN follower loops (match 150.6 to 155.8 deg,
the bias loop below 0 dB of loop gain everywhere) and then stops at every crossing, as it does at the sign-off
corners, because the gate duties of the two duty-servo loops still move when it reads them; that row stands in
``signoff/pending``.
