Views of the samplers
=====================

Both samplers come with the views that a chip team needs to place one and to simulate it fast at
the system level: an xschem symbol with a testbench, a LEF abstract, a Verilog-A model, and a
datasheet (``doc/datasheet_sample_hold.rst``, ``doc/datasheet_sample_hold_boot.rst`` and the
side-by-side page ``doc/datasheet_samplers.rst``). ``make views`` writes the symbols, testbenches,
LEFs and models into ``build/`` and copies them over the committed ones in ``xschem/``, ``lef/``
and ``veriloga/``. ``make test`` and ``make signoff`` only build them, and ``[[rebuilt]]`` entries in
both sign-off configurations hold each committed view equal to its fresh copy. This page also
holds two figures that the datasheets report: the dynamic linearity and the shortest hold phase.

xschem symbols and testbenches
------------------------------

Each sampler has an xschem symbol, ``xschem/sample_hold.sym`` and ``xschem/sample_hold_boot.sym``,
and a testbench schematic beside it, ``xschem/sample_hold_tb.sch`` and
``xschem/sample_hold_boot_tb.sch``. The symbol lists its pins in the port order of the cell's
``.subckt`` line, so an instance netlists as ``xdut in out clk clkb vdd vss sample_hold``.

.. list-table:: Symbol pins, in netlist order
   :header-rows: 1

   * - pin
     - side
     - direction
   * - ``in``
     - left
     - in
   * - ``out``
     - right
     - out
   * - ``clk``
     - left
     - in
   * - ``clkb``
     - left
     - in
   * - ``vdd``
     - top
     - inout
   * - ``vss``
     - bottom
     - inout

The testbench is the one-sample bench ``benches/track.sp`` drawn as a schematic. The cell is placed
as ``xdut`` and the five sources (``vvdd``, ``vvss``, ``vsig``, ``vclk`` and ``vclkb``) stand in a
column beside it. Two code blocks carry the rest of the bench. The first holds the title, ``.lib``,
``.include`` and ``.param`` lines and is placed at the head of the deck. The second holds ``.ic``
and the whole ``.control`` script. The bootstrapped cell's testbench is drawn from the copy that
make writes under its name, ``build/benches/sample_hold_boot/track.sp``.

Regenerating
^^^^^^^^^^^^

Both views are generated, so we never edit them in xschem and commit the result. ``make symbols``
(part of ``make views``) writes the symbols from ``build/cells/CELL.spice`` and the testbenches from
the benches into ``build/xschem/``, netlists each testbench with
``xschem -n -s -q -x -r -o . -N CELL_tb.spice CELL_tb.sch`` into ``build/xschem/CELL_tb.spice``, and
copies the ``.sym`` and ``.sch`` files into ``xschem/``. The generator is
``python -m fujsampleprims.symbols`` with the commands ``symbol``, ``testbench`` and ``check``.

xschem must be started in the schematic's folder, because that is where it finds the cell's symbol
(``cd xschem && xschem sample_hold_tb.sch``). An xschem file has to begin with its ``v`` record, so
the generator's notice is the second line, inside that record. xschem reads only the version keys
from the record and writes the rest back unchanged when the file is saved.

The pin order is checked with::

    python -m fujsampleprims.symbols check xschem/sample_hold.sym cells/sample_hold.spice

The check fails when a pin is missing, extra or out of place, and when either file is missing or
cannot be read. A symbol whose pins all carry ``sim_pinnumber`` is read in that order, as xschem
netlists it, and one in which only some pins carry it is refused.

Figures at tt
^^^^^^^^^^^^^

The netlisted decks run as the benches ``track_xschem`` in ``benches/studies.toml`` and
``benches/sampler_studies.toml``. At tt on the schematic they print the same figures as ``track``.
After signoff drops the decks' own model and cell lines, the run decks of the two benches are
identical.

.. list-table:: One sample at tt, schematic, vin = 0.4 V
   :header-rows: 1

   * - cell
     - bench
     - ``pedestal_mV``
     - ``held_mV``
     - ``track_error_mV``
   * - sample_hold
     - ``track``
     - 0.278367
     - 400.278
     - 6.07887e-06
   * - sample_hold
     - ``track_xschem``
     - 0.278367
     - 400.278
     - 6.07887e-06
   * - sample_hold_boot
     - ``track``
     - -2.77234
     - 397.228
     - -4.98412e-05
   * - sample_hold_boot
     - ``track_xschem``
     - -2.77234
     - 397.228
     - -4.98412e-05

The figures were made by these commands. They ran on the working tree of commit ``6fb289c`` with
this issue's changes not yet committed::

    signoff sim benches/studies.toml track_xschem track --schematic --corner tt --samples 0 -j 2 --out build/xschem/runs/sample_hold
    signoff sim benches/sampler_studies.toml track_xschem track --schematic --corner tt --samples 0 -j 2 --out build/xschem/runs/sample_hold_boot

``tests/test_symbols.py`` repeats the comparison on every test run and holds the two benches to
within 1e-6 relative.

LEF abstracts
-------------

