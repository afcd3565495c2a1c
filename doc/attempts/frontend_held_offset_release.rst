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

Result
------

Not drawn. The series form with the native copy meets the row on the edited netlists, but its
four devices fit nowhere in the sampler's outline. The NMOS row already spans the hold
capacitor's width (the switch is 15.67 um wide in a cell of 15.76 um by 25.14 um), the cell's area
is 396.2 um\ :sup:`2` against the 400 um\ :sup:`2` row, and the room beside the two n-wells
takes one small device at most. It is the circuit to draw when the sampler is laid out again with
the devices beside the capacitors rather than under them.
