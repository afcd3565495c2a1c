sample_hold_boot: bootstrapped switch
=====================================

The bootstrapped variant replaces the transmission gate with one ``nfet_01v8_lvt`` whose gate is
lifted to about in plus vdd while the cell tracks, so that its on-resistance hardly depends on the
input. It has the six ports and the hold capacitor of the transmission gate, under a cell name of
its own, ``sample_hold_boot``, so that a netlist, a chip or cap_frontend can hold both variants.
Its subcircuits are ``sample_hold_boot_switch`` and ``sample_hold_boot_cap``, and its rows come
from its own locked copy of the table, ``signoff/sample_hold_boot.limits.toml``. It is attempt 3
of the dead-zone study. It is drawn (``build/gds/sample_hold_boot.gds``, section "Layout") and
signed off on its extracted netlist. The design point is ``designs/sample_hold_boot.toml``, and
the netlist is rendered with::

    python -m fujsampleprims.netlist designs/sample_hold_boot.toml -o cells/sample_hold_boot.spice

signoff wants a deck to instantiate the bench's cell by name. The variant runs the transmission
gate's acquire, track, sweep and droop decks from copies that ``make benches`` writes into
``build/benches/sample_hold_boot/``, with only the title and the instance renamed, so run
``make benches`` before any of the commands below. The stress and noise decks serve only this
variant and instantiate it directly.

The rename changed no figure. ``signoff run signoff/sample_hold_boot.toml`` before it (commit
99ac99a) and after it wrote the same 1429 values into ``spec/values.csv``, in the same order, and
the same ``spec/table.md``.

Every figure below was simulated on 2026-12-25, with the command named beside it. Up to the
section "Layout" they are figures of the schematic.

The design point is now the drawn point (switch 3.0 um, NMOS dummy 1.8 um, a PMOS dummy of
0.95 um by 0.35 um on clkb, boost capacitor 12.2 um by 10.2 um, bottom_pass 3.0 um, gate_pass
3.0 um, top_charge 1.1 um, gate_cascode 1.5 um, gate_reset 1.6 um, hold side 13 um, and the
release of the bottom plate, "Operation" below). It was resized from the chosen point of the
second sizing study on the extracted cell ("Resizing after extraction", below), and again on the
extracted cell once the release was drawn (``doc/attempts/frontend_held_offset_release.rst``). The
device table gives the drawn point and the study's sizes. The sections from "Boost ratio" to "First sizing study" describe the first point (switch
1.1 um, dummy 0.55 um, boost side 8.5 um, bottom_pass 0.42 um, hold side 10.6 um, no PMOS dummy),
as it was measured before the second study. The table "First point and chosen point" gives every
row of both on the schematic, and the section "Layout" every row of the drawn point.

Operation
---------

In hold (clk low) the bottom plate of the boost capacitor is pulled to vss and its top plate is
charged to vdd, while the switch gate is pulled to vss. In track the top plate is connected to
the switch gate and the bottom plate to in, so the gate sits about one boost voltage above the
input. We use the usual 1.8 V arrangement with a cascode in the gate pull-down, because a single
NMOS from the gate to vss would see the whole boosted gate across its drain.

