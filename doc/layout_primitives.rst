Layout primitives and own layout checks
=======================================

The layout of our cells is built from six primitives in ``fujsampleprims.layout``. Each draws
one cell from its parameters, with the devices from Magic's sky130 generators (a generated Tcl
script run by ``devices.draw``) and the placement and wiring in ``klayout.db``. Five of them are
also built as cells of their own and signed off in ``signoff/primitives.toml``, so that DRC and
LVS judge them outside the sampling cells as well as inside them. ``fujsampleprims.layoutcheck`` checks
what sign-off cannot see, the guard rings that the devices need and the order of a
common-centroid array.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Function
     - Module
     - What it draws
   * - ``guard_ring``
     - ``layout/primitives.py``
     - A closed P-tap ring, or an N-well with a closed N-tap ring, around a box. The ring is tap,
       licon, li, mcon and met1, with contacts along every side, and its met1 is labelled with
       the net that the caller names. A caller that joins the ring to its net itself asks for no
       label.
   * - ``tg_switch``
     - ``layout/switch.py``
     - The main NMOS and PMOS with their dummies, the NMOS row in a P-tap ring on vss and the
       PMOS row in an N-tap ring on vdd, both drawn by ``guard_ring``. Out lies on the inner side
       of both rows and leaves on the right, and both clocks go round the rows on the left. The
       gates are strapped in met1 with the straps 0.3 um off the pads. It draws a new cell in the
       caller's layout and returns it with the places of its trunks and rings (``Ports``), with
       or without port labels.
   * - ``boot_switch``
     - ``layout/boot.py``
     - The bootstrapped switch of sample_hold_boot: the switch, its NMOS and PMOS dummies and the
       thirteen bootstrap devices, each one finger. Eight NMOS devices stand in one row inside a
       P-tap ring on vss that also holds both n-wells, the well on ``top`` (top_charge and
       gate_pass) with its own N-tap loop on top, and the well on vdd (release_up, control_up and
       the PMOS dummy) with its loop on vdd. The release's three NMOS devices (bottom_release,
       release_down and the native gate_copy) stand in a column left of the top well, wired in two
       met2 lanes and onto channel A's tracks. The wells sit on either side of a slot of met2 connectors,
       1.3 um or more apart. Every terminal drops a met2 stub to a met1 track of its net in one of
       three channels (under the row, between the row and the wells, over the wells), so met2
       crosses only met1 and the rings are crossed in met2. Each device that the switch gate
       drives is turned over (gate contact on the side of the middle channel), which puts the
       whole gate net on one track with no connector, because every fF on it divides the boost.
       ``boot_switch`` draws the devices, rings and channels, and ``route`` then takes out, top
       and bottom to the places where the caller brings them up to met3 and checks the spacing of
       the wiring by net, so a cell can place its via stacks from the drawn ring.
   * - ``mim_array``
     - ``layout/mim.py``
     - ``cap_mim_m3_1`` units in a grid with a complete ring of dummy units on vss. Each inner
       unit is assigned to one of two nets by a common-centroid order (ABBA over BAAB for 2 by 4).
       Every bottom plate sits on one met3 sheet on vss, and the top plates of each net are
       joined in met4 through the channels between rows. The placement (unit, row, column, net)
       is written beside the GDS as ``NAME.placement.csv``.

   * - ``mim_bridge``
     - ``layout/mim.py`` (``bridge_array``)
     - The split-plate form for the front end's bridge: the units of both arms in one row in the
       order drive_p, drive_n, drive_n, drive_p (repeated for more units), inside a ring of dummy
       units with both plates on vss. Sense is on every active top plate and leaves at the left
       edge through a met4 trunk over the lower dummy row. Each run of one arm's units shares a
       met3 island, and a met2 track under the row joins an arm's islands and leaves at the right
       edge. Plates of different nets stand 1.14 um apart for Magic's capm.11, and vss screens in
       met4 between the units balance the drives' wiring to sense. The placement is written as
       for ``mim_array``.
   * - ``fe_follower``
     - ``layout/follower.py``
     - The front end's native follower (nfet_03v3_nvt), its sink and the mirror's diode, and the
       reset switch, in one P-tap ring on vss. The sink and the diode stand in a row at the
       bottom, the follower above them and the reset switch above the follower's right end. The
       generator checks after drawing that the native device's diffusion keeps 0.36 um from thin
       diffusion and 0.27 um from any tap, and that no tap reaches into the thick oxide. Sense
       comes in at the right edge, follow leaves at the bottom, and vbias, rst, ibias and vdd at
       the left edge, all on met2.

