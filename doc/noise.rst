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
