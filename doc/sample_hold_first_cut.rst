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

clk and clkb come from outside the cell, so their edges are part of the cell's requirements. The
edge time is taken from 0 to vdd on a linear ramp, and the skew between the 50 % points of clk's
falling edge and clkb's rising edge.

.. list-table::
   :header-rows: 1

   * - Clock property
     - Window
   * - edge time of clk
     - 50 ps to 150 ps
   * - edge time of clkb
     - 50 ps to 150 ps
   * - difference between the two edge times
     - at most 50 ps
   * - skew of clkb's hold edge against clk's
     - 1 ps early to 5 ps late

The benches take ``edge_clk``, ``edge_clkb`` and ``skew`` as parameters, with 100 ps edges and no
skew as the nominal case. The own rows ``pedestal_skew`` and ``pedestal_spread_skew`` judge the
ends of the skew window, and the ``*_edges_*`` rows judge the corners of the edge window (see
`Clock edge windows`_). A clkb made with one inverter from clk is about 50 ps late and does not meet
the pedestal limits (+9.7 mV at ff_hot on the schematic), so clkb must come from a matched clock
driver. The first cut does not meet the edge window at ff_hot, where those rows are open.

Layout
------

The switch is the ``tg_switch`` primitive (doc/layout_primitives.rst), placed as a cell of its own:
the NMOS pair sits in a P-tap ring on vss, and the PMOS pair above it in an n-well inside an N-tap
ring on vdd. The hold capacitor lies over both rings. Its bottom plate is extended over the clock
wiring as a shield, and the out via stack stands just clear of the capacitor on the right. in and
both clocks run round the rows on the left, away from out. The bounding box is 14.2 um by
14.17 um, or 201.2 um\ :sup:`2` against the 400 um\ :sup:`2` limit.

DRC (KLayout and Magic), LVS and extraction all passed. Extraction gives 0.84 fF from clkb to out
and 0.77 fF from clk to out. Each femtofarad of difference between the two moves the pedestal by
about 4.3 mV at tt, so the clock wiring is kept balanced, and the own row
``clock_coupling_difference`` holds the difference to 0.25 fF. The first cut was drawn in one
function; it is now drawn from the primitives, with the same shapes on every layer and the same
figures (doc/layout_primitives.rst, "sample_hold from the primitives").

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

The four corners where acquisition is met are also judged by the own row
``acquisition_held_corners``, because the pending key of the locked row covers every corner. In the
run of `Clock edge windows`_ it gave at most 4.35 ns (tt).

With clkb 1 ps early the pedestal was 0.14 mV to 1.71 mV and the spread at most 1.57 mV (both at
ff_hot). With clkb 5 ps late they were 0.54 mV to 2.40 mV and 1.86 mV (ff_hot). These two figures
come from the run of `Clock edge windows`_. The sweep deck now takes the tracked value where the
first hold edge starts. In the first run it was taken at 6.00 ns, which with clkb 1 ps early lay
1 ps into clkb's edge and read 0.12 mV to 0.25 mV of its feedthrough as tracked (0.04 mV to 1.61 mV
then). The held values are the same in both runs.

Clock edge windows
------------------

The windows of the two edge times and of their difference were found by a sweep on the extracted
cell, ``signoff sim signoff/sample_hold.toml sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 4 --at edge_clk=50p,75p,100p,125p,150p --at edge_clkb=50p,75p,100p,125p,150p --at
skew=0`` on 2026-12-24, with the decks of the commit "Simulate through signoff sim, hold the met
acquisition corners, clock edge windows". The spread is the row that sets the difference. Its
worst corners are shown below (mV, limit 2.0).

.. list-table:: Pedestal spread at ff_cold
   :header-rows: 1
   :stub-columns: 1

   * - clk down, clkb across (ps)
     - 50
     - 75
     - 100
     - 125
     - 150
   * - 50
     - 1.45
     - 1.35
     - 1.71
     - **2.17**
     - **2.58**
   * - 75
     - 1.64
     - 1.14
     - 1.07
     - 1.43
     - **2.01**
   * - 100
     - 1.87
     - 1.25
     - 0.94
     - 1.32
     - 1.91
   * - 125
     - **2.09**
     - 1.40
     - 1.04
     - 1.21
     - 1.80
   * - 150
     - **2.31**
     - 1.58
     - 1.26
     - 1.26
     - 1.70

.. list-table:: Pedestal spread at ff_hot
   :header-rows: 1
   :stub-columns: 1

   * - clk down, clkb across (ps)
     - 50
     - 75
     - 100
     - 125
     - 150
   * - 50
     - **2.90**
     - **2.73**
     - **2.83**
     - **3.26**
     - **3.77**
   * - 75
     - **2.88**
     - **2.24**
     - **2.04**
     - **2.50**
     - **2.95**
   * - 100
     - **3.11**
     - **2.16**
     - 1.60
     - 1.83
     - **2.26**
   * - 125
     - **3.45**
     - **2.30**
     - 1.48
     - 1.27
     - 1.64
   * - 150
     - **3.82**
     - **2.60**
     - 1.55
     - 0.90
     - 1.16