The met4 routing of ``mim_array`` takes exactly two inner rows. In the upper row the first net
goes up and the second net down into the middle channel, and in the lower row the first net goes
up into the middle channel and the second net down. The first net's two tracks meet in the
leftmost column gap and the second net's in the rightmost, so no two tracks cross, whatever the
order of the units.

Standalone cells
----------------

``python -m fujsampleprims.layout.standalone`` writes the five cells to ``build/gds`` and their
schematic netlists to ``build/cells``. The committed copies in ``cells/`` must equal them (five
``[[rebuilt]]`` entries). boot_switch takes its sizes from ``designs/sample_hold_boot.toml``, and
mim_bridge and fe_follower from ``designs/cap_frontend.toml``. The unit tests build them from
``tests/cases/boot_upper_dummy.toml`` and ``tests/cases/frontend_drawn.toml`` instead. Every transistor finger has its own line with ad, as, pd and ps, and no
line uses ``m=``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
     - Area
   * - tg_switch
     - the first cut's switch: NMOS 8/0.15 um in 4 fingers, PMOS 16/0.35 um in 8 fingers, NMOS
       dummy 4/0.15 um in 1 finger, PMOS dummy 7.5/0.35 um in 3 fingers
     - in out clk clkb vdd vss
     - 149.47 um\ :sup:`2`
   * - boot_switch
     - the devices of sample_hold_boot's design point, without its boost capacitor, whose plates
       are the ports top and bottom; gate, control, middle, copy, release and reset_mid are
       labelled inside
     - in out clk clkb vdd vss top bottom
     - 380.44 um\ :sup:`2`
   * - mim_array
     - 2 by 4 matched units of 4 um by 4 um on a and b inside 16 dummy units, 4 rows by 6 columns
     - a b vss
     - 947.78 um\ :sup:`2`
   * - mim_bridge
     - 2 units of 11 um by 11 um on each arm in one row inside 14 dummy units, 3 rows by 6
       columns; the schematic leaves out the dummies, which LVS drops as shorted
     - sense drive_p drive_n vss
     - 3182.9 um\ :sup:`2`
   * - fe_follower
     - the front end's reset switch (8/0.15 um in 4 fingers), follower (40/0.5 um in 8 fingers),
       sink and diode (6/1 um in 3 fingers each)
     - sense follow vbias rst ibias vdd vss
     - 177.79 um\ :sup:`2`

Sign-off needs at least one binding spec row for an analog configuration. The switch has two.
Its area must stay within 200 um\ :sup:`2`, half of sample_hold's budget. The extracted
capacitance from clkb to out and from clk to out may differ by at most 0.25 fF
(``benches/coupling.py`` reads them from the netlist that sign-off extracts). The first cut had
1.87 fF against 0.79 fF, and the pedestal moved by about 4.3 mV per fF of difference, so 0.25 fF
is about 1 mV. The standalone switch has 0.83 fF and 0.76 fF, a difference of 0.07 fF.

Ring check
----------

``python -m fujsampleprims.layoutcheck rings GDS ...`` reads each GDS with the schematic
``cells/NAME.spice`` (or ``--schematic``). It flattens the layout, extracts every transistor
finger with its gate and source and drain nets (named by the labels on met1 to met4), and finds
the schematic transistor with the same kind, gate and ends. That transistor's bulk terminal is
the net that the ring around the finger must be on. The rules are:

* every NMOS finger lies inside a closed P-tap loop, and every PMOS finger inside a closed N-tap
  loop that lies in the finger's own n-well. The innermost loop counts;
* the loop's net, found through licon, li, mcon and the metals, carries the label of the bulk
  net. A loop that reaches no labelled metal is on an unnamed net and fails;
* no inner side of the loop has a stretch longer than 1.0 um without a licon, counted from the
  inner corners;
* a finger that matches no schematic transistor, or matches transistors on different bulk nets,
  fails, since its ring cannot be decided. So does a layout with no transistor at all when the
  schematic has some.

Because the required rings come from the devices, a deleted ring leaves its devices without one
and fails. Because the net comes from the schematic's bulk terminal, a bootstrap's pass PMOS may
have its well on the boosted node, and a well tied to vdd there fails. A label in the top cell
names an inner net by its own name, so the ring of sample_hold_boot's well on ``top`` matches the
schematic's bulk net ``xgate/top``. The first cut of
sample_hold passes with its rings as drawn today, and the same layout fails on all 11 PMOS
fingers against a schematic that puts the n-well on a node of its own (``well="vbody"``).

