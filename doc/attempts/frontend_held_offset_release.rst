Held offset of cap_frontend, attempt 2: releasing the bottom-plate reset after the gate falls
=============================================================================================

The front end's own row ``held_offset`` holds held minus tracked of every measured conversion of
``benches/convert.sp`` to 4 mV. The extracted cell of commit 23d009e reads -5.05 mV at ss_cold to
-7.86 mV at ff_cold (``signoff sim signoff/cap_frontend.toml convert --samples 0``). Attempt 1
(``frontend_held_offset_follow_cap.rst``) put capacitance on the follower's output and was not
kept.

Cause
-----

At the hold edge clkb turns on the sampler's bottom_reset together with gate_reset. Until the
switch gate has fallen, bottom_pass still joins the boost capacitor's bottom plate to in, so
bottom_reset pulls charge out of in. From an ideal source nothing moves. Behind the follower's
output resistance in dips, and out follows it through the switch until that opens. A one-sample
study of the front end at 0.48 V and tt, with rst held high, read a dip of 52.6 mV and a pedestal
of -7.14 mV on the extracted netlist.

What was changed
----------------

bottom_reset is held off until the switch gate has fallen. A copy of the gate is taken by an NMOS
with its gate on vdd, which passes the gate's level once it is below vdd minus a threshold. Two
forms were tried:

1. bottom_reset's gate from a NOR of clk and the copy (five devices).
2. bottom_reset on clkb in series with a second NMOS, whose gate is an inverter of the copy (four
   devices). clkb still turns the reset off at the track edge, so the boost starts as before.

Runs
----

Every trial ran on edited copies of the extracted netlists of the working tree after 23d009e (the
front end's capacitance-only one and the sampler's rc one), through ``signoff sim`` with
``--schematic -D schematic=COPY``. They ran ``benches/convert.sp`` at five corners, the sampler's
sweep, acquire and backtoback benches, and ``benches/longtrack.sp`` at ff_hot. The scratch
configurations and copies were not kept, and the new devices carry no wiring parasitics.

.. list-table::
   :header-rows: 1

   * - Trial
     - held offset, worst of five corners (mV)
     - acquisition at ss_hot (ns)
     - back_to_back_acquisition at ss_hot (ns)
   * - drawn cell
     - -7.86 at ff_cold
     - 4.40
     - 4.83
   * - NOR, NMOS dummy 1.6 um
     - -3.51 at ff_cold
     - 4.47
     - missed (99)
   * - series, lvt copy, NMOS dummy 1.6 um
     - -4.32 at ss_cold
     - 4.44
     - 4.92
   * - series, native ``nfet_03v3_nvt`` copy, top_charge 1.2 um, NMOS dummy 1.6 um
     - -2.95 at tt
     - 4.53
     - 4.76

The NOR turns bottom_reset off about 70 ps after the track edge, while the boost already starts,
so back-to-back acquisition at ss_hot is lost. The lvt copy sits below the inverter's threshold
in track at ss_cold, so there the reset starts at the hold edge. The native copy sits near vdd
in track at every corner. With it the dip at tt fell from 52.6 mV to about 21 mV, and the widest
pedestal spread from an ideal source was 1.70 mV.

Result of the trials
--------------------

The series form with the native copy met the row on the edited netlists, and its four devices
were then drawn. The drawing and its runs follow.

Drawn
-----

The drawn cell is the series form. The sampler's design point and every figure of its documents
come from the last drawing below.

Where the devices went. Left of the top well, above the NMOS row's left end, channel A has no
tracks on its upper levels. bottom_release, release_down and gate_copy stand there in a column,
with their nets in two met2 lanes and on channel A's tracks. The cell stays inside 400 um\ :sup:`2`.

First drawing (inverter on copy). release_up had its gate on copy, as in the trials, in an n-well
of its own above the top well, because the n-well spacing to the top well (1.27 um) left no room
beside the column. The sizes were those of the trial (top_charge 1.2 um, NMOS dummy 1.6 um,
bottom_release 1 um). ``signoff sim signoff/cap_frontend.toml convert --samples 0`` read -2.93 mV
(tt), -2.96 mV (ff_cold), -1.89 mV (ss_cold) and -1.80 mV (ff_hot). ``signoff run
signoff/sample_hold_boot.toml -j 5`` then missed five of the sampler's rows that the earlier cell
meets: longtrack_low_supply (-2.48 mV at ff_hot), back_to_back_acquisition (99, at ss_hot),
back_to_back_pedestal_low_supply (-5.28 mV), device_stress_high_supply (1.801 V at ss_cold) and
the 1.14 V acquisition at 5.59 ns. The lanes to the PMOS well put 3.35 fF of wiring on copy, and
the boost capacitor charges copy through gate_copy at every track edge. On what-if copies of
that extraction (``fujsampleprims.sizing.whatif``), the 1.14 V acquisition at ss_hot read 5.59 ns,
5.32 ns without copy's wiring, and 5.24 ns with gate_copy held off.

