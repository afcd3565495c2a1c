Dead-zone study of the transmission gate
========================================

The sample_hold switch is a transmission gate at 1.2 V. In the middle of the input range neither
device is well on, so at ss_cold the cell is slow to acquire there. The first cut's sign-off run of
2026-12-24 gave 83.1 ns at ss_cold and 0.6 V on the extracted netlist against the 5 ns row, with
0.44 V to 0.76 V all over 5 ns. Before the acquisition row may be declared out of reach, three
attempts are recorded here: sizing, body bias of the PMOS, and the bootstrapped NMOS switch
(``sample_hold_boot``). The first two leave the row far out of reach, and the third meets it on
the schematic.

Attempt 1: sizing
-----------------

The loop
~~~~~~~~

``fujsampleprims.sizing`` runs an Optuna study with the TPE sampler, a fixed seed and a trial
count. It never stops on time. The study machinery is in ``src/fujsampleprims/sizing/study.py``, and
the grid, rows and report of the transmission gate are in ``sizing/tgate.py``. Trial 0 is the
starting point (``designs/sample_hold.toml``), and the sampler chooses the others. Each device
keeps its finger count and length from the first cut, and the loop moves its finger width on a
0.25 um grid:

.. list-table::
   :header-rows: 1

   * - device
     - fingers
     - finger width (um)
     - total width (um)
     - first cut (um)
   * - main NMOS
     - 4
     - 1.5 to 8.0
     - 6 to 32
     - 8
   * - main PMOS
     - 8
     - 0.5 to 8.0
     - 4 to 64
     - 16
   * - NMOS dummy
     - 1
     - 1.5 to 16.0
     - 1.5 to 16
     - 4
   * - PMOS dummy
     - 3
     - 0.5 to 8.0
     - 1.5 to 24
     - 7.5

The limits of the grid come from the layout generator. The NMOS row needs 1.5 um of diffusion for
its in and out bars in met2, and a PMOS finger over 8 um moves the hold capacitor off the vss
contact, so ``fujsampleprims.layout`` refuses it. The generator draws the 16 corners of this grid,
and ``test_area_estimate_against_the_drawn_layout`` draws three points of it in CI.

Each trial renders its netlist into its own folder, ``build/size/trial_NNN/``, and runs

.. code-block:: text

   signoff sim signoff/sample_hold.toml acquire sweep --schematic --corner tt,ss_cold,ff_hot \
       --samples 0 -j 1 --out build/size/trial_NNN/run -D schematic=build/size/trial_NNN/sample_hold.spice

so the benches run at each row's clock window ends and skews as well as at the nominal edges.
Five trials run side by side, one core each. The sampler asks for a batch of five, and the results
are given back in trial order, so the same seed and batch size repeat the study exactly.

The loop reads ``spec/values.csv`` and judges each row of ``signoff/sample_hold.toml`` (with the
locked limits that it includes) at the corners that the row names. It uses the limits from those
files and never a copy of them.

.. list-table::
   :header-rows: 1

   * - role
     - rows
     - corners
   * - constraint, margin at least 0 at every input and window end
     - every pedestal and pedestal_spread row, including the skew and edge rows
     - tt, ss_cold, ff_hot
   * - constraint
     - every acquisition row, including acquisition_slow_edges
     - tt, ff_hot
   * - constraint
     - area, from the estimate below, at most 400 um^2
     - layout
   * - objective, maximised
     - the least acquisition margin of acquisition and acquisition_slow_edges_ss_cold
     - ss_cold

A plain maximum of the least margin over every row would be led by the ss_cold acquisition margin,
which is negative at every width, and would widen the switch until pedestal and spread fail too.
So the ss_cold acquisition is the objective, and it counts only among points that meet every
constraint. Each constraint is given to the sampler as its margin over its limit (4 mV, 2 mV,
5 ns, 400 um^2), so that rows in different units can be added.

Rows that no point meets need a rule of their own, because the first cut already misses three edge
rows at ff_hot. Where no trial is feasible, the loop picks the trial with the least total
violation (the sum of the relative margins below zero) and says so. It never eases a limit.

A trial whose run fails is recorded as failed and given to Optuna as a failed trial, so it is
never scored or chosen. Note that ``signoff sim`` exits with code 1 when a row is missed as well
as when a run fails, so a run is kept only when every row line says met or missed, and any other
line (such as "not measured") fails the trial. A missing or garbled ``values.csv``, a row missing at
a corner or window end, or more values than inputs also fail it. signoff writes a value once where
several inputs print the same number, so fewer values than inputs are accepted, and the input of
the slowest acquisition is read from the acquire run's log.

