Acquisition at ss_cold, attempt 1: the sizing loop over the four widths
=======================================================================

This is the first of three recorded attempts at the transmission gate's acquisition row
(``sample_hold``, at most 5 ns at every input and corner). The row misses only at ss_cold, where
0.44 V to 0.76 V lie in the dead zone between the two devices. The sign-off run of the first cut
on its extracted cell read 83.1 ns at 0.6 V.

What was changed
----------------

The four widths of the cell: the main NMOS (6 um to 32 um in four fingers), the main PMOS (4 um to
64 um in eight), the NMOS dummy (1.5 um to 16 um) and the PMOS dummy (1.5 um to 24 um in three),
each on a 0.25 um grid of finger width. ``fujsampleprims.sizing`` runs an Optuna study (TPE
sampler, seed 2026, 60 trials, five side by side) starting from the first cut (Wn 8 um, Wp 16 um,
dummies 4 um and 7.5 um). Every pedestal and spread row at tt, ss_cold and ff_hot, the acquisition
rows at tt and ff_hot and an area estimate of at most 400 um\ :sup:`2` are constraints. The
acquisition at ss_cold, nominal and with slow edges, is maximised among the points that meet them.
A plain maximum of the least margin would be led by the ss_cold acquisition, which is negative at
every width, and would widen the switch until pedestal and spread fail too. The loop, its grid and
its area estimate are described in ``doc/dead_zone.rst``.

Runs
----

.. code-block:: text

   python -m fujsampleprims.sizing --trials 60 --seed 2026 --out build/size --write build/size/chosen.toml

Each trial runs ``signoff sim signoff/sample_hold.toml acquire sweep --schematic --corner
tt,ss_cold,ff_hot --samples 0 -j 1`` on its own netlist. The study ran first on 2026-12-25 (1808 s
on five cores) and was recorded in commit 2e548ff. The commit that ran it was not written down
then, and the sizing code has been reorganised since, so the study was run again on commit
4ac2052 into ``build/size_rerun`` (1228 s, five trials side by side beside other runs). It gave
the same study: the same chosen trial and least violation, the same fastest trial with 32.8 ns,
and the same 55 trials faster than the first cut. The figures below hold for both runs.

Result
------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - trials
     - 60, none failed
   * - trials that meet every constraint
     - none
   * - chosen
     - trial 0, the first cut, with the least total violation (1.17)
   * - ss_cold acquisition of the chosen point
     - 77.2 ns at 0.6 V on the schematic (83.1 ns extracted)
   * - best ss_cold acquisition of any trial
     - 32.8 ns at 0.6 V, trial 54 (Wn 25 um, Wp 58 um, dummies 11 um and 15.75 um)

Every other trial misses at least one constraint, so there is no feasible best to record. The
best figure of the attempt is 32.8 ns, on a point that cannot be used.

.. figure:: ../plots/dead_zone.png

   ss_cold acquisition against the worst pedestal spread of every trial (all three corners, skews
   and clock windows), from ``build/size/trials.csv`` of the first run, drawn by
   ``python doc/plots/dead_zone.py build/size``.

What it cost
------------

Of the 59 trials other than the first cut, 55 acquire faster at ss_cold (32.8 ns to 77.2 ns), and
every one of those misses pedestal_spread at tt and at ff_hot and most of the pedestal edge rows,
with a worst spread of 10.1 mV or more against 3.18 mV for the first cut. The fastest trial misses
30 pedestal and spread constraints, with a pedestal of 67.9 mV in magnitude and a spread of 64.4 mV
at ff_hot. The switch widths that buy acquisition also make channel charge that the dummies can
cancel only in a narrow band of widths, which depends on both main widths and on the clock edges.

Why it does not meet the row
----------------------------

A wider switch buys at most a factor of 2.4 at ss_cold, still more than six times the 5 ns limit,
and pays for it with several times the allowed spread. The dead zone is a threshold problem. At
ss_cold and 0.6 V neither device has overdrive, and width scales a current that is already
subthreshold. The plan's dead-zone deck (``shared/studies/tg-dead-zone``, schematic level, nominal
capacitance, 200 fF) shows the same: at ss and -40 C, 0.6 V is still 105, 73, 50, 38, 21 and 9.5 mV
short at the end of the window for Wn from 4 um to 96 um (Wp = 2 Wn). Its results.txt was read for
this record; the deck was not run. Note that 60 trials over four grids of about 30 steps land rarely
in the band where the dummies cancel, so the study shows that no wide point is close, not that none
exists. No width brings the row near 5 ns, so a point of that band would not meet it either.
