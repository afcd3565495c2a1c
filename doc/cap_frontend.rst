Capacitive half-bridge front end
================================

``cap_frontend`` reads a sensor capacitor against a reference. Both arms sit on one node, sense,
with the sensor's bottom plates on ``drive_p`` and the reference's on ``drive_n``. While ``rst`` is
high a switch holds sense at ``vbias``. After the reset is released, ``drive_p`` steps from 0 to
vdd and ``drive_n`` from vdd to 0, so a balanced bridge leaves sense where it was and a sensor
change moves it by about vdd times the change over the total capacitance on sense. A native
``nfet_03v3_nvt`` source follower buffers sense onto the input of ``sample_hold_boot``, whose hold
capacitor is the load. The follower's sink is an ``nfet_01v8_lvt`` mirrored 1:1 from a
diode-connected device that ``ibias`` feeds. The bias sources sit in the testbenches, so the cell
holds no ideal element.

The cell is drawn from the project's primitives with the sampler as a subcell ("Layout" below),
and every row is judged on its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``drive_p``
     - input
     - step onto the sensor arm, 0 to vdd
   * - ``drive_n``
     - input
     - opposite step onto the reference arm, vdd to 0
   * - ``sense``
     - inout
     - bridge node, brought out so that a testbench can add a sensor change
   * - ``vbias``
     - input
     - reset level of sense, 0.35 V
   * - ``rst``
     - input
     - high closes the reset switch
   * - ``ibias``
     - input
     - 60 uA into the mirror's diode
   * - ``clk``, ``clkb``
     - input
     - as for ``sample_hold_boot``: high tracks, low holds
   * - ``out``
     - output
     - held sample
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

Design point
------------

``designs/cap_frontend.toml`` renders ``cells/cap_frontend.spice`` through
``templates/cap_frontend.spice.j2`` (``make netlists``). The sampler is an instance of
``sample_hold_boot``, whose subcircuit is its own committed netlist. Every finger carries its
junction geometry.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Size
   * - sensor and reference arms
     - ``cap_mim_m3_1``
     - two units of 11 x 11 um each: 497 fF nominal, 435 fF at the low-capacitance corner
   * - reset switch
     - ``nfet_01v8_lvt``
     - 8 um in 4 fingers, L 0.15 um
   * - follower
     - ``nfet_03v3_nvt``
     - 40 um in 8 fingers, L 0.5 um
   * - sink and mirror diode
     - ``nfet_01v8_lvt``
     - 6 um in 3 fingers each, L 1 um
   * - bias
     - testbench
     - ``vbias`` 0.35 V, ``ibias`` 60 uA

The loader refuses a follower length outside 0.5 um to 0.908 um (the native device's modelled
range), an arm under 400 fF at the low-capacitance corner, a sink and mirror of unequal length,
an unknown kit, cell or sampler, and a missing or garbled file
(``tests/test_frontend_design.py``).

Hand model
----------

``fujsampleprims.frontend`` gives the front end's figures at a corner of ``data/kit_params.toml``
(``python -m fujsampleprims.frontend designs/cap_frontend.toml``). The table now also holds the
native device's junctions and the output conductance of the native and lvt NMOS at L 0.5 um
(``doc/hand_model.rst``, "Kit parameters").

- **Follower.** Its current is the sink's, ``ibias`` times the mirror ratio. The EKV
  interpolation ``I = 2 n beta U_T^2 ln^2(1 + exp((V_GS - V_T) / (2 n U_T)))``, with
  ``n = 1 + dV_T/dV_SB`` from the table, gives V_GS, and the output level is ``vbias - V_GS``,
  found by iteration because V_T rises with the source. Then
  ``g_m = I / (n U_T) * 2 / (1 + sqrt(1 + 4 IC))``, ``g_mb = (n - 1) g_m`` and
  ``g_ds = lambda I`` for the follower and the sink, with lambda scaled by the table's length over
  the drawn one. The follower's gain is ``g_m / (g_m + g_mb + g_ds + g_ds,sink)``.
- **Sense step.** Charge is kept on sense while both drives swing by vdd, so a sensor change
  ``dC`` gives ``vdd (C_s + dC - C_r) / (C_s + dC + C_r + C_p)``. ``C_p`` is the follower's gate,
  whose channel and source overlap its own source follows at the follower's gain, its drain
  overlap, and the reset switch's drain junction and gate overlap.
- **C-to-V gain.** The follower's gain times the sense steps, fitted over the same sensor changes
  as the gain deck's. This is the hand value of the fe_gain row. On an extracted run the wiring
  capacitance from sense to every other net is read from the netlist that the run simulated
  (``cells.spice`` in its folder). The wiring to ``drive_p`` and ``drive_n`` is added to its arm,
  the wiring to ``follow`` counts at one minus the follower's gain, and the rest adds to ``C_p``.
  A schematic run has no such capacitors, so its hand value is as before.
- **Settling.** The follower's output resistance ``1 / (g_m + g_mb + g_ds + g_ds,sink)`` drives
  the follower's output node (its source junctions, the sink's drain and the sampler's input-side
  junctions), and the boosted switch's square-law R_on (``bootnoise.ron_hand`` at the hand boost)
  drives the capacitance on out. The two poles of that ladder are the two time constants, and the
  0.1 % time is where the two-pole step response stays within 1e-3 of its end.