The area estimate is fitted to the bounding boxes that ``fujsampleprims.layout`` draws with the
first cut's finger counts. The cell is 14.2 um wide (the hold capacitor and its shield), and its
height is the NMOS row plus the PMOS row plus 7.67 um, at least 11.0 um:

``area = 14.2 um * max(11.0 um, max(W_f,n + 0.79 um, W_f,dn) + max(W_f,p, W_f,dp) + 7.67 um)``

where ``W_f`` is the finger width of each device. For example, the first cut gives
14.2 um x 14.17 um = 201.2 um^2, equal to its drawn box. ``test_area_estimate_against_the_drawn_layout``
holds the estimate within 1 % of the drawn box at the first cut and two corners of the grid. Over
the grid the estimate runs from 156 um^2 to 450 um^2, so the area row can bind at the wide end.

Commands
~~~~~~~~

``make size`` runs

.. code-block:: text

   python -m fujsampleprims.sizing --trials 60 --seed 2026 --out build/size --write designs/sample_hold.toml

and writes the chosen point, with a first line naming the generator and the trial. It also leaves
``build/size/trials.csv`` (one line per trial), ``build/size/study.json`` (the summary below), a
``trial.json`` in each trial's folder, the track run for the residual and the hand-model runs.
``python -m fujsampleprims.sizing --check POINT --out DIR`` runs the hand-model comparison alone.

A trial takes 122 s alone on one core (acquire and sweep at three corners, 24 ngspice runs), and
about 150 s with five side by side, so the full study of 60 trials takes about 30 minutes.

CI runs a reduced study of 8 trials (seed 7, two side by side) twice in
``tests/test_sizing.py`` and requires the same trials and the same chosen trial both times. It runs
the same loop on a stand-in configuration, ``tests/cases/sizing_standin.toml``, whose cell is an
ideal switch and resistor onto 200 fF with clock coupling capacitors that follow the four widths
(rendered by the test). The transistor-level benches would take about 16 minutes of one core per
study, which the CI budget cannot hold.

Result
~~~~~~

Run of 2026-12-25: ``python -m fujsampleprims.sizing --trials 60 --seed 2026 --out build/size
--write build/size/chosen.toml``, 1808 s on five cores.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - trials
     - 60, none failed
   * - feasible trials
     - none
   * - chosen
     - trial 0, the first cut (Wn 8 um, Wp 16 um, NMOS dummy 4 um, PMOS dummy 7.5 um), least violation 1.17
   * - ss_cold acquisition of the chosen point
     - 77.2 ns at 0.6 V, with both clock edges at 150 ps (77.19 ns with 100 ps edges)
   * - residual at the end of the 5 ns window
     - out is 100.9 mV short of 0.6 V at ss_cold (track bench, ``track_error_mV``)
   * - tightest constraint of the chosen point
     - pedestal_spread_edges_clk100_ff_hot, 3.18 mV against 2 mV (clk's edges at 100 ps, clkb's at 50 ps)
   * - other misses of the chosen point
     - pedestal_spread_edges_clk50_ff_hot 3.16 mV, pedestal_edges_clk100_ff_hot 4.00 mV
   * - best ss_cold acquisition of any trial
     - 32.8 ns at 0.6 V (trial 54, Wn 25 um, Wp 58 um, dummies 11 um and 15.75 um), which misses 30 constraints
   * - area of the chosen point
     - 201.2 um^2 (estimate)

The schematic figures of the first cut differ slightly from the extracted ones of the sign-off run
(77.2 ns against 83.1 ns at ss_cold).

No trial meets every constraint, so there is no best feasible ss_cold acquisition to record. The
first cut is the only trial that meets the locked rows (pedestal, pedestal_spread, acquisition at
tt and ff_hot, and area), and also the only one that meets every row except the edge rows. It
misses only the three edge rows at ff_hot that ``signoff/pending`` already lists. The study moves
the first cut nowhere, so ``designs/sample_hold.toml`` stays as it is.

