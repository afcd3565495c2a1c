Acquisition at ss_cold, attempt 3: the bootstrapped NMOS switch as a cell of its own
===================================================================================

This is the third of three recorded attempts at the transmission gate's acquisition row
(``sample_hold``, at most 5 ns at every input and corner). The row misses only at ss_cold, where
0.44 V to 0.76 V lie in the dead zone between the two devices. The sign-off run of the first cut
on its extracted cell read 83.1 ns at 0.6 V.

What was changed
----------------

The switch itself. ``sample_hold_boot`` replaces the transmission gate with one ``nfet_01v8_lvt``
whose gate is lifted to about in plus vdd in track by a boost capacitor charged to vdd in hold, so
its overdrive hardly depends on the input and there is no dead zone. It has the same ports, corners
and limits, from its own locked copy ``signoff/sample_hold_boot.limits.toml``, and it is a cell of
its own, because a chip or the front end may hold both. The circuit, its device stress, the choice
of dummies and both sizing studies are in ``doc/bootstrap.rst``. It was laid out from the
``boot_switch`` primitive and its two capacitors and resized on its extracted netlist.

Runs
----

- First point, schematic: ``signoff run signoff/sample_hold_boot.toml -j 2`` on 2026-12-25, before
  the cell was drawn, in ``doc/dead_zone.rst`` ("Attempt 3"), beside the transmission gate's
  ``signoff sim signoff/sample_hold.toml acquire sweep noise droop --schematic -j 3 --out
  build/side/tg``. The commit that ran them was not written down; the figures were committed in
  a60ee73.
- Drawn point, extracted: ``signoff run signoff/sample_hold_boot.toml -j 4`` on commit 1b0055a,
  2026-12-25 (drc, lvs, pex, lock, rebuilt and faults pass; spec 47 of 50 items in 519 s with
  -j 4).
- The transmission gate on the same commit: ``signoff run signoff/sample_hold.toml -j 6``.

Result
------

.. list-table::
   :header-rows: 1

   * - figure
     - transmission gate
     - bootstrapped cell, first point, schematic
     - bootstrapped cell, drawn point, extracted
   * - acquisition at ss_cold, worst input
     - 83.10 ns at 0.6 V (extracted, 0.44 V to 0.76 V over 5 ns)
     - not written down (the run recorded the worst corner only)
     - 3.45 ns at 1.0 V (2.90 ns at 0.6 V)
   * - acquisition at ss_cold, both edges at 150 ps
     - 83.11 ns at 0.6 V (extracted)
     - 3.28 ns
     - 3.47 ns
   * - acquisition, worst corner
     - 83.1 ns at ss_cold
     - 4.70 ns at ss_hot
     - 4.40 ns at ss_hot

The bootstrapped cell meets the acquisition row at every corner and over the Monte Carlo on its
extracted layout. Its slowest corner is ss_hot, where the body effect leaves the least overdrive,
not ss_cold.

What it cost
------------

- Area: 396.2 um\ :sup:`2` against 201.2 um\ :sup:`2` for the transmission gate, because the boost
  capacitor (12.2 um by 10.2 um) sits beside the hold capacitor. The area row leaves it 1 %.
- Twelve devices instead of four, with a boosted node that reaches in plus vdd, so an own stress
  row holds every device at or below 1.8 V (1.767 V at ss_cold and vdd 1.26 V, 2 % margin).
- Thin margins after extraction: pedestal -3.685 mV at ff_cold (8 %), -3.972 mV at ff_cold and vdd
  1.26 V (0.7 %), and a new own row missed, acquisition at ss_hot and vdd 1.14 V, 5.044 ns against
  5 ns (``signoff/pending``).
- Its sampled noise had no figure when this record was written, because a DC operating point of
  this cell has no boosted state. The two-pass deck measured it later: 124.8 uV at ff_hot on the
  extracted cell against 200 uV (doc/noise.rst, "Sampled noise of the bootstrapped cell").

Why it does not meet the row
----------------------------

The row belongs to the cell ``sample_hold``, and that cell keeps its transmission gate as the
library's reference switch. The bootstrapped switch is a different circuit in a different cell,
judged by its own locked table, so its figures cannot stand for the transmission gate's. The
locked tables are split by variant so that this out_of_reach cannot let the bootstrapped cell
carry an acquisition miss. The transmission gate's row therefore stays unmet with its best figure,
83.1 ns at ss_cold and 0.6 V extracted. The designed answer to the dead zone is to use
``sample_hold_boot``, which is the sampler of the front end.
