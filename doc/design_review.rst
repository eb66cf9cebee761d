Design review
=============

The plan was reviewed before design work, with only the specification beside it. Concrete cases
were worked through it, and only faults that a case could show were kept. A second reading of the plan
and the specification later added three cases (S1 to S3). The table keeps each failing case, its
severity, what was done and the test or run that covers it. Figures named here come from the
schematic, in the CI run named in the README's results table unless another run is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain-threshold switches have a dead band around vcm at ss, -40 C, 1.71 V, so the input switch
       sits in subthreshold at +0.5 V and DC gain misses by dBs.
     - serious
     - Every signal switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt (``tgate``),
       sized from an on-resistance sweep. The NMOS-only cell (``nswitch``) is kept for low nodes and
       is not used in the filter.
     - The switch bench sweeps 0.4 to 1.4 V at every corner (``switch_ron``), and the dc and thd rows
       run at ss_cold.
   * - R2
     - A plain nfet_01v8 input pair leaves the tail in triode at ss_cold, worse with the input
       common mode above vcm.
     - serious
     - nfet_01v8_lvt input pair. The input common mode is kept within vcm +-50 mV.
     - The OTA bench prints the tail's Vds at every corner (``ota_tail_vds``). The response and thd
       benches drive a 0.9 V input common mode at every corner.
   * - R3
     - Swing and gain budgeted at ss_cold leave too little swing and gain at ff_hot, where the
       constant-gm bias raises every overdrive.
     - serious
     - Bias resistor on res_high_po, stacked overdrives kept small at tt, OTA gain budgeted at
       ff_hot, offset met with area.
     - The thd and dc_gain rows at ff_hot, and the OTA bench's DC gain at every corner
       (``ota_dc_gain``).
   * - R4
     - bias_startup and wakeup compared a run with its own final value, so a dead bias or a latched
       output passed.
     - serious
     - start_us is printed only if the final currents are within 20% of a forced-start run of the
       same bias. wake_us is printed only if the output settles within 0.5 V +-0.15 dB with rst low
       and ready high.
     - ``tests/test_measure.py``: a bias that never starts, an output stuck at a rail and a
       sequencer that never raises ready give no figure.
   * - R5
     - Three input levels in 10 us leave the dc bench 1.8% short of settled.
     - serious
     - Only +0.5 V and -0.5 V, each preloaded by ``.ic`` near its settled integrator states from
       ``scripts/zdesign.py --preload``. Offset is half the sum of the two outputs.
     - The dc bench prints ``dc_drift_pct``, the output's change over its last ten cycles, which
       must stay under 0.01%. In the CI run it was 0.0075% at tt, 0.0035% at ss_cold and 0.0053% at
       ff_hot, but up to 0.024% in 5 of the 20 mismatch samples, which stands in the pending list.
   * - R6
     - CI time left out the faults and the flows.
     - serious
     - The benches keep the planned lengths. Their runs are timed in CI.
     - The README records the wall time and core-minutes of the CI run that made its results table.

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - A hold count below 20 raises ready before the bias has started.
     - minor
     - hold is specified from 20 to 31.
     - The wakeup bench runs at hold = 20 in CI. Run once outside CI at tt from a copy of it with the
       hold pins driven: 6.75 us at hold = 0, which counts 32 cycles because the counter wraps, and
       6.65 us at hold = 31, against 6.95 us at hold = 20.
   * - m2
     - The kit's Liberty gives more leakage than ngspice does.
     - minor
     - Power-down current is judged in ngspice on the whole netlist, sequencer cells included.
     - The pd bench at every corner (``pd_current``).
   * - m3
     - Charge transfer ends at the advanced edge, so the window is about 38 ns at ss_cold.
     - minor
     - Switch widths keep each branch's RC under 1.5 ns at ss_cold.
     - The dc and response rows at ss_cold, and the clock bench's advance (``clock_advance``).
   * - m4
     - The power budget's parts did not add up.
     - minor
     - Budget corrected to 3.6 mW.
     - The power row at tt.
   * - m5
     - An .ac of the OTA in its capacitor network has no DC operating point.
     - minor
     - The stability bench breaks the loop with a probe that keeps a DC path.
     - The stability bench (``ota_stability``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ff, 125 C and 1.71 V the stacked overdrives are largest and the supply smallest, so the
       output swing can fall short of the 1.2 Vpp tone. No locked corner pairs 125 C with 1.71 V.
     - serious
     - The OTA's swing is checked at that crossing, and the THD row is run there too.
     - The project's own row ``thd_hot_low_supply`` (thd bench at ff_hot with vdda = vddd = 1.71 V),
       -75.3 dBc in the CI run, and the stretch row ``ota_swing_hot_low_supply``, 0.35 V per side,
       which leaves no margin at the bench's 25 mV step.
   * - S2
     - With vdda and vddd set independently (vdda 1.89 V, vddd 1.71 V at ss_cold) an NMOS-only switch
       at vcm is below threshold.
     - serious
     - vdda and vddd must come from one 1.71 to 1.89 V supply and may differ by at most 20 mV (port
       table of the README). Every switch in the filter is a transmission gate, whose PMOS carries
       mid-rail.
     - The switch bench was run once at ss_cold with vdda = 1.89 V and vddd = 1.71 V: 541 ohm worst
       on-resistance for the unit gate against 490 ohm at ss_cold.
   * - S3
     - The output is valid at the end of its integration phase, but no clk edge was named, so a
       user could sample while the output moves.
     - moderate
     - The output integrator transfers while clk is low and holds while clk is high. The output is
       sampled on the falling edge of clk, and the valid window is given in the README's port table.
     - Every filter bench samples the output at the falling crossing of the clk pin
       (``benches/post/measure.py``), and ``tests/test_measure.py`` fails if the rising edge is used.
