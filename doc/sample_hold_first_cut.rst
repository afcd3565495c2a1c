sample_hold: first cut
======================

The first cut is a transmission gate with a dummy on each side, onto a square ``cap_mim_m3_1``
hold capacitor. It was drawn, extracted with resistance and capacitance, and run through
``signoff run signoff/sample_hold.toml`` on 2026-12-24. Unless a section names another run,
every figure below comes from that run (commit "Layout of sample_hold, benches, bench runner and
CI entry"), on the extracted netlist.

Design point
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Gate
   * - main NMOS
     - nfet_01v8_lvt
     - 8
     - 0.15
     - 4
     - clk
   * - main PMOS
     - pfet_01v8_lvt
     - 16
     - 0.35
     - 8
     - clkb
   * - NMOS dummy
     - nfet_01v8_lvt
     - 4
     - 0.15
     - 1
     - clkb
   * - PMOS dummy
     - pfet_01v8_lvt
     - 7.5
     - 0.35
     - 3
     - clk
   * - hold capacitor
     - cap_mim_m3_1
     - 10.6
     - 10.6
     -
     -

The hold capacitor is 202 fF at the low-capacitance corner and about 231 fF nominal. The dummies
have source and drain on out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - in
     - met2
     - signal, 0.2 V to 1.0 V
   * - out
     - met4, on the top plate
     - held sample
   * - clk
     - met2
     - high tracks, low holds
   * - clkb
     - met2
     - complement of clk, from outside the cell
   * - vdd
     - met1, on the N-tap ring
     - 1.2 V, n-well of the PMOS devices
   * - vss
     - met3, on the bottom plate
     - substrate, P-tap ring, bottom plate

Both edges are 100 ps ramps in every bench. clkb's rising edge, which ends tracking for the PMOS,
must lie between 1 ps before and 5 ps after clk's falling edge. The own rows ``pedestal_skew`` and
``pedestal_spread_skew`` hold the cell to the pedestal limits at both ends of that window. A clkb
made with one inverter from clk is about 50 ps late and does not meet the pedestal limits (+9.7 mV
at ff_hot on the schematic), so clkb must come from a matched clock driver.

Layout
------

The NMOS pair sits in a P-tap ring on vss, and the PMOS pair above it in an n-well inside an N-tap
ring on vdd. The hold capacitor lies over both rings. Its bottom plate is extended over the clock
wiring as a shield, and the out via stack stands just clear of the capacitor on the right. in and
both clocks run round the rows on the left, away from out. The bounding box is 14.2 um by
14.17 um, or 201.2 um\ :sup:`2` against the 400 um\ :sup:`2` limit.

DRC (KLayout and Magic), LVS and extraction all passed. Extraction gives 0.84 fF from clkb to out
and 0.77 fF from clk to out. Each femtofarad of difference between the two moves the pedestal by
about 4.3 mV at tt, so the clock wiring is kept balanced.

Results at the corners
----------------------

Each deck runs the twelve inputs (0.2 V to 1.0 V in 80 mV steps, and 0.4 V) in one ngspice run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acquisition, worst input (ns)
     - Pedestal (mV)
     - Spread (mV)
     - Noise (uV rms)
   * - tt
     - 4.35 at 0.6 V
     - 0.56 to 1.47
     - 0.91
     - 108 to 122
   * - ss_cold
     - **83.1** at 0.6 V
     - 0.59 to 1.23
     - 0.65
     - 69 to 101
   * - ss_hot
     - 4.29 at 0.6 V
     - 0.54 to 1.51
     - 0.97
     - 123 to 134
   * - ff_cold
     - 3.61 at 0.6 V
     - 0.63 to 1.57
     - 0.94
     - 99 to 114
   * - ff_hot
     - 1.67 at 0.76 V
     - 0.22 to 1.82
     - 1.60
     - 143 to 150
   * - limit
     - 5.0
     - -4 to +4
     - 2.0
     - 200

At ss_cold five inputs miss the acquisition limit: 5.43 ns at 0.44 V, 49.9 ns at 0.52 V, 83.1 ns
at 0.6 V, 23.0 ns at 0.68 V and 8.54 ns at 0.76 V. This is the dead zone of the transmission gate,
where neither device is well on, and it is the one row the first cut misses. It stays in
``signoff/pending`` until the three attempts of the dead-zone study are recorded.

With clkb 1 ps early the pedestal was 0.04 mV to 1.61 mV and the spread at most 1.56 mV (both at
ff_hot). With clkb 5 ps late they were 0.54 mV to 2.40 mV and 1.86 mV (ff_hot).

Monte Carlo
-----------

Forty fixed-seed mismatch samples at tt, one run per sample and deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - acquisition, worst of 40 at every input
     - 4.61 ns (sample 35, 0.6 V)
     - 5.0 ns
   * - pedestal, mean plus 3 sigma, highest input
     - 3.15 mV at 0.84 V
     - +4 mV
   * - pedestal, mean minus 3 sigma, lowest input
     - -0.94 mV at 1.0 V
     - -4 mV
   * - pedestal spread, worst of 40
     - 1.70 mV (sample 32)
     - 2.0 mV
   * - noise, worst of 40 at every input
     - 123 uV (sample 5)
     - 200 uV

The 3-sigma band widens steadily with the input, from 0.73 mV at 0.2 V to 3.86 mV at 1.0 V.

Droop (stretch row)
-------------------

The droop row is a stretch row, judged at ff_hot only. The same ``signoff run`` on 2026-12-24,
repeated after ``benches/droop.sp`` was added, gave on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Input (V)
     - 0.2
     - 0.28
     - 0.36
     - 0.4
     - 0.44
     - 0.52
     - 0.6
     - 0.68
     - 0.76
     - 0.84
     - 0.92
     - 1.0
   * - Moved to (V)
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 1.0
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - Droop (mV)
     - 97.4
     - 88.5
     - 79.8
     - 75.7
     - 71.6
     - 63.6
     - -6.7
     - -8.0
     - -9.5
     - -12.1
     - -21.4
     - -53.3

Every input misses the limit of -1 mV to +1 mV. On the schematic, ``python -m fujsampleprims.sim
benches/droop.sp --corner ff_hot`` gives +92.0 mV at 0.2 V and -50.4 mV at 1.0 V.

The leak is through the off main PMOS. In probe runs on 2026-12-24 (copies of the schematic at
the kit's ff models and 125 C, nominal capacitance, not committed) the droop at 0.2 V was 82 mV
with every device in place, 94 mV with the main NMOS removed, 91 mV with the dummies removed,
and 0.05 mV with the main PMOS removed. ``benches/study_pmos_leak.sp`` biases one pfet_01v8_lvt as in the worst case
(source on the input at 1.0 V, drain on out at 0.2 V, gate and n-well at 1.2 V).
``python -m fujsampleprims.sim benches/study_pmos_leak.sp --corner ff_hot`` gives, per um of
width:

.. list-table::
   :header-rows: 1

   * - Device
     - Leak (nA per um)
   * - pfet_01v8_lvt, L 0.35 um
     - 13.5
   * - pfet_01v8_lvt, L 0.5 um
     - 1.85
   * - pfet_01v8_lvt, L 0.7 um
     - 0.44
   * - pfet_01v8_lvt, L 1.0 um
     - 0.16
   * - nfet_01v8_lvt, L 0.15 um, gate at 0 V, source on out at 0.2 V
     - 0.0055

At tt the same PMOS leaks 0.003 nA per um at L 0.35 um, so the leak is a fast, hot corner effect
that falls steeply with length. By hand, 16 um times 13.5 nA over the 99.85 ns from the input's
mid-edge to 108 ns, onto 202 fF (the hold capacitor at the low corner), is 107 mV, against 92.0 mV
simulated; ``test_droop_matches_the_leak_of_the_off_pmos`` holds the two within 25 %. The
simulated figure is lower because the device capacitance at out is left out of the hand figure
and the leak falls as out rises. The falling case (1.0 V towards 0.2 V) is smaller because there
out is the PMOS source, and the leak falls steeply as out drops below its held level.

Lengthening the PMOS does not close the row on its own: 16 um at L 1.0 um still leaks about
2.5 nA, or 1.3 mV over the 100 ns, while its channel charge and the dead-zone resistance grow.
The NMOS at the same bias leaks about 0.04 nA over 8 um, or 0.02 mV, so the bootstrapped NMOS
switch of attempt 3 (``plan:dead-zone:bootstrap``) would also be the answer to the droop row. No
fix is designed yet, and the row stays listed as ``plan:droop``.

Notes on the noise figure
-------------------------

The noise bench integrates ``.noise`` at out up to 1 THz. Out and vss are labelled on the
capacitor's plates, so the figure is the noise across the hold capacitor. In an earlier sign-off
run of the same day, with the labels on the wiring instead, a few ohms of wire in series with the capacitor added a white floor that the
integral to 1 THz turned into 350 uV to 460 uV. Near mid-range the simulated noise lies below
kT/C of the capacitance seen at out (69 uV at ss_cold, 0.6 V, against about 106 uV for 285 fF).
The reason is not known yet and is listed in ``signoff/pending`` under ``plan:trnoise``.


CI
--

``.ci/run`` on a clean clone of commit "Droop bench, off-PMOS leak study, layout label order and
report of the first cut", with an empty HOME and held to two cores (``taskset -c 0,1``), on
2026-12-24: pytest passed 70 of 70 in 24 s, the sign-off run ended ``SIGNOFF OPEN`` with drc,
lvs, pex, lock and rebuilt passing and 22 of 23 spec items met (the acquisition row at ss_cold
open, the droop stretch row missed), and the whole run took 409 s of wall time, of which the spec
step took 373 s, against the 60 minute limit.