A subcircuit that the schematic instantiates but does not define is read from its own netlist
beside it (``cells/sample_hold_boot.spice`` for the front end's sampler), and one defined nowhere
fails. A net that carries several labels, such as the front end's follow, which the sampler below
it labels in, is named by all of them, and one must name it.

A failure names the ring by kind, net and box, or the device by kind, place and gate, for
example::

   FAIL: NMOS at (0.385, 1.000) um with gate clk: no closed P-tap ring around it (bulk vss)

Centroid check
--------------

``python -m fujsampleprims.layoutcheck centroid NAME.placement.csv ...`` reads the placement.
Rows and columns count in unit pitches from the bottom left. The rules are:

* the grid has no empty place and no place holds two units;
* every unit of the outer ring is on the dummy net (vss unless ``--dummy`` says otherwise);
* all nets inside the ring other than the dummy net have the same count of units;
* the centroid of each of those nets lies within 1 % of a pitch of the array centre, in rows and
  in columns separately. The worst net is reported.

A true common-centroid order is exact, so the case just past the limit is a single swapped pair.
In the 2 by 4 array, swapping the first two units of the lower matched row (grid row 1) puts a at
grid columns 2 and 4 in row 1 and 2 and 3 in row 2. Its mean column is 11/4 = 2.75 against a
centre of (6 - 1)/2 = 2.5, so a is a quarter of a pitch off, and the check reports::

   FAIL: array mim_array: centroid of a is 0.2500 pitch from the centre (rows +0.0000, columns +0.2500), limit 0.01

The limit itself is tested on a 2 by 100 array, where one swap of neighbours moves a net by
exactly 1 % of a pitch (passes) and two such swaps by 2 % (fails).

Tests
-----

``tests/test_layoutcheck.py`` draws its ring cases into ``tmp_path`` with one-finger devices and
rings drawn by hand or by ``guard_ring``, and writes its placements from
``mim.placement``. It covers a contact gap of exactly 1.000 um (passes) and 1.005 um (fails), the
widest gap and the worst centroid named in both orders, unequal counts both ways, a broken dummy
ring, an empty place, a missing and a garbled GDS, schematic and placement, an open ring, a ring
on another net, a PMOS whose ring is in another well, a well on a net of its own, and an
undecided bulk, a subcircuit read from its own netlist or defined nowhere, and a net with two
labels of which one, the other or neither names it. ``tests/test_primitives.py`` builds every
standalone cell and the first cut of sample_hold with Magic and checks that they pass.
``tests/test_bridge.py`` and ``tests/test_follower.py`` hold the two front-end primitives to their
placement, labels, units and rings, and refuse an odd unit count, a wrong order, a missing device
and a finger too short for its two met2 bars.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Result on 2026-12-25
   * - no_ring
     - ``tests/faults/no_ring.patch``, the P-tap ring of tg_switch not drawn
     - ``layoutcheck rings``, printing "no closed P-tap ring"
     - caught, exit 1
   * - swapped_pair
     - ``tests/faults/swapped_pair.patch``, the first two units of the lower matched row swapped
     - ``layoutcheck centroid``, printing "centroid of a is 0.2500 pitch"
     - caught, exit 1
   * - open_gate
     - ``tests/faults/open_gate.patch``, the clk wire stopping short of the main NMOS gate
     - lvs of tg_switch
     - caught: port clk lacks 1 nfet_01v8_lvt gate
   * - boot_no_top_ring
     - ``tests/faults/boot_no_top_ring.patch``, the N-tap loop of boot_switch's well on top not
       drawn, and with it the n-well over the loop
     - ``layoutcheck rings``, printing "no closed N-tap ring around it (bulk top)"
     - caught, exit 1

Sign-off run
------------

``signoff run signoff/primitives.toml -j 2`` on the tree that drew the sampler's release
(2026-12-27), with boot_switch drawn at the design point of sample_hold_boot and the two front-end
cells at the front end's, ended with::

   PASS  faults       4 of 4 items passed, 8 s
   figures: tg_switch.area_um2=149.47 boot_switch.area_um2=380.44 mim_array.area_um2=947.78 fe_follower.area_um2=177.79 mim_bridge.area_um2=3182.9
   SIGNOFF PASS primitives: 7 passed; not applicable: lef, goals

DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the three spec items and the
faults all passed.

sample_hold from the primitives
-------------------------------

``layout/sample_hold.py`` draws the cell from the primitives. ``tg_switch`` draws the switch as
the cell ``sample_hold_switch``, whose rings come from ``guard_ring``, and sample_hold places it at
its origin. Above it lies the hold capacitor, ``cap_mim_m3_1`` from Magic's generator, as the cell
``sample_hold_hold``. sample_hold adds only what joins the two: the met3 shield that grows the
bottom plate over the clock wiring, the via stack from the out trunk to the top plate, the met1
and via link from the NMOS ring to the bottom plate, and the port labels. The switch is drawn
without its own labels, because out and vss are labelled on the capacitor's plates. A second
out label on the switch's trunk would let extraction take the held voltage at the switch rather
than across the capacitor. The placement helpers and distances now live in ``switch.py`` alone.
Before the GDS is written, ``primitives.check_keepout`` refuses the cell if any met3 that is not
the capacitor's own plate lies within 1.34 um of its capm (capm.11), as for sample_hold_boot.

The first cut (commit 2a7d19b) and the redrawn cell were both built from
``designs/sample_hold.toml``. Their flattened layouts were compared layer by layer in KLayout,
with an XOR of every layer and a comparison of every label. All 27 layers and every label are the
same, and so is the standalone ``tg_switch``, on all 18 of its layers. The cell is the same
drawing in a new hierarchy: sample_hold, then the switch and the capacitor, then the devices.

``signoff run signoff/sample_hold.toml`` on 2026-12-25, on the redrawn cell, gave these figures.
The first cut's figures are from the run of the same command in a git worktree of commit 2a7d19b
on the same day.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Redrawn from the primitives
   * - drc (KLayout deck and Magic's full rules)
     - pass
     - pass
   * - lvs
     - pass
     - pass
   * - area
     - 201.21 um\ :sup:`2`
     - 201.21 um\ :sup:`2`
   * - extracted wiring capacitance
     - 51.54 fF
     - 51.54 fF
   * - clk to out, clkb to out (``benches/coupling.py``)
     - 0.7663 fF, 0.8368 fF
     - 0.7663 fF, 0.8368 fF
   * - pedestal, worst over the five corners
     - 1.81751 mV
     - 1.81751 mV
   * - pedestal spread
     - 1.60069 mV
     - 1.60069 mV
   * - sampled noise
     - 150.451 uV
     - 150.451 uV
   * - acquisition, worst (ss_cold)
     - 83.0951 ns
     - 83.0951 ns
   * - spec items passed
     - 30 of 35
     - 31 of 36
   * - faults caught
     - 4 of 4
     - 6 of 6

The extracted netlists are the same byte for byte: ``signoff extract signoff/sample_hold.toml
sample_hold`` in the worktree of 2a7d19b and on the redrawn cell wrote equal files. The 37 figures of the two reports are equal, so the table shows a few of them
only. The one new item is the own row ``clock_coupling_difference``, added to
``signoff/sample_hold.toml`` with this redraw. It reads the clock coupling of the extracted
sample_hold, as ``signoff/primitives.toml`` does for the standalone switch, with the same
0.25 fF limit: 0.0705 fF. The first cut had no such row, and its 0.0705 fF was read by running
``benches/coupling.py`` on its extracted netlist. The other five failing items are the open rows
of ``signoff/pending``.

The fault patches ``no_dummies`` and ``quarter_hold`` change ``layout/sample_hold.py``, and
``no_ring`` and ``open_gate`` change ``layout/switch.py``, so all four were made again against
the new sources. ``no_dummies`` now deletes the dummy cells under ``sample_hold_switch``.
``tests/test_faults.py`` dry-runs every patch against the sources. The four faults of the first
cut are caught with the same figures as before (pedestal 62.92 mV without dummies and 44.05 mV
with the wide switch, sampled noise 282.84 uV and pedestal -7.71 mV with a quarter of the hold
capacitor).

Since sample_hold now places ``tg_switch``, the two layout faults of the switch are listed in
``signoff/sample_hold.toml`` too, each rebuilding sample_hold from the patched sources. In that
run ``no_ring`` made ``layoutcheck rings build/gds/sample_hold.gds`` exit 1 and print "no closed
P-tap ring", and ``open_gate`` was caught by lvs of sample_hold ("port clk lacks 1
nfet_01v8_lvt gate"). ``swapped_pair`` stays in ``signoff/primitives.toml`` only, because
sample_hold holds no ``mim_array``; its one hold capacitor is a single unit.

Not done
--------

* ``mim_array`` routes two nets on two inner rows only. Larger arrays or more nets need another
  router, and the common-centroid order refuses them.
* The standalone array uses 4 um by 4 um units, and no spec row judges its matching. The front
  end's bridge is the split-plate form ``mim_bridge``, whose wiring to sense the front end's own
  rows hold (``doc/cap_frontend.rst``, "Extraction").
* The fault entries of ``signoff/primitives.toml`` call Python directly rather than
  ``make primitives``, and each rebuilds only the cell that its patch changes.