The hand figures at the five corners (``python -m fujsampleprims.frontend
designs/cap_frontend.toml`` on commit 7c6c181):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense step for +/-49.7 fF (mV)
     - Follower level (V)
     - Follower gain
     - C-to-V gain (mV/fF)
     - Time constants (ns)
     - 0.1 % time (ns)
   * - tt
     - +55.9 / -61.7
     - 0.387
     - 0.840
     - 0.993
     - 0.0030 and 0.451
     - 3.12
   * - ss_cold
     - +56.1 / -61.9 (for +/-56.4 fF)
     - 0.288
     - 0.848
     - 0.887
     - 0.0030 and 0.451
     - 3.12
   * - ss_hot
     - +56.0 / -61.8 (for +/-56.4 fF)
     - 0.440
     - 0.818
     - 0.855
     - 0.0050 and 0.707
     - 4.89
   * - ff_cold
     - +55.8 / -61.6 (for +/-43.5 fF)
     - 0.362
     - 0.860
     - 1.160
     - 0.0018 and 0.296
     - 2.05
   * - ff_hot
     - +55.7 / -61.4 (for +/-43.5 fF)
     - 0.535
     - 0.825
     - 1.109
     - 0.0030 and 0.462
     - 3.19

The sense step is given for a change of a tenth of that corner's reference arm. The hand follower
level sits about 0.1 V below the simulated one (0.387 V against 0.482 V at tt), because the table's
threshold is taken at 50 mV of drain voltage and the native device's threshold falls with the
drain voltage. The level moves the body effect and R_on only a little, so the gains and the
settling keep close to simulation.

Benches
-------

Every deck starts in hold, so that the sampler charges its boost capacitor, and enters track
through a clk edge at 1.05 ns. rst falls at 1.5 ns and the drives step at 2.0 ns, each with a
100 ps ramp. In hold the sampler's out floats, and the operating point would leave it wherever
leakage balances (54 mV at ss_hot), so the acquisition would still be running at 2.0 ns. Each deck
therefore takes the follower's level from a first ``.op`` and starts out there with ``.ic``, as a
previous sample at the same bias would leave it.

- ``benches/settle.sp`` adds a sensor change of +10 % and then -10 % of the reference arm (49.7 fF)
  as an ideal capacitor from ``drive_p`` to sense, in one run. ``settle_ns`` is the time from
  2.05 ns until out stays within 0.1 % of its step (out at 40 ns minus out at 2.0 ns), printed for
  each sign, with ``step_mV`` and the follower level ``follow_V`` before and after the step. It
  also writes both waveforms into its run folder for the plot below.