The bottom plate is reset only once the switch gate has fallen. Until then bottom_pass still joins
the bottom plate to in, and a reset at the hold edge would draw charge out of in, which a source
with output resistance (the front end's follower) passes on to out before the switch opens.
bottom_reset on clkb therefore sits in series with bottom_release, whose gate ``release`` rises
only after the gate has fallen. The native gate_copy (gate on vdd) passes the switch gate onto
``copy`` up to about vdd plus 0.3 V, so the thin oxide behind it never sees the boost. In hold
release_up on clk lifts ``release``, and release_down, the stronger of the two, holds it low while
``copy`` is high. At the track edge clkb still ends the reset directly, so the boost starts as
before. The copy node is charged from the boost capacitor at every track edge, so it is kept small
(1.4 fF of wiring).

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
     - Drain, gate, source, bulk
     - Task
   * - mn (switch)
     - nfet_01v8_lvt
     - 3.0 (study 2.4, first point 1.1)
     - 0.15
     - in, gate, out, vss
     - samples in onto out
   * - dn (dummy)
     - nfet_01v8_lvt
     - 1.8 (first point 0.55)
     - 0.15
     - out, clkb, out, vss
     - takes back channel charge at the hold edge
   * - dp (PMOS dummy, since the second study)
     - pfet_01v8_lvt
     - 0.95 (study 0.43)
     - 0.35
     - out, clkb, out, vdd
     - releases holes into out at the hold edge at the upper inputs
   * - bottom_reset
     - nfet_01v8_lvt
     - 1.0
     - 0.15
     - reset_mid, clkb, vss, vss
     - bottom plate to vss in hold, through bottom_release
   * - bottom_release
     - nfet_01v8_lvt
     - 2.0
     - 0.15
     - bottom, release, reset_mid, vss
     - holds the reset off until the switch gate has fallen
   * - gate_copy
     - nfet_03v3_nvt
     - 0.42
     - 0.5
     - gate, vdd, copy, vss
     - copy of the switch gate, clipped near vdd
   * - release_up
     - pfet_01v8_lvt
     - 0.42
     - 0.35
     - release, clk, vdd, vdd
     - lifts release in hold
   * - release_down
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - release, copy, vss, vss
     - holds release low while copy is high
   * - bottom_pass
     - nfet_01v8_lvt
     - 3.0 (study 0.76, first point 0.42)
     - 0.5
     - bottom, gate, in, vss
     - bottom plate to in in track
   * - top_charge
     - pfet_01v8_lvt
     - 1.1 (study 0.84)
     - 0.35
     - top, gate, vdd, top
     - top plate to vdd in hold
   * - gate_pass
     - pfet_01v8_lvt
     - 3.0 (study 1.0)
     - 0.35
     - gate, control, top, top
     - top plate to the switch gate in track
   * - control_up
     - pfet_01v8_lvt
     - 0.42
     - 0.35
     - control, clk, vdd, vdd
     - turns gate_pass off in hold
   * - control_down
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - control, gate, bottom, vss
     - holds gate_pass on in track
   * - control_start
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - control, clk, bottom, vss
     - starts gate_pass at the track edge
   * - gate_cascode
     - nfet_01v8_lvt
     - 1.5 (study 1.0)
     - 0.15
     - gate, vdd, middle, vss
     - limits the pull-down's drain voltage
   * - gate_reset
     - nfet_01v8_lvt
     - 1.6 (study 1.0)
     - 0.5
     - middle, clkb, vss, vss
     - switch gate to vss in hold
   * - boost
     - cap_mim_m3_1
     - 12.2 (study 8.0, first point 8.5)
     - 10.2 (study 8.0, first point 8.5)
     - top, bottom
     - boost capacitor, beside the hold capacitor
   * - hold
     - cap_mim_m3_1
     - 13 (study 14.4, first point 10.6)
     - 13 (study 14.4, first point 10.6)
     - out, vss
     - hold capacitor, as in the transmission gate

Both PMOS devices on the top plate have their n-well on top, because a well on vdd would be
forward-biased by up to 1 V once top rises above vdd. gate_reset is 0.5 um long because at 0.15 um
its leak at ff_hot drained the boosted gate by about 5 mV/ns. That is harmless in a 5 ns window,
but the acquire bench tracks for 200 ns and read 199 ns at 1.0 V. Every finger carries its
junction geometry, and the dummy keeps its separate devices as in the transmission gate.

Boost ratio
-----------

The loader requires the boost capacitor to be at least ``ratio`` times the switch-gate load at
every corner (5 in the design point) and refuses the point otherwise. The gate load is counted
from ``data/kit_params.toml``. It holds the full W L Cox plus both overlaps of every gate on the
node and the junctions of the drains on it. The hand boost is the charge that the capacitor and
the top plate's junctions hold in hold, shared with that load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate load (fF)
     - C_boost (fF)
     - Ratio
     - Boost at 1.0 V, by hand (V)
     - Gate at 1.0 V, simulated (V)
   * - tt
     - 6.82
     - 149.6
     - 21.9
     - 1.099
     - 2.131
   * - ss_cold
     - 7.00
     - 170.5
     - 24.4
     - 1.109
     - 2.143
   * - ss_hot
     - 6.53
     - 170.5
     - 26.1
     - 1.114
     - 2.136
   * - ff_cold
     - 6.88
     - 130.3
     - 18.9
     - 1.084
     - 2.124
   * - ff_hot
     - 5.73
     - 130.3
     - 22.7
     - 1.102
     - 2.088

The simulated gate level is ``gate_final_V`` of
``signoff sim benches/boot_studies.toml study_boot_edge --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.2,1.26 --samples 0 -j 2``,
and lies within 3 % of vin plus the hand boost. The ratio is well above the five to ten of the
plan, because the switch is small (see the dummy question) and a higher V_GS is what brings
acquisition at ss_hot, 1.0 V, under 5 ns. The boost capacitor is about 72 um^2.

At the chosen point of the second study (switch 2.4 um, boost side 8 um) the gate load is 8.39 fF
(ff_hot) to 10.02 fF (ss_cold) and the ratio 11.6 (ff_cold) to 16.3 (ss_hot). The hand boost at
1.0 V is 1.020 V (ff_cold) to 1.068 V (ss_hot). The same command with ``--out build/sim/boot_edge_chosen``
gave a gate level of 2.053 V (ff_hot) to 2.118 V (ss_cold) at 1.0 V and 1.2 V, 0.4 % to 3.5 % over
vin plus the hand boost, and a gate rise of 338 ps (ff_cold) to 580 ps (ss_hot).

Device stress
-------------

``benches/stress.sp`` tracks from an empty hold node at 1.05 ns, holds from 6.05 ns and runs to
10 ns, at each of the twelve inputs. It lists every transistor with its four nets and prints
``stress_V``, the largest ``|V_GS|``, ``|V_GD|`` or ``|V_DS|`` over the run, together with ``|V_GB|`` while the
device's channel is off at both ends (its gate less than 0.3 V past either end). The own rows
``device_stress`` and ``device_stress_high_supply`` hold it at or below 1.8 V at every corner, the
second with vdd at 1.26 V. A pytest case checks that the deck lists exactly the devices of the
rendered netlist.

The hard case is acquisition of 1.0 V from 0 V. The gate is lifted in two steps. gate_pass first
brings it to about vdd while the bottom plate is still at vss, and the switch starts to charge
out. bottom_pass then lifts the bottom plate to in, which carries the gate to in plus the boost.
bottom_pass is deliberately weak (0.42 um by 0.5 um), so the second step takes about as long as out
needs to follow. The gate's 10 % to 90 % rise time at 1.0 V is 300 ps to 620 ps across the corners,
and out is at about 0.38 V when the switch's gate-to-out voltage peaks.

.. list-table::
   :header-rows: 1

   * - Corner
     - stress_V at vdd 1.2 V
     - stress_V at 1.26 V
     - Gate rise, 10 % to 90 % (ps)
   * - tt
     - 1.610
     - 1.675
     - 424
   * - ss_cold
     - 1.651
     - 1.721
     - 482
   * - ss_hot
     - 1.608
     - 1.670
     - 624
   * - ff_cold
     - 1.604
     - 1.671
     - 298
   * - ff_hot
     - 1.531
     - 1.592
     - 394

The worst is always the switch between gate and out at 1.0 V. At the lower inputs the largest
value is control_start, at 1.49 V to 1.62 V and the same at every input. The stress figures come from
``signoff run signoff/sample_hold_boot.toml -j 2`` (``device_stress/schematic`` and
``device_stress_high_supply/schematic``), and the rise times from the study_boot_edge run above.

Hand comparison. With a fast gate (``tests/cases/boot_fast_gate.toml``, bottom_pass 4 um by
0.15 um, gate_pass 8 um, a boost capacitor of 9.5 um square and the release) out has only moved a
little when the switch peaks. The hand figure is vin plus the boosted V_GS, 1.0 V + 1.040 V =
2.040 V. The stress deck gives ``gate_V`` = 2.032 V and ``stress_V`` = 1.826 V at tt, which is 90 %
of the hand figure, and the difference is what out has already moved. That point misses the row
at tt and ss_cold, 1.880 V at ss_cold and 1.938 V there at 1.26 V (``signoff sim
tests/cases/boot_standin.toml stress -D standin=NETLIST --corner tt,ss_cold,ff_hot --at
vdd=1.2,1.26``, its netlist rendered from the case, 2026-12-27), in line with the 1.90 V and
1.95 V that the review of the plan change saw with a 100 ps gate edge. ``tests/test_bootstrap.py``
repeats this comparison through ``signoff sim tests/cases/boot_standin.toml stress``.

In the cell and in the fast-gate point the largest term is always the switch's V_GD, so two terms
of the deck were held by no case. Two stand-in cells of ideal sources make each of them the
largest, and ``tests/test_stress.py`` holds the printed figure to its hand value within 1 mV at all
twelve inputs (``signoff sim tests/cases/stress_standin.toml stress``, tt).

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Leading term
     - Hand value
     - Next term
   * - ``stress_drain_source.spice``
     - top_charge, V_DS (top at -(vdd + vin))
     - 2 vdd + vin, 2.6 V to 3.4 V
     - vdd + vin
   * - ``stress_off_gate_bulk.spice``
     - control_down, V_GB while off (gate at vin + 1.5 clk, bottom and control 0.2 V below it)
     - vin + 1.5 vdd, 2.0 V to 2.8 V
     - 0.2 V lower (bottom_reset)

The off-state case cannot lead by more than 0.2 V. Every PMOS has its bulk on its own source or
drain, the NMOS gates on the clocks stay within vdd, and control_down can only count as off with
bottom within 0.3 V under its gate, which bottom_reset then sees from drain to source. The
planted faults ``tests/faults/stress_no_vds.patch`` and ``stress_no_off_gate_bulk.patch`` drop
one term each from a copy of the deck, and the test shows every input leaving its tolerance.
With the V_DS term removed the first case reads vdd + vin (1.4 V to 2.2 V), and with the
gate-to-bulk term removed the second reads 0.2 V lower. Each patch leaves the other case as it is.
A swap of drain, gate and source within one device does not change the first three terms, so these
cases cannot see it. ``test_stress_deck_lists_every_device`` compares the deck's lists with the
rendered netlist for that.

The dummy question
------------------

A half-width dummy with its gate on clkb is off once out is above about vdd minus its threshold.
It therefore takes back channel charge only in the lower part of the range, so the pedestal grows
more negative with the input. Both answers were simulated with the bootstrap of the design point,
using ``signoff sim benches/boot_studies.toml acquire sweep --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 -D schematic=NETLIST``,
where NETLIST is rendered from the design point with the switch and dummy widths changed, or from
``tests/cases/boot_dummy_bootstrap.toml`` for the bootstrapped dummy.

.. list-table::
   :header-rows: 1

   * - Dummy gate
     - Switch W (um)
     - Worst pedestal (mV)
     - Worst spread (mV)
     - Worst acquisition (ns)
   * - clkb
     - 1.0
     - -2.56
     - 1.71
     - 5.17 (ss_hot, missed)
   * - clkb
     - 1.1
     - -2.85
     - 1.85
     - 4.70
   * - clkb
     - 1.2
     - -3.15
     - 1.98
     - 4.33
   * - clkb
     - 1.4
     - -3.75
     - 2.23 (missed)
     - 3.77
   * - clkb
     - 2.0
     - -5.55 (missed)
     - 2.88 (missed)
     - 2.86
   * - own bootstrap on the opposite phase, referenced to out
     - 1.1
     - -21.03 (missed)
     - 17.69 (missed)
     - 4.71

The worst pedestal and spread are at ff_hot in every case, and the worst acquisition at ss_hot.
With the plain dummy at 2 um the pedestal at tt runs from -2.10 mV at 0.2 V to -4.60 mV at 1.0 V.

The bootstrapped dummy fails by a wide margin, because in hold its bottom plate and its gate
load are lifted from vss to out, and that charge comes from the hold node. By hand the load on
the dummy's gate node is 3.5 fF, the top plate 0.45 fF and the bottom plate 0.81 fF at tt, which
take 15.5 mV per volt of out from 231 fF once the dummy's own channel is set aside (18.4 mV with
it). The simulated pedestal at tt falls by 12.9 mV per volt, from -7.61 mV at 0.2 V to -17.93 mV
at 1.0 V. A second bootstrap also adds nine devices and a capacitor.