The binding constraint is the pedestal and its spread. Of the 59 other trials, 55 acquire faster
at ss_cold than the first cut (32.8 ns to 77.2 ns), and every one of those 55 misses pedestal_spread
at tt and at ff_hot and most of the pedestal edge rows. Their worst spread is 10.1 mV or more,
against 3.18 mV for the first cut. So a wider switch buys at most a factor of 2.4 in ss_cold
acquisition, still more than six times the 5 ns limit, and pays for it with several times the
allowed spread. The loop cannot go further, because the dummy widths that cancel the charge of a
wider switch lie in a narrow band that depends on both main widths and on the clock edges, and
even at the first cut, where the dummies were trimmed by hand, the ff_hot edge rows are missed.
Note that 60 trials over four independent grids of about 30 steps each land in that band rarely,
so the study shows that no wide point is close, not that none exists.

.. figure:: plots/dead_zone.png

   ss_cold acquisition against the worst pedestal spread of every trial (all three corners, skews
   and clock windows), from ``build/size/trials.csv`` of the run above, drawn by
   ``python doc/plots/dead_zone.py build/size``.

Hand model at the chosen point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chosen point is compared with ``fujsampleprims.handmodel`` at tt through
``fujsampleprims.handcheck``'s runs. A comparison passes when hand over simulated lies between
1/1.4 and 1.4, so a factor of 2 or a swapped sign fails from any passing ratio. The simulated tau
is the simulated ``R_on`` from ``benches/ron.sp`` times the hold capacitance that the noise bench
implies, ``C = kT / v_n^2``, so that both of its factors come from simulation. The other figures
are as in ``doc/hand_model.rst``.

Run of 2026-12-25: ``python -m fujsampleprims.sizing --check build/size/chosen.toml --out build/size``.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - simulated
     - ratio
   * - tau at 0.4 V
     - 0.1652 ns
     - 0.2011 ns
     - 0.821
   * - pedestal of the main devices, dummies removed, 0.4 V
     - -9.888 mV
     - -12.02 mV
     - 0.823
   * - feedthrough, main NMOS alone
     - -9.953 mV
     - -10.05 mV
     - 0.990
   * - feedthrough, main PMOS alone
     - 1.629 mV
     - 1.644 mV
     - 0.991
   * - kT/C at 0.4 V
     - 128.6 uV
     - 119.2 uV
     - 1.079

``test_hand_model_at_the_chosen_point`` holds each of the five in CI, reading the chosen point from
``tests/cases/sizing_chosen.toml``.

Note that the noise bench reads below kT/C (``doc/noise.rst``: 0.852 of ``4 k T R_on`` at tt and
0.4 V), so the implied capacitance, 291.6 fF against the hand model's 250.7 fF, is about 17 %
high, and most of the tau ratio comes from there.

Attempt 2: PMOS n-well below vdd
--------------------------------

The PMOS devices (the main switch and its dummy) get their n-well on a node of their own, driven
from the testbench, while the NMOS bodies stay on vss. ``netlist.render(point, well="nwell")``
renders the cell with the wells on a global node ``nwell``, and two study decks drive it with a
source ``vwell``:

- ``benches/study_nwell_acquire.sp`` is the acquire deck (twelve inputs from an empty hold node),
  run at ss_cold.
- ``benches/study_nwell_hold.sp`` is one sample per input with the droop deck's moving input. It
  prints the pedestal (out at 8 ns less out at 6 ns), the droop over 100 ns with the input stepped
  to the far end of the range, and the current into the well at 108 ns. It runs at tt and ff_hot.

A lower well lowers the PMOS threshold through the body effect, which is what the dead zone needs.
The lower bound is 1.0 V. Below it, the p+ strips of a switch that holds 1.0 V (the top of the
input range) are forward-biased against the well. The study steps from vdd down to that bound at
the chosen widths, which are the first cut's (attempt 1). With the well at vdd the two decks give
the same figures as the acquire, track and droop decks (``test_well_at_vdd_repeats_the_signoff_decks``).

Run of 2026-12-25: ``python -m fujsampleprims.bodybias designs/sample_hold.toml --out
build/bodybias``, on the schematic. The worst input is given after each figure. The well current is
the current at ff_hot with in and out at 1.0 V in hold.