Second drawing (release_up on clk). release_up became the vdd well's first device with its gate
on clk, and release_down, the stronger, holds release low while copy is high. copy then has
1.45 fF of wiring. gate_cascode went to 1.5 um, because at 1.0 um the gate stays high longer
while gate_reset pulls middle down, and it read 1.818 V of stress at ss_cold and 1.26 V on the
edited netlists. bottom_release went to 2 um and top_charge back to 0.84 um. held_offset read
-1.82 mV to -3.05 mV and the stress 1.747 V, but the sampler still missed back-to-back acquisition
at ss_hot, and the front end's convert deck at ss_hot and 1.14 V stopped, because the boost
settled only from conversion 8.

The cause of the slower recovery. A probe of the hold edge at ss_hot (a scratch deck through
``signoff sim``, hold 10 ns, 1.0 V in) showed the boost (top minus bottom) falling from 1.006 V to
0.957 V before the reset started, and reaching only 1.160 V by the end of hold, against
1.03 V, 1.04 V and 1.177 V in the earlier cell. top_charge turns on as soon as the gate starts to
fall and pulls top towards vdd, while the bottom plate, no longer reset, follows top down through
the capacitor and shares its charge with 32 fF of wiring.

Resizing. On what-if copies of the second drawing, wider reset devices and a wider release_up
(threshold on copy) left back-to-back acquisition at 99, and gate_pass or bottom_pass at 4 um did
not help. A wider switch did, at the cost of the pedestal: 3.0 um read 99, 3.1 um 4.96 ns and 3.2 um
4.86 ns, with the NMOS dummy at 1.8 um or more to take the pedestal back, and the PMOS dummy at
0.95 um (1.2 um took the spread at ff_hot and 1.14 V to 2.47 mV). top_charge at 1.1 um, below the
1.12 um at which the trials found longtrack_low_supply missed, mends the recovery. Drawn at 3.1 um
with top_charge 1.1 um, the cell read back-to-back acquisition 4.69 ns, the 1.14 V acquisition
4.95 ns, longtrack_low_supply -0.875 mV and held_offset -3.91 mV at ff_cold, but its own row
bottom_coupling read 0.166 fF against 0.16 fF. The capacitance from bottom to out grows with the
switch's width (0.157 fF at 3.0 um, 0.159 fF at 3.02 um, 0.161 fF at 3.05 um, 0.170 fF at
3.15 um, each drawn and extracted). A drawing at 3.0 um read 5.38 ns at 1.14 V and missed
back-to-back acquisition and pedestal_spread_high_supply (2.017 mV), because its extraction puts
about 160 ohm more in series with the switch than the drawings at 3.02 um to 3.15 um, whose
terminals read about 39 ohm on each side. So what-if copies of one drawing do not carry over to
another. The design point is the drawing at 3.02 um. Before its sign-off, its own extraction read
back-to-back acquisition 4.76 ns, the 1.14 V acquisition 5.03 ns, the widest spread at 1.26 V
1.914 mV and longtrack_low_supply -0.905 mV.

Runs of the design point
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/cap_frontend.toml -j 3`` on the tree that drew the release, 2026-12-27,
ended with SIGNOFF PASS: held_offset reads -2.32 mV to -3.67 mV (ff_cold) and every other row of
the front end is met. ``signoff run signoff/sample_hold_boot.toml -j 5`` on the same tree ended
with SIGNOFF OPEN: every row the earlier cell met is met, and faults 9 of 9 and the LEF pass. Its
three open rows read 5.031 ns (acquisition_low_supply, 5.044 ns before), 99 with 2.80 mV to
3.38 mV left (back_to_back_acquisition_low_supply) and 2.11 mV
(back_to_back_pedestal_spread_low_supply, 2.07 mV before).

.. list-table::
   :header-rows: 1

   * - Row
     - Earlier cell
     - Drawn release
   * - held_offset (cap_frontend, worst)
     - -7.86 mV at ff_cold
     - -3.67 mV at ff_cold
   * - acquisition at ss_hot
     - 4.40 ns
     - 4.34 ns
   * - back_to_back_acquisition at ss_hot
     - 4.83 ns
     - 4.76 ns
   * - pedestal, worst
     - -3.68 mV
     - -3.14 mV
   * - pedestal_spread_high_supply
     - 1.46 mV
     - 1.91 mV
   * - device_stress_high_supply
     - 1.767 V
     - 1.744 V
   * - longtrack_low_supply
     - -0.069 mV
     - -0.905 mV
   * - bottom_coupling
     - 0.137 fF
     - 0.159 fF
   * - area
     - 396.2 um\ :sup:`2`
     - 399.2 um\ :sup:`2`

The model's edge tables could not be made again. ``fujsampleprims.model``'s fit of the hold edge
finds no fall time and no switch-off point that give the cell's moves behind 700 ohm and with
100 fF together: at tt and 1.0 V the cell moves -0.892 mV behind 700 ohm but only -0.019 mV with
100 fF, from 8.70 fC drawn. The model's tables are therefore made without edge tables, so it
holds as from an ideal source (``doc/views.rst``).
