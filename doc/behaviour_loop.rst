Behavioural loop of the sampler
===============================

``fujsampleprims.behaviour`` predicts the held value of every sample of the transmission-gate
sampler from two figures per input, ``R_on`` and the pedestal, so that a system model can use the
cell without a transistor-level run. We hold it against ``benches/staircase.sp``, eight consecutive
samples of a staircase input on the cell at tt. Every figure below was made on 2026-12-25 by

.. code-block:: text

   python -m fujsampleprims.behaviour designs/sample_hold.toml --corner tt --out build/behaviour

on the first cut's design point (``designs/sample_hold.toml``, equal to
``tests/cases/design_first_cut.toml``), with the netlist rendered from that point into
``build/behaviour/cell.spice`` and run on the schematic. The three benches ran side by side, one
ngspice thread each, in about 30 s of wall time.

Model
-----

Each sample tracks for the window ``T`` of 5 ns between the 50 % points of the clock edges. Whatever
is left of the step from the previous held value decays with the small-signal time constant at the
new level, and the level's pedestal lands when the switch opens::

   held_k = vin_k + (held_k-1 - vin_k) exp(-T / tau(vin_k)) + pedestal(vin_k)
   tau(vin) = R_on(vin) C_h

``held_0`` is the staircase's hold node at the start of the run (0 V). The figures come from the
project's own benches at the twelve inputs (0.2 V to 1.0 V in 0.08 V steps, and 0.4 V):

- ``R_on``: ``benches/ron.sp``, a DC run of the cell in track with in and out 1 mV apart.
- Pedestal: ``benches/sweep.sp``, the plain run at the sweep's default edges (100 ps, no skew).
  The sweep also runs the edge and skew settings that its rows ask for, and those are not read.
- ``C_h``: 250.7 fF, ``handmodel.hold_capacitance`` at tt with ``data/kit_params.toml`` (the MIM,
  the junctions and the gate overlaps on out). The channel of a conducting switch is not counted.
  Near 0.6 V, where the residual matters, both devices are close to their thresholds and their
  channels hold little charge.

The step is large-signal, so the small-signal ``tau`` at the new level is only right for the end
of the window. The large-signal start settles faster, because the device whose source sits on out
sees a larger gate drive while out is far from the input. The turn-on kick and the time that the
devices take to conduct within the edges work the other way. We use the whole window with the
small-signal ``tau`` and count the whole modelled residual as error (see Tolerance).

A level must be one of the twelve inputs, since the model does not interpolate. Any other level
fails with an error.

Staircase deck
--------------

``benches/staircase.sp`` (bench ``staircase`` in ``benches/studies.toml``) uses the sweep's clock
shape, repeated every period.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - clk, clkb
     - 0 V to 1.2 V, 100 ps linear edges, clkb the exact complement
   * - period
     - 10 ns, eight samples, transient to 78.5 ns (``tran 1p 78.5n 0 5p``)
   * - track
     - 1.05 ns to 6.05 ns of each period, at the 50 % points
   * - tracked value
     - out at 6.0 ns, where the hold edge starts (``tracked_mV``)
   * - held value
     - out at 8.0 ns, 1.95 ns after the hold edge's 50 % point, as in the sweep (``held_mV``)
   * - input step
     - 9.0 ns to 9.1 ns of the period, in hold and after the held value is taken
   * - hold node
     - 0 V at the start (``.ic``), printed as ``initial_mV``

The levels are 0.28, 0.44, 0.60, 0.76, 0.92, 0.76, 0.60 and 0.44 V, up in 0.16 V steps and back
down, each printed as ``level_mV`` from the input at the held value's instant. At tt only 0.6 V has
a time constant that leaves anything after 5 ns (0.70 ns, against 0.26 ns at 0.44 V and 0.33 ns
at 0.76 V), so the staircase reaches 0.6 V twice, once from below and once from above. The
pedestal is largest at 0.76 V to 0.92 V (1.15 mV and 1.13 mV), and three samples sit there.

Tolerance
---------

A prediction passes when it lies within 0.25 mV of the simulated held value
(``behaviour.TOLERANCE_MV``). The figure is a budget of the model's known errors:

- Residual, 0.15 mV (``RESIDUAL_MV``). The modelled residual can be off by its whole size in
  either direction (see Model), so all of it is counted. The staircase's largest modelled residual
  is 0.130 mV, and a run whose largest modelled residual exceeds 0.15 mV fails with an error rather
  than being judged.