.. list-table::
   :header-rows: 1

   * - well (V)
     - acquisition ss_cold (ns)
     - pedestal tt (mV)
     - pedestal ff_hot (mV)
     - spread ff_hot (mV)
     - droop ff_hot (mV)
     - well current (nA)
   * - 1.20
     - 77.2 at 0.60 V
     - +1.221 at 0.84 V
     - +1.344 at 0.68 V
     - 1.536
     - +91.97 at 0.20 V
     - 7.48
   * - 1.15
     - 67.5 at 0.60 V
     - +1.242 at 0.84 V
     - +1.369 at 0.68 V
     - 1.572
     - +109.14 at 0.20 V
     - 8.01
   * - 1.10
     - 59.0 at 0.60 V
     - +1.225 at 0.84 V
     - +1.389 at 0.68 V
     - 1.602
     - +129.15 at 0.20 V
     - 8.78
   * - 1.05
     - 51.5 at 0.60 V
     - +1.227 at 0.84 V
     - +1.409 at 1.00 V
     - 1.628
     - +152.33 at 0.20 V
     - 9.62
   * - 1.00
     - 44.9 at 0.60 V
     - +1.232 at 0.84 V
     - +1.489 at 1.00 V
     - 1.715
     - +179.01 at 0.20 V
     - 10.5

The body bias does not close the row. At the bound the worst ss_cold acquisition falls from 77.2 ns
to 44.9 ns, still nine times the 5 ns limit. The 0.2 V lower well moves the PMOS threshold at
0.6 V by only about 26 mV at ss_cold (``data/kit_params.toml``: 0.728 V at 0.6 V source-to-body
against 0.702 V at 0.4 V), and the PMOS stays below its threshold there. The cost is in hold. The
off PMOS leaks more, and the ff_hot droop with the input stepped from 0.2 V to 1.0 V doubles from
+92 mV to +179 mV (the stretch row asks for 1 mV). The pedestal and its spread move by less than
0.2 mV. The current into the well at the bound is 10.5 nA, where the p+ strips at 1.0 V sit at
zero bias (out a pedestal above it), so almost none of it is forward current of the p+ junctions. It is leakage of the well and its
devices. A well below 1.0 V would start to forward-bias those strips and is not tried.

Attempt 3: bootstrapped NMOS switch
-----------------------------------

``sample_hold_boot`` replaces the transmission gate with one 1.1 um ``nfet_01v8_lvt`` whose gate is
driven from a boost capacitor charged to vdd in hold, with a 0.55 um dummy on clkb. The circuit,
its device stress and the choice of the plain dummy over a bootstrapped one are in
``doc/bootstrap.rst``. Both variants were run on the schematic at all five corners and over the
40-sample Monte Carlo at tt, against every row of the table.

- Transmission gate: ``signoff sim signoff/sample_hold.toml acquire sweep noise droop --schematic
  -j 3 --out build/side/tg``, 2026-12-25.
- Bootstrapped switch: ``signoff run signoff/sample_hold_boot.toml``, 2026-12-25, which judges every
  row on the schematic while the variant has no layout.
- Both at 1.14 V: ``signoff sim CONFIG acquire sweep --schematic --corner ss_cold,ff_hot --samples 0
  --at vdd=1.14``, 2026-12-25.

Each entry is the worst value over the corners (or samples) that the row names, with where it
occurred.

