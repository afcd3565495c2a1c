Sampled noise of the transmission gate
======================================

The sign-off figure ``sampled_noise_uV`` is the output noise of ``benches/noise.sp``: ``.noise`` at
out in track mode, integrated from 1 kHz to 1 THz. For a switch onto a capacitor this equals the
noise that a sample freezes on the hold capacitor, kT/C. Two studies back the figure. A transient
run with a noise source sized from ``.noise`` shows that the frozen samples carry the same rms as
the track-mode integral. A comparison of the ``.noise`` density with the thermal noise of
``R_on`` explains why the figure reads below kT/C near mid-range.

The figures were made on 2026-12-25 on the first cut's schematic (``designs/sample_hold.toml``,
equal to ``tests/cases/design_first_cut.toml``) by the commands named with them.

Transient noise at one bias point
---------------------------------

Device noise does not enter a transient run, so ``benches/trnoise.sp`` places a ``trnoise``
voltage source in series with the input. Its size comes from the noise bench at 0.4 V and tt, in
``fujsampleprims.trnoise.size``:

- The input-referred density is the output density at 1 kHz, far below the RC corner, where the
  track-mode gain is one (``noise_density_nV``, which the noise bench now prints beside
  ``sampled_noise_uV``).
- The noise bandwidth is ``onoise_total^2 / density^2``, which for one pole is ``1 / (4 tau)``.
- The source's time step is ``tau / 10``. A ``trnoise`` source with rms amplitude ``NA`` and step
  ``NT`` has a one-sided density of ``2 NA^2 NT``, which sets ``NA``.

.. list-table:: Source at tt and 0.4 V
   :header-rows: 1

   * - figure
     - value
   * - ``onoise_total``
     - 119.2 uV
   * - output density at 1 kHz
     - 3.121 nV/sqrt(Hz)
   * - noise bandwidth
     - 1.458 GHz
   * - tau
     - 0.171 ns
   * - step ``NT``
     - 17.1 ps
   * - amplitude ``NA``
     - 533 uV

The deck tracks alone for 101.2 ns, then runs 200 clock cycles of 2 ns (about 1.15 ns of track,
seven time constants, and 0.85 ns of hold, with 50 ps edges). It prints the rms of out about its
mean from 5 ns to 100 ns on a 5 ps grid (``track_rms_uV``), and out 0.6 ns after each hold edge's
50 % point, less the input (``held_uV``, 200 values). ``fujsampleprims.trnoise`` takes the rms of
the held values about their mean, so the pedestal drops out.

Tolerance
~~~~~~~~~

The seed is fixed in the deck (``.options seed=7``), but this ngspice still draws the ``trnoise``
values afresh on every run, so each comparison is a statistical one. Each tolerance is four
standard deviations of the rms estimate:

- Held samples: 200 independent Gaussian samples give an rms with a relative spread of
  ``1 / sqrt(2 (N - 1))``, 5.0 %, so the tolerance is 20.1 %. Seven time constants of track
  leave a correlation of 0.1 % between successive samples.
- Track: for one-pole noise over a window ``T`` the relative spread of the rms is
  ``sqrt(tau / (2 T))``, 3.0 % for 95 ns, so the tolerance is 12.0 %.

At four standard deviations a correct source fails about once in 16 000 runs for each figure. A
source sized at twice the density doubles both figures and fails both tolerances.

Results
~~~~~~~

.. list-table:: ``python -m fujsampleprims.trnoise designs/sample_hold.toml --out build/trnoise``, 2026-12-25
   :header-rows: 1

   * - source
     - track rms
     - held rms
     - against ``.noise`` (119.2 uV)
   * - as sized
     - 115.3 uV (ratio 0.967)
     - 124.3 uV (ratio 1.043)
     - both within tolerance
   * - twice the density (``--scale 2``, run of ``test_twice_the_density_fails_at_tt``)
     - 223.3 uV (ratio 1.873)
     - 242.7 uV (ratio 2.036)
     - both fail

The same pytest run gave 0.979 and 1.010 for the sized source. Each run takes about 20 s.
``test_trnoise_agrees_with_noise_at_tt`` and ``test_twice_the_density_fails_at_tt`` run both
sources in CI. Only tt at 0.4 V was run. The comparison shows that the held samples carry the
track-mode noise that ``.noise`` integrates, so the noise bench's figure stands for the sampled
noise as long as ``.noise`` itself is right, which the next section examines.

Why ``.noise`` reads below kT/C
--------------------------------

A switch at ``V_DS = 0`` is in thermal equilibrium, so its channel noise should be that of a
resistor, ``4 k T R_on``, and the integral over the RC should be kT/C of the hold node. The noise
bench's density at 1 kHz can be set against ``4 k T R_on`` with ``R_on`` from ``benches/ron.sp``:

