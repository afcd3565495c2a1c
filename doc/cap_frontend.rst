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

The cell is drawn at schematic level only. Its layout is the next step (``plan:cap-frontend-layout``
in ``signoff/pending``), and every row below is judged on the schematic.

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
  as the gain deck's. This is the hand value of the fe_gain row.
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
- ``benches/gain.sp`` runs the same waveform at -10 %, 0 and +10 % and prints each step with the
  change and the bias it applied. After each run signoff calls ``python -m fujsampleprims.frontend
  gain-error``, which fits the gain to the three steps, computes the hand value for the corner
  and prints ``c2v_error_pct``, the simulated gain over the hand one less 1, in percent. It refuses
  a run whose bias differs from the design point's.
- ``benches/fe_noise.sp`` reads the sampler's boosted gate from a transient, holds it there with a
  source behind an alter-switched noiseless resistor, as the sampler's own noise bench does, and
  pins sense to ``vbias`` through a noiseless 1 Tohm. A ``.noise`` at out with rst low gives
  ``track_noise_uV``. A ``.noise`` at sense with rst high gives the reset switch's kT/C on sense,
  which freezes at each release, and two ``.op`` runs 1 mV apart give the follower's gain, so
  ``reset_noise_uV`` is the gain times that noise. ``sampled_noise_uV`` is the root sum of squares
  of the two. The follower's output resistance and R_on are in series onto the hold capacitor, so
  their white noise is one kT/C of out and is counted once.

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

Results
-------

``signoff run signoff/cap_frontend.toml -j 4`` on commit 7c6c181 (2026-12-26, the spec step 18 s and
the fault 4 s on four cores): SIGNOFF OPEN, lock and rebuilt PASS, the fault caught, DRC, LVS and
extraction not applicable because there is no layout. Every row is met on the schematic. Its layout
item fails until the cell is drawn and is listed in ``signoff/pending``.

fe_noise was a stretch row in that run. The lock has since made it a binding row, because the front
end's output is what the user samples. Its limit is the same. ``signoff run
signoff/cap_frontend.toml -j 4`` on 4d3877c with the new locked copy (2026-12-26) judged it as a
binding row and printed the same five figures, 101.977 uV to 170.536 uV.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Corner
     - Margin
   * - fe_settling
     - 10 ns
     - 5.632 ns (rising)
     - ss_hot
     - 4.37 ns
   * - fe_settling_mc
     - 10 ns
     - 3.670 ns over 40 samples
     - tt, sample 12
     - 6.33 ns
   * - fe_gain (stretch)
     - +/-5 %
     - +3.10 %
     - ss_cold
     - 1.90 points
   * - fe_noise
     - 200 uV
     - 170.5 uV
     - ff_hot
     - 29.5 uV
   * - follower_level (own)
     - 0.2 V to 1.0 V
     - 0.326 V and 0.686 V
     - ss_cold and ff_hot
     - 0.126 V and 0.314 V
   * - fe_gain_held (own)
     - as the stretch row
     - as the stretch row
     -
     -

fe_gain is a stretch row, which gates nothing, so an own row with the same figure and limits holds
it now that it is met. An own row fe_noise_held did the same for fe_noise until the lock made that
row binding, and it was dropped then. follower_level holds the follower's output inside the
sampler's input range, because the native device's V_GS moves by about 0.25 V over the corners
(-0.29 V at ff_hot to -0.03 V at ss_cold at the chosen point, ``benches/study_frontend_op.sp``).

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

``tests/faults/frontend_clk_high.patch`` makes the settle deck start with clk high, so the sampler
never charges its boost capacitor (review finding 17). It is a ``[[fault]]`` of
``signoff/cap_frontend.toml`` and is caught by ``spec:fe_settling/schematic``: 37.78 ns at
ss_cold, with 8 of the 10 values over 10 ns.

Open items
----------

- The layout, its extraction and the rows that follow from it (``plan:cap-frontend-layout``).
  Until then each row's layout item is a pending row and its schematic item gates.
- The reset phase is not a row. ``benches/study_frontend_reset.sp`` shows 6.7 ns at worst, and the
  settle deck starts from a sense node already at ``vbias``.
- The symbol, LEF, model and datasheet (``plan:views:cap-frontend``).