We chose a small main switch with the plain half-width dummy: 1.1 um, dummy 0.55 um. The choice is
bounded on both sides. At 1.0 um acquisition at ss_hot misses, and from 1.2 um the spread at
ff_hot reaches the 2 mV limit.

Results on the schematic
------------------------

``signoff run signoff/sample_hold_boot.toml -j 2`` on 2026-12-25 (279 s on two cores) gives these figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - acquisition
     - 4.70 ns
     - ss_hot, 1.0 V
   * - acquisition_mc
     - 3.05 ns
     - tt, 40 samples
   * - pedestal
     - -2.85 mV
     - ff_hot, 1.0 V
   * - pedestal_mc_1p00 (3 sigma)
     - -2.51 mV
     - tt
   * - pedestal_spread
     - 1.85 mV
     - ff_hot
   * - pedestal_spread_mc
     - 1.61 mV
     - tt, 40 samples
   * - pedestal_spread_edges_clk100_ff_hot
     - 1.89 mV
     - ff_hot, clk 100 ps, clkb 50 ps
   * - device_stress
     - 1.651 V
     - ss_cold, 1.0 V
   * - device_stress_high_supply
     - 1.721 V
     - ss_cold, 1.0 V, vdd 1.26 V
   * - droop (stretch)
     - -0.016 mV
     - ff_hot

The spread has about 0.1 mV to 0.15 mV of margin at ff_hot. The sizing loop will move the switch,
dummy and boost capacitor against these rows.

Noise is not judged yet. The noise deck holds clk high at DC, and at that operating point the
boost capacitor holds no charge, so the switch gate sits at vdd and the switch is off in the
upper part of the range. The shared ``benches/noise.sp`` printed 7.5 uV on this cell at ss_cold
and 1.0 V, which would have passed the row. At that time ``benches/noise_boot.sp`` checked the
gate at the operating point and printed no figure unless it was boosted at every input. It is now
the two-pass deck of doc/noise.rst, "Sampled noise of the bootstrapped cell": the boosted gate is
read from a transient and held by a noiseless source for ``.noise``.

First sizing study
------------------

The switch, the dummy and the boost capacitor were sized with the loop that sized the
transmission gate (see doc/dead_zone.rst). The study below ran with ``src/fujsampleprims/sizing/boot.py``
as it stood at commit dbb02f8, with::

    python -m fujsampleprims.sizing --variant boot --trials 60 --seed 2026 --out build/size_boot --write build/size_boot/chosen.toml

The same module now holds the second study ("Second sizing study", below), whose grid, corners,
objective and netlists differ, so this command no longer repeats the first one.

An Optuna TPE sampler with seed 2026 proposes 60 points in batches of five, and the design point
above is enqueued as trial 0. Each trial renders its netlist into its own folder under
``build/size_boot``, runs acquire, sweep and stress through ``signoff sim`` at tt, ss_cold, ss_hot
and ff_hot (one ngspice thread a run, five trials side by side), and is judged against the rows
of ``signoff/sample_hold_boot.toml``. A run that fails is recorded as failed and never scored.
ff_cold is left out because it was the worst corner of no row in the studies above, and the
sign-off run at the end covers it. One trial takes about 150 s, and the study took 1626 s.

Every other device, the hold capacitor and the boost ratio of 5 are kept. The grids are on the
kit's 0.005 um grid, with one finger per device.

.. list-table::
   :header-rows: 1

   * - Size
     - Grid (um)
     - Design point (um)
     - Chosen (um)
   * - switch W
     - 0.8 to 2.0 in steps of 0.05
     - 1.1
     - 1.25
   * - dummy W
     - 0.42 (kit minimum) to 1.5 in steps of 0.01
     - 0.55
     - 0.42
   * - boost capacitor side (square)
     - 4.0 to 16.0 in steps of 0.25
     - 8.5
     - 7.75

A boost side that gives less than five times the gate load at some corner is refused as the
loader refuses it, and its trial is recorded as failed without a run (one trial, at 4.25 um).

Every acquisition, pedestal, pedestal spread and device stress row that is not a Monte Carlo or
stretch row is a constraint at every corner it applies to, so the skew and edge rows and both
stress supplies are included. A trial is feasible when every margin is zero or more. Among the
feasible trials we maximise the least margin of the spread and acquisition rows, each divided
by its limit (2 mV or 5 ns). We chose that objective because the spread at ff_hot had the thin
margin, and a wider switch buys it back only by giving up acquisition at ss_hot. Pedestal and
stress are constraints only. If no trial were feasible, the one nearest to feasibility (the least
sum of relative shortfalls) would be chosen.

18 trials were feasible. Trial 47 was chosen, and the table compares it with trial 0, the
previous design point, from the study's own runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design point (trial 0)
     - Chosen (trial 47)
     - Where
   * - objective (least relative margin)
     - 0.056
     - 0.121
     - pedestal_spread_edges_clk100_ff_hot
   * - worst acquisition
     - 4.71 ns
     - 4.26 ns
     - ss_hot, both edges 150 ps, 1.0 V
   * - worst pedestal spread
     - 1.887 mV
     - 1.758 mV
     - ff_hot, clk 100 ps, clkb 50 ps
   * - worst pedestal
     - -2.88 mV
     - -3.84 mV
     - ff_hot, both edges 150 ps, 1.0 V
   * - worst device stress
     - 1.721 V
     - 1.660 V
     - ss_cold, vdd 1.26 V, 1.0 V

The chosen point doubles the spread margin (0.11 mV to 0.24 mV) and adds 0.45 ns of acquisition
margin at ss_hot. The stress margin grows too, because the smaller boost capacitor lifts the gate
less. The price is the pedestal at ff_hot, whose margin falls from 1.12 mV to 0.16 mV, so that
the pedestal row is now the tightest constraint (0.040 of its limit, against 0.044 for the
stress row at the design point). A smaller dummy takes back less charge at the low inputs, which
pulls the low end of the pedestal down towards the high end and narrows the spread, but it also
lets the whole curve sink towards -4 mV. The dummy sits at the kit's minimum width, so the loop
cannot move it further down.

The feasible trials lie in a narrow region: switch 1.0 um to 1.3 um, dummy 0.42 um to 0.55 um
and boost side 7 um to 13.75 um. The 41 infeasible trials show where its edges are.