The LEF of each sampler is written by Magic from the cell's GDS. ``make lefs`` reads
``build/gds/CELL.gds`` into Magic in batch mode, runs ``src/fujsampleprims/lef_write.tcl`` and
writes ``build/lef/CELL.lef``, which is then copied to the committed ``lef/CELL.lef``. Magic
turns the pin labels of the GDS into ports by itself, numbered in the order the GDS holds them,
so the script only renumbers them in the subcircuit's order (in, out, clk, clkb, vdd, vss) and
gives each its direction and use. It fails if the cell is missing or its ports are not exactly
these six, because Magic would otherwise leave a pin out without a word. The file starts with a
line naming its generator and holds no date, so a rebuild gives the same bytes.

Every macro is CLASS BLOCK. A pin holds all the geometry of its net from li1 upwards, not just
the labelled piece, and everything else is under OBS (in sample_hold that is only the p-well,
because every net of the cell is a port). Note that sample_hold's layout has its lower left
corner at (-5.91, -2.785) um, so its LEF has ORIGIN 5.910 2.785 and the rectangles keep the
layout's coordinates.

.. list-table::
   :header-rows: 1

   * - Cell
     - SIZE (um)
   * - sample_hold
     - 14.200 by 14.170
   * - sample_hold_boot
     - 15.760 by 25.140

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layers in sample_hold
     - Layers in sample_hold_boot
   * - in
     - INPUT
     - ANALOG
     - li1, met1, met2
     - li1, met1, met2
   * - out
     - OUTPUT
     - ANALOG
     - li1 to met4
     - li1 to met4
   * - clk
     - INPUT
     - CLOCK
     - li1, met1, met2
     - li1, met1, met2
   * - clkb
     - INPUT
     - CLOCK
     - li1, met1, met2
     - li1, met1, met2
   * - vdd
     - INOUT
     - POWER
     - nwell, li1, met1
     - nwell, li1, met1, met2
   * - vss
     - INOUT
     - GROUND
     - pwell, li1 to met4
     - pwell, li1 to met4

