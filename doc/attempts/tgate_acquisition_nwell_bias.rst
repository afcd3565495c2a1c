Acquisition at ss_cold, attempt 2: the PMOS n-well below vdd
============================================================

This is the second of three recorded attempts at the transmission gate's acquisition row
(``sample_hold``, at most 5 ns at every input and corner). The row misses only at ss_cold, where
0.44 V to 0.76 V lie in the dead zone between the two devices. The sign-off run of the first cut
on its extracted cell read 83.1 ns at 0.6 V.

What was changed
----------------

The PMOS devices (the main switch and its dummy) get their n-well on a node of their own, driven
from the testbench, while the NMOS bodies stay on vss. A lower well lowers the PMOS threshold
through the body effect, which is what the dead zone needs. ``netlist.render(point, well="nwell")``
renders the cell with the wells on a global node ``nwell``, and two study decks drive it with a
source ``vwell``:

- ``benches/study_nwell_acquire.sp`` is the acquire deck on that netlist, run at ss_cold.
- ``benches/study_nwell_hold.sp`` runs one sample per input with the droop deck's moving input at
  tt and ff_hot. It prints the pedestal, the droop over 100 ns and the current into the well at
  108 ns.

The well steps from vdd down to 1.0 V at the first cut's widths (attempt 1 left them unchanged).
Below 1.0 V the p+ strips of a switch that holds 1.0 V, the top of the input range, would be
forward-biased against the well, so lower wells are not tried. A switched p-well for the NMOS was
dropped before it was built, because its falling well couples into the floating hold node and
forward-biases the out junction at each track start.

Runs
----

.. code-block:: text

   python -m fujsampleprims.bodybias designs/sample_hold.toml --out build/bodybias

This runs both decks through ``signoff sim signoff/sample_hold.toml ... --schematic --samples 0``
on the schematic of ``designs/sample_hold.toml``. It ran first on 2026-12-25 for commit 2e548ff,
whose ``doc/dead_zone.rst`` records the table. The commit that ran it was not written down then,
so it was run again on commit 1b0055a (36 s on two cores) and gave the same table to the last
printed digit. ``test_well_at_vdd_repeats_the_signoff_decks`` holds the well at vdd to the
figures of the acquire, track and droop decks.

Result
------

The worst input follows each figure. The well current is at ff_hot with in and out at 1.0 V in
hold.

.. list-table::
   :header-rows: 1

   * - well (V)
     - acquisition ss_cold (ns)
     - pedestal ff_hot (mV)
     - spread ff_hot (mV)
     - droop ff_hot (mV)
     - well current (nA)
   * - 1.20
     - 77.2 at 0.60 V
     - +1.344 at 0.68 V
     - 1.536
     - +91.97 at 0.20 V
     - 7.48
   * - 1.10
     - 59.0 at 0.60 V
     - +1.389 at 0.68 V
     - 1.602
     - +129.15 at 0.20 V
     - 8.78
   * - 1.00
     - 44.9 at 0.60 V
     - +1.489 at 1.00 V
     - 1.715
     - +179.01 at 0.20 V
     - 10.5

The best acquisition at ss_cold is 44.9 ns at 0.6 V on the schematic, with the well at its
1.0 V bound. The rows at 1.15 V and 1.05 V lie between these (67.5 ns and 51.5 ns) and are in
``doc/dead_zone.rst``.

What it cost
------------

- The off PMOS leaks more in hold. The ff_hot droop with the input stepped from 0.2 V to 1.0 V
  doubles from +92 mV to +179 mV, against the 1 mV stretch row.
- The cell needs a third supply below vdd, which the port table does not have, and 10.5 nA of
  well current at the bound.
- Pedestal and spread move by less than 0.2 mV, so they are not a cost.

Why it does not meet the row
----------------------------

At the bound the worst acquisition is still nine times the 5 ns limit. The 0.2 V lower well moves
the PMOS threshold at 0.6 V by only about 26 mV at ss_cold (``data/kit_params.toml``: 0.728 V at
0.6 V source-to-body against 0.702 V at 0.4 V), and the PMOS stays below its threshold in the dead
zone. The well cannot go lower without forward-biasing the p+ junctions at the top of the range,
so the body effect that is left cannot close a gap of this size.
