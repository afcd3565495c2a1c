Hand model of the transmission gate
===================================

``fujsampleprims.handmodel`` gives the switch's figures from a few device parameters, so that a
sizing can be judged before it is simulated and a simulated figure can be checked against a
formula. ``fujsampleprims.kitparams`` takes those parameters from the kit's own models at each of
the five corners, and ``fujsampleprims.handcheck`` compares four kinds of hand figure with
``signoff sim`` runs of the same cell. Every figure below was made on 2026-12-25 by the command
named with it, from this repository's ``data/kit_params.toml`` and the first cut's design point
(``designs/sample_hold.toml``, equal to ``tests/cases/design_first_cut.toml``).

Sources
-------

The switch relations are those of *Sample and hold* (an online circuit workbench's design page),
section "Key relations", which cites Razavi, *Design of Analog CMOS Integrated Circuits*, 2nd ed.,
chapter "Switched-Capacitor Circuits". The turn-off picture (about half the channel charge lands
on the hold capacitor, the overlap couples the clock step) is its section "Signal path". The charge
that a dummy takes back is Eq. 6 and Eq. 7 of *Design and Optimization of Bootstrapped Switch with
Reduced Charge Injection and High Linearity* (a research migration project proposal), section 4:
a dummy of half the width with source and drain shorted takes the whole of its own channel charge,
which cancels half the main device's.

Equations
---------

For an input ``vin`` at supply ``vdd``, with each device's threshold taken at its own
source-to-body voltage (``vin`` for the NMOS, ``vdd - vin`` for the PMOS) from the table:

- Overdrive: ``Vov_n = vdd - vin - Vth_n(vin)`` and ``Vov_p = vin - |Vth_p|(vdd - vin)``, each
  zero where it would be negative (no square-law conduction).
- On-resistance of each main device: ``R = 1 / (mu Cox (W/L) Vov)``; the gate is the two in
  parallel, ``R_on = 1 / (1/R_n + 1/R_p)``.
- Hold node: ``C_h`` is the MIM (``area W L + perimeter 2 (W + L)``), the junctions of every strip
  on out (the main devices' out strips and every strip of the dummies, from the ``ad`` and ``pd``
  that the netlist gives each finger), and the gate overlaps on out (``W C_ov`` for a main device,
  ``2 W C_ov`` for a dummy).
- ``tau = R_on C_h``.
- Acquisition: out starts at 0 V and is counted to within 1 mV of ``vin``, from the start of a
  100 ps clock edge (the switch turns on near the edge's middle, so 0.05 ns is added). The charging
  current is the square-law triode or saturation current of each device at the present out voltage,
  with the NMOS threshold taken at out. The integral ``t = C_h ∫ dv / I(v)`` is taken in
  ``u = ln(vin - v)`` over 2000 steps, so that it ends in ``tau ln(vin / 1 mV)`` where the current
  is linear.
- Pedestal pieces, each a charge divided by ``C_h``: half the main NMOS channel charge
  ``-W L Cox Vov_n / 2``, half the main PMOS's ``+W L Cox Vov_p / 2``, the charge that each dummy
  takes back, ``+W_d L Cox Vov_n`` for the NMOS dummy and ``-W_d L Cox Vov_p`` for the PMOS dummy,
  and the feedthrough of all four gates over a full ``vdd`` swing: ``-W C_ov vdd`` for the main
  NMOS, ``+W C_ov vdd`` for the main PMOS, and the opposite signs with ``2 W_d C_ov`` for the
  dummies. The net pedestal is their sum.
- Sampled noise: ``sqrt(k T / C_h)``.
- Front end: see ``doc/cap_frontend.rst``, "Hand model".

Kit parameters
--------------

``benches/kit_params.sp`` runs at each corner through ``signoff sim benches/studies.toml
kit_params --schematic --corner C --samples 0 -j 1``, one run per corner side by side, and
``fujsampleprims.kitparams`` writes ``data/kit_params.toml`` (``make kit-params``, 2.6 s for the
five corners on this machine). The devices are ``nfet_01v8_lvt`` W 2 um L 0.15 um,
``pfet_01v8_lvt`` W 2 um L 0.35 um and ``nfet_03v3_nvt`` W 4 um L 0.5 um.

- Threshold and ``mu Cox``: a gate sweep at a drain voltage of 50 mV (10 mV steps) at each
  source-to-body voltage from 0 to 1.0 V; the threshold is the linear extrapolation at the greatest
  transconductance less half the drain voltage, and ``mu Cox = g_m,max L / (W V_DS)``.
- ``Cox``: the gate capacitance at 1 MHz with the channel on less that with it off, over ``W L``.
- ``C_ov``: the gate-to-drain capacitance in cut-off, over ``W``.
- Junctions: the drain capacitance at 0.6 V reverse bias for three drain geometries at W 2 um, which
  give the area and perimeter terms and a remainder per width. The native device's are read from
  the model's ``capbd`` at the same bias, because its body current at 1 MHz also holds a small
  drain-to-body coupling whose sign follows a leakage offset.
- Output conductance of ``nfet_03v3_nvt`` and ``nfet_01v8_lvt`` at L 0.5 um (the front end's
  follower and the length of its sink's family): the gate is set at each corner for 2 uA per um
  (native) or 5 uA per um (lvt) at a drain of 0.4 V, and ``lambda`` is the current's rise up to
  0.7 V per volt over its value at 0.4 V, so that ``g_ds = lambda I``. The native's current rises
  63 % to 79 % over that step, so the usual two-point Early form, ``(I2 - I1) / (I1 V2 - I2 V1)``,
  is meaningless for it (negative at ff_cold). The table also keeps the gate voltage and both
  currents. The hand model scales ``lambda`` by the measured length over the drawn one.
- MIM: two ``cap_mim_m3_1`` of equal area (10 x 10 um and 4 x 25 um) at the corner's capacitance
  setting, which give the area and perimeter terms.

``test_committed_table_equals_a_fresh_run_at_tt`` holds the committed table equal to a fresh run at tt.
Three runs in a row gave identical files. Main values (threshold at source-to-body 0, 0.4 and
1.0 V; ``mu Cox`` at 0 V; ``Cox`` in fF/um^2; ``C_ov`` in fF/um):

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - Vth (V)
     - mu Cox (uA/V^2)
     - Cox
     - C_ov
   * - tt
     - nfet_01v8_lvt / pfet_01v8_lvt / nfet_03v3_nvt
     - 0.642 0.683 0.728 / 0.494 0.532 0.591 / -0.112 -0.085 -0.048
     - 241 / 68.2 / 357
     - 5.90 / 7.90 / 2.31
     - 0.244 / 0.0200 / 0.275
   * - ss_cold
     - same order
     - 0.726 0.774 0.824 / 0.649 0.702 0.775 / -0.006 0.023 0.061
     - 306 / 82.0 / 474
     - 6.16 / 7.98 / 2.35
     - 0.235 / 0.0193 / 0.258
   * - ss_hot
     - same order
     - 0.630 0.672 0.722 / 0.414 0.457 0.525 / -0.189 -0.156 -0.112
     - 153 / 48.6 / 212
     - 5.38 / 7.37 / 2.18
     - 0.237 / 0.0197 / 0.280
   * - ff_cold
     - same order
     - 0.645 0.682 0.721 / 0.530 0.562 0.611 / -0.071 -0.048 -0.018
     - 356 / 91.1 / 589
     - 6.14 / 8.07 / 2.36
     - 0.253 / 0.0207 / 0.282
   * - ff_hot
     - same order
     - 0.541 0.571 0.609 / 0.338 0.362 0.404 / -0.271 -0.243 -0.206
     - 177 / 55.4 / 262
     - 5.01 / 5.67 / 2.09
     - 0.256 / 0.0232 / 0.321

MIM per area and per perimeter: 2.000 fF/um^2 and 0.150 fF/um at tt, 2.231 and 0.273 at ss_cold
and ss_hot, 1.780 and 0.049 at ff_cold and ff_hot. The junction terms are in the table file.

Hand figures of the first cut
-----------------------------

``python -m fujsampleprims.handmodel designs/sample_hold.toml --corner tt`` (resistances in kohm,
pedestal pieces in mV; "off" where the square law gives no conduction):

.. code-block:: text

   designs/sample_hold.toml at tt (27 C, 1.2 V), hold node 250.7 fF
        vin V     Rn kohm     Rp kohm    Ron kohm      tau ns      acq ns     Qn/2 mV     Qp/2 mV  dummy n mV  dummy p mV       ft mV      net mV     kT/C uV
         0.20       0.231         off       0.231      0.0578       0.339       -4.75       +0.00       +4.75       -0.00       +0.10       +0.10       128.6
         0.28       0.312         off       0.312      0.0781        0.45       -3.51       +0.00       +3.51       -0.00       +0.10       +0.10       128.6
         0.36        0.48         off        0.48        0.12       0.658       -2.28       +0.00       +2.28       -0.00       +0.10       +0.10       128.6
         0.40       0.659         off       0.659       0.165       0.858       -1.66       +0.00       +1.66       -0.00       +0.10       +0.10       128.6
         0.44        1.04         off        1.04       0.262        1.25       -1.05       +0.00       +1.05       -0.00       +0.10       +0.10       128.6
         0.52         off         off         off         inf         inf       -0.00       +0.00       +0.00       -0.00       +0.10       +0.10       128.6
         0.60         off        6.54        6.54        1.64        12.8       -0.00       +4.25       +0.00       -3.98       +0.10       +0.36       128.6
         0.68         off        2.32        2.32       0.582        4.39       -0.00      +12.00       +0.00      -11.25       +0.10       +0.85       128.6
         0.76         off        1.42        1.42       0.355        2.75       -0.00      +19.76       +0.00      -18.52       +0.10       +1.33       128.6
         0.84         off        1.02        1.02       0.256        2.03       -0.00      +27.51       +0.00      -25.79       +0.10       +1.81       128.6
         0.92         off       0.797       0.797         0.2        1.62       -0.00      +35.25       +0.00      -33.05       +0.10       +2.30       128.6
         1.00         off       0.655       0.655       0.164        1.36       -0.00      +42.99       +0.00      -40.31       +0.10       +2.78       128.6

``python -m fujsampleprims.handmodel designs/sample_hold.toml --corner ss_cold``:

.. code-block:: text

   designs/sample_hold.toml at ss_cold (-40 C, 1.2 V), hold node 282.8 fF
        vin V     Rn kohm     Rp kohm    Ron kohm      tau ns      acq ns     Qn/2 mV     Qp/2 mV  dummy n mV  dummy p mV       ft mV      net mV     kT/C uV
         0.20       0.247         off       0.247      0.0697       0.391       -3.24       +0.00       +3.24       -0.00       +0.08       +0.08       106.7
         0.28       0.384         off       0.384       0.109       0.583       -2.08       +0.00       +2.08       -0.00       +0.08       +0.08       106.7
         0.36       0.868         off       0.868       0.245        1.15       -0.92       +0.00       +0.92       -0.00       +0.08       +0.08       106.7
         0.40        2.35         off        2.35       0.666        2.49       -0.34       +0.00       +0.34       -0.00       +0.08       +0.08       106.7
         0.44         off         off         off         inf         inf       -0.00       +0.00       +0.00       -0.00       +0.08       +0.08       106.7
         0.52         off         off         off         inf         inf       -0.00       +0.00       +0.00       -0.00       +0.08       +0.08       106.7
         0.60         off         off         off         inf         inf       -0.00       +0.00       +0.00       -0.00       +0.08       +0.08       106.7
         0.68         off         off         off         inf         inf       -0.00       +0.00       +0.00       -0.00       +0.08       +0.08       106.7
         0.76         off        4.96        4.96         1.4        23.6       -0.00       +4.15       +0.00       -3.89       +0.08       +0.34       106.7
         0.84         off        1.83        1.83       0.519        5.61       -0.00      +11.29       +0.00      -10.59       +0.08       +0.79       106.7
         0.92         off        1.13        1.13       0.319         3.1       -0.00      +18.44       +0.00      -17.29       +0.08       +1.23       106.7
         1.00         off       0.816       0.816       0.231        2.15       -0.00      +25.59       +0.00      -24.00       +0.08       +1.68       106.7

The net pedestal of the hand model is small because the dummies (4 um and 7.5 um against 8 um and
16 um) take back about as much as the main devices leave. It is not one of the compared figures:
the sweep bench judges the net pedestal at sign-off.

Comparisons with simulation
---------------------------

``python -m fujsampleprims.handcheck designs/sample_hold.toml --corner C --out build/handcheck_C``
(``make handcheck`` at tt, 1.9 s) renders the cell and three variants with devices left out
(``netlist.render(point, omit=...)``) and runs them through ``signoff sim ... --schematic
--samples 0 -j 1 -D schematic=VARIANT`` side by side:

- ``ron_0p40``, ``ron_1p00``: ``benches/ron.sp``, a DC run of the whole cell in track with in and
  out 1 mV apart, against the hand ``R_on``.
- ``pedestal_no_dummies``: ``benches/track.sp`` (one sample, both clocks' edges 100 ps) on the cell
  without its dummies at 0.4 V, against the sum of the main devices' half channel charges and their
  feedthrough.
- ``feedthrough_nmos``, ``feedthrough_pmos``: ``benches/feedthrough.sp`` on a cell with one main
  device, its channel kept off (in and out at vdd for the NMOS, at 0 V for the PMOS), against
  ``W C_ov vdd / C_h`` with ``C_h`` of that cell.
- ``ktc_0p40``: ``benches/noise.sp`` (``sampled_noise_uV`` at 0.4 V, tt) against kT/C.

A comparison passes when the ratio hand/simulated lies between 1/1.4 and 1.4. Since 1.4^2 is under
2, a hand figure off by a factor of 2 fails from any ratio that passes, and a swapped sign gives a
negative ratio, which fails. ``test_hand_model_against_simulation_at_tt`` runs it at tt in CI.

.. list-table:: Ratio hand / simulated, run of 2026-12-25
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ron_0p40
     - 658.7 / 689.5 ohm, 0.955
     - 2353 / 1821 ohm, 1.292
     - 955.1 / 950.1 ohm, 1.005
     - 441.5 / 465.8 ohm, 0.948
     - 454.2 / 418.4 ohm, 1.086
   * - ron_1p00
     - 655.3 / 657.9 ohm, 0.996
     - 816.1 / 819.8 ohm, 0.996
     - 797.5 / 800.6 ohm, 0.996
     - 524.1 / 526.3 ohm, 0.996
     - 607.1 / 608.3 ohm, 0.998
   * - pedestal_no_dummies
     - -9.888 / -12.02 mV, 0.823
     - -7.301 / -9.847 mV, 0.741
     - -8.488 / -8.919 mV, 0.952
     - -11.72 / -14.28 mV, 0.821
     - -12.04 / -2.312 mV, 5.210 (fails)
   * - feedthrough_nmos
     - -9.953 / -10.05 mV, 0.990
     - -8.464 / -8.519 mV, 0.994
     - -8.518 / -8.664 mV, 0.983
     - -11.78 / -11.87 mV, 0.993
     - -11.95 / -12.29 mV, 0.972
   * - feedthrough_pmos
     - 1.629 / 1.644 mV, 0.991
     - 1.386 / 1.391 mV, 0.997
     - 1.415 / 1.480 mV, 0.956
     - 1.929 / 1.937 mV, 0.996
     - 2.153 / 2.638 mV, 0.816
   * - ktc_0p40
     - 128.6 / 119.2 uV, 1.079
     - 106.7 / 96.13 uV, 1.110
     - 139.2 / 129.6 uV, 1.074
     - 121.0 / 111.1 uV, 1.089
     - 157.9 / 146.6 uV, 1.078

All four kinds pass at tt, ss_cold, ss_hot and ff_cold. At ff_hot one fails; see below. The
simulated noise is 7 % to 10 % under kT/C of the hand ``C_h`` at every corner; the open question
of noise below kT/C near mid-range is ``plan:trnoise``.

Where the model is poor
-----------------------

- **The dead zone.** The square law gives no conduction from 0.52 V at tt and from 0.44 V to
  0.68 V at ss_cold, where the hand acquisition is infinite. The cell does settle there, through
  the devices below and near their thresholds: the first cut's sign-off run of 2026-12-24 gave
  83.1 ns at ss_cold and 0.6 V on the extracted netlist. Near the zone ``R_on`` grows fast and the
  hand figure drifts: at ss_cold and 0.4 V the hand ``R_on`` is 1.29 times the simulated one,
  against 0.996 at 1.0 V. Inside the zone the hand model gives no acquisition figure, only the
  sign that the row is at risk.
- **A device near its threshold holds more channel charge than the square law gives.** At ff_hot
  the PMOS threshold at 0.8 V source-to-body is about 0.39 V, so at 0.4 V the PMOS is barely on in
  the hand model (``R_p`` 36.5 kohm, half its channel charge +0.77 mV) while in simulation it
  carries most of the current. The PMOS alone, ``signoff sim signoff/sample_hold.toml track
  --schematic --corner ff_hot --samples 0 -j 2 -D schematic=build/handcheck_ff_hot/pmos_only.spice``,
  gave a pedestal of +18.2 mV against +3.0 mV by hand (charge and feedthrough), and the NMOS alone
  gave -20.1 mV against -15.3 mV. So ``pedestal_no_dummies`` at ff_hot is 5.2 times the simulated
  figure. It is kept as a listed miss, ``test_pedestal_without_dummies_at_ff_hot`` (expected to
  fail, printed by pytest), and the other five comparisons at ff_hot are held by
  ``test_hand_model_against_simulation_at_ff_hot``. The same weakness makes the hand net pedestal
  unreliable wherever one device is near its threshold.
- **Where the charge goes.** The model sends exactly half of each main device's channel charge to
  out and counts the full ``vdd`` swing through each overlap. A device that still conducts during
  part of the falling edge returns some of both to the input. The simulated pedestal without
  dummies is 1.05 to 1.35 times the hand one at the four corners that pass.
- **Hold node.** ``C_h`` counts the dummies' overlaps and junctions but not the channel of a dummy
  that is on in hold (about 3.5 fF for the 4 um NMOS dummy at tt, 1.4 % of ``C_h``).
- **Front end.** The front end's hand model is ``fujsampleprims.frontend``, described with its
  comparisons in ``doc/cap_frontend.rst``. It reads the native device's junctions and the output
  conductance of the native and lvt NMOS from this table.

Tests
-----

``tests/test_handmodel.py`` and ``tests/test_kitparams.py`` read their tables from
``tests/cases/kit_params_*.toml`` (round numbers for hand calculation, and bad tables: a missing
key, a short threshold list, the kit ``nokit``, text for a number, garbled TOML), except the two
tests that run the committed table against simulation and a fresh extraction. They cover an unknown
corner, an input outside 0 V to vdd, a value just past each comparison's tolerance on both sides, a
factor of 2 from any passing ratio, the worst input picked from unequal values in both orders, and
a missing or miscounted figure from each bench.