* With a switch of 1.15 um or more, every dummy of 0.56 um or more misses the spread at ff_hot.
* A switch of 1.05 um or less misses acquisition at ss_hot unless the boost side is 12.75 um or
  more, and under 1 um it misses even then.
* A wider switch with a small dummy misses the pedestal at ff_hot (trials 36, 39, 48, 55 and 59,
  from 1.25 um).
* Every switch of 0.95 um or less with a boost side of 11.25 um or more misses the stress row at
  ss_cold with vdd at 1.26 V (trials 2, 8, 10, 15 and 22).

``build/size_boot/trials.csv`` lists every trial with its worst figures.

Decision on the chosen point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design point stays at switch 1.1 um, dummy 0.55 um and boost side 8.5 um, and every table
above holds for it. Over every constraint, not only the spread and acquisition rows of the
objective, the least relative margin of trial 47 (0.040, the pedestal at ff_hot) is below that of
the design point (0.044, the stress row at 1.26 V). The chosen point moves the thin margin from
the spread to the pedestal rather than widening it, and ff_cold, which the study does not run,
comes within 0.1 mV of ff_hot on its pedestal. The second study, with ff_cold among its corners and
the least margin over every row as its objective, followed ("Second sizing study", below).

For the record, ``signoff run signoff/sample_hold_boot.toml -j 5 --out build/signoff_boot_sized``
on 2026-12-25 (125 s on five cores), run while trial 47 stood in ``designs/sample_hold_boot.toml``, gave
these figures over all five corners. Every row held on the schematic was met except the two noise
rows, which print no figure on this variant (see above).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at trial 47
     - Where
   * - acquisition
     - 4.25 ns
     - ss_hot, 1.0 V
   * - pedestal
     - -3.82 mV
     - ff_hot, 1.0 V
   * - pedestal_edges_clk150
     - -3.84 mV
     - ff_hot, both edges 150 ps
   * - pedestal_edges_clk100
     - -3.75 mV
     - ff_cold, clk 100 ps, clkb 150 ps
   * - pedestal_mc_1p00 (3 sigma)
     - -3.31 mV
     - tt
   * - pedestal_spread
     - 1.72 mV
     - ff_hot
   * - device_stress_high_supply
     - 1.660 V
     - ss_cold, 1.0 V, vdd 1.26 V

Supply rows and corners with mismatch
-------------------------------------

The variant's slowest corner is ss_hot, not ss_cold, and its spread is thinnest at the high
supply, so ``signoff/sample_hold_boot.toml`` holds acquisition, pedestal and pedestal spread at
vdd 1.14 V and at 1.26 V at every corner, one row for each figure and supply
(``acquisition_low_supply``, ``acquisition_high_supply``, ``pedestal_low_supply``,
``pedestal_high_supply``, ``pedestal_spread_low_supply``, ``pedestal_spread_high_supply``). They are
judged on the schematic until the layout exists, like every other row.

The Monte Carlo rows of the locked table run at tt only, while the worst case of a sampler is a
slow or a fast corner with mismatch on top (the mismatch reference, sections 1 and 5). Three own
rows therefore run 40 fixed-seed mismatch samples at the corner where each figure is worst:
``acquisition_mc_ss_hot`` (acquire at ss_hot), and ``pedestal_mc_ff_hot`` and
``pedestal_spread_mc_ff_hot`` (sweep at ff_hot). Every sample must hold, as in the locked
``acquisition_mc`` and ``pedestal_spread_mc`` rows.

On the first point (switch 1.1 um, dummy 0.55 um, boost side 8.5 um, hold side 10.6 um),
``signoff run signoff/sample_hold_boot.toml -j 6 --out build/signoff_boot_first`` on 2026-12-25
missed two of these rows on the schematic: acquisition at ss_hot and 1.14 V, 5.31 ns (three inputs
over 5 ns), and acquisition over 40 samples at ss_hot, 5.12 ns (sample 15). Its spread at ff_hot
and 1.26 V was 1.900 mV, 0.10 mV from the limit, and over 40 samples at ff_hot 1.914 mV. Every row
of this first point is in the table at the end ("First point and chosen point").

Second sizing study
-------------------

The second study looks for a point with margin on every row before the layout is drawn
(architecture, "Resizing before layout"). ``src/fujsampleprims/sizing/boot.py`` defines it, and
``src/fujsampleprims/sizing/boot_upper.py`` runs the same study on the changed circuit (attempt 2,
below). Both are started by make::

    make size-boot          # --variant boot --trials 40 --seed 2026 --jobs 4
    make size-boot-upper    # --variant boot_upper --trials 60 --seed 2026 --jobs 4

Constraints and objective. Every row of ``signoff/sample_hold_boot.toml`` that is not a Monte
Carlo or stretch row is a constraint at every corner that it applies to, now all five with
ff_cold. That takes in the six supply rows, the skew rows at both ends of the skew window, the
edge rows at the six corners of the edge-time region, and both stress rows: 104 checks a trial,
one for each row and corner, each the least margin over its inputs and settings.
The area row (400 um\ :sup:`2`) is a constraint on an estimate of the footprint (below). The
objective is the least margin over all of them, each divided by its limit (5 ns, 4 mV, 2 mV, 1.8 V
or 400 um\ :sup:`2`). A trial is feasible when every margin is zero or more, and the chosen trial is
the feasible one with the greatest objective, or, if none is feasible, the one with the least sum
of relative shortfalls. Each trial runs acquire, sweep and stress through ``signoff sim`` at the
five corners with every ``at`` setting that its rows name, one ngspice thread a run, four trials
side by side (about 85 runs and 270 s of one core a trial). The Monte Carlo rows are run on the
chosen point only.

Estimated couplings. A layout adds capacitance from the inner nets to out. At the hold edge
gate, top and bottom fall by vin plus a constant and control rises by vdd minus vin, so each of
them moves out by an amount that depends on the input, and so adds spread. Every candidate netlist
of the study therefore carries fixed capacitors from gate, top, bottom and control to out inside
``sample_hold_boot_switch``. ``boot.render_trial`` writes them into the trial folders only, with
a first line that says so. The netlist that sign-off judges never has them.

.. list-table::
   :header-rows: 1

   * - Net to out
     - Estimate (fF)
     - Basis
   * - gate
     - 0.02 + 0.03 per um of switch width (0.053 at 1.1 um)
     - the fringe of the switch's one contacted finger next to out, about 0.03 fF per um of gate
       edge in the tg_switch layout (architecture, "Layout of sample_hold_boot"), and 0.02 fF of route
   * - top
     - 0.02
     - a route of about 0.5 um beside out at 1 um, by Magic's met1 sidewall term of the kit
       (44 aF/um over 1 um + 0.25 um, 35 aF/um); the met4 plates of the boost and hold capacitors
       keep a vss line between them, without which top's plate would add about 0.3 fF (94 aF/um
       over 2 um + 0.57 um along 8.5 um of edge)
   * - bottom
     - 0.02
     - as top
   * - control
     - 0.02
     - as top

By hand, the four together add C times 0.8 V over the hold capacitor to the spread over 0.2 V to
1.0 V: 0.113 fF x 0.8 V / 202.1 fF = 0.447 mV on the first point at the low-capacitance corner.
The sweep at ff_hot and vdd 1.26 V gave a spread of 2.340 mV with the couplings and 1.900 mV
without, a difference of 0.439 mV (``test_estimated_couplings_add_the_hand_spread`` in
``tests/test_sizing.py``, which runs both netlists through ``signoff sim tests/cases/boot_standin.toml sweep``
and holds the difference within 10 % of the hand figure). The estimate is compared with the
extracted coupling once the layout exists (``plan:boot:layout``), and the study is run again if it
was low.

