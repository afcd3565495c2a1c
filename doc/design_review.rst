Design review findings
======================

The design review of the first plan, made before any cell was built, lists eleven findings that
it confirmed, each with its fix in the plan. Each row below names what covers the finding today. Where the part is not built yet, the row
names its entry in ``signoff/pending``. Sign-off figures quoted here come from
``signoff run signoff/sample_hold.toml`` of 2026-12-24 (see ``doc/sample_hold_first_cut.rst``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Finding
     - Covered by
   * - 1
     - Slow acquisition at ss_cold voided the other figures of its deck
     - ``benches/acquire.sp`` is its own deck and computes ``acq_ns`` from the vectors. The tests
       ``test_acquire_slow_point_prints_residual`` and ``test_acquire_either_side_of_the_run_end``
       run a point that never settles (199 and the residual). At sign-off the ss_cold run printed
       83.1 ns at 0.6 V while sweep and noise at ss_cold were judged in full. The one-sample deck
       ``benches/track.sp`` is written and configured without rows; the hand model's comparison
       runs it on the cell without dummies (``doc/hand_model.rst``). The hand model gives no
       square-law conduction from 0.44 V to 0.68 V at ss_cold, the same dead zone.
   * - 2
     - A max-min sizing loop widens the switch until pedestal and spread fail
     - ``fujsampleprims.sizing`` maximises the ss_cold acquisition margin only among points that
       meet the pedestal, spread, acquisition and area constraints at tt and ff_hot
       (``doc/dead_zone.rst``). In the study of 60 trials every trial faster than the first cut at
       ss_cold missed pedestal_spread by 10.1 mV or more, which confirms the finding.
   * - 3
     - A switched p-well couples into the hold node and forward-biases its junction
     - Dropped from the plan. The PMOS n-well attempt (attempt 2) keeps the NMOS body on vss and
       is recorded in ``doc/dead_zone.rst``: 44.9 ns at ss_cold with the well at 1.0 V.
   * - 4
     - A half-pitch centroid tolerance passes most random orders, and a deleted ring was not missed
     - ``fujsampleprims.layoutcheck`` (``make check-layout``) holds each matched net's centroid to
       1 % of a unit pitch, so a single swapped pair fails it, and requires a closed tap ring on the
       devices' bulk net around every NMOS and PMOS well. The faults ``tests/faults/no_ring.patch``
       and ``tests/faults/swapped_pair.patch`` are caught by those checks (``signoff run
       signoff/primitives.toml``, 2026-12-25; ``doc/layout_primitives.rst``).
   * - 5
     - The droop bench with a DC input sees almost no leakage
     - ``benches/droop.sp`` steps the input to the far end at 8.1 ns, and
       ``test_droop_follows_the_leak_towards_the_far_end`` holds it to a 100 Mohm leak by hand.
       At ff_hot the extracted cell gave -53.3 mV to +97.4 mV, a miss of the stretch row that is
       listed as ``plan:droop``. The leak is through the off main PMOS (13.5 nA per um at
       L 0.35 um, ``benches/study_pmos_leak.sp``), and
       ``test_droop_matches_the_leak_of_the_off_pmos`` holds the droop at 0.2 V to that leak by
       hand within 25 %.
   * - 6
     - fe_noise with a floating sense node and the reset kT/C below the band
     - ``benches/fe_noise.sp`` pins sense to vbias through a noiseless 1 Tohm and adds the reset
       kT/C of a ``.noise`` at sense with rst high, times the follower's gain
       (``doc/cap_frontend.rst``, "Benches"). Each arm is at least 400 fF at the low-capacitance
       corner, which the loader holds (``tests/test_frontend_design.py``). 170.5 uV at ff_hot on
       the schematic.
   * - 7
     - ``onoise_total`` is already in V rms
     - ``benches/noise.sp`` prints ``onoise_total * 1e6``, and ``test_noise_is_kt_over_c`` holds
       a 1 kohm and 200 fF cell to 143.9 uV. A transient run with a source sized from ``.noise``
       gives the same rms in track and in 200 held samples within their statistical tolerances
       (``doc/noise.rst``). On the first cut at tt and 0.4 V the hand kT/C of
       the hold node is 128.6 uV against 119.2 uV from the noise bench (ratio 1.079;
       ``doc/hand_model.rst``, run of 2026-12-25), and the ratio is 1.07 to 1.11 at all five
       corners. The bootstrapped cell's ``benches/noise_boot.sp`` prints ``onoise_total * 1e6``
       as well: ``tests/test_boot_noise.py`` holds it to 143.9 uV on a 1 kohm and 200 fF stand-in,
       and on the drawn point's schematic at tt to kT/C of the capacitance on out at 0.4 V and
       1.0 V (doc/noise.rst, "Sampled noise of the bootstrapped cell").
   * - 8
     - Half-width dummies miss pedestal and spread at the fast corners
     - The first cut uses a 7.5 um PMOS dummy (0.47 Wp). At sign-off the pedestal was 0.22 mV to
       1.82 mV and the spread at most 1.60 mV, both at ff_hot. The hand model shows why the fast
       corners are hard to predict: at ff_hot and 0.4 V the PMOS is near its threshold, and the PMOS
       alone gave +18.2 mV in simulation against +3.0 mV by hand, so the hand pedestal without
       dummies is 5.2 times the simulated one there (``doc/hand_model.rst``, a listed miss). The
       dummies are sized on the sweep bench, not by hand. Two planted faults guard the sizing:
       with the dummies deleted (``tests/faults/no_dummies.patch``) the extracted pedestal
       reaches 62.9 mV at ff_hot, and with the main switch doubled in width
       (``tests/faults/wide_switch.patch``) 44.1 mV, so both fail ``spec:pedestal``
       (``signoff run signoff/sample_hold.toml --only faults``, 2026-12-25).
   * - 9
     - The kit's wrappers default the junction geometry to zero, and the native device has models
       only from 0.5 um to 0.908 um
     - ``test_every_fet_has_junction_geometry`` and ``test_junction_geometry_by_hand`` on the
       rendered netlist. The length range of ``nfet_03v3_nvt`` is held by ``kit.DEVICES``, which
       the design point loader checks, and ``tests/test_frontend_design.py`` refuses 0.495 um and
       0.91 um for the front end's follower.
   * - 10
     - One ngspice run per input would overrun the CI time
     - Each deck runs its twelve inputs in one run. ``.ci/run`` prints its wall time, which is
       given in ``doc/sample_hold_first_cut.rst``.
   * - 11
     - A 10 um square MIM is under 200 fF at the low-capacitance corner
     - ``test_hold_just_inside_the_limit_loads``, ``test_bad_design_names_the_key``
       (``design_small_hold.toml``) and ``test_hold_capacitor_low_corner_in_ngspice``, which runs
       the kit's model through ``signoff sim`` at a low-capacitance corner. The first cut's 10.6 um
       square is 202 fF at the low corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Case
     - Outcome
   * - 1
     - The pedestal was judged only with an exact clkb
     - The case holds. On the schematic a clkb 50 ps late gave +9.7 mV at ff_hot and 1.0 V, and
       clkb only 5 ps early already gave -3.9 mV to -4.8 mV, beyond -4 mV at tt, ff_cold and
       ff_hot. ``benches/sweep.sp`` now takes a ``skew`` parameter, and two own rows (``pedestal_skew``,
       ``pedestal_spread_skew``) judge the extracted cell at 1 ps early and 5 ps late at every
       corner. Both were met (2.40 mV and 1.86 mV at ff_hot, 5 ps late). At 10 ps late the spread
       reached 2.16 mV at ff_hot, so the window was set at 5 ps. A wider window is
       ``plan:clock-skew``.
   * - 2
     - The bootstrapped switch sat in a release that could never be cut
     - It is attempt 3 of this release. At schematic level it meets every measured row at all
       five corners, over the Monte Carlo and at 1.14 V, and goes forward to layout
       (``doc/dead_zone.rst``, "Decision").
   * - 3
     - Front-end settling was judged only for a rising output
     - ``benches/settle.sp`` steps the sensor by +10 % and by -10 % in one run and prints
       ``settle_ns`` for each. Both are judged by fe_settling (5.63 ns rising and 5.14 ns falling at
       ss_hot on the schematic, ``doc/cap_frontend.rst``).

Review of the plan change after the first cut
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Finding
     - Covered by
   * - 12
     - One edge parameter for both clocks hides mismatched edges
     - ``benches/sweep.sp`` and ``benches/acquire.sp`` take ``edge_clk`` and ``edge_clkb``, with the
       50 % points fixed, and ``test_clock_edges_meet_at_their_50_percent_points`` and
       ``test_acquisition_counts_from_the_edge_start`` hold both to a hand figure on stand-in cells. A
       sweep on the extracted cell set the difference at 50 ps, and the ``*_edges_*`` rows judge
       the six corners of the window at every corner (``doc/sample_hold_first_cut.rst``, "Clock edge
       windows"). The extracted cell repeats the finding at ff_hot (2.90 mV with both edges at
       50 ps), and the four rows that miss are in ``signoff/pending``.
   * - 13
     - The ring rule put every n-well on vdd
     - The ring check takes each well's net from the schematic's bulk net, not from vdd. The first
       cut's layout fails it on all 11 PMOS fingers when its schematic puts the well on a net of its
       own (``tests/test_primitives.py``).
   * - 14
     - Device stress of the bootstrap at track start, and at 1.26 V
     - ``benches/stress.sp`` prints ``stress_V`` and two own rows hold it at or below 1.8 V at every
       corner and at 1.26 V. The gate rises in two steps (298 ps to 624 ps from 10 % to 90 % at
       1.0 V), which keeps the schematic at 1.651 V and 1.721 V (ss_cold). A gate rising in 98 ps
       reaches 1.94 V at 1.26 V, as the review found (``doc/bootstrap.rst``).
   * - 15
     - A ``cap_mim_m3_2`` boost capacitor over the hold capacitor
     - The boost capacitor is a ``cap_mim_m3_1`` (12.2 um by 10.2 um) drawn beside the hold
       capacitor, both over the switch. The area row reads 396.2 um^2 on the drawn cell
       (``signoff run signoff/sample_hold_boot.toml`` on commit 1b0055a).
   * - 16
     - The project cannot add ``out_of_reach`` to a locked row
     - No project file adds it. The lock's row names the three records, and the project's copy
       is the lock's, unchanged (``signoff lock``). The acquisition row stays in
       ``signoff/pending``, and the own row ``acquisition_held_corners`` holds the four corners
       where it is met.

Review of the plan change before the bootstrapped layout
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Finding
     - Covered by
   * - 17
     - The front-end benches started with clk high, so the bootstrapped sampler never charged its
       boost capacitor
     - The front end's settle, gain and fe_noise decks start in hold, enter track through a clk
       edge at 1.05 ns, release rst at 1.5 ns and step the drives at 2.0 ns. fe_noise forces the
       sampler's gate as the sampler's own noise bench, ``benches/noise_boot.sp``, does. The fault
       ``tests/faults/frontend_clk_high.patch``, a settle deck that starts with clk high, is a
       ``[[fault]]`` of ``signoff/cap_frontend.toml`` and is caught by fe_settling (37.8 ns at
       ss_cold). A copy of the sampler's noise deck that forces the gate at vdd fails its hand
       check at 1.0 V (``test_gate_at_vdd_fails_at_the_upper_input``).
   * - 18
     - The first bootstrapped point misses acquisition at ss_hot and 1.14 V, and keeps under
       0.1 mV of spread margin at ff_hot and 1.26 V
     - The six supply rows (acquisition, pedestal and spread at vdd 1.14 V and 1.26 V) are in
       ``signoff/sample_hold_boot.toml`` and are judged on the schematic at every corner, with
       three own rows of 40 mismatch samples at ss_hot (acquisition) and ff_hot (pedestal and
       spread). The second sizing study takes every row as a constraint at all five corners.
       It found no feasible point of the plain circuit (attempt 1, best 5.08 ns at ss_hot and
       1.14 V), and 21 feasible points of 60 with a PMOS dummy on clkb (attempt 2), whose best
       is the design point now (doc/bootstrap.rst, "Second sizing study").
   * - 19
     - The coupling budget was worked at 1.2 V, and bottom and control were not in the coupling row
     - Every candidate netlist of the second sizing study carries fixed capacitors from gate,
       top, bottom and control to out (0.02 fF plus 0.03 fF per um of switch width from the
       gate, 0.02 fF from each of the others), held against a hand figure at one point
       (``test_estimated_couplings_add_the_hand_spread``). Four own rows read all four nets to
       out from the extracted cell (``gate_coupling``, ``top_coupling``, ``bottom_coupling``,
       ``control_coupling``): 0.191 fF, 0.033 fF, 0.137 fF and 0.131 fF in the sign-off run of
       2026-12-25, each held to its value plus 0.02 fF. Every estimate was low, by about 1.3 mV
       of pedestal in all, more than the study's margin, so the point was resized on the
       extracted netlist and redrawn (doc/bootstrap.rst, "Resizing after extraction").
   * - 20
     - ``--release`` of the transmission gate cannot pass with out_of_reach on the acquisition row
       alone
     - The lock's acquisition row of ``signoff/sample_hold.limits.toml`` names the three attempts'
       records as ``out_of_reach``, one file each in ``doc/attempts/``, and sign-off judges the row
       as unmet and out of reach. ``doc/dead_zone.rst`` ("Release run") lists the own rows that
       still keep the transmission gate from a release.
   * - 21
     - Both variants were the cell ``sample_hold``, so no netlist, chip or front end could hold
       both
     - The bootstrapped cell is ``sample_hold_boot`` in its design point, its netlist and inner
       subcircuits (``sample_hold_boot_switch``, ``sample_hold_boot_cap``), its configuration with
       its own locked copy ``signoff/sample_hold_boot.limits.toml``, its decks and its pending
       keys. ``test_cell_has_the_six_ports`` and ``test_only_kit_devices_and_no_multiplier`` hold
       the names of the rendered netlist, ``signoff lock`` passes with both locked copies, and the
       figures of ``signoff run signoff/sample_hold_boot.toml`` were the same before and after the
       rename (``doc/bootstrap.rst``). The GDS has the top cell ``sample_hold_boot`` with
       subcells named after it (``test_subcells_named_after_the_cell``), and it passes LVS.

Review of the plan change before the front end
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Finding
     - Covered by
   * - 22
     - The margin study offered the NMOS dummy on its own bootstrap referenced to out as a lever,
       though it had been simulated and failed
     - The first boot study's record (doc/bootstrap.rst, "The dummy question") holds that run:
       pedestal -21.03 mV and spread 17.69 mV at ff_hot with a 1.1 um switch, from
       ``signoff sim benches/boot_studies.toml acquire sweep`` on
       ``tests/cases/boot_dummy_bootstrap.toml``. The margin study that would cite it, with its
       three new levers as recorded attempts, is not built yet.
   * - 23
     - The front end's noise added the sampler's held noise and the follower's channel noise,
       though both are one kT/C_h
     - ``benches/fe_noise.sp`` is one ``.noise`` at out over the whole front end with the
       sampler's gate forced, plus the frozen bridge kT/C times the follower's gain. Its stand-in
       with an ideal follower behind a noisy 0.5 kohm or 5 kohm gives 115.6 uV and 116.4 uV at tt,
       within 0.8 % of each other, and a copy that counts the track noise twice fails
       (``tests/test_fe_noise.py``). The same runs hold the deck's sum and its reset part to the
       printed parts within rounding, and a copy whose reset part is multiplied by 0 fails that
       test (``tests/faults/fe_noise_reset_zero.patch``).
   * - 24
     - The Verilog-A tables had no source for R_on of the bootstrapped cell, whose gate a DC run
       leaves at vdd
     - Built. ``benches/noise_boot.sp`` prints ``ron_ohm`` at its forced-gate operating point
       at every corner (doc/noise.rst, "Sampled noise of the bootstrapped cell"), and the model's
       R_on table takes it from there. The model's droop is a leak conductance driven by in minus
       out. ``tests/test_model.py`` holds both models to their extracted cells within 0.3 mV at tt
       and ff_hot on a staircase with full-range jumps, and copies with the pedestal's sign swapped
       or tau doubled miss (``doc/views.rst``, "Verilog-A models").
   * - 25
     - The bridge could not be one ``mim_array``, whose bottom plates are one met3 sheet on vss
     - Built. The primitive ``mim_bridge`` (``layout/mim.py``, ``bridge_array``) puts sense on
       every active top plate and each arm on met3 islands of its own, with dummies on vss. It is a
       cell of ``signoff/primitives.toml``, the front end draws its bridge with it, the centroid
       check reads ``build/gds/cap_frontend.placement.csv``, and the fault
       ``frontend_bridge_out_of_order.patch`` is caught there. The own row sense_vss_coupling
       reads 20.61 fF extracted (``doc/cap_frontend.rst``, "Extraction", run on 6f11a99).
   * - 26
     - The SFDR reader's hand check was a linear RC stand-in, which makes no harmonics
     - Built. ``benches/linearity.sp`` and its reader ``fujsampleprims.linearity``. The RC
       stand-in checks the fundamental's gain (0.93465) and phase against the closed form, and the
       reader recovers a third harmonic set to -60 dBc as 60.00 dB of SFDR
       (``tests/test_linearity.py``, ``doc/views.rst``, "Dynamic linearity").

Review of the conversion sequence and the longest track phase
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40

   * - #
     - Finding
     - Covered by
   * - 27
     - In a sequence the sampler's kick on sense froze at rst's release, so a conversion's held
       output moved with the one before it
     - ``benches/convert.sp`` and the own rows fe_memory and fe_memory_tenth at 1.2 V and
       1.14 V at every corner on the extracted cell, with rst high 18 ns after the track edge
       (``doc/cap_frontend.rst``, "Timing" and "Conversion sequence"). The fault
       ``frontend_eighth_reset.patch`` (the reset switch at an eighth of its width) is caught by
       fe_memory; a quarter of its width still takes the kick away in time.
   * - 28
     - The held output lies 7 mV to 11 mV below the tracked value, and the gain was read in track
     - The gain deck reads the held samples, and its post step prints the pedestal's share of the
       gain. The sampler's pedestal against source resistance is in ``doc/bootstrap.rst``. One
       lever, capacitance on the follower's output, is recorded and not kept
       (``doc/attempts/frontend_held_offset_follow_cap.rst``); the held offset stays outside 4 mV.
   * - 29
     - The boosted gate leaks down during a long track phase, and no lowest clock rate was stated
     - ``benches/longtrack.sp`` on the extracted cell at every corner and supply, the own rows
       longtrack, longtrack_low_supply and longtrack_high_supply (200 ns of track), the leak's
       shares from ``benches/study_boot_leak.sp`` (top_charge 99.94 % at ff_hot), the lowest clock
       rate of 2.5 MS/s in ``doc/bootstrap.rst``, a recorded attempt
       (``doc/attempts/boot_longtrack_top_charge.rst``), and the fault
       ``boot_wide_top_charge.patch``.
   * - 30
     - Memory counted the first conversions, which start with a full boost
     - Two warm-up conversions, the boost printed at every track edge, and memory counted from the
       first conversion whose boost agrees within 0.1 mV with every later one after the same
       change; ``first_error_mV`` is a figure of its own.
   * - 31
     - The rst time after the track edge was sized at 1.2 V
     - rst stays high 18 ns after the track edge, and fe_memory is judged at 1.14 V too.
   * - 32
     - No minimum hold phase
     - The timing table's hold phase of at least 10 ns, set at ss_hot and 1.14 V, where 7.5 ns
       left the boost converging too slowly for the control run.
   * - 33
     - Memory pooled over both rates measured the rate
     - Each rate is its own bench run with its own fe_memory figure; the held offset is printed
       for each rate.
   * - 34
     - The 0.1 % limit sits near the solver's error
     - A 10 ps maximum step at the rated rate, breakpoints at every source corner, every
       comparison within one run, and the control run, which must spread by less than a tenth of
       the limit or the deck stops.
   * - 35
     - The longest-track row was judged at 1.2 V only
     - The long-track rows are judged at 1.14 V, 1.2 V and 1.26 V; 1.14 V is the worst
       (-0.069 mV after 200 ns, -5.73 mV after 300 ns at ff_hot).
   * - 36
     - The plan's table still called fe_noise a stretch row
     - fe_noise is a binding row of the locked copy, and ``signoff run`` judges it so.
   * - 37
     - Behind the follower the sampler holds 5 mV to 8 mV low, against the 4 mV row
     - Own row held_offset. The sampler holds its bottom-plate reset until the switch gate has
       fallen (``doc/attempts/frontend_held_offset_release.rst``), and the row is met.

Found while building the first cut
----------------------------------

The first extracted run gave a pedestal of +4.2 mV to +6.2 mV at every input, against 0.1 mV to
1.5 mV on the schematic. Extraction showed 1.87 fF from clkb to out against 0.79 fF from clk, and
removing those capacitors alone brought the pedestal back to the schematic values, at about
4.3 mV per femtofarad of difference. The clkb trunk ran beside the out trunk, the gate straps ran
along the ends of the out strips, and the two-finger NMOS dummy needed a strap that followed its
out strips. Both clocks now go round the side away from out, the straps stand 0.3 um off the pads,
the PMOS out strips meet below the diffusion, and the NMOS dummy is one finger. That left 0.84 fF
against 0.77 fF.

The first extracted noise figure was 350 uV to 460 uV. The out label sat on the met2 trunk and the
vss label on the guard ring, so a few ohms of wiring lay in series with the hold capacitor, and its
white noise up to 1 THz dominated the integral. Both labels are now on the capacitor's plates,
which is where the port table puts out, and the extracted noise is 69 uV to 150 uV. Near mid-range
the simulated noise is below kT/C of the capacitance seen at out. On the schematic at 0.4 V the
noise bench is 7 % to 10 % under the hand kT/C at every corner (``doc/hand_model.rst``). The
cause is the kit's transistor noise model, whose density at ``V_DS = 0`` is 0.35 to 0.88 of
``4 k T R_on`` (``doc/noise.rst``). The largest kT/C of the hold node, 157.9 uV at ff_hot, still
meets the 200 uV limit.

Found while building the views
------------------------------

The Verilog-A model of the bootstrapped cell first missed its cell by 0.49 mV on a staircase at
100 MS/s (5 ns of hold). Every pedestal row of the specification reads the first sample after a DC
start, when the boost capacitor holds its full charge, and 5 ns of hold recharges it only in part,
so later samples land 0.39 mV to 0.50 mV less negative. The model takes the first-sample pedestal
and holds at 25 MS/s, and the miss at 100 MS/s stays in the model's test as a listed miss. The cell
itself is now judged in repeated sampling by the own rows ``back_to_back_*`` at its rated 7.5 ns
of hold (80 MS/s), where it meets the pedestal and spread rows at every corner (``doc/views.rst``,
"Shortest hold phase").

The same rows at vdd 1.14 V miss at ss_hot: 2.7 mV is still left when the track window closes, and
the spread is 2.07 mV. They are open in ``signoff/pending`` beside acquisition_low_supply, which
already misses there from a full boost.

The transmission gate's shortest hold phase, 2.5 ns, is set by the bench rather than the cell. The
input must move after the held value is read 1.95 ns after the hold edge, and a jump that comes
earlier moves the held value by up to 15.8 mV. Nothing in the cell recharges, and no figure moves
between 2.5 ns and 5 ns of hold.