- Solver, 0.1 mV (``SOLVER_MV``). ``reltol=1e-4`` allows about 0.1 mV on a held value near 1 V
  and on the sweep's pedestal together.

A pedestal of the wrong sign misses by twice the pedestal, at least 0.58 mV on this staircase and
2.3 mV at 0.76 V. A doubled ``tau`` leaves ``exp(-5 / 1.40)`` of a 160 mV step, 4.5 mV, at
0.6 V. Both lie well outside 0.25 mV, so both wrong models must miss.

Result at tt
------------

Differences are predicted less simulated, in mV. The last two columns are the differences of the
model with the pedestal's sign flipped and with ``tau`` doubled.

.. list-table:: Staircase at tt, run of 2026-12-25
   :header-rows: 1

   * - sample
     - level (V)
     - simulated (mV)
     - predicted (mV)
     - difference
     - wrong sign
     - doubled tau
   * - 1
     - 0.28
     - 280.404
     - 280.404
     - -0.000
     - -0.808
     - -0.000
   * - 2
     - 0.44
     - 440.289
     - 440.289
     - -0.000
     - -0.578
     - -0.011
   * - 3
     - 0.60
     - 600.439
     - 600.496
     - +0.057
     - -1.193
     - -4.349
   * - 4
     - 0.76
     - 761.146
     - 761.147
     - +0.001
     - -2.293
     - -0.091
   * - 5
     - 0.92
     - 921.131
     - 921.131
     - +0.000
     - -2.262
     - -0.001
   * - 6
     - 0.76
     - 761.147
     - 761.147
     - -0.000
     - -2.294
     - +0.090
   * - 7
     - 0.60
     - 600.747
     - 600.755
     - +0.008
     - -1.244
     - +4.457
   * - 8
     - 0.44
     - 440.289
     - 440.289
     - -0.000
     - -0.578
     - +0.011

The worst difference is +0.057 mV at sample 3 (0.6 V from 0.44 V), against a tolerance of 0.25 mV,
so the model passes. With the pedestal's sign flipped the worst difference is -2.294 mV at sample
6, and with ``tau`` doubled it is +4.457 mV at sample 7. Both miss, as they must. From the same run's
figures, a ``tau`` 1.5 times too large still misses, by +1.274 mV at sample 7.

At the samples where nothing is left of the step, the held value equals the level plus the
sweep's pedestal to within 1 uV, so the pedestal carries over from the sweep's single sample
unchanged. At 0.6 V the simulated residual (``tracked_mV`` less the level) is -0.186 mV from below
and +0.127 mV from above, against -0.129 mV and +0.130 mV modelled. From below, the residual is
1.44 times the modelled one, which fits a window made shorter by the time the devices take to
conduct within the edges.

The deck itself is held on an ideal RC stand-in (``tests/cases/behaviour_rc_8k.spice``, 8 kohm
closed at clk = 0.6 V onto 200 fF, ``tau`` 1.6 ns). There the model with a 5 ns window and no
pedestal reproduces every held value within 0.05 mV, so the window between the 50 % points is the
deck's true track time.

What was run and what was not
-----------------------------

Only tt was run, on the schematic. No corner, no extracted netlist, no clock edge or skew setting,
and no mismatch sample has been held against the model. The transient has no noise, so kT/C does
not enter.

The tolerance catches a wrong-sign pedestal and a doubled ``tau``, but not a ``tau`` that is too
small. The modelled residual (0.13 mV) is itself inside the tolerance, so the same staircase would
also pass a model with half the ``tau`` or with no residual at all (+0.186 mV at sample 3). A
larger step at 0.6 V would raise the residual and the residual's share of the budget together, so
this cannot be mended by the levels alone. The case is kept as a listed miss,
``test_halved_tau_misses_at_tt`` (expected to fail, printed by pytest).

Tests
-----

``tests/test_behaviour.py`` runs the three benches once at tt on
``tests/cases/design_first_cut.toml`` (about 30 s of wall time on two cores) and asserts that the
model passes and that both wrong models miss. Its unit tests read ``tests/cases/behaviour_*``
(round-number figures for hand calculation, and bad figure files: a missing figure, a wrong count,
a garbled number, ``nan``, an overflow, a log without figures, a missing log and a level off the
grid). They cover one step by hand, a difference just inside and just past the tolerance in both
signs, the worst sample picked from unequal values in both orders, and the staircase deck on the RC
stand-in.