- ``benches/gain.sp`` runs the same waveform at -10 %, 0 and +10 %, holds at 12.0 ns (the rated
  rate's 10 ns after the drives) and prints each step on the held sample 2 ns after the hold edge,
  the tracked step just before it, and the change and the bias it applied. After each run signoff calls ``python -m fujsampleprims.frontend
  gain-error``, which fits the gain to the three steps, computes the hand value for the corner
  and prints ``c2v_error_pct``, the simulated gain over the hand one less 1, in percent. It also
  fits the tracked steps and prints ``pedestal_share_pct``, the part of the tracked gain that the
  sampler's pedestal takes on the held samples. The hand model of the bootstrapped sampler gives
  no pedestal, so the hand value adds none. It refuses a run whose bias differs from the design
  point's. It also prints ``sense_wiring_fF``, the wiring capacitance on sense that its hand value
  took from the run's netlist.
- ``benches/convert.sp`` runs conversions back to back with the timing below ("Timing"). Two
  warm-up conversions come first, then ten with sensor changes of +10 %, 0 and -10 % in the order
  0 0 + + - - 0 - + 0, so that each change follows each, itself too. The change is a tenth of the
  reference arm from a source that steps with ``drive_p`` by plus or minus vdd or stays at 0, so
  that one transient can change it from one conversion to the next. For each conversion the deck
  prints the boost (top minus bottom of the sampler's boost capacitor) just before the track
  edge, out just before the hold edge (``tracked_mV``) and out 2 ns after it (``held_mV``).
  ``fe_memory_pct`` is the widest spread of the held values of one change, in percent of the
  full-scale step (held +10 % minus held 0, as means). It counts from the first measured
  conversion whose boost agrees within 0.1 mV with that of every later one after the same change,
  since the first conversions start with a fully charged boost and the boost moves with the sample
  before it. ``track_error_pct`` is the largest difference of out and the follower's output just
  before a hold edge, in percent of the full-scale step, which is not zero while the hold
  capacitor is still charging. ``held_offset_mV`` is the mean of held minus tracked, and
  ``held_offset_worst_mV`` the held minus tracked of one measured conversion that lies farthest
  from zero, which the own row ``held_offset`` holds to the sampler's 4 mV. ``first_error_mV`` is
  the first conversion after idle against the settled +10 % ones. At the rated rate a control run
  repeats +10 % twelve times, and its held values must spread by less than a tenth of fe_memory's
  limit, or the deck stops with an error and prints no figure. The
  maximum step is 10 ps at the rated rate, because 20 ps left the control run's held values
  alternating by 7 uV from one period to the next at tt and 1.14 V (0.024 % of the full-scale
  step). Every corner of a pulse source is a breakpoint, the hold edges among them. The same deck
  runs at a tenth of the rate as the bench ``convert_tenth``, whose rows set ``scale = 10``; it
  keeps a 20 ps step, because 10 ps stopped there with "timestep too small", and has no control
  run of its own.
- ``benches/fe_noise.sp`` reads the sampler's boosted gate from a transient, holds it there with a
  source behind an alter-switched noiseless resistor, as the sampler's own noise bench does, and
  pins sense to ``vbias`` through a noiseless 1 Tohm. A ``.noise`` at out with rst low gives
  ``track_noise_uV``. A ``.noise`` at sense with rst high gives the reset switch's kT/C on sense,
  which freezes at each release, and two ``.op`` runs 1 mV apart give the follower's gain, so
  ``reset_noise_uV`` is the gain times that noise. ``sampled_noise_uV`` is the root sum of squares
  of the two. The follower's output resistance and R_on are in series onto the hold capacitor, so
  their white noise is one kT/C of out and is counted once.

Timing
------

In use the front end converts back to back. Each period holds the previous sample while rst is
high and the drives return, then the sampler enters track, rst is released, the drives step, and
the hold edge ends the period. clk, clkb, rst, ``drive_p`` and ``drive_n`` come from outside, so
these times are requirements on the user, like the sampler's clock requirements
(``doc/bootstrap.rst``). Times are between 50 % points, with 100 ps edges.

.. list-table::
   :header-rows: 1

   * - Phase
     - At the rated rate
     - What sets it
   * - hold: from the hold edge to the next track edge
     - at least 10 ns
     - the boost capacitor's recharge at ss_hot and 1.14 V; with 7.5 ns its shortfall shrank only
       about sixfold per period there, and the control run's held values still moved by 4 uV
       (0.0104 % of the full-scale step) from its second measured conversion on
   * - out read after the hold edge
     - 2 ns
     - the held value is characterised there, before rst and the drives move
   * - rst rises and the drives return, after the hold edge
     - 2.5 ns
     - after out has been read
   * - rst high after the track edge
     - at least 18 ns
     - the reset switch taking a 60 mV kick off sense to 0.1 % at ss_cold and 1.14 V (17.3 ns,
       against 6.7 ns at 1.2 V, ``benches/study_frontend_reset.sp``)
   * - drives step after rst falls
     - 0.5 ns
     - rst's release settles before the bridge moves
   * - track after the drive step, up to the hold edge
     - at least 10 ns
     - fe_settling, 7.25 ns at ss_hot on the extracted cell
   * - period
     - 38.5 ns
     - 26.0 MS/s, the rated rate

The rst-high phase sets the rate. It takes 18 of the 38.5 ns, the time that the reset study asks
at ss_cold and 1.14 V. Whether a shorter phase would do was not scanned. In the sequence the kick
is smaller than the study's 60 mV, and a reset switch 70 times weaker still met fe_memory with
18 ns, but rst released 1 ns or 2 ns after the track edge left 0.19 % to 1.03 % ("Faults"). The held value
is characterised 2 ns after the hold edge only. At a tenth of the rate, the convert deck's slow
run, the sampler tracks for 285 ns, longer than the 200 ns that it holds at ff_hot with 1.0 V in
(``doc/bootstrap.rst``, "Longest track phase"). The follower's output lies at 0.57 V to 0.69 V at
ff_hot, where the boost lasts longer, and fe_memory_tenth is met, but slower rates are not
characterised. Once rst rises and the drives return, sense and
the follower's output move, and the off switch's 0.67 fF from in to out (the sampler's extracted
netlist in the run of "Results") couples a part of that onto out. Reading later in the hold phase
is not characterised.

Sizing
------

We sized the front end with a grid of candidates rather than the Optuna loop. There are few
parameters, each one moves mainly one figure, and each figure moves monotonically with it, so a
short grid in the order of the decisions shows every trade. ``python -m
fujsampleprims.sizing.frontend`` (``make size-frontend``) renders each candidate of
``designs/studies/cap_frontend_grid.toml``, runs settle and fe_noise with the two study decks
below at the five corners on the schematic, and writes ``build/size_frontend/candidates.csv``.

- ``benches/study_frontend_op.sp`` prints the follower's and the sink's small-signal terms with
  rst high, among them the sink's margin above its saturation voltage (``sink_headroom_V``).
- ``benches/study_frontend_reset.sp`` kicks sense 60 mV above ``vbias`` with rst high and prints
  the time to come back within 0.1 % (99 if it never does within 39 ns), then releases rst and
  prints the drift of sense over the next 40 ns.

Worst figure over the five corners of each candidate (``make size-frontend`` on commit 7c6c181):

.. list-table::
   :header-rows: 1

   * - Candidate
     - settle (ns)
     - fe_noise (uV)
     - follower level (V)
     - sink headroom (V)
     - reset (ns)
   * - first: 40 uA, 1:4 mirror, follower 20 um, vbias 0.45 V
     - 7.50
     - 257.1
     - 0.406 to 0.753
     - 0.347
     - 99
   * - the same current from a 1:1 mirror
     - 7.44
     - 203.7
     - 0.406 to 0.753
     - 0.347
     - 99
   * - sink and mirror at L 1 um
     - 7.48
     - 174.3
     - 0.406 to 0.754
     - 0.265
     - 99
   * - 40 uA, follower 40 um
     - 6.95
     - 170.9
     - 0.429 to 0.794
     - 0.289
     - 99
   * - 60 uA, follower 20 um
     - 6.18
     - 174.4
     - 0.391 to 0.728
     - 0.250
     - 99
   * - 60 uA, follower 40 um
     - 5.69
     - 169.8
     - 0.416 to 0.771
     - 0.275
     - 99
   * - 80 uA, follower 40 um
     - 5.04
     - 168.8
     - 0.406 to 0.754
     - 0.265
     - 99
   * - 60 uA, follower 40 um, vbias 0.35 V, reset 1 um
     - 5.65
     - 169.7
     - 0.328 to 0.689
     - 0.188
     - 99
   * - the same, reset 4 um
     - 5.63
     - 170.6
     - 0.328 to 0.688
     - 0.188
     - 13.2
   * - the same, reset 8 um (chosen)
     - 5.63
     - 170.5
     - 0.326 to 0.686
     - 0.188
     - 6.68
   * - vbias 0.40 V, reset 8 um
     - 5.65
     - 170.7
     - 0.370 to 0.727
     - 0.232
     - 15.8

The first point missed the noise row. Its 1:4 mirror passed sixteen times the diode's channel noise
power into the sink, 136 uV of the 187 uV at tt. A 1:1 mirror and a longer sink (less g_m for the
same current) brought the noise under the row. At 40 uA the follower's output resistance is larger
than R_on (1.48 kohm against 0.89 kohm at ss_hot by hand), so 60 uA and a 40 um follower, which
bring it to 0.91 kohm, take the settling from 7.5 ns to 5.7 ns. Beyond that each step buys less (80
uA gives 5.0 ns) and raises the follower level at ff_hot. The reset switch set the bias. At vbias
0.45 V an lvt NMOS has almost no overdrive at ss_cold (73 kohm at 1 um), and even 8 um never brings
sense back within 39 ns. At 0.35 V an 8 um switch does so in 6.7 ns at worst. A native reset switch
was tried by editing the netlist (not kept): its leakage when off moved sense 24 uV in 40 ns at
ff_hot, and settling failed there (37 ns). The sink keeps 0.188 V above its saturation voltage at
ss_cold, its worst corner, with the follower at 0.376 V (the study's operating point). A -10 % step
takes the follower down to 0.326 V there, which leaves about 0.14 V.

The chosen point's margins on the schematic are 44 % on fe_settling (5.63 ns at ss_hot), 63 % on
fe_settling_mc, 1.9 points on fe_gain (+3.10 % at ss_cold), 15 % on fe_noise (170.5 uV at ff_hot),
and 0.126 V and 0.314 V from the follower level to the sampler's range at its two ends.

Layout
------

.. image:: images/cap_frontend.png

``make layout`` draws ``build/gds/cap_frontend.gds`` (``fujsampleprims.layout.cap_frontend``),
106.08 um by 63.36 um, 6721.2 um\ :sup:`2`, of which the sampler takes 399.2 um\ :sup:`2`. Most of
it is the bridge. The sampler stands in the lower left corner. It is drawn by its own generator from
``designs/sample_hold_boot.toml`` and placed as the subcell ``sample_hold_boot``, so a change to the
sampler reaches the front end through ``make layout``. ``fe_follower`` sits 3 um above the sampler's
boost capacitor, and the bridge stands right of both, raised so that its sense trunk meets
``fe_follower``'s sense entry on one line.

- **Bridge.** The split-plate form of the MIM array (``mim_bridge``, review finding 25). Its
  four 11 um by 11 um units stand in one row, ordered drive_p, drive_n, drive_n, drive_p, inside
  a ring of 14 dummy units whose plates are all on vss. The two drive_n units share one met3
  island. The two drive_p units at the ends are joined by a met2 track under the row, so no met3
  crosses another. Plates of different nets are 1.14 um apart, because Magic keeps unrelated met3
  1.34 um from a capm and the generator's capm lies 0.2 um inside its plate. Both drives leave at
  the right edge on met2. Sense runs down from each top plate into a met4 trunk in the gap under
  the active row, over the lower dummy row's met3, and leaves at the left edge. A vss screen in
  met4 stands between neighbouring units. Without it each strip faced the next top plate, and
  drive_n, which faces sense more often in this order, had 0.85 fF more wiring to sense than
  drive_p. With the screens the difference is 0.08 fF. The placement is written to
  ``build/gds/cap_frontend.placement.csv`` for the centroid check.
- **fe_follower.** The sink and the mirror's diode stand in a row at the bottom, with their gates
  joined below it. The native follower is above them, and the reset switch sits above the
  follower's right end, beside the place where sense comes in. One P-tap ring on vss surrounds all
  18 fingers. The follower's diffusion is 1.0 um from thin diffusion and 1.6 um from the ring's
  tap. Magic asks for 0.36 um and 0.27 um, and a tap that reaches into the thick oxide fails
  further rules. The block is 12.7 um by 14.0 um.
- **Wiring.** Sense goes from the bridge's trunk through a via stack 0.7 um right of
  ``fe_follower`` and on in met2 onto the follower's gate bar. It is labelled on its met4 and lies
  more than 5 um from the sampler. ``follow`` leaves ``fe_follower`` at its bottom and runs down a
  met3 line 1.5 um left of the sampler into the sampler's ``in``, where it is labelled as an inner
  net. A second met3 line further out joins the two blocks' vdd. clk, clkb, vbias, rst and ibias
  run on met2 to the left edge, where they are labelled. vss joins ``fe_follower``'s ring to the
  bridge's dummy met3 and goes on down to the plate of the sampler's hold capacitor. out is
  labelled on the hold capacitor's top plate.

Both new blocks are cells of ``signoff/primitives.toml`` as well, with their DRC, LVS and ring
check (``doc/layout_primitives.rst``).

Extraction
----------

The front end is judged on Magic's capacitance-only extraction (``parasitics = "c"``). Its
extraction with wire resistance could not be simulated. Magic gave 2,032 resistors, 1,135 of
them above 100 kohm on vss, and ngspice did not finish one 40 ns transient of the gain deck at tt
in 16 minutes. A copy of that netlist without its 14 dummy units took nearly 4 minutes for one
transient of the settle deck, and a copy with every piece of vss merged stopped at 2.0 ns with
"timestep too small" (``signoff sim`` runs of 2026-12-26 on the working tree, not kept). This is
listed as ``plan:fe-rc-extraction``.

Every femtofarad on sense besides the arms lowers the C-to-V gain by about 0.1 %, so the
extracted wiring on sense is held by own rows. Each limit is the drawn layout's figure with a
little room, so a change that adds coupling fails there first. The extracted figures are those of
the run in "Results".

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted
     - Limit
     - Why
   * - sense_vss_coupling
     - 20.62 fF
     - 22 fF
     - divides the gain; mostly the trunk over the dummy row's met3
   * - sense_drive_p_coupling
     - 23.01 fF
     - 23.3 fF
     - adds to the sensor arm
   * - sense_drive_n_coupling
     - 23.09 fF
     - 23.3 fF
     - adds to the reference arm; the difference to drive_p is an offset
   * - sense_clk_coupling
     - none
     - 0.05 fF
     - clk switches while sense is read
   * - follow_clk_coupling
     - 0.106 fF
     - 0.13 fF
     - clk's falling edge reaches the sampler's input while the switch opens

Most of the wiring to each drive is the units' own fringe. Magic extracts about 11.5 fF from each
11 um unit's top plate to its bottom plate outside the capm, on top of the kit model's 248.6 fF.
The rest of the 72.5 fF on sense is vdd (1.87 fF), follow (1.71 fF), vbias (1.53 fF), rst
(0.56 fF) and ibias (0.10 fF), mostly inside ``fe_follower``. ``benches/coupling.py`` reports a net
that has no capacitor into sense as 0 only with ``--absent-as-zero``, and still fails on a net
that does not occur in the netlist.

The layout's 72.5 fF lower the simulated gain by about 6.5 %. Against the schematic's hand value
the extracted gain error read -6.41 % at ff_hot, which would miss the fe_gain_held row (a run of
the layout with the schematic's hand value, not kept). The hand value therefore reads the wiring
from the run's netlist, as the hand model above says. With it the error is +1.55 % to +3.02 % on
the extracted cell (the run of "Results"), close to the schematic's +0.99 % to +3.10 % (7c6c181,
with the earlier sampler).

Results
-------

The two tables below and the figures of "Conversion sequence" and "Held offset and gain on the held
samples" come from ``signoff run signoff/cap_frontend.toml -j 3`` on the tree that drew the release
(2026-12-27, 5 min 39 s on three cores, of which the spec step took 266 s and the faults 71 s). Its
verdict is SIGNOFF PASS. Lock, rebuilt, DRC (KLayout and Magic), LVS of the front end (40 devices)
and of its sampler (18 devices), extraction, all 18 items of the spec step and all four faults
pass, and the LEF and goal checks do not apply. Every row of ``signoff/cap_frontend.toml`` is met
on the extracted cell at every corner, over the 40 mismatch samples, at 1.14 V and at a tenth of
the rate. The five coupling rows are given in "Extraction".

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Over the corners
   * - fe_settling
     - at most 10 ns
     - 7.25 ns
     - ss_hot
     - 2.64 ns to 7.25 ns
   * - fe_settling_mc
     - at most 10 ns
     - 4.46 ns
     - tt sample 2
     - 3.53 ns to 4.46 ns
   * - fe_gain (stretch)
     - -5 % to 5 %
     - +3.02 %
     - ss_cold
     - +1.55 % to +3.02 %
   * - fe_gain_held
     - -5 % to 5 %
     - +3.02 %
     - ss_cold
     - +1.55 % to +3.02 %
   * - fe_noise
     - at most 200 uV rms
     - 163.1 uV
     - ff_hot
     - 98.9 uV to 163.1 uV
   * - follower_level
     - 0.2 V to 1 V
     - 0.329 V
     - ss_cold
     - 0.329 V to 0.682 V
   * - fe_memory
     - at most 0.1 %
     - 0.042 %
     - ss_hot
     - 0.022 % to 0.042 %
   * - fe_memory_low_supply
     - at most 0.1 %
     - 0.046 %
     - ss_hot, 1.14 V
     - 0.021 % to 0.046 %
   * - fe_memory_tenth
     - at most 0.1 %
     - 0.020 %
     - ff_cold
     - 0.006 % to 0.020 %
   * - fe_memory_tenth_low_supply
     - at most 0.1 %
     - 0.018 %
     - ff_cold, 1.14 V
     - 0.005 % to 0.018 %
   * - held_offset
     - -4 mV to 4 mV
     - -3.67 mV
     - ff_cold
     - -3.67 mV to -2.32 mV
   * - track_error
     - at most 0.1 %
     - 0.0067 %
     - ff_hot
     - 0.0001 % to 0.0067 %
   * - track_error_low_supply
     - at most 0.1 %
     - 0.0084 %
     - ff_hot, 1.14 V
     - 0.0001 % to 0.0084 %

Every corner of the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle rising / falling (ns)
     - step (mV)
     - C-to-V gain, simulated / hand (mV/fF)
     - c2v_error_pct
     - track / reset / total noise (uV)
   * - tt
     - 4.31 / 3.65
     - +50.6 / -44.2
     - 0.953 / 0.928
     - +2.69
     - 117.4 / 49.8 / 127.5
   * - ss_cold
     - 3.90 / 3.42
     - +41.9 / -43.9
     - 0.860 / 0.835
     - +3.02
     - 89.9 / 41.3 / 98.9
   * - ss_hot
     - 7.25 / 5.16
     - +38.9 / -43.0
     - 0.824 / 0.804
     - +2.47
     - 129.9 / 52.8 / 140.2
   * - ff_cold
     - 2.79 / 2.64
     - +56.8 / -52.7
     - 1.098 / 1.075
     - +2.17
     - 106.2 / 47.2 / 116.2
   * - ff_hot
     - 5.84 / 6.92
     - +58.0 / -45.3
     - 1.043 / 1.027
     - +1.55
     - 152.0 / 59.2 / 163.1

The hand gain of each corner takes the run's 72.5 fF of wiring on sense.

What the layout costs is shown by the schematic and the extracted cell side by side, in runs on
commit 6f11a99 with the earlier sampler (``doc/cap_frontend_layout_rows.rst``, written by
``fujsampleprims.rowtable``):

.. include:: cap_frontend_layout_rows.rst

In those runs no row's margin moved by more than a third. The settling at ss_hot lost the most,
5.63 ns to 6.65 ns (its margin from 44 % to 34 %), because the follower also drives the wiring of
follow and the sampler's input. The noise fell from 170.5 uV to 162.6 uV at ff_hot, because the
frozen reset noise of sense, about kT/C, divides by the 72 fF more that the layout puts there.
With the present sampler, whose switch and dummies are larger, the extracted settling at ss_hot
keeps a margin of 27 %.

fe_gain is a stretch row, which gates nothing, so an own row with the same figure and limits holds
it now that it is met. An own row fe_noise_held did the same for fe_noise until the lock made that
row binding, and it was dropped then. follower_level holds the follower's output inside the
sampler's input range, because the native device's V_GS moves by about 0.25 V over the corners
(-0.29 V at ff_hot to -0.03 V at ss_cold at the chosen point, ``benches/study_frontend_op.sp``).

The schematic was signed off before the layout by ``signoff run signoff/cap_frontend.toml -j 4``
on commit 7c6c181, when fe_noise was still a stretch row, and on 4d3877c with the lock's binding
fe_noise. Both printed the schematic figures above.

Every corner of the schematic run on 7c6c181:

.. list-table::
   :header-rows: 1

   * - Corner
     - settle rising / falling (ns)
     - step (mV)
     - C-to-V gain, simulated / hand (mV/fF)
     - c2v_error_pct
     - track / reset / total noise (uV)
   * - tt
     - 3.53 / 3.38
     - +47.5 / -53.9
     - 1.019 / 0.993
     - +2.66
     - 121.8 / 51.7 / 132.3
   * - ss_cold
     - 3.26 / 3.19
     - +42.9 / -48.1
     - 0.914 / 0.887
     - +3.10
     - 92.6 / 42.7 / 102.0
   * - ss_hot
     - 5.63 / 5.14
     - +40.8 / -45.9
     - 0.873 / 0.854
     - +2.16
     - 134.3 / 54.6 / 144.9
   * - ff_cold
     - 2.29 / 2.33
     - +55.2 / -63.0
     - 1.189 / 1.161
     - +2.37
     - 110.4 / 49.4 / 120.9
   * - ff_hot
     - 4.34 / 3.61
     - +52.4 / -59.0
     - 1.120 / 1.109
     - +0.99
     - 158.9 / 61.8 / 170.5

The track noise lies above kT/C of out (134 uV at ff_hot) because the sink and its mirror add
white noise at the follower's output. At ff_hot the switch gives 82.7 uV, the follower 81.6 uV,
the sink 76.5 uV and the mirror diode 65.9 uV, and flicker noise above 1 kHz is 14 uV of the
follower's part (a ``signoff sim`` of the deck with ``.noise``'s summary, not kept). A longer sink
is the next lever, within the headroom that the sink keeps at ss_cold.

The settling at ss_hot, the slowest corner, rising and falling (``make
doc/plots/cap_frontend_settle.png``, from ``signoff sim signoff/cap_frontend.toml settle
--schematic --corner ss_hot`` on commit 7c6c181):

.. image:: plots/cap_frontend_settle.png

The follower's output jumps about halfway at once and then settles with out, because the hold
capacitor sits behind R_on and the follower's own node is small. The falling step at ss_hot is
faster than the rising one although the sink alone must discharge the hold capacitor, because
60 uA slews it at about 150 mV per ns and the step is only 46 mV.

Conversion sequence
-------------------

``benches/convert.sp`` at every corner and at 1.2 V and 1.14 V, on the extracted cell, in the
sign-off run of "Results". fe_memory and the held offset are given for the rated rate and for a
tenth of it, the tracked error and the first conversion's error for the rated rate. The held
offset here is the mean of held minus tracked (``held_offset_mV``). Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - fe_memory (%)
     - fe_memory, tenth (%)
     - track_error (%)
     - held offset (mV)
     - held offset, tenth (mV)
     - first conversion (mV)
   * - tt
     - 1.2
     - 0.025
     - 0.018
     - 0.0002
     - -3.46
     - -3.51
     - -0.10
   * - tt
     - 1.14
     - 0.026
     - 0.016
     - 0.0002
     - -2.81
     - -2.89
     - -0.12
   * - ss_cold
     - 1.2
     - 0.025
     - 0.013
     - 0.0001
     - -2.24
     - -2.37
     - -0.14
   * - ss_cold
     - 1.14
     - 0.028
     - 0.011
     - 0.0001
     - -1.69
     - -1.85
     - -0.17
   * - ss_hot
     - 1.2
     - 0.042
     - 0.015
     - 0.0015
     - -3.15
     - -3.28
     - -0.39
   * - ss_hot
     - 1.14
     - 0.046
     - 0.013
     - 0.0029
     - -2.49
     - -2.68
     - -0.42
   * - ff_cold
     - 1.2
     - 0.022
     - 0.020
     - 0.0001
     - -3.53
     - -3.53
     - -0.02
   * - ff_cold
     - 1.14
     - 0.021
     - 0.018
     - 0.0001
     - -2.88
     - -2.89
     - -0.02
   * - ff_hot
     - 1.2
     - 0.030
     - 0.006
     - 0.0067
     - -2.12
     - +2.98
     - -0.06
   * - ff_hot
     - 1.14
     - 0.030
     - 0.005
     - 0.0084
     - -1.43
     - +3.15
     - -0.08

fe_memory's limit is 0.1 % of the full-scale step, 37 uV to 52 uV over the corners. The worst,
0.046 % at ss_hot and 1.14 V, is 17 uV. The control runs spread by 0.0028 % at most (ss_hot at
1.2 V), under the tenth of the limit that the deck asks for. The first conversion after idle starts
with a full boost and lies 0.02 mV to 0.42 mV off the settled ones, so a system that converts after
idle should drop one conversion. At ff_hot the held offset turns positive at a tenth of the rate,
because the boosted gate leaks down during the long track phase (the sampler's longest track phase
is issue 35).

``tests/test_convert.py`` runs the deck on a stand-in whose memory is known by hand: an ideal
bridge and follower into a sampler that tracks through 25 kohm onto 200 fF, so that exp(-5.7) of
each sample is left on out after the 28.5 ns of track. The deck reads 0.669194 % of memory
against 0.669195 % by hand, and a tracked error of 16.33 % against 16.31 %. A source in series
with the stand-in's switch that rises by 12 V/s spreads the control run by 0.0085 %, which passes,
and 16 V/s by 0.0113 %, which stops the deck, as does a stand-in without the boost nets that the
deck probes.

Mismatch hardly moves the memory, so it has no Monte Carlo row. Four mismatch samples at tt with
the earlier sampler (``signoff sim signoff/cap_frontend.toml convert --corner tt --samples 4 -j 4``
on e9b16a2, 26 s on four cores) read 0.0174 %, 0.0180 %, 0.0184 % and 0.0202 %, against 0.0184 %
without mismatch, and held offsets of -6.86 mV to -7.70 mV.

The memory that the review found came from rst falling 0.45 ns after the track edge, while the
follower was still recovering from the sampler's kick. With rst held 18 ns after the track edge
the follower has recovered before the bridge is released, and the memory hardly depends on the
reset switch or the follower any more ("Faults" below).

Held offset and gain on the held samples
----------------------------------------

The own row ``held_offset`` holds every measured conversion of the convert deck at the rated rate
and 1.2 V to the sampler's 4 mV. There the conversion farthest from zero lies 2.32 mV (ff_hot) to
3.67 mV (ff_cold) below its tracked value, so the row is met at every corner, with 0.33 mV to spare
at ff_cold. The conversion farthest from zero (``held_offset_worst_mV``) in each run of the convert
decks, of which only the first column is a row:

.. list-table::
   :header-rows: 1

   * - Corner
     - rated rate, 1.2 V (mV)
     - rated rate, 1.14 V (mV)
     - tenth, 1.2 V (mV)
     - tenth, 1.14 V (mV)
   * - tt
     - -3.51
     - -2.86
     - -3.55
     - -2.93
   * - ss_cold
     - -2.35
     - -1.81
     - -2.47
     - -1.96
   * - ss_hot
     - -3.20
     - -2.54
     - -3.33
     - -2.73
   * - ff_cold
     - -3.67
     - -3.01
     - -3.66
     - -3.03
   * - ff_hot
     - -2.32
     - -1.62
     - +3.26
     - +3.40

The sampler's pedestal rows are judged from an ideal source, and behind the follower (about
0.9 kohm) the hold edge can cost more. Until the switch gate has fallen, bottom_pass still joins
the boost capacitor's bottom plate to in, so a bottom-plate reset at the hold edge would draw
charge out of in, and out would follow that dip through the switch before it opens. The sampler
therefore holds its bottom-plate reset off until the gate has fallen. bottom_reset, on clkb, is in
series with bottom_release, whose gate ``release`` is pulled up in hold by release_up (on clk) and
held low by release_down while ``copy`` is high. ``copy`` is the switch gate passed through the
native gate_copy, whose gate is on vdd. The circuit is described in ``doc/bootstrap.rst``. What is
left of the held offset is channel charge that an ideal source would take and the follower passes
on to out.

The attempts at this row are recorded in ``doc/attempts/``, the release that the sampler now
draws in ``frontend_held_offset_release.rst``.

The gain deck reads the held samples, and its post step prints the part of the tracked gain that
the pedestal takes (``pedestal_share_pct``). It is +0.10 % at tt, +0.24 % at ss_cold, -0.14 % at
ss_hot, +0.25 % at ff_cold and -0.43 % at ff_hot. The held gain therefore lies slightly below the
tracked one at tt and the cold corners and slightly above it at the hot corners.

Hand comparisons
----------------

``fujsampleprims.frontend.comparisons`` holds three simulated figures to the hand model at one
corner: the C-to-V gain within 5 %, the follower's gain (``follower_gain`` of the fe_noise deck)
within 10 %, and the rising settling time within a factor of 1.4, because the ladder leaves out the
slewing and the drive edge. A factor of 2 or a swapped sign fails each of them.
``tests/test_frontend.py`` runs the three decks at tt on the schematic of
``tests/cases/frontend_drawn.toml`` (a copy of this point) with the sampler of
``tests/cases/boot_drawn.toml``, and all three pass. Three copies of a deck, each off by a factor
of 2 (``tests/faults/frontend_gain_doubled.patch``, ``frontend_settle_doubled.patch`` and
``fe_noise_gain_doubled.patch``), each fail their own comparison and pass the other two. The bands
are tested just inside and just past each edge.

The same comparison at every corner of the sign-off run (``python -m fujsampleprims.frontend
designs/cap_frontend.toml --run build/signoff/cap_frontend`` after the run on commit 7c6c181):

.. list-table::
   :header-rows: 1

   * - Corner
     - C-to-V gain, hand over simulated
     - follower gain, hand / simulated
     - settling, hand / simulated (ns)
   * - tt
     - 0.974
     - 0.840 / 0.861
     - 3.12 / 3.53
   * - ss_cold
     - 0.970
     - 0.848 / 0.874
     - 3.12 / 3.26
   * - ss_hot
     - 0.979
     - 0.818 / 0.834
     - 4.89 / 5.63
   * - ff_cold
     - 0.977
     - 0.860 / 0.880
     - 2.05 / 2.29
   * - ff_hot
     - 0.990
     - 0.825 / 0.830
     - 3.19 / 4.34

On the extracted cell (``python -m fujsampleprims.frontend designs/cap_frontend.toml --run
build/signoff_fe_extracted``, the sign-off run on 6f11a99 with the earlier sampler, read with the
hand gain that takes the run's wiring on sense) the C-to-V gain reads 0.969 to 0.989 of the
simulated one and the follower's gain 0.970 to 0.993. The rising settling reads 0.831 at ss_cold
down to 0.634 at ff_hot, where it misses the factor of 1.4 (hand 3.19 ns against 5.04 ns). This is a
listed miss of the comparison, not of a row. The hand ladder leaves out the layout's wiring on
follow, 16.2 fF (6.2 fF to vdd, 4.3 fF to vss and 2.0 fF to the sampler's boost plate among it), and
on out.

The noise deck has its own stand-in test (``tests/test_fe_noise.py``). The follower and its sink
are replaced by an ideal source of gain 0.85 behind a noisy resistor of 0.5 kohm or 5 kohm. The
two give 115.6 uV and 116.4 uV at tt, within 0.8 % of each other, so moving noise from R_on into
the source's resistance leaves the total as it is. A copy that counts the track noise twice
(``tests/faults/fe_noise_added_twice.patch``) reads 1.28 times the hand figure and fails. Against
the hand figure ``sqrt(kT/C_out + (0.85 sqrt(kT/C_sense))^2)``, 122.4 uV, the two read 0.944 and
0.951. The kit's channel noise at V_DS = 0 is below 4kT R_on (doc/noise.rst), so that 5 % test
sits on its edge and is a listed miss whichever side it lands on, as is the sense noise, 0.926 of
``sqrt(kT/C_sense)``. Both parts lie inside the sampler's own band of 0.55 to 1.05 of their kT/C.

Because those totals are listed misses, a wrong sum in the deck would pass them silently. So the
same runs also hold the deck's arithmetic as printed: ``sampled_noise_uV`` must equal the root sum
of squares of ``track_noise_uV`` and ``reset_noise_uV``, and ``reset_noise_uV`` must equal
``follower_gain`` times ``sense_noise_uV``, each within 2e-5 of its value, the rounding of six
printed figures. A copy of the deck whose reset part is multiplied by 0
(``tests/faults/fe_noise_reset_zero.patch``) prints a reset part of 0 and fails that test.

Faults
------

Four ``[[fault]]`` entries of ``signoff/cap_frontend.toml``, all caught in the sign-off run of
"Results" (71 s of its checks). Run alone with ``--only faults``, the check first makes a clean run
of every bench, which a whole ``signoff run`` takes from its spec step instead.

.. list-table::
   :header-rows: 1

   * - Patch (``tests/faults/``)
     - What it plants
     - Caught by
   * - ``frontend_clk_high.patch``
     - the settle deck starts with clk high, so the sampler never charges its boost capacitor
       (review finding 17)
     - ``spec:fe_settling``: 37.74 ns at ss_cold, 8 of the 10 values over 10 ns
   * - ``frontend_follower_gate_open.patch``
     - the via from the follower's gate bar to sense is left out in ``fe_follower``
     - ``lvs:cap_frontend``: sense lacks one nfet_03v3_nvt gate, and the gates' net is unmatched
   * - ``frontend_bridge_out_of_order.patch``
     - the bridge's second unit (drive_n) and fourth (drive_p) swap places
     - the own centroid check on ``build/gds/cap_frontend.placement.csv``: centroid of drive_n
       1.0000 pitch from the centre
   * - ``frontend_short_rst.patch``
     - the convert deck releases rst 1 ns after the track edge instead of 18 ns
     - ``spec:fe_memory``: 1.030 % at ff_cold, 3 of the 5 values over 0.1 %

The memory fault breaks the timing rather than the circuit, because no weakening of the circuit
that we tried left memory over the limit while rst stays high 18 ns after the track edge. A reset
switch at a quarter of its width (2 um) read 0.004 % to 0.035 % and at an eighth (1 um) 0.010 % to
0.033 %, each as a ``[[fault]]`` run on the extracted cell on the working tree after 78d48bb. A
reset switch 0.72 um wide and 1 um long, about 70 times weaker, read 0.013 % to 0.016 %, and a
sink at a tenth of its width 0.034 % to 0.083 %, both on the schematic at tt, ss_cold and ff_hot
(``signoff sim`` of the convert deck on netlists rendered from patched copies of the design
point, not kept). The kick of the previous sample on sense is taken back through the follower's
gate once the follower has recovered, so a reset switch of any strength only has to hold sense
until then. Released too early, rst freezes a part of the kick on sense, most of it when the
reset switch has taken some of the kick and the follower has not yet recovered. On the extracted
cell rst released 0.5 ns after the track edge left 0.003 % to 0.04 % at the five corners (a
``[[fault]]`` run on aba01e5), and at tt and ff_cold 0.2 ns left 0.019 % and 0.033 %, 1 ns 0.59 %
and 1.03 %, and 2 ns 0.54 % and 0.19 % (``signoff sim`` of copies of the deck, not kept). The
fault uses 1 ns.

Open items
----------

- The front end is judged without wire resistance (``plan:fe-rc-extraction``, "Extraction" above).
- The held value is characterised 2 ns after the hold edge only ("Timing").
- The reset phase is not a row of its own; fe_memory at 1.14 V judges it in the sequence.
- The symbol, LEF, model and datasheet (``plan:views:cap-frontend``).
