Held offset of cap_frontend, attempt 3: sizes alone
===================================================

The front end's own row ``held_offset`` holds held minus tracked of every measured conversion of
``benches/convert.sp`` to 4 mV, and the extracted cell of commit 23d009e reads -7.86 mV at
ff_cold. Attempt 2 (``frontend_held_offset_release.rst``) gives the cause: bottom_reset draws
charge out of in through bottom_pass until the switch gate has fallen. At the time the circuit
which holds bottom_reset off was judged not to fit the sampler's outline. It was drawn later
(``frontend_held_offset_release.rst``, "Drawn").

What was changed
----------------

Only widths of the drawn cell. A narrower bottom_reset draws less while bottom_pass conducts, and
a wider gate_reset makes the gate fall sooner. A wider NMOS dummy takes back the channel charge
that the follower no longer absorbs. top_charge grows a little, because the narrower reset leaves
less of a short hold phase for the recharge.

Runs
----

The trials ran on edited copies of the extracted netlists of the working tree after 23d009e,
through ``signoff sim`` with ``--schematic -D schematic=COPY``: ``benches/convert.sp`` at five
corners, the sampler's sweep, acquire and backtoback benches, and ``benches/longtrack.sp`` at
ff_hot and vdd 1.14 V. The scratch configurations and copies were not kept.

.. list-table:: Size trials (widths in um; held offset is the worst over five corners)
   :header-rows: 1

   * - Trial
     - bottom_reset
     - gate_reset
     - top_charge
     - NMOS, PMOS dummy
     - held offset (mV)
     - back_to_back_acquisition at ss_hot (ns)
     - widest pedestal spread (mV)
     - longtrack, ff_hot, 1.14 V (mV)
   * - drawn before
     - 1.0
     - 1.6
     - 0.84
     - 1.08, 0.85
     - -7.86
     - 4.83
     - 1.80
     - -0.07
   * - W1
     - 0.42
     - 1.6
     - 1.2
     - 1.6, 0.85
     - -5.58
     - 4.88
     - not run
     - not run
   * - W3
     - 0.42
     - 3.2
     - 1.2
     - 1.8, 0.85
     - -3.51
     - 4.94
     - 2.00
     - -1.39
   * - X2
     - 0.8
     - 4.0
     - 0.84
     - 1.7, 0.85
     - -3.82
     - 4.98
     - 1.97
     - -0.09
   * - Y1
     - 0.8
     - 4.0
     - 0.95
     - 1.7, 0.85
     - -3.83
     - 4.89
     - 1.97
     - -0.20
   * - Y6 (kept)
     - 0.8
     - 4.6
     - 0.95
     - 1.7, 0.95
     - -3.58
     - 4.91
     - 1.96
     - -0.21

The spread is the widest ``pedestal_spread_mV`` of the sweep over the corners, edges, skews and
supplies that the sampler's rows judge (ss_cold at 1.26 V in every trial), against 2 mV.

Y6 was drawn and extracted (the widths in ``designs/sample_hold_boot.toml``, the layout fits the
same 15.76 um by 25.14 um). The front end then met the row at every corner, -2.18 mV at ss_cold to
-3.81 mV at ff_cold (``signoff sim signoff/cap_frontend.toml convert --samples 0 -j 5``), and every
other row of ``signoff run signoff/cap_frontend.toml``. ``signoff run
signoff/sample_hold_boot.toml -j 4`` on the same tree missed ten of the sampler's own rows that
the earlier point meets:

- pedestal_spread 2.06 mV at ss_cold, and the spread rows with skew, with each set of clock edges
  and at 1.26 V (up to 2.20 mV), against 2 mV;
- bottom_coupling 0.33 fF against 0.16 fF in the resized layout;
- device_stress 1.805 V at ss_cold and 1.829 V at 1.26 V, against 1.8 V;
- back_to_back_acquisition at ss_hot (unsettled after the 5 ns window).

The edited netlists kept the old layout's wiring and its parasitics. They put the widest spread
at 1.96 mV and back_to_back_acquisition at 4.91 ns, and the stress and coupling benches were not
run on them.

Result
------

Not kept. The sampler stays at its earlier point, and the row stays unmet at -7.86 mV in
``signoff/pending``. The best figure reached on a drawn and extracted cell is -3.81 mV (Y6), at the
cost of the ten sampler rows above. With three recorded attempts the row is out of reach for the
sampler as it is laid out now.