Each configuration names the LEF in its cell's ``lef`` key, so the sign-off ``lef`` check holds
it to the layout, and a ``[[rebuilt]]`` entry holds ``lef/CELL.lef`` equal to
``build/lef/CELL.lef``. With ``signoff run signoff/CELL.toml --only lef,rebuilt -j 2 --out
build/lefcheck/CELL``, run on the working tree of commit 6fb289c with the LEF changes of
issue 36 not yet committed, both cells pass all three items of the lef check (size, pins, and
no metal outside a PIN or OBS) and both items of rebuilt. The planted faults
``lef_pin_moved`` and ``boot_lef_pin_moved`` (``tests/faults/*lef_pin_moved.patch``) move the
met3 rectangle of out 3 um to a spot with no met3. On a patched copy, ``--only lef`` fails each
cell twice. The pin is reported off its net's met3, and the via pad it left is reported as
metal under no PIN or OBS.

Verilog-A models
----------------

``veriloga/sample_hold.va`` and ``veriloga/sample_hold_boot.va`` model the two samplers for
system simulation. Each module has the cell's name and its pins in the subcircuit's order
(``in out clk clkb vdd vss``), so it can take the cell's place in a deck. ``make models`` renders
both from their tables in ``data/``, copies them to ``veriloga/`` and compiles them with OpenVAF to
``build/veriloga/CELL.osdi``, which ngspice loads with ``pre_osdi`` (or through ``osdi`` in a
configuration's ``[spice]`` table). ``veriloga/CELL.spice`` wraps the model in a subcircuit of the
cell's name, so a deck written for the cell runs on the model unchanged.

Model
^^^^^

The switch is driven by ``x = V(clk, clkb) / V(vdd, vss)``, which is +1 in track and -1 in hold.
In track, out is pulled toward in through ``R_on`` onto the hold capacitance ``C``::

   C dV(out)/dt = (V(in) - V(out)) / R_on(V(in)) + g_leak(v_s) (V(in) - V(out))

The switch opens as ``x`` falls through -0.1 to 0.1, with a smooth step centred on the 50 % point
of the clocks. Once it is open (``x`` from -0.2 to -0.9), the pedestal lands: the far plate of the
hold capacitor moves from 0 to ``pedestal(v_s)``, so out moves by exactly the pedestal. ``v_s`` is
the input as it was at the hold edge, kept on an internal node behind a second switch that opens
with the first. In hold only the leak conductance ``g_leak(v_s)`` to in is left, so droop follows
in minus out rather than running at a fixed rate. At the next track edge the far plate returns to
0 V before the switch closes, so out starts the track phase one pedestal below its held value.

``R_on``, the pedestal and ``g_leak`` are tables over the twelve inputs of the decks (0.2 V to
1.0 V in 80 mV steps, and 0.4 V), linear between them and held at the end values outside
0.2 V to 1.0 V. ``C`` is one value per corner.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - values
     - meaning
   * - ``corner``
     - 0 tt, 1 ss_cold, 2 ss_hot, 3 ff_cold, 4 ff_hot
     - the corner whose tables are used (integer, default 0)

In ``veriloga/CELL.spice`` the corner is the deck's ``model_corner`` parameter, 0 unless the deck
sets it. With ``signoff sim`` it is set by ``--at model_corner=N``, which signoff accepts only for a
deck that names ``{model_corner}``. ``benches/model_staircase.sp`` does, and prints it.

Note two limits of ngspice 45 and OpenVAF that shaped the model. OpenVAF compiles ``@(cross)`` but
runs its body at every step, hence the internal node for ``v_s``. A pedestal injected as a charge
that depends on the clocks landed up to 4 % short at ``reltol=1e-4`` (exact at ``1e-6``), hence the
moving far plate, which lands it to within 1 uV.

The hold edge behind a source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The bootstrapped cell draws charge from in at the hold edge while its switch is still closing:
the switch's own channel charge and that of ``bottom_pass``. The bottom plate's reset waits until
the switch gate has fallen, so it draws nothing from in. An ideal source gives all of it. Behind
a resistance in dips before the switch is off, and out keeps part of the dip
(``data/source_pedestal.csv``).

A model whose data file holds edge tables does the same with two more internal nodes. Once the
clocks have crossed,
the switch gate falls in two first-order lags of time constant ``fall``, and its fall ``g`` goes
from 0 to 1. The switch stays on until the gate has fallen by ``off``, and the model draws
``drawn`` from in as the gate falls::

   I(in, vss) = drawn dg/dt
   G_switch   = (1 - (1 - track) ease(g / off)) / R_on(V(in))

From an ideal source in does not move, so the held value is the sweep's pedestal as before.
The pedestal lands on the far plate once ``g`` is halfway from ``off`` to 1. At the track edge the
switch turns on with the clocks and the charge goes back into in. The transmission gate's model
has no edge tables, so it holds from an ideal source only. Its cell's pedestal hardly moves with
the source at 0.5 V (0.629 mV to 0.630 mV up to 2000 ohm at tt), where the two devices' charges
cancel, but away from 0.5 V it grows with the source's resistance and the model's does not. Note that a ``ddt`` whose factor depends on a node, such as
``fall * ddt(V(falling))``, stalled ngspice in hold behind a source of 1 mohm, so each lag is a
fixed capacitance with a conductance of ``1/fall``.

The bootstrapped cell as now drawn holds its bottom-plate reset until the switch gate has fallen,
and its hold edge has no fit in this form. At tt and 1.0 V it moves -0.892 mV behind 700 ohm but
only -0.019 mV with 100 fF on in, from 8.70 fC drawn, and no ``fall`` from 2 ps to 5 ns and no
``off`` from 0.005 to 0.995 give both. Its tables are therefore made without edge tables
(``python -m fujsampleprims.model tables ... --no-edge``), and the bootstrapped model, like the
transmission gate's, holds as from an ideal source.

Tables
^^^^^^

Every table comes from runs of the extracted cells at the five corners, none from the hand model.

.. list-table::
   :header-rows: 1

   * - table
     - sample_hold
     - sample_hold_boot
   * - ``R_on``
     - ``benches/ron.sp`` (bench ``ron``), a DC run with in and out 1 mV apart
     - ``ron_ohm`` of ``benches/noise_boot.sp`` at its forced-gate operating point. A DC run
       leaves the boosted gate at vdd and is wrong for this cell.
   * - pedestal
     - ``pedestal_mV`` of the sweep, the plain run
     - the same
   * - ``g_leak``
     - ``droop_mV`` of the droop bench, see below
     - the same
   * - ``C``
     - ``out_cap_fF`` of ``benches/model_cap.sp``, the mean over the inputs
     - ``out_cap_fF`` of ``benches/noise_boot.sp``, the mean over the inputs
   * - ``drawn``, ``fall``, ``off``
     - none
     - ``benches/model_source.sp`` (bench ``model_source``), see below

``C`` is the capacitance on out in track, from an AC current into out at 10 MHz with the input at
AC ground. We do not use the design point's MIM value because the transmission gate's out node
holds 281 fF at tt against 225 fF of MIM, and ``tau`` would be 20 % short. ``C`` varies by 8 % over
the inputs on the transmission gate and by 0.6 % on the bootstrapped cell.

The droop bench holds the input's level, moves the input to the far end (1.0 V below 0.6 V, 0.2 V
from 0.6 V up) and reads out 100 ns apart. The leak is::

   g_leak = C droop / (100 ns (far - out))

with out midway through its droop, starting from the input plus its pedestal. For example, at tt
and 0.2 V the bootstrapped cell droops 1.311 mV on 375.2 fF, and ``out`` is 0.2 V - 2.124 mV +
0.656 mV, so ``g_leak`` is 375.2 fF 1.311 mV / (100 ns 0.8015 V) = 6.14 nS. Note that the droop
includes the step that the input's own move couples onto out through the open switch, so on these
cells the leak is mostly that coupling. The transmission gate droops 16 mV per volt of move at tt,
the bootstrapped cell 1.6 mV per volt, and a near-constant ``g_leak`` (6.1 nS) is the mark of it.
The model spreads that step over the hold phase.

.. list-table:: Tables in brief
   :header-rows: 1

   * - cell, corner
     - C (fF)
     - R_on (ohm)
     - tau (ns)
     - pedestal (mV)
   * - sample_hold, tt
     - 281.2
     - 292 to 2857
     - 0.08 to 0.80
     - 0.56 to 1.47
   * - sample_hold, ss_cold
     - 310.7
     - 304 to 51932
     - 0.09 to 16.1
     - 0.59 to 1.23
   * - sample_hold, ff_hot
     - 263.7
     - 297 to 1067
     - 0.08 to 0.28
     - 0.22 to 1.82
   * - sample_hold_boot, tt
     - 375.2
     - 726 to 915
     - 0.27 to 0.34
     - -3.10 to -2.12
   * - sample_hold_boot, ss_hot
     - 421.0
     - 1009 to 1292
     - 0.43 to 0.54
     - -2.45 to -1.44
   * - sample_hold_boot, ff_hot
     - 333.3
     - 835 to 1094
     - 0.28 to 0.37
     - -2.63 to -1.05

The tables in ``data/`` were made on the working tree of 2026-12-26 (base commit 6fb289c, with this
issue's changes uncommitted) by::

   signoff run signoff/sample_hold.toml --only drawn,spec -j 3 --out build/runs/tg_spec
   signoff run signoff/sample_hold_boot.toml --only drawn,spec -j 3 --out build/runs/boot_spec
   make model-tables

``make model-tables`` first runs ``python -m fujsampleprims.model runs``, which adds what the spec
runs lack with ``signoff sim`` on the extracted cells at the five corners: ``ron`` (in
``benches/studies.toml``) and ``model_cap`` (in ``benches/model_studies.toml``) for the
transmission gate, the droop bench of both cells, whose row is judged at ff_hot alone, and the
bootstrapped cell's ``model_source`` (in ``benches/model_boot_studies.toml``). It then writes
``data/model_sample_hold.toml`` and ``data/model_sample_hold_boot.toml``.

``benches/model_source.sp`` runs the bootstrapped cell three times at each input: from an ideal
source, behind 700 ohm, and behind 700 ohm with 100 fF on in. ``drawn`` is the charge that the
ideal source gives from the start of the hold edge to the read. ``fall`` and ``off`` are fitted
so that the model's held value moves as the cell's does from the ideal source to each of the
other two. The fit integrates the model's hold edge in ``fujsampleprims.model``, searches
``fall`` from 10 ps to 1 ns and ``off`` from 0.02 to 0.96, and fails unless the answer gives both
figures back within 0.01 mV. On the released cell at tt ``drawn`` falls from 10.2 fC at 0.2 V to
8.7 fC at 1.0 V, and the fit fails at the upper inputs, where 100 fF on in takes back nearly the
whole move (above).

The bootstrapped cell's tables were made again on the tree that drew its release (2026-12-27)
from the spec folder of its ``signoff run`` and these runs, in place of ``make model-tables``::

   signoff run signoff/sample_hold_boot.toml -j 5          # its folder copied to /work/runs/s47/boot_final
   signoff sim signoff/sample_hold_boot.toml droop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out /work/runs/s47/model/boot_droop
   signoff sim benches/model_boot_studies.toml model_source --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out /work/runs/s47/model/boot_source
   python -m fujsampleprims.model tables sample_hold_boot --run spec=/work/runs/s47/boot_final \
       --run droop=/work/runs/s47/model/boot_droop --no-edge --out data/model_sample_hold_boot.toml

The model_source run gives the figures of the paragraph above.

Test
^^^^

``benches/model_staircase.sp`` runs fourteen samples with the sweep's timing: 5 ns of track from
1.05 ns, the hold edge at 6.05 ns (50 % points, 100 ps edges) and the held value read 1.95 ns after
it, every 40 ns (25 MS/s, the rate the front end runs at). The input steps 9 ns into each period. The
levels are 0.2, 1.0, 0.2, 0.44, 0.52, 0.6, 0.68, 0.92, 0.28, 0.84, 0.36, 0.76, 0.4 and 1.0 V, so the
input jumps across the whole range both ways, and the transmission gate meets its slowest inputs
(0.52 V to 0.68 V) in 80 mV steps. The cell runs in ``benches/model_studies.toml`` and
``benches/model_boot_studies.toml``, which include the sign-off configurations. The models run in
``benches/model_va.toml``, where each cell's schematic is its ``veriloga/CELL.spice``, with
``--schematic --at model_corner=N``. signoff refuses a bench that instantiates none of a
configuration's cells, so the model enters as a cell of its own.

``tests/test_model.py`` runs the staircase on both extracted cells at tt and ff_hot and on both
models, and asserts that every held value of a model lies within 0.3 mV of its cell's. The figures
below come from the same runs made by a copy of the test's steps on the working tree after 6fb289c
(``build/lead/model40``).

.. list-table:: Largest difference, model less cell, at 25 MS/s
   :header-rows: 1

   * - cell
     - tt
     - ff_hot
   * - sample_hold
     - +0.047 mV (sample 6, 0.6 V)
     - -0.004 mV (sample 5, 0.52 V)
   * - sample_hold_boot
     - -0.029 mV (sample 3, 0.2 V)
     - -0.041 mV (sample 3, 0.2 V)

The transmission gate's largest difference at tt sits on the step from 0.52 V to 0.6 V, where
0.204 mV of the step is still left in the cell where the hold edge starts, and 0.168 mV in the model.
The hold edge left the bootstrapped model's staircase unchanged in the printed 1 uV at tt and
ff_hot.

``benches/model_follower.sp`` drives the bootstrapped cell's in from the front end's follower
(``cells/fe_follower.spice`` with rst low, vbias 0.35 V, ibias 60 uA and vdd 1.2 V). For each of
0.36 V, 0.52 V and 0.68 V it sets the follower's gate by Newton steps on the operating point, takes
one sample with the staircase's clocks and prints held minus tracked. The follower is a schematic
in both runs. The test holds the model to the cell within 0.5 mV at tt and ff_hot. Without edge
tables the bootstrapped model holds its ideal-source pedestal behind the follower too, and misses
the released cell there by +1.71 mV at tt and +2.58 mV at ff_hot, both at 0.36 V (cell -3.58 mV
and -4.47 mV, model -1.87 mV and -1.89 mV; ``pytest tests/test_model.py`` on the tree that drew
the release, 2026-12-27). The test stays in as a listed miss, as do the two that hold the edge
tables and their planted fault (``model_source_ignored.patch``), which the model without edge
tables gives nothing to check. The front end's own row ``held_offset`` judges the cell itself
behind the follower.

The same staircase with a 10 ns period (5 ns of hold, 100 MS/s, faster than the bootstrapped cell's
rated 80 MS/s) misses on the bootstrapped cell by -0.488 mV at tt and -0.478 mV at ff_hot. It stays
in the test as a listed miss (``test_bootstrapped_model_at_a_short_hold_phase``, expected to fail).
The boost capacitor recharges only in part in 5 ns of hold, and every sample after the first lands
0.39 mV to 0.50 mV less negative than the sweep's pedestal, which is the first sample after a DC
start with a full boost. A run of the sweep deck with one track and hold cycle before the measured
one gave a pedestal 0.34 mV to 0.46 mV less negative at tt and at ff_hot. The model has no state for
the boost's charge, so it holds for hold phases long enough to recharge the boost (20 ns and more,
see "Shortest hold phase" below). The own rows ``back_to_back_*`` judge the cell itself in repeated
sampling at its rated hold phase.

Copies of both models with a planted bug (``tests/faults/model_pedestal_sign.patch``, the pedestal
with its sign swapped, and ``tests/faults/model_tau_doubled.patch``, half the track conductance)
are compiled in the test's own folder and must miss at tt. A third copy
(``tests/faults/model_source_ignored.patch``) takes out the draw of a model with edge tables and
must then miss the cell behind the follower. The bootstrapped model has no edge tables now, so the
patch does not apply, and that test is a listed miss.

.. list-table:: Largest difference of the planted bugs at 25 MS/s
   :header-rows: 1

   * - copy
     - sample_hold, tt
     - sample_hold, ff_hot
     - sample_hold_boot, tt
     - sample_hold_boot, ff_hot
   * - pedestal sign swapped
     - -2.936 mV
     - -3.635 mV
     - +6.185 mV
     - +5.220 mV
   * - tau doubled
     - -3.435 mV
     - -0.028 mV
     - -0.523 mV
     - -0.789 mV

Both bugs miss at tt on both cells. The bootstrapped model's switch now stays on for about
0.1 ns after the clocks cross, so tau doubled misses by less than before (-0.554 mV and
-0.849 mV). The transmission gate at ff_hot has tau of 0.28 ns at most, so
5 ns of track leaves nothing of any step even with tau doubled, and that case is not caught. It is
not asserted.

The test also checks the model against hand calculation on round-number tables
(``tests/cases/model_round_sample_hold.toml``): the staircase with a 10 ns period and tau 1 ns at tt
and 0.5 ns at ff_hot within 5 uV of ``behaviour.step`` applied sample by sample, and the droop deck
through the model with 25 nS on 250 fF within 0.3 % of the closed form. From that droop the
generator's formula returns the 25 nS.

A run of the sweep and droop decks through the transmission gate's model at tt gives back its
tables: the droop within 0.5 %, and the pedestal within 0.4 uV except at 0.52 V, 0.6 V and 0.68 V
(+0.032, +0.076 and +0.008 mV). There the sweep's tracked value, read where the hold edge starts,
is still short of the input (by about 1.2 mV at 0.6 V with the table's tau), and the 50 ps of
tracking until the switch opens is counted twice, once in the table and once in the model.

What was not done
^^^^^^^^^^^^^^^^^

The tables hold all five corners, but the test holds the model to the cells at tt and ff_hot
only, at the nominal supply, with 100 ps edges, no skew and no mismatch. The runs above also
cover the other three corners, where the bootstrapped staircase gave -0.025 mV at ss_cold,
0.238 mV at ss_hot (0.228 mV without the hold edge) and -0.038 mV at ff_cold. The model has no
feedthrough from in while in hold other than the leak, no dependence on vdd, and no clock-edge
timing inside the edge beyond the fixed fractions of vdd above. The edge tables are fitted to
100 ps clock edges, and the gate starts to fall when the clocks cross at any edge rate. The
follower bench drives the follower's gate from an ideal source, where the front end's sense
floats on the bridge. Any change to the cell's hold edge needs the edge tables made again.
The transmission gate's model is held to its cell from an ideal source only.

Dynamic linearity
-----------------

Both samplers are run as they are used in a converter: a full-scale sine near the Nyquist frequency,
sampled at 25 MS/s with the 5 ns track window. The specification has no row for it, so SFDR and THD
are reported figures and gate nothing.

Bench
^^^^^

``benches/linearity.sp`` drives in with 0.6 V + 0.4 V sin, which spans the cell's input range of
0.2 V to 1.0 V. The clocks repeat every 40 ns with 100 ps edges, as in ``benches/track.sp``. clk rises
at 1.05 ns and falls at 6.05 ns (50 % points) in every period. The input makes 31 cycles in 64
samples (12.109375 MHz, just below the 12.5 MHz Nyquist frequency). The cycle count is odd and prime
to the sample count, so the record is coherent and every sample lands on a phase of its own.

After four warm-up periods the deck prints 64 pairs of values:

- ``input_mV``, in at the 50 % point of the hold edge, which is the sample instant.
- ``held_mV``, out 1.95 ns after that point. The sweep reads its pedestal at the same instant, so the
  held values here carry the same pedestal as the signed-off rows. The hold edge has settled by then,
  and droop over 1.95 ns is far below a millivolt.

A pulse source with no load puts breakpoints on both instants, so that a time step lands on each. The
largest time step is 50 ps. With 10 ps instead, SFDR moved by at most 0.03 dB on the extracted cells
(transmission gate at tt and ss_cold, bootstrapped cell at tt and ss_hot). The bootstrapped cell runs a
copy that make writes to ``build/benches/sample_hold_boot/linearity.sp``.

Reader
^^^^^^

``fujsampleprims.linearity`` reads the deck's ``run.log`` and takes the FFT of both records with numpy,
without a window. It runs as the bench's ``post`` step, so every ``signoff sim`` of the bench prints
its figures at each corner beside the deck's own, and a record that the reader refuses fails the run.
It can also be run on a log by hand, ``python -m fujsampleprims.linearity PATH/run.log``.

================== =====================================================================
figure             meaning
================== =====================================================================
``sfdr_dB``        fundamental over the largest other bin, DC left out (dB)
``thd_dB``         harmonics 2 to 9, folded into the first Nyquist zone, over the fundamental (dBc)
``gain``           held fundamental over the input's fundamental at the sample instants
``phase_deg``      phase of the held fundamental against the input's at the sample instants
``spur_harmonic``  lowest harmonic that falls on the largest spur's bin, 0 for none
``harmonicN_dBc``  each harmonic from 2 to 9
``input_MHz``      cycles over record length, from the printed sample period
================== =====================================================================

The reader refuses a record with fewer than 64 samples, a cycle count that is not whole, below
Nyquist and prime to the sample count, a harmonic that folds onto DC, the fundamental or another
harmonic, an input record with anything above -80 dBc beside its tone (the deck did not run the
stated cycle count), a held record with no fundamental, and a missing, miscounted, garbled or NaN value.

The reader's unit tests use records with a third harmonic set to -60 dBc, which comes back as
60.00 dB of SFDR, and with a second harmonic at -45 dBc. Two records with the second and third at
-55 dBc and -70 dBc, one each way round, check that the largest spur is picked. An RC stand-in
(5 kohm and 1 pF, no switch) run through the deck gives a gain of 0.93465 and a phase of -12.327
degrees. The closed form is 1/sqrt(1 + (w R C)^2) = 0.93465 and -atan(w R C) = -20.83 degrees, plus
the 8.50 degrees that the input moves in the 1.95 ns between the sample instant and the read. A
linear circuit makes no harmonics, so the stand-in's 126.9 dB of SFDR is only the floor set by the
six digits that ngspice's echo prints (1 uV steps). With twelve digits printed, the stand-in's spurs
fall to about -246 dBc, so the simulator itself adds no spur to a linear circuit.

Results
^^^^^^^

Extracted cells, 64 samples of 12.109375 MHz at 25 MS/s. Made on 2026-12-26 from commit 6fb289c
with this issue's uncommitted changes by

.. code-block:: text

   python -m fujsampleprims.linearity --table data/linearity.csv -j 2

which runs

.. code-block:: text

   signoff sim benches/studies.toml linearity --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/linearity/sample_hold
   signoff sim benches/sampler_studies.toml linearity --corner tt,ss_hot,ff_hot --samples 0 -j 2 --out build/linearity/sample_hold_boot

and writes ``data/linearity.csv``. Each run took 11 s to 16 s of ngspice time.

======== ======= ======= ======= ====== ======= ======= ======= ======
\        sample_hold                    sample_hold_boot
-------- ------------------------------ ------------------------------
corner   SFDR    THD     gain    phase  SFDR    THD     gain    phase
======== ======= ======= ======= ====== ======= ======= ======= ======
tt       37.19   -35.53  1.00015 -1.81  51.92   -51.86  0.99953 -0.86
ss_hot   38.07   -36.87  1.00053 -2.07  48.16   -48.08  0.99932 -1.45
ff_hot   50.00   -46.50  1.00187 -0.82  51.50   -51.38  1.00148 -0.84
ss_cold  23.37   -19.61  0.98262 -6.28  not run
======== ======= ======= ======= ====== ======= ======= ======= ======

SFDR is in dB, THD in dBc and phase in degrees.

What limits SFDR
^^^^^^^^^^^^^^^^

In the transmission gate the third harmonic is the largest spur at tt (-37.2 dBc, the second at
-49.6 dBc) and at ss_hot (-38.1 dBc). Its R_on peaks at mid-range, where both devices are close to
their thresholds, so the tracking lag is symmetric about 0.6 V and the error is mostly odd. At ff_hot
the second (-50.0 dBc) and the third (-50.3 dBc) are about equal. At ss_cold the cell is in its dead
zone. Mid-range inputs do not settle within the 5 ns window, and the third, fifth, seventh and ninth
harmonics all lie between -23 dBc and -31 dBc.

In the bootstrapped cell the second harmonic is the largest spur at every corner (-51.9 dBc at tt,
-48.2 dBc at ss_hot, -51.5 dBc at ff_hot), and the third lies 16 dB to 20 dB below it. Its R_on grows
steadily with the input rather than peaking (the noise bench's forced-gate ``ron_ohm`` at tt rises from
726 ohm at 0.2 V to 915 ohm at 1.0 V in the sign-off run in ``build/runs/boot_spec``). We read this as
the body effect on the boosted switch. A lag that grows with the level gives even order.

A least-squares fit of held minus input against the level alone (a polynomial of sixth order, a one-off
script that is not kept in the repository) removes almost none of either cell's harmonics, except in
the transmission gate at ss_cold. So the distortion goes with the input's slope at the hold edge, that
is tracking lag, and not with the input-dependent pedestal.

Shortest hold phase
-------------------

In use the sampler takes samples back to back, and the input may jump across its whole range
between two of them. The hold phase must then be long enough for two things. The bootstrapped
cell recharges its boost capacitor only in hold, and the input has to move somewhere in the hold
phase without spoiling the value being held. The datasheet therefore gives the shortest hold phase
at which back-to-back samples still meet the acquisition, pedestal and spread rows at every corner,
and from it the highest clock rate, 1 / (5 ns + hold).

The bench
^^^^^^^^^

``benches/backtoback.sp`` clocks the cell with 5 ns of track and a hold phase ``hold`` (both
measured between 50 % points, with the edges of ``sweep.sp``), and jumps the input between 0.2 V and
1.0 V in every hold phase. The first six samples are warm-up, because the boost of the bootstrapped
cell takes a few periods to settle at its level. The next four, two at each end of the range, are
judged. The bootstrapped cell runs a copy that ``make benches`` writes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``acq_ns``
     - time until out stays within 1 mV of in, counted from 50 ps before the track edge's 50 % point
       as ``acquire.sp`` counts from 1 ns, one value per judged sample
   * - ``acq_unsettled_mV``
     - printed instead of a time, with ``acq_ns = 99``, for a sample that is still outside 1 mV
       where the hold edges start: its error there
   * - ``pedestal_mV``
     - held value minus tracked value, one per judged sample; tracked where the hold edges start,
       held 1.95 ns after the hold edge as in ``sweep.sp``
   * - ``pedestal_spread_mV``
     - largest minus smallest pedestal of the four judged samples
   * - ``pedestal_read_ns``
     - when the held value is read, after the hold edge

The input moves by a 100 ps ramp. With 2.5 ns of hold or more it moves 2 ns after the hold edge,
so the held value is read before the jump and the input has settled at least 0.4 ns before the
next track edge. A shorter hold phase leaves no room for that, so the input moves 100 ps after the hold
edge and the held value is read after the jump. If the next track edges start sooner than 1.95 ns
after the hold edge, the held value is read there (``pedestal_read_ns`` says when). A hold phase with no
room for the ramp before the track edges (under 250 ps with 100 ps edges) stops the deck with an
error.

``tests/test_backtoback.py`` runs the deck on RC stand-ins. A 2.5 kohm switch onto 200 fF acquires
in 0.05 ns + 0.5 ns x ln(800) = 3.392 ns, which the deck matches within 5 ps, and its pedestal is
the last 50 ps of settling before the switch opens, negative after a fall and positive after a
rise. 3.65 kohm settles just inside the window (4.93 ns), while 3.75 kohm would need 5.06 ns and
reads 99 ns with its 1.09 mV error. 1 Mohm never settles, and its errors match the hand recurrence
within 0.1 %. 2 fF from in to out puts 7.92 mV of each jump onto the held value at 2 ns and 1.5 ns
of hold, with the sign of the jump, and nothing at 3 ns.

Sweep on the extracted cells
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sweeps ran on the extracted cells at the five corners, on the working tree after 6fb289c:

.. code-block:: sh

   signoff sim signoff/sample_hold.toml backtoback --at hold=2n,2.25n,2.5n,2.75n,3n,4n,5n \
       --samples 0 -j 3 --out build/backtoback/sweep_tg
   signoff sim signoff/sample_hold_boot.toml backtoback \
       --at hold=2n,2.25n,2.5n,2.75n,3n,3.25n,3.5n,3.75n,4n,4.5n,5n,5.5n,6n,6.25n,6.5n,7n,7.5n,8n,9n,10n \
       --samples 0 -j 3 --out build/backtoback/sweep_boot

**Transmission gate.** Nothing in this cell recharges, so from 2.5 ns to 5 ns of hold no figure
moves by more than 1 ps or 0.001 mV at any corner. At 2.25 ns and below the input moves before the
read, and the jump moves the held value by -12.6 mV to +15.8 mV (ff_cold), which breaks the
pedestal row at every corner. The shortest hold phase of 2.5 ns is therefore set by where the input may move, not by
the cell. The dead zone does not show, because the jumps land at 0.2 V and 1.0 V, where one of the
two devices is well on.

.. list-table::
   :header-rows: 1

   * - Corner
     - acquisition (ns), 2.5 ns to 5 ns
     - pedestal (mV), 2.5 ns to 5 ns
     - spread (mV), 2.5 ns to 5 ns
     - pedestal (mV), 2.25 ns
   * - tt
     - 1.63
     - 0.86 to 1.20
     - 0.34
     - -10.9 to 13.9
   * - ss_cold
     - 2.35
     - 0.79 to 1.18
     - 0.39
     - -9.8 to 12.5
   * - ss_hot
     - 2.12
     - 0.69 to 1.50
     - 0.81
     - -9.3 to 12.3
   * - ff_cold
     - 1.21
     - 0.84 to 1.15
     - 0.31
     - -12.6 to 15.8
   * - ff_hot
     - 1.32
     - 0.36 to 1.82
     - 1.45
     - -12.4 to 15.7

**Bootstrapped cell.** Here the hold phase sets how much boost the switch has at the next track
edge, and acquisition sets the shortest phase at ss_cold and ss_hot. The table gives the slowest
acquisition of the four judged samples, or the largest error where the window closes for a sample
that did not settle:

.. list-table::
   :header-rows: 1

   * - hold (ns)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 2.5
     - 4.55
     - 12.6 mV short
     - 33.7 mV short
     - 2.78
     - 3.86
   * - 3
     - 4.07
     - 2.33 mV short
     - 13.1 mV short
     - 2.58
     - 3.57
   * - 3.5
     - 3.79
     - 1.01 mV short
     - 6.28 mV short
     - 2.46
     - 3.39
   * - 3.75
     - 3.68
     - 4.79
     - 4.65 mV short
     - 2.41
     - 3.32
   * - 5
     - 3.37
     - 4.17
     - 1.80 mV short
     - 2.28
     - 3.10
   * - 6.25
     - 3.22
     - 3.89
     - 1.07 mV short
     - 2.22
     - 3.00
   * - 6.5
     - 3.20
     - 3.86
     - 4.99
     - 2.21
     - 2.99
   * - 7.5
     - 3.13
     - 3.75
     - 4.83
     - 2.18
     - 2.94
   * - 10
     - 3.05
     - 3.62
     - 4.60
     - 2.16
     - 2.90
   * - shortest
     - 2.5
     - 3.75
     - 6.5
     - 2.5
     - 2.5

At tt and at both ff corners 2.25 ns fails because the jump reaches the held value, as for the
transmission gate (-6.6 mV to 5.4 mV at tt, up to 22 mV at ff_hot). That is far more than the
extracted in-to-out capacitance alone carries (about 1.4 mV for 0.8 V, see the droop row in
``signoff/pending``), so the switch is probably not fully off yet when the input moves 100 ps after
the hold edge. At ss_hot the boost recharges slowly. A copy of
the deck that also printed top minus bottom of the boost capacitor at each track edge read 1.199 V
at the first edge, and 1.105 V, 1.174 V and 1.197 V once settled with 5 ns, 10 ns and 20 ns of
hold (the lower of the two levels that alternate with the input). At 20 ns the acquisition is
4.39 ns, close to the 4.40 ns of ``acquire.sp``, which starts with a full boost. The pedestal and
spread rows hold at every corner from 4.5 ns on (at 4 ns ss_hot's spread is 2.12 mV), so
acquisition at ss_hot sets the shortest phase.

Rated hold phase
^^^^^^^^^^^^^^^^

Each cell is rated at the shortest hold phase rounded up with a margin, and own rows judge it there
at every corner (``back_to_back_acquisition``, ``back_to_back_pedestal`` and
``back_to_back_pedestal_spread``, with ``at = {hold = ...}``):

.. list-table::
   :header-rows: 1

   * - Cell
     - shortest hold
     - rated hold
     - clock period
     - highest clock rate
     - worst figures at the rated hold
   * - sample_hold
     - 2.5 ns
     - 3 ns
     - 8 ns
     - 125 MS/s
     - acquisition 2.35 ns (ss_cold), pedestal 1.82 mV and spread 1.45 mV (ff_hot)
   * - sample_hold_boot
     - 6.5 ns (ss_hot)
     - 7.5 ns
     - 12.5 ns
     - 80 MS/s
     - acquisition 4.83 ns (ss_hot), pedestal -2.70 mV (ff_cold), spread 1.45 mV (ff_hot)

The rows were checked with ``signoff sim signoff/sample_hold.toml backtoback --samples 0 -j 3``
and the same for ``signoff/sample_hold_boot.toml``, on the same working tree, and both met every
row.

The bootstrapped cell is also judged at both ends of its supply range, by the rows
``back_to_back_*_low_supply`` (1.14 V) and ``back_to_back_*_high_supply`` (1.26 V) at the same
7.5 ns of hold. ``signoff sim signoff/sample_hold_boot.toml backtoback --samples 0 -j 3 --out
build/lead/b2b_supply`` on the same tree gave:

.. list-table::
   :header-rows: 1

   * - vdd
     - acquisition
     - pedestal
     - spread
   * - 1.14 V
     - missed: 2.67 mV to 2.72 mV still outside 1 mV when the window closes (ss_hot)
     - -2.38 mV (ss_hot)
     - missed: 2.07 mV (ss_hot)
   * - 1.26 V
     - 4.21 ns (ss_hot)
     - -3.20 mV (ff_cold)
     - 1.21 mV (ff_hot)

No hold phase can mend 1.14 V, because the own row acquisition_low_supply already misses there
from a full boost (5.044 ns). The two missed rows are open in ``signoff/pending``, so the rated
80 MS/s holds from 1.2 V to 1.26 V.

The fault ``boot_weak_recharge`` draws top_charge at half its width (0.42 um). In a copy of the
working tree with the patch applied and ``make netlists layout benches`` run, the extracted cell
at ss_hot was 3.5 mV short at the end of every track window with 7.5 ns of hold, and the spread
there rose to 2.08 mV. On the schematic the same patch only slows acquisition at ss_hot from
3.26 ns to 3.66 ns, because the schematic is much faster than the drawn cell.