Area estimate. The layout puts the hold and boost capacitors side by side on met3, with the
devices under them, so the estimate is the two capacitors with the kit's rules between and around
them: met3 encloses a capacitor by 0.14 um (capm.3), and a capacitor keeps 1.34 um from the other's
bottom-plate met3 (capm.11). For sides h and b the footprint is (h + b + 1.76 um) by
(max(h, b) + 0.28 um), 227.0 um\ :sup:`2` for the first point and 386.0 um\ :sup:`2` with a 15 um hold
capacitor. It is a lower bound: the devices and rings may need more than the room under the
capacitors.

Grid. Every size has one finger, on the kit's 0.005 um grid.

.. list-table::
   :header-rows: 1

   * - Size
     - Grid (um)
     - Why it is in
   * - switch W
     - 0.8 to 3.0, step 0.05 (1.0 to 4.0 with the PMOS dummy)
     - a wider switch is the move for acquisition at ss_hot and 1.14 V
   * - NMOS dummy W
     - 0.42 to 1.5, step 0.01 (to 2.0 with the PMOS dummy)
     - it sets the pedestal at the low inputs and so the spread; 0.42 um is the kit's least
   * - boost side
     - 4.0 to 16.0, step 0.25
     - it sets the boost and so both acquisition and the stress row; a side under five times the
       gate load is refused before any run
   * - bottom_pass W (L stays 0.5 um)
     - 0.42 to 2.0, step 0.02
     - it sets how soon the gate takes its second step, from about vdd to vin plus the boost, so it
       trades acquisition against the stress row
   * - hold side
     - 10.6 to 16.0, step 0.1
     - a larger hold capacitor divides the channel charge and the couplings and slows acquisition;
       10.6 um is the least side that holds 200 fF at the low-capacitance corner
   * - PMOS dummy W (L stays 0.35 um)
     - 0.42 to 1.5, step 0.01 (attempt 2 only)
     - see attempt 2

The other bootstrap devices stay as they are. top_charge, gate_pass, control_up, control_down and
control_start set how fast the top plate is charged and passed on, which the boost side already
moves, and gate_cascode and gate_reset set the stress and leak of the pull-down, whose rows held
with room at the first point (gate_reset was lengthened for its leak, see above). The boost ratio
of 5 is kept as the loader's floor.

Attempt 1: the plain circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make size-boot`` on 2026-12-25 (2681 s, four trials side by side on eight cores) ran 40 trials
with seed 2026, the first point as trial 0. None was feasible, and four were refused before any
run for a boost side under five times the gate load. The first point misses 10 rows, the worst
the spread at ff_hot and 1.26 V, 2.340 mV with the estimated couplings (objective -0.170). The
trial nearest feasibility, trial 36 (switch 1.85 um, dummy 0.88 um, boost side 11 um, bottom_pass
1.88 um, hold side 14.2 um), misses only acquisition at ss_hot and 1.14 V, 5.079 ns (objective
-0.016). That is the best figure of this attempt.

The trials show where the plain circuit runs out of room. The spread rows want a narrow switch or
a large hold capacitor, acquisition at ss_hot and 1.14 V wants a wide switch and a small hold
capacitor, and the area estimate holds the hold side to about 15.3 um beside a
boost side of 8 um to 11 um.

* Of the eight trials with a switch of 2.3 um or more, seven miss the pedestal (down to -7.9 mV
  at 2.75 um). The eighth, trial 13, with a hold side of 16 um, misses the area estimate and
  acquisition instead.
* With a hold side under 14 um, every trial misses the spread, except trial 5, whose 0.85 um switch
  misses acquisition at ss_hot by far (9.5 ns at 1.14 V).
* A switch of 1.25 um or less misses acquisition at ss_hot and 1.14 V (trials 0, 1 and 5), unless
  the boost side is 13 um and bottom_pass 1.78 um (trial 10), which then misses the spread.
* Between them, a switch of 1.85 um to 2.0 um with a hold side of 14.2 um to 14.3 um misses only
  acquisition at ss_hot and 1.14 V (5.08 ns to 5.43 ns, trials 32, 36 and 37), and trial 25
  (switch 2.15 um, hold side 15.1 um, boost side 10.5 um) misses only the area estimate,
  420.8 um\ :sup:`2`.
* With a boost side of 7.5 um and bottom_pass at 1.84 um (trial 3), acquisition at ff_hot and
  1.14 V reads 199 ns: out does not stay within 1 mV of the input over the bench's 200 ns. The
  cause was not examined; the gate leak of the first design (see the device table) gave the same
  reading.

So the circuit changes (attempt 2).

Attempt 2: a PMOS dummy on clkb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS dummy on clkb turns off once out is above about vdd minus its threshold, so it takes
back channel charge only at the lower inputs, and the pedestal sinks with the input. A
``pfet_01v8_lvt`` on clkb with source and drain on out and its n-well on vdd (``[dummy.pmos]`` of a
design point, instance ``xdp1``) does the opposite: it turns on at the hold edge only where out is
above its threshold, and then releases holes into out, so it lifts the pedestal at the upper
inputs. It is the structural move of the architecture's "Resizing before layout". At the kit's
least sizes it is strong for 231 fF (the architecture's review figures: 0.5 um by 0.35 um gave
3.10 mV of spread on the first point), so the hold capacitor, the switch and the NMOS dummy are
sized with it. Its well can share control_up's n-well on vdd in the layout.

``make size-boot-upper`` ran the same study on this circuit, with the architecture's hand-picked
point as trial 0 (``designs/studies/sample_hold_boot_upper_start.toml``: switch 2.2 um, dummy 1.1
um, hold side 15 um, PMOS 0.42 um by 0.35 um, the first point's bootstrap). The stress deck of
the study's runs did not yet list the PMOS dummy. Its terminals are out (0 V to 1.0 V), clkb and
vdd, so no two of them differ by more than vdd, and the sign-off run of the chosen point judges it
with the others (``benches/stress.sp`` now lists it).

It ran on 2026-12-25 in 4453 s (four trials side by side on eight cores, beside attempt 1 for
its first 45 minutes). Of 60 trials with seed 2026, 21 were feasible and three were refused before
any run for a boost side under five times the gate load. Trial 0, the hand-picked point, missed
only acquisition at ss_hot and 1.14 V (5.044 ns, objective -0.009). The chosen trial is 57.

.. list-table::
   :header-rows: 1

   * - Size (um)
     - First point
     - Trial 0 of attempt 2
     - Chosen, trial 57
     - Feasible trials
   * - switch W
     - 1.1
     - 2.2
     - 2.4
     - 1.75 to 2.45
   * - NMOS dummy W
     - 0.55
     - 1.1
     - 1.08
     - 0.45 to 1.19
   * - PMOS dummy W
     - none
     - 0.42
     - 0.43
     - 0.42 to 0.63
   * - boost side
     - 8.5
     - 8.5
     - 8.0
     - 8.0 to 12.5
   * - bottom_pass W
     - 0.42
     - 0.42
     - 0.76
     - 0.56 to 0.94
   * - hold side
     - 10.6
     - 15.0
     - 14.4
     - 13.3 to 15.2
   * - least margin over every row, with the estimated couplings
     - -0.170 (spread at ff_hot and 1.26 V, 2.340 mV)
     - -0.009 (acquisition at ss_hot and 1.14 V, 5.044 ns)
     - +0.093 (stress at ss_cold and 1.26 V, 1.632 V)
     -

The least margins are the studies' own figures (trial 0 of attempt 1 for the first point). The
chosen point's next margins in the study are the stress at ss_cold and 1.2 V (1.599 V, 0.112 of
its limit), the area estimate (354.7 um\ :sup:`2`, 0.113), acquisition at ss_hot and 1.14 V
(4.40 ns, 0.121) and the pedestal at ff_cold and 1.26 V (-3.20 mV, 0.199).