.. code-block:: text

   python -m fujsampleprims.trnoise designs/sample_hold.toml --equilibrium tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/equilibrium

.. list-table:: ``S / 4kTR_on`` at selected inputs, run of 2026-12-25
   :header-rows: 1

   * - corner
     - 0.2 V
     - 0.4 V
     - 0.6 V
     - 0.68 V
     - 1.0 V
     - noise at 0.6 V
   * - tt
     - 0.864
     - 0.852
     - 0.650
     - 0.682
     - 0.761
     - 103.8 uV
   * - ss_cold
     - 0.852
     - 0.806
     - 0.354
     - 0.447
     - 0.714
     - 64.6 uV
   * - ss_hot
     - 0.880
     - 0.857
     - 0.712
     - 0.724
     - 0.778
     - 119.4 uV
   * - ff_cold
     - 0.843
     - 0.839
     - 0.614
     - 0.661
     - 0.750
     - 94.7 uV
   * - ff_hot
     - 0.868
     - 0.856
     - 0.786
     - 0.770
     - 0.790
     - 141.1 uV

The kit's transistor noise model gives less than the equilibrium density at every bias: about
0.85 of it for the NMOS in strong inversion, 0.76 to 0.79 for the PMOS, and as little as 0.35 at
ss_cold and 0.6 V, where both devices are near their thresholds. The integrated figure follows:
at ss_cold and 0.6 V, kT/C of the hand model's 282.8 fF is 106.7 uV, and
``106.7 uV x sqrt(0.354)`` is 63.5 uV, against 64.6 uV from ``.noise``. At tt and 0.4 V,
``128.6 uV x sqrt(0.852)`` is 118.7 uV, against 119.2 uV. So the shortfall is the device model's
channel noise at ``V_DS = 0``, not the circuit, and the real sampled noise of the cell is kT/C of
its hold node.

For the ``sampled_noise`` row (at most 200 uV) this does not change the verdict. The largest
hand kT/C over the five corners is 157.9 uV at ff_hot (220.4 fF on the schematic), and the
extracted cell adds capacitance to out, which lowers it. The sign-off figure is optimistic by up to
a factor of 1.68 in rms (ss_cold, 0.6 V), and a design with less margin must be judged on kT/C.

Quarter-size hold capacitor
---------------------------

``tests/faults/quarter_hold.patch`` draws and netlists the hold capacitor at half its side, about
a quarter of its capacitance. ``signoff/sample_hold.toml`` lists it twice, once to fail
``spec:sampled_noise`` and once to fail ``spec:pedestal``. In ``signoff run
signoff/sample_hold.toml --only faults`` of 2026-12-25 both were caught on the extracted cell: the
noise reached 282.8 uV at ff_hot against the 200 uV limit, and the pedestal -7.71 mV at ff_cold
against -4 mV.

Sampled noise of the bootstrapped cell
======================================

In track the switch gate of ``sample_hold_boot`` is held only by the charge on the boost
capacitor, which no DC solution has: with clk held high the operating point leaves the gate near
vdd, and ``.noise`` would see a switch that is off in the upper part of the range (the shared
``benches/noise.sp`` printed 7.5 uV at ss_cold and 1.0 V on the first point, doc/bootstrap.rst).
``benches/noise_boot.sp`` therefore runs two passes for each of the twelve inputs:

1. A transient from an empty hold node into track, as the acquire deck does (clk's edge at
   1.05 ns), to 20 ns past the edge, four times the 5 ns acquisition limit. It prints the boosted
   gate against in (``gate_lift_V``) and out against in (``track_error_mV``) at the end.
2. A noiseless source behind a noiseless resistor (``noisy=0``) on the labelled gate net,
   ``xdut.xgate.gate``, which ``alter`` takes from 1 Tohm in the transient to 1 mohm, holds the
   gate at the level that the transient read. The sources' dc values hold clk high and clkb low.
   ``.op`` prints the gate it forced (``forced_gate_V``), ``.noise`` at out from 1 kHz to 1 THz
   prints ``sampled_noise_uV`` (onoise_total times 1e6), an ``.ac`` run with a unit current into
   out and the input at ac 0 prints the capacitance on out (``out_cap_fF``, Im(I/V)/omega at
   10 MHz, far below the RC corner), and a last ``.op`` with out held 1 mV below in through a
   second such resistor prints ``ron_ohm``, the switch's resistance at that operating point.

``reset`` before each input restores both resistors to 1 Tohm. Every device of the cell stays in
the netlist, biased as in track; the source stands in only for the boost capacitor's charge.

Figures at every corner
-----------------------