.. list-table:: Schematic level, worst value of each row
   :header-rows: 1

   * - row (limit)
     - transmission gate
     - bootstrapped switch
   * - acquisition (5 ns)
     - 77.2 ns, ss_cold (misses)
     - 4.70 ns, ss_hot
   * - acquisition_slow_edges_ss_cold (5 ns)
     - 77.2 ns (misses)
     - 3.28 ns
   * - acquisition_mc (5 ns)
     - 4.17 ns
     - 3.05 ns
   * - pedestal (-4 mV to 4 mV)
     - +1.35 mV, ff_hot
     - -2.85 mV, ff_hot
   * - pedestal_mc, 3 sigma over 40 samples (-4 mV to 4 mV)
     - -1.13 mV to +2.88 mV
     - -2.51 mV to -0.69 mV
   * - pedestal_spread (2 mV)
     - 1.50 mV, ff_hot
     - 1.85 mV, ff_hot
   * - pedestal_spread_mc (2 mV)
     - 1.84 mV
     - 1.61 mV
   * - pedestal edge rows, ff_hot (4 mV)
     - +4.00 mV with clk at 100 ps and clkb at 50 ps (misses on the extracted cell)
     - -2.88 mV
   * - spread edge rows, ff_hot (2 mV)
     - 3.18 mV (misses)
     - 1.89 mV
   * - pedestal_skew and pedestal_spread_skew (4 mV, 2 mV)
     - +1.77 mV, 1.56 mV
     - -2.85 mV, 1.85 mV
   * - sampled_noise (200 uV)
     - 147.6 uV, ff_hot
     - not measured (see below)
   * - droop, stretch row (1 mV)
     - +92.0 mV, ff_hot (misses)
     - -0.016 mV
   * - device_stress, own row (1.8 V)
     - not applicable (no boosted node)
     - 1.651 V, ss_cold
   * - device_stress_high_supply, at 1.26 V (1.8 V)
     - not applicable
     - 1.721 V, ss_cold
   * - acquisition at 1.14 V, ss_cold (5 ns)
     - 187.5 ns (misses)
     - 3.83 ns
   * - pedestal and spread at 1.14 V, ff_hot
     - +1.44 mV and 1.52 mV, with the edge rows missed (up to 4.23 mV and 3.59 mV)
     - -2.74 mV and 1.79 mV, every edge row met
   * - area (400 um^2)
     - 201.2 um^2 (drawn)
     - no layout yet (about 300 um^2 by the plan's estimate)

The bootstrapped switch meets every row that could be measured at every corner, over the Monte
Carlo and at 1.14 V. The transmission gate misses acquisition at ss_cold by a factor of 15 at
1.2 V and 37 at 1.14 V, and misses the clock edge rows at ff_hot. Its margins on spread are larger
at nominal edges, while the bootstrapped switch is close to the spread limit at ff_hot (1.85 mV
against 2 mV), which its own sizing must widen.

The noise rows could not be measured on the bootstrapped switch. The noise bench holds clk high at
DC, where the boost capacitor holds no charge, so ``.noise`` would see the switch off. The variant's
own deck prints no figure in that case, and the row stays open until a transient noise bench is
written (``plan:boot:noise``). By kT/C the figure should match the transmission gate's, because the
hold capacitor is the same.

Decision
~~~~~~~~

The bootstrapped switch goes forward. It is the only variant that meets the acquisition row, and
at schematic level it meets every other row that could be measured. It will be laid out, signed off
as ``sample_hold_boot`` and become the sampler inside cap_frontend. The transmission gate stays in
the library as the reference switch, with its layout and sign-off, and its acquisition row stays
open with the three records of this study and its best figure (77.2 ns on the schematic, 83.1 ns
extracted at ss_cold). The decision is reopened if the noise bench or the extracted layout of the
bootstrapped switch misses a row. Still to come for the variant: its layout (``plan:boot:layout``),
its noise bench and its faults. Its sizing, with the stress and supply rows as constraints, was
done before the layout by two studies, which changed its circuit (a PMOS dummy on clkb) and its
sizes (doc/bootstrap.rst, "Second sizing study").

Release run
~~~~~~~~~~~

The locked acquisition row of ``signoff/sample_hold.limits.toml`` now carries the three attempts
above as ``out_of_reach``, which lets a measured, unmet and pending row stand at a release.
``signoff run signoff/sample_hold.toml --release`` ran once on 2026-12-25 on the extracted cell
(13 min 25 s, signoff 1.6c). Its verdict was SIGNOFF FAIL. drc, lvs, pex, rebuilt and lock passed,
and the six faults were caught. Five rows keep the transmission gate from a release:

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Release run
   * - acquisition
     - locked, with ``out_of_reach``
     - error. signoff looks for a file named by each ``out_of_reach`` entry and stops at the
       first ("there is no file attempt 1, the sizing loop over the four widths ..."). The
       entries of the lock are sentences, not files. The row's figure is 83.1 ns at ss_cold and
       0.6 V.
   * - acquisition_slow_edges_ss_cold
     - own
     - 83.1 ns at ss_cold with both edges at 150 ps (limit 5 ns)
   * - pedestal_edges_clk100_ff_hot
     - own
     - 4.24 mV at ff_hot and 1.0 V, clk at 100 ps and clkb at 50 ps (limit 4 mV)
   * - pedestal_spread_edges_clk50_ff_hot
     - own
     - 2.90 mV at ff_hot with both edges at 50 ps (limit 2 mV)
   * - pedestal_spread_edges_clk100_ff_hot
     - own
     - 3.11 mV at ff_hot, clk at 100 ps and clkb at 50 ps (limit 2 mV)

The four own rows are the dead zone again with slow edges, and the clock edge window at ff_hot
(review finding 20). Each would need three recorded attempts of its own as ``out_of_reach``, or a
fix, before a release. The droop stretch row missed as before (97.4 mV at ff_hot) and gates
nothing. The form in which signoff wants the attempts' records is a question for the owner of the
lock, so the acquisition row's entry in ``signoff/pending`` names the error.