Where the feasible region ends, from the 36 trials that ran and missed (no feasible trial lies
outside the ranges of the table above):

* PMOS dummy: none of the 16 trials from 0.69 um is feasible. From 0.82 um every one misses the
  spread (trials 1, 2, 5, 6, 8, 10, 11, 12, 14, 17 and 19, up to 6.9 mV), and from 0.69 um to
  0.75 um acquisition, the pedestal, the spread or the area misses (trials 7, 18, 27, 29 and 43).
* bottom_pass: none of the 12 trials at 0.54 um or less is feasible, six of them for acquisition
  at ss_hot (trials 0, 5, 18, 21, 25 and 27), and none of the nine from 0.96 um up.
* switch: none of the nine trials at 1.7 um or less is feasible, seven of them for acquisition
  (trials 5, 8, 10, 12, 24, 30 and 46), and none of the ten from 2.5 um up, which miss the
  pedestal, the spread, the area or acquisition.
* boost side: every one of the ten trials at 7.75 um or less misses acquisition, five of them
  (trials 5, 7, 13, 14 and 20) with the 199 ns reading of attempt 1.
* hold side: none of the nine trials from 15.3 um is feasible; they miss the area estimate or
  acquisition, and trials 16 and 22 miss only the area estimate.

``build/size_boot_upper/trials.csv`` lists every trial with its worst figures.

First point and chosen point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The chosen point was copied from ``build/size_boot_upper/chosen.toml``, which the study's command
wrote, to ``designs/sample_hold_boot.toml``, and the netlist was rendered from it. The table gives
every row at its worst place in three sign-off runs on the schematic: the first point, the chosen
point, and the chosen point's trial netlist with the estimated couplings. Every row of the chosen
point is met, the supply rows and the rows with mismatch at ss_hot and ff_hot among them, with a
least margin of 0.091 of its limit (stress at ss_cold and 1.26 V, 1.636 V) against -0.062 for the
first point (acquisition at ss_hot and 1.14 V, 5.31 ns). The spread fell from 1.85 mV to 0.98 mV,
and the worst pedestal moved from ff_hot to ff_cold. With the estimated couplings the pedestal at
ff_cold and 1.26 V is -3.20 mV, the tightest of the sweep rows (0.20 of its limit). The stretch row
droop reads -0.013 mV at ff_hot.

.. include:: boot_rows.rst


Decision rule
~~~~~~~~~~~~~

A point replaces the design point only if it meets every constraint of the study and every row with
mismatch at the corners, and its least margin over every row, each over its limit, is greater than
the design point's, both counted with the estimated couplings over the same rows. Among points that
meet everything, the greater least margin wins. A chosen point that misses a supply row or a corner
with mismatch is a miss, and the circuit changes before any layout, each change a recorded attempt,
up to three, as in the dead-zone study (doc/dead_zone.rst).

Applied to the two attempts: attempt 1 has no feasible point, and trial 57 of attempt 2 meets
every constraint of its study and every row of the sign-off run on the schematic, the rows with
mismatch at ss_hot and ff_hot included. Its least margin over every row, 0.093 of the limit with
the estimated couplings and 0.091 without, is above the first point's (-0.170 and -0.062), so it
is the design point. A third attempt was not needed.

Layout
------

.. figure:: images/sample_hold_boot.png
   :width: 60%

   ``build/gds/sample_hold_boot.gds``, drawn by ``make pictures`` (``python -m
   fujsampleprims.picture``): the hold capacitor at the bottom, the boost capacitor above it, and
   boot_switch under both.

``make layout`` draws the cell from ``designs/sample_hold_boot.toml`` with
``fujsampleprims.layout.sample_hold_boot``. The top cell ``sample_hold_boot`` holds three
subcells: ``sample_hold_boot_hold`` (13 um square, 346 fF, 303 fF at the low corner),
``sample_hold_boot_boost`` (12.2 um by 10.2 um, 256 fF) and the primitive
``sample_hold_boot_switch`` (boot_switch, doc/layout_primitives.rst). The bounding box is 15.88 um
by 25.14 um, 399.2 um\ :sup:`2` against the area row's 400 um\ :sup:`2`.

Both capacitors are ``cap_mim_m3_1`` from Magic's generator, mirrored so that their bottom-plate
strips lie on the left. The boost capacitor's met3 plate starts 1.34 um above the hold
capacitor's capm, the least distance that Magic allows between a capacitor and unrelated met3
(capm.11), and both capacitors lie over the switch. We put the boosted node ``top`` on the top plate (capm and met4) and ``bottom``
on the met3 plate. The met3 plate faces the substrate and every wire under it, and in the
extraction the bottom net has 10.3 fF to vss, against 6.3 fF on top. Of top's, 3.8 fF is already
there in the standalone boot_switch, which has no capacitors (its well on top with the ring and
stubs), and the rest comes with the route to the boost capacitor. Every fF on top or on the gate divides the boost, while the
bottom plate is driven from in through bottom_pass in track, so its parasitic only slows the
second step of the gate.

The rest of the cell:

- out comes up to met4 beside the hold capacitor, right of the switch's ring, and a met4 strap
  takes it onto the hold capacitor's top plate. top comes up right of the boost capacitor, and
  bottom goes into the boost capacitor's met3 plate through a via2 beside its capm.
- The hold capacitor's bottom-plate strip (vss) runs on in met4 along the upper edge of its top
  plate, between the two top plates, because top would otherwise couple into out across the gap.
- The P-tap ring's left side takes vss up to the hold capacitor's met3 plate through via2 at up to
  three places under that capacitor.
- in, clk, clkb and vdd are pins on met2 at the cell's left edge, out on the hold capacitor's met4
  and vss on its met3, so that no wiring sits in series with the held voltage. gate, top,
  bottom, control, middle, copy, release and reset_mid are labelled (text only) on their tracks in
  the top cell, so that the stress bench's probes (v(xdut.xgate.gate) and so on) reach the
  extracted nets.
- The release's NMOS devices stand in a column left of the top well, above the NMOS row's left
  end. bottom_release sits on channel A's bottom track and takes reset_mid from bottom_reset's
  drain, gate_copy's drain meets the gate track and its gate drops from the vdd track, and
  release_down stands above channel A's new top track, which carries release to release_up. That
  PMOS is the first device of the vdd well, which made the cell 0.12 um wider. The gate track
  grew by about 0.5 fF.

