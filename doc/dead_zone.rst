Dead-zone study of the transmission gate
========================================

The sample_hold switch is a transmission gate at 1.2 V. In the middle of the input range neither
device is well on, so at ss_cold the cell is slow to acquire there. The first cut's sign-off run of
2026-12-24 gave 83.1 ns at ss_cold and 0.6 V on the extracted netlist against the 5 ns row, with
0.44 V to 0.76 V all over 5 ns, and the run on commit 1b0055a gave the same (83.10 ns). Three
attempts were made before the row was declared out of reach, and each has its own record, which
the locked acquisition row names in its ``out_of_reach`` list:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Record
     - Best acquisition at ss_cold
   * - 1, the sizing loop over the four widths
     - ``doc/attempts/tgate_acquisition_sizing.rst``
     - 32.8 ns at 0.6 V (schematic), on a trial that misses 30 pedestal and spread constraints
   * - 2, the PMOS n-well on its own node down to 1.0 V
     - ``doc/attempts/tgate_acquisition_nwell_bias.rst``
     - 44.9 ns at 0.6 V (schematic), with the droop at ff_hot doubled to 179 mV
   * - 3, the bootstrapped NMOS switch as a cell of its own
     - ``doc/attempts/tgate_acquisition_bootstrap.rst``
     - 3.45 ns for ``sample_hold_boot`` (extracted), while the transmission gate stays at 83.1 ns

This report describes the sizing loop and the side-by-side comparison of the two variants that
led to the decision. The records hold the runs, figures and costs of each attempt.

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
``build/size/trials.csv`` (one line per trial), ``build/size/study.json`` (the study's summary), a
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

The study found no trial that meets every constraint, and it moved the first cut nowhere, so
``designs/sample_hold.toml`` stays as it is. Its runs, the best figure and the plot of every trial
are in ``doc/attempts/tgate_acquisition_sizing.rst``.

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

The PMOS devices get their n-well on a node of their own below vdd, down to 1.0 V.
``netlist.render(point, well="nwell")`` renders the cell with the wells on a global node ``nwell``,
and ``python -m fujsampleprims.bodybias`` runs the two study decks, ``benches/study_nwell_acquire.sp``
and ``benches/study_nwell_hold.sp``, from vdd down to the bound. The decks, the runs and the table
are in ``doc/attempts/tgate_acquisition_nwell_bias.rst``.

Attempt 3: bootstrapped NMOS switch
-----------------------------------

The record of this attempt, with the extracted figures of the drawn cell, is
``doc/attempts/tgate_acquisition_bootstrap.rst``. This section keeps the comparison on the
schematic that decided it. At its first point, ``sample_hold_boot`` replaced the transmission gate
with one 1.1 um ``nfet_01v8_lvt`` whose gate is driven from a boost capacitor charged to vdd in
hold, with a 0.55 um dummy on clkb. The circuit,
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
own deck printed no figure in that case, and the row stayed open until a transient noise bench was
written. By kT/C the figure should match the transmission gate's, because the hold capacitor is
the same. That bench now exists (doc/noise.rst, "Sampled noise of the bootstrapped cell").

Decision
~~~~~~~~

The bootstrapped switch goes forward. It is the only variant that meets the acquisition row, and
at schematic level it meets every other row that could be measured. It will be laid out, signed off
as ``sample_hold_boot`` and become the sampler inside cap_frontend. The transmission gate stays in
the library as the reference switch, with its layout and sign-off, and its acquisition row stays
open with the three records of this study and its best figure (77.2 ns on the schematic, 83.1 ns
extracted at ss_cold). The decision is reopened if the noise bench or the extracted layout of the
bootstrapped switch misses a row. Since then the variant was resized by two studies with the
stress and supply rows as constraints, which changed its circuit (a PMOS dummy on clkb) and its
sizes (doc/bootstrap.rst, "Second sizing study"), then drawn and resized again on its extracted
netlist. It meets every locked row on the extracted cell, sampled_noise included (124.8 uV at
ff_hot, doc/noise.rst), and misses its own row at ss_hot and vdd 1.14 V by 0.9 %. Its four spec
faults are planted and caught.

Release run
~~~~~~~~~~~

The locked acquisition row of ``signoff/sample_hold.limits.toml`` names the three records as
``out_of_reach``, which lets a measured, unmet and pending row stand at a release.
``signoff run signoff/sample_hold.toml --release -j 3 --out build/signoff_release`` ran on commit
3ee0985 (8 min 6 s, signoff 1.6c). Its verdict was SIGNOFF FAIL. drc, lvs, pex, rebuilt and lock
passed, and the six faults were caught. The acquisition row was judged unmet at 83.10 ns and marked
in report.json as one that may stand. Four own rows keep the transmission gate from a release:

.. list-table::
   :header-rows: 1

   * - Row
     - Release run
   * - acquisition_slow_edges_ss_cold
     - 83.11 ns at ss_cold with both edges at 150 ps (limit 5 ns)
   * - pedestal_edges_clk100_ff_hot
     - 4.24 mV at ff_hot and 1.0 V, clk at 100 ps and clkb at 50 ps (limit 4 mV)
   * - pedestal_spread_edges_clk50_ff_hot
     - 2.90 mV at ff_hot with both edges at 50 ps (limit 2 mV)
   * - pedestal_spread_edges_clk100_ff_hot
     - 3.11 mV at ff_hot, clk at 100 ps and clkb at 50 ps (limit 2 mV)

They are the dead zone again with slow edges, and the clock edge window at ff_hot (review finding
20). Each would need three recorded attempts of its own as ``out_of_reach``, or a fix, before a
release. The droop stretch row missed as before (97.4 mV at ff_hot) and gates nothing. The earlier
release run of 2026-12-25, before the records were files, stopped the acquisition row with an error
("there is no file attempt 1, ..."), because signoff reads each ``out_of_reach`` entry as a file.