``signoff run signoff/sample_hold_boot.toml -j 6`` of 2026-12-25 on the extracted cell, run on the
working tree just before commit 42a914f with the same deck, design point, netlists and GDS (the
drawn point of commit ef17458; the run's folder was kept as ``build/signoff_boot_extracted``). Each cell gives the least and greatest value over the twelve
inputs; "against kT/C" is the figure over kT/C of the same run's ``out_cap_fF`` at the corner's
temperature, at 0.4 V and at 1.0 V, from ``python -m fujsampleprims.bootnoise
designs/sample_hold_boot.toml build/signoff_boot_extracted --corner CORNER``.

.. list-table:: ``sample_hold_boot`` noise bench, extracted
   :header-rows: 1

   * - corner
     - ``sampled_noise_uV``
     - against kT/C
     - ``out_cap_fF``
     - ``gate_lift_V``
     - ``ron_ohm``
   * - tt
     - 101.74 to 101.86
     - 0.968, 0.971
     - 374.2 to 376.4
     - 1.017 to 1.057
     - 726 to 915
   * - ss_cold
     - 84.41 to 84.48
     - 0.964, 0.966
     - 419.2 to 421.8
     - 1.041 to 1.077
     - 680 to 929
   * - ss_hot
     - 111.45 to 111.53
     - 0.975, 0.977
     - 419.8 to 422.1
     - 1.031 to 1.068
     - 1009 to 1292
   * - ff_cold
     - 94.53 to 94.66
     - 0.960, 0.964
     - 331.2 to 333.6
     - 0.997 to 1.042
     - 555 to 685
   * - ff_hot
     - 124.75 to 124.85
     - 0.971, 0.973
     - 332.0 to 333.9
     - 0.942 to 1.019
     - 835 to 1094

``sampled_noise`` is met at every corner (worst 124.85 uV at ff_hot against 200 uV) and
``sampled_noise_mc`` over its 40 samples at tt (101.71 uV to 101.89 uV, worst in sample 9). The
figure hardly moves with the input, as kT/C should: the boosted switch stays well on over the
whole range (R_on at most 1.29 kohm, ss_hot at 1.0 V). On the schematic of the same point at tt
the ratio to kT/C is 0.928 at 0.4 V and 0.933 at 1.0 V, near the square root of the kit's 0.85 to
0.88 for a strongly-on NMOS (0.92 to 0.94). The extracted cell reads 0.96 to 0.98; its out net
carries wiring resistors whose noise is one likely share of the difference, which was not
separated.

The hand check
--------------

``bootnoise.noise_comparisons`` holds the deck's figures at one corner to their hand values, and
``tests/test_boot_noise.py`` runs the deck at tt on the schematic of ``tests/cases/boot_drawn.toml``
(a copy of the drawn point) and holds it there:

- ``sampled_noise_uV`` at 0.4 V and at 1.0 V against kT/C, with C the ``out_cap_fF`` that the same
  run printed at that input and T the corner's temperature. A figure passes from 0.55 to 1.05 of
  kT/C. The switch alone gives ``sqrt(0.35)`` = 0.59 to ``sqrt(0.88)`` = 0.94 of kT/C, from the
  kit's channel noise at V_DS = 0 (the table above, "Why ``.noise`` reads below kT/C"), so the
  lower end leaves room below the kit's least ratio. The out net's other sources (the dummies, the
  wiring, the bootstrap nets coupled to out) can only add a little, so the upper end is 5 % over
  kT/C. The band spans 1.05 / 0.55 = 1.91, less than a factor of 2, so a figure that passes fails
  when doubled or halved.
- ``out_cap_fF`` at 0.4 V against the hold capacitor's MIM alone, and ``ron_ohm`` at 0.4 V against
  the square law at the gate level that the deck forced, each within 1.4 either way as in the
  transmission gate's hand check. The devices on out add about 2 % to the MIM on the schematic,
  and they and the wiring 7 % to 10 % on the extracted cell.

At tt on the schematic (``tests/cases/noise_boot_good.txt``, the figure lines of such a run; each
printed ratio is the hand value over the simulated one, so the noise passes from 1/1.05 = 0.952 to
1/0.55 = 1.818):

.. code-block:: text

   noise_0p40             hand      108.7 uV   simulated      100.9 uV   ratio  1.077  pass
   noise_1p00             hand      108.3 uV   simulated      101.1 uV   ratio  1.071  pass
   out_cap_0p40           hand      345.9 fF   simulated        351 fF   ratio  0.985  pass
   ron_0p40               hand      558.1 ohm  simulated      573.4 ohm  ratio  0.973  pass

Two copies of the deck, each made by a patch under ``tests/faults/`` that the test applies to a
copy, must fail it: ``noise_boot_doubled.patch`` prints twice the noise, and both inputs fail
(``test_doubled_figure_fails_at_both_inputs``); ``noise_boot_gate_at_vdd.patch`` forces the gate at
vdd instead of the level the transient read. At 1.0 V the switch is then off and ``.noise`` from
1 kHz sees almost none of its noise: a run of that copy at tt gave 22.1 uV (0.20 of kT/C; R_on
reads -463 Mohm, since with the switch off the current in out's source is the cell's leakage) and
fails
(``test_gate_at_vdd_fails_at_the_upper_input``). At 0.4 V the switch is still on (R_on 2.07 kohm
with its gate at vdd) and the figure, 100.9 uV, passes, since kT/C does not depend on R_on. The
band edges, a missing figure, a short list and a garbled log are tested on case files.

What the forced gate leaves out
-------------------------------

The forced source shorts the gate net's own noise. That noise reaches out in two ways: in track
through the switch's gate-to-drain capacitance onto out, and at the hold edge through the channel
charge that the gate sets, half of which lands on out. A bound for both:

- In track the gate net is in thermal equilibrium (every device on it is at V_DS = 0 but for the
  leaks through gate_cascode and gate_reset), so its mean-square voltage is kT over its
  capacitance to the fixed nets (in, vdd, vss, the clocks), with every floating net's path in
  series only adding to that capacitance. Taking only the switch's own gate-to-in capacitance,
  half its channel plus its overlap, ``C_gs = W L Cox / 2 + W Cov``, bounds it from above:
  ``v_gate <= sqrt(kT / C_gs)``. The bottom_pass gate, top_charge's gate to vdd and 3.7 fF of
  wiring to vss (doc/bootstrap.rst, "Loads on the boosted nets") are left out, which makes the
  bound larger.
- A gate offset of ``dV`` changes the charge that reaches out at the hold edge by at most
  ``C_gs dV`` (half the channel charge and the overlap's share of the swing), so the sampled part
  is at most ``(C_gs / C_out) v_gate``.

With the kit table's Cox and Cov (``data/kit_params.toml``), the switch's 2.65 um by 0.15 um and
the least ``out_cap_fF`` of the run above:

.. list-table:: Bound of the left-out part, by hand
   :header-rows: 1

   * - corner
     - C_gs (fF)
     - v_gate bound (mV rms)
     - left-out bound (uV rms)
     - figure plus bound (uV)
   * - tt
     - 1.819
     - 1.510
     - 7.34
     - 109.19
   * - ss_cold
     - 1.848
     - 1.320
     - 5.82
     - 90.29
   * - ss_hot
     - 1.697
     - 1.800
     - 7.27
     - 118.81
   * - ff_cold
     - 1.891
     - 1.305
     - 7.45
     - 102.11
   * - ff_hot
     - 1.674
     - 1.812
     - 9.14
     - 133.99

Added linearly, the worst case is 134.0 uV at ff_hot against 200 uV; as uncorrelated noise it
raises the 124.85 uV there by at most 0.33 uV. The track part alone was also simulated: a copy of the deck with
``alter rforce = 1meg`` in place of ``1m`` (not kept; the gate is then held at DC but floats above
about 10 MHz, inside the RC band) ran at tt on the drawn point's schematic
(``signoff sim ... noise --schematic --corner tt``, 2026-12-25). The figure rose by 0.02 uV to
0.04 uV at every input, for instance from 101.073 uV to 101.111 uV at 1.0 V, so over the twelve
inputs the gate net's track noise adds at most 2.8 uV in quadrature, under the bound.

Spec faults of the bootstrapped cell
------------------------------------

``signoff/sample_hold_boot.toml`` plants four spec faults, each changing what is netlisted and
drawn together, so LVS passes in each copy (``signoff run --only drc,lvs,pex`` on each patched copy
of 2026-12-25: DRC and LVS pass in all three patched copies, the wide switch's with the generator
fix described below):

.. list-table:: ``signoff run signoff/sample_hold_boot.toml -j 6`` of 2026-12-25, faults
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - ``boot_wide_switch``
     - switch at 5.3 um in the design point
     - spec:pedestal, -10.88 mV at ff_cold
   * - ``boot_no_dummies``
     - both dummies out of the template and the layout
     - spec:pedestal, -7.52 mV at ff_hot
   * - ``boot_quarter_hold_noise``
     - hold capacitor at half its side, after the loader, which refuses it
     - spec:sampled_noise, 238.8 uV at ff_hot
   * - ``boot_quarter_hold_pedestal``
     - the same patch
     - spec:pedestal, -18.46 mV at ff_cold

The two layout faults, ``boot_open_gate`` (lvs) and ``boot_no_top_ring`` (the ring check), were
caught in the same run. Drawing the wide switch found a weakness of the generator: channel A's
out track met the trunk 115 nm below out's via2 pad, a notch of one net that KLayout (m2.2) and
Magic (met2.2) reported. ``boot.route`` now widens the trunk to the pad there, the design point's
GDS is unchanged layer by layer and label by label, and
``test_wide_switch_leaves_no_met2_notch`` draws ``tests/cases/boot_wide_switch.toml`` and fails on
the code before the fix.