Every met3 shape that is not a capacitor's own plate must stay 1.34 um from that capacitor's capm
(capm.11). We measure it as a square around the capm box, which at the corners is at least as
strict as Magic. out's via stack sits just above the hold capacitor's keep-out and so level with
the boost capacitor's lower edge, and it is placed right of both the switch's ring and the boost
capacitor's keep-out. At the design point the ring decides, with 0.06 um to spare. A shorter NMOS
row lets the keep-out decide instead: with gate_reset at l = 0.15 um the row is 0.35 um shorter,
and a stack placed by the ring alone came 1.05 um from the boost capacitor
(``tests/cases/boot_short_reset.toml``). The generator checks the keep-out on the finished cell
(``primitives.check_keepout``, which the transmission gate's cell runs as well) and refuses a cell
that breaks it with a LayoutError that names the met3 shape and the capacitor.

``signoff run signoff/sample_hold_boot.toml`` judges every row on the extracted cell (Magic,
``parasitics = "rc"``) at the five corners and over the Monte Carlo. DRC (the kit's KLayout deck
and Magic's full rules), LVS, extraction and both layout faults pass, and ``make check-layout``
passes on the GDS.

Loads on the boosted nets
~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of the study's chosen point met DRC and LVS, but acquisition at ss_hot read
7.55 ns against 3.90 ns on the schematic (``signoff sim signoff/sample_hold_boot.toml sweep stress
acquire --samples 0 -j 8 --out build/sim/x1``), and the boost at ss_hot was 1.01 V to 1.04 V
against 1.12 V. The study's trial netlists carried only the couplings to out, while the extraction
put 9.6 fF of wiring on the switch gate, 8.1 fF on control and 7.7 fF on top outside the boost
capacitor's own plates. Every fF on the gate, on top or between control and the gate is charged
from the boost capacitor in track and divides the boost, and the switch is slowest at ss_hot and
1.0 V, where its body effect leaves little overdrive.

What-if netlists tell the layout's share from the circuit's. ``python -m
fujsampleprims.sizing.whatif build/extracted/sample_hold_boot.spice OUT [--width ROLE=UM ...]
[--boost W,L] [--hold SIDE]`` writes the extracted cell with chosen device widths and capacitor
sides replaced and every wire kept, and ``signoff sim signoff/sample_hold_boot.toml sweep stress
acquire --samples 0 --schematic -D schematic=OUT`` runs it. On that first drawing, taking every
wiring capacitor out gave 4.29 ns at ss_hot, taking out only those of gate, top, bottom and
control 4.54 ns, and halving them 5.85 ns. So no layout alone brings this point under 5 ns.

The layout was redrawn to shorten the gate net. Its devices are turned over, so the whole gate
net is one track with empty levels beside it, and the other nets meet in a slot of connectors
between the wells rather than in the left margin. That took the gate from 9.6 fF to 7.2 fF, and
acquisition at the study's sizes to 7.17 ns (d0 below). Turning the NMOS dummy over too moved
its out strips away from the switch's gate stub, which took the gate's coupling to out from
0.36 fF to 0.20 fF and left 7.7 fF on the gate (e1 and f1 below).

.. list-table:: Wiring capacitance of the inner nets in the drawn cell, extracted (``signoff
   extract signoff/sample_hold_boot.toml`` at the design point, 2026-12-27)
   :header-rows: 1

   * - Net
     - All wiring (fF)
     - To vss
     - To the other nets (largest first)
   * - gate
     - 8.92
     - 3.75
     - control 1.09, top 1.03, clkb 0.93, middle 0.69
   * - top
     - 22.99
     - 6.08
     - bottom 13.87, gate 1.03, control 0.71, vdd 0.61
   * - bottom
     - 32.33
     - 9.30
     - top 13.87, control 1.70, vdd 1.55, in 1.44, clk 1.39
   * - control
     - 10.55
     - 3.00
     - vdd 3.08, bottom 1.70, gate 1.09, top 0.71
   * - copy
     - 1.44
     - 0.55
     - release 0.30, reset_mid 0.13, bottom 0.12, gate 0.11

The capacitance between top and bottom (13.9 fF) lies in parallel with the boost capacitor and
does no harm. The hold capacitor's vss plate over the wiring adds to every net under it.

Resizing after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The point was then resized on the extracted netlist, and the cell redrawn after each choice,
because larger devices lengthen the wiring. Each candidate is the last extraction with sizes
replaced, run at the five corners without mismatch. The first candidates went through a draft of
the what-if script that made the same edits (not kept); from h3 on, ``fujsampleprims.sizing.whatif``.
The table gives the two rows that bind, acquisition at ss_hot and vdd 1.14 V and the pedestal at
ff_cold and vdd 1.26 V, with every change from the study's point.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Changes
     - acquisition_low_supply (ns)
     - pedestal_high_supply (mV)
   * - d0, second drawing
     - none (study's point)
     - 8.56
     - -2.46
   * - d9
     - boost 12 by 9.6, hold 12.8, bottom_pass 1.6, gate_pass 1.5
     - 5.37
     - -4.18
   * - e1
     - boost 12 by 9.2, hold 13.2, bottom_pass 1.6, gate_pass 1.5
     - 5.76
     - -3.47
   * - f1
     - boost 12 by 9.4, hold 13.0, bottom_pass 2.0, gate_pass 2.0, switch 2.5
     - 5.33
     - -3.82
   * - f1 drawn
     - the same, extracted
     - 5.33
     - -4.03
   * - g8
     - f1 with boost 12.2 by 10.4, PMOS dummy 0.60, bottom_pass 2.6, gate_pass 2.6
     - 5.10
     - -3.96
   * - g9
     - g8 with switch 2.6, PMOS dummy 0.75
     - 4.97
     - -4.09
   * - h3
     - g9 with gate_reset 1.6
     - 5.005
     - -3.94
   * - h6
     - h3 with switch 2.65, gate_cascode 1.2
     - 4.97
     - -4.03
   * - h6 drawn
     - boost 12.2 by 10.2 for the area row, extracted
     - 5.013
     - -4.026
   * - k2
     - h6 drawn with gate_cascode 1.0, PMOS dummy 0.85, bottom_pass 3.0, gate_pass 3.0
     - 4.988
     - -3.957
   * - k2 drawn
     - the design point, extracted
     - 5.044
     - -3.972

The two rows trade against each other through the switch. Its channel charge sets the pedestal,
and its on-resistance, which falls as that charge grows, sets the acquisition. A wider PMOS dummy
lifts the pedestal at the upper inputs, where the worst one lies (0.68 V at ff_cold), until the
spread at ff_hot grows. A wider gate_reset pulls the gate down faster and takes 0.15 mV off the
pedestal, but lifts the stress at ss_cold and 1.26 V from 1.74 V to 1.78 V. Each drawing added up
to about 1 % to the acquisition over its what-if. k2 drawn met every row but acquisition at ss_hot
and vdd 1.14 V, 5.044 ns at 1.0 V (0.92 V reads 4.88 ns). Once the release was drawn, the point
was resized again on the extracted cell (switch 3.02 um, NMOS dummy 1.8 um, PMOS dummy 0.95 um,
top_charge 1.1 um, gate_cascode 1.5 um), as ``doc/attempts/frontend_held_offset_release.rst``
records. The resized point is not a point of a study.

Couplings to out against the study's estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four own rows read the capacitance to out from the extracted cell, as the coupling bench does for
the transmission gate's clocks (``python3 benches/coupling.py --to out xgate_gate=gate
xgate_top=top xgate_bottom=bottom xgate_control=control``, net pieces summed). Each net swings at
the hold edge by an amount that differs by about 0.8 V over the inputs, so each 0.01 fF adds about
0.026 mV of spread onto 303 fF. Each limit is the extracted value rounded up to 0.01 fF plus
0.02 fF, and the four together may then add about 0.21 mV, the spread margin left at ff_hot and
1.14 V (1.796 mV).

.. list-table::
   :header-rows: 1

   * - Net
     - Study's estimate (fF)
     - Extracted (fF)
     - Limit (fF)
   * - gate
     - 0.100 (0.02 plus 0.03 per um of 2.65 um)
     - 0.156
     - 0.22
   * - top
     - 0.02
     - 0.028
     - 0.06
   * - bottom
     - 0.02
     - 0.159
     - 0.16
   * - control
     - 0.02
     - 0.146
     - 0.16

The limits were set from the first drawing. At the design point bottom's coupling lies 1.4 aF under
its limit. It grows with the switch's width, and a switch of 3.05 um read 0.161 fF, which is why
the switch stops at 3.02 um (``doc/attempts/frontend_held_offset_release.rst``).

Every estimate was low. By hand the extra 0.09 fF from the gate, which falls by about 2.3 V at
1.0 V and 1.26 V, and the extra 0.24 fF from the other three, which swing by up to 1 V, move the
pedestal by about 1.3 mV onto 346 fF, more than the 0.80 mV that the study's point kept at
ff_cold and 1.26 V with its estimates (-3.20 mV). So the study's sizing did not hold, and the
point was resized on the extracted netlist, which carries every extracted capacitance, and redrawn
(above). The extracted in to out capacitance (0.61 fF, mostly the switch's own strips) also feeds
the moving input of the droop deck through in hold. The stretch row droop reads 1.51 mV at ff_hot
on the extracted cell against 0.022 mV on the schematic. By hand 0.61 fF and 0.8 V onto 346 fF
give 1.4 mV.

Rows of the drawn point
~~~~~~~~~~~~~~~~~~~~~~~

The table gives every row at its worst place on the schematic and on the extracted cell. The
extracted run took 22 min 9 s on five cores, its nine faults included.

.. include:: boot_layout_rows.rst

The extracted cell misses three rows, all on ``signoff/pending``: acquisition at ss_hot and
1.14 V (5.031 ns) and the two back-to-back rows at 1.14 V. The thinnest margins are
bottom_coupling (1.4 aF), pedestal_spread_high_supply (0.086 mV) and longtrack_low_supply
(0.095 mV).

Longest track phase
-------------------

The boosted gate floats while the cell tracks, so leakage sets how long a track phase may last.
``benches/longtrack.sp`` tracks for 2.03 us from an empty hold node at 0.2 V, 0.6 V and 1.0 V and
steps the input up by 10 mV at 100 ns, 200 ns, 300 ns, 500 ns, 1 us and 2 us into the phase. It
prints the gate's lift above in just before each step and out minus in 20 ns after it, an instant
that the input source makes a breakpoint. ``tests/test_longtrack.py`` runs it on RC stand-ins:
with 200 kohm onto 200 fF every read matches the exponential by hand within 0.5 %, and with
1 kohm nothing of a step is left.

On the extracted cell (``signoff sim signoff/sample_hold_boot.toml longtrack --samples 0 -j 5`` on
the working tree after b1abce4, 2026-12-26, 5 s on five cores) every corner but ff_hot follows
every step within 0.001 mV up to 2 us, at 1.14 V, 1.2 V and 1.26 V. At ff_hot the worst input is
1.0 V:

.. list-table::
   :header-rows: 1

   * - ff_hot, vdd
     - lift at 200 ns (V)
     - error after 200 ns (mV)
     - after 300 ns (mV)
     - after 500 ns (mV)
     - after 2 us (mV)
   * - 1.14 V
     - 0.615
     - -0.069
     - -5.73
     - -14.5
     - -32.9
   * - 1.2 V
     - 0.670
     - -0.018
     - -1.49
     - -11.0
     - -27.0
   * - 1.26 V
     - 0.724
     - -0.011
     - -0.14
     - -10.1
     - -20.6

The cell therefore holds a track phase of 200 ns at every corner and supply, and the own rows
longtrack, longtrack_low_supply and longtrack_high_supply hold the error 20 ns after the step at
200 ns within 1 mV. At ff_hot and 1.14 V a phase of 300 ns already misses. The lowest clock rate
follows at half duty: 2.5 MS/s, set by ff_hot.

The leak. ``benches/study_boot_leak.sp`` runs the noise deck's first step (20 ns of track at
1.0 V), then holds gate and top at their levels with sources behind 1 mohm and reads, from the
operating point, what each device draws from the two nets (``signoff sim
benches/sampler_studies.toml study_boot_leak --schematic --corner ff_hot``, on the schematic,
because the device currents need its names, on the working tree after b1abce4):

.. list-table::
   :header-rows: 1

   * - Path out of gate and top
     - ff_hot (pA)
     - share
     - tt (pA)
   * - top_charge, from top to vdd
     - 496,147
     - 99.94 %
     - 1,724
   * - gate_cascode, from gate to middle
     - 257
     - 0.05 %
     - 3.3
   * - junctions of top_charge, gate_pass and gate_cascode
     - 19
     - 0.004 %
     - 3.0
   * - total, from the two sources
     - 496,424
     -
     - 1,731

top_charge, the PMOS that charges top to vdd in hold, is off in track with its gate on ``gate``,
about equal to top. It then sees no gate drive but the whole input level across it, and at ff_hot
its subthreshold current of 0.5 uA takes the boost down by about 2 V per us, which matches the
lift's fall. gate_reset hangs behind the cascode, whose gate is at vdd, and takes next to nothing.

A longer top_charge was tried and not kept (``doc/attempts/boot_longtrack_top_charge.rst``): at
L 0.7 um it follows every step within 0.002 mV up to 2 us at ff_hot and 1.14 V on the schematic,
but it slows the acquisition at ss_hot and 1.14 V by 0.1 ns, the one locked row that the cell
already misses.

The fault ``boot_wide_top_charge.patch`` draws top_charge three times wider. A run of its patched
schematic and layout through a copy of the configuration (``signoff sim`` on the working tree
after b1abce4) read -10.7 mV after 200 ns at ff_hot, so spec:longtrack must fail. The first
candidate, gate_reset at a third of its length, left the errors as they were on the schematic at
ff_hot (-0.98 mV against -1.02 mV after 300 ns), because the leak does not pass through it, so the
row cannot tell that one.

Pedestal against source resistance
----------------------------------

Every row is judged with in driven from an ideal source. A source's resistance adds to R_on, so
the cell acquires more slowly behind one, and behind the front end's follower neither sampler
acquires every input within the 5 ns window at ss_hot. Behind a resistance the channel charge that
an ideal source would take flows partly to out while the switch opens, so the pedestal grows, and
capacitance on in takes part of it back. The release keeps the bottom plate's reset from drawing
on in at the hold edge, so what is left is the channel charge of the switch and of bottom_pass.
``benches/study_source_pedestal.sp`` runs the track deck's single sample at 0.5 V behind 0, 200,
700 and 2000 ohm, with and without 100 fF from in to ground, with out starting at the input so
that the 5 ns window is no acquisition (``signoff sim benches/sampler_studies.toml
study_source_pedestal --corner tt,ff_hot --samples 0 -j 1`` on the extracted cell of the tree
that drew the release, 2026-12-27).

.. list-table::
   :header-rows: 1

   * - Source
     - tt (mV)
     - tt, 100 fF on in (mV)
     - ff_hot (mV)
     - ff_hot, 100 fF on in (mV)
   * - ideal
     - -2.36
     - -2.36
     - -1.91
     - -1.91
   * - 200 ohm
     - -3.15
     - -2.90
     - -2.79
     - -2.56
   * - 700 ohm
     - -4.38
     - -3.19
     - -4.31
     - -3.07
   * - 2000 ohm
     - -5.76
     - -3.09
     - -6.35
     - -3.15

The 4 mV row holds from an ideal source and, at 0.5 V, behind a few hundred ohms or a source with
capacitance of its own. The front end's follower drives the cell through about 0.9 kohm, and
there the own row ``held_offset`` of ``signoff/cap_frontend.toml`` holds every measured
conversion within 4 mV (``doc/cap_frontend.rst``, "Held offset and gain on the held samples").

Open items
----------

The variant's open rows are in ``signoff/pending``, under ``sample_hold_boot:spec:*`` and
``plan:*``: acquisition at ss_hot and vdd 1.14 V (5.031 ns extracted), the two back-to-back rows
at 1.14 V, and the views. The model holds as from an ideal source only ("Pedestal against source
resistance" above and ``doc/views.rst``). The sampled noise is measured on the extracted cell at
every corner and over 40 samples and meets its rows (doc/noise.rst, "Sampled noise of the
bootstrapped cell"), and the nine faults are caught. Every other row is met on the extracted cell
and fails CI when it is missed.