At tt, ss_cold, ss_hot and ff_cold every pair that differs by 50 ps or less meets the spread and
pedestal limits, and ff_cold fails at a difference of 75 ps (2.17 mV). So the cell states a
difference of at most 50 ps, found in steps of 25 ps. At ff_hot even equal edges miss below about
100 ps (2.90 mV at 50 ps), and the pedestal reaches 4.24 mV at 1.0 V with clk at 100 ps and clkb
at 50 ps. The sweep put the largest pedestal at tt, ss_cold, ss_hot and ff_cold at 2.54 mV for a
difference of 50 ps. The edge window stays at 50 ps to 150 ps, so the ff_hot rows below are open.

Acquisition changes by less than 0.04 ns over the window at every corner (acquire at 50, 100 and
150 ps for each edge, the same day), and is slowest with both edges at 150 ps.

The allowed region has six corners, (clk, clkb) = (50, 50), (50, 100), (100, 50), (100, 150),
(150, 100) and (150, 150) ps. Three rows for each of pedestal and spread cover two corners each,
and ``acquisition_slow_edges`` takes both edges at 150 ps. A row that misses at one corner is split
so that only that corner is pending. ``signoff run signoff/sample_hold.toml`` on that commit gave
the figures below, and ``.ci/run`` on a clean clone of it (see CI_) gave the same values.csv.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Worst
     - Limit
   * - pedestal_edges_clk50
     - all five
     - 3.25 mV (ff_hot, 50/50)
     - -4 to +4 mV
   * - pedestal_edges_clk100
     - all but ff_hot
     - 2.54 mV (ff_cold, 100/50)
     - -4 to +4 mV
   * - pedestal_edges_clk100_ff_hot
     - ff_hot
     - **4.24 mV** (100/50, 1.0 V)
     - -4 to +4 mV
   * - pedestal_edges_clk150
     - all five
     - 2.68 mV (ff_hot, 150/100)
     - -4 to +4 mV
   * - pedestal_spread_edges_clk50
     - all but ff_hot
     - 1.71 mV (ff_cold, 50/100)
     - 2.0 mV
   * - pedestal_spread_edges_clk50_ff_hot
     - ff_hot
     - **2.90 mV** (50/50)
     - 2.0 mV
   * - pedestal_spread_edges_clk100
     - all but ff_hot
     - 1.91 mV (ff_cold, 100/150)
     - 2.0 mV
   * - pedestal_spread_edges_clk100_ff_hot
     - ff_hot
     - **3.11 mV** (100/50)
     - 2.0 mV
   * - pedestal_spread_edges_clk150
     - all five
     - 1.70 mV (ff_cold, 150/150)
     - 2.0 mV
   * - acquisition_slow_edges
     - all but ss_cold
     - 4.37 ns (tt, 0.6 V)
     - 5.0 ns
   * - acquisition_slow_edges_ss_cold
     - ss_cold
     - **83.1 ns** (0.6 V)
     - 5.0 ns

The four open rows are in ``signoff/pending`` with these figures.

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

Every input misses the limit of -1 mV to +1 mV. On the schematic, ``signoff sim
signoff/sample_hold.toml droop --schematic --corner ff_hot --samples 0 -j 1`` gives +92.0 mV at
0.2 V and -50.4 mV at 1.0 V.

The leak is through the off main PMOS. In probe runs on 2026-12-24 (copies of the schematic at
the kit's ff models and 125 C, nominal capacitance, not committed) the droop at 0.2 V was 82 mV
with every device in place, 94 mV with the main NMOS removed, 91 mV with the dummies removed,
and 0.05 mV with the main PMOS removed. ``benches/study_pmos_leak.sp`` biases one pfet_01v8_lvt as in the worst case
(source on the input at 1.0 V, drain on out at 0.2 V, gate and n-well at 1.2 V).
``signoff sim benches/studies.toml study_pmos_leak --schematic --corner ff_hot --samples 0 -j 1``
gives, per um of width:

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

The same deck also holds the whole cell in hold at that bias, and its schematic leaks 226 nA into
out, against 216 nA for 16 um of main PMOS. The rest comes from the NMOS, the dummies and the
junctions. At tt the same PMOS leaks 0.003 nA per um at L 0.35 um, so the leak is a fast, hot corner effect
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
The kit's transistor noise model gives less than ``4 k T R_on`` at ``V_DS = 0``, most of all near
the thresholds, which ``doc/noise.rst`` shows at every corner.


CI
--

``.ci/run`` on a clean clone of commit 17f3922 ("sample_hold_boot drawn and judged on its extracted
netlist, ..."), with a copy of ``../shared`` beside it as CI's clone has, an empty HOME and two
cores (``taskset -c 0,1``), on 2026-12-25: pytest passed 574 with the 2 listed misses (xfail) in
214 s, and the three sign-off runs ended ``SIGNOFF OPEN`` (sample_hold, 31 of 36 spec items met,
the six faults caught), ``SIGNOFF OPEN`` (sample_hold_boot on its extracted layout, 47 of 50 spec
items met, both layout faults caught) and ``SIGNOFF PASS`` (primitives, with boot_switch and four
faults), with the lock check passed in each. The whole run took 2301 s of wall time against the
60 minute limit, of which the bootstrapped cell's sign-off took about 20 minutes. Before the
bootstrapped cell was drawn, the run on 5296336 took 1686 s on two cores, the run on f72d1ae with
all eight cores 511 s, and the first cut's run of 2026-12-24 606 s.
