Corners, crossings and numerics
===============================

The locked corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and cap high) and ff_hot
(ff, 1.89 V, 125 C, res and cap low). The supply and temperature ranges also allow crossings that no
locked corner covers. They are corners of ``signoff/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res, cap
     - Why
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
     - largest stacked overdrives with the least headroom (fast)
   * - ss_hot
     - ss
     - 1.71 V
     - 125 C
     - low
     - the same with slow transistors, worse because the constant-gm bias raises every overdrive as
       mobility falls
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low
     - passives against transistors
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 125 C
     - high
     - passives against transistors

CI runs the THD and OTA swing rows at the two hot low-supply corners. ``make crossings`` runs each
block's shortest bench once at every corner of that file.

Changes to the benches' numerics
--------------------------------

A change to a bench's numerics is kept only if its figures at tt agree with the old ones within 0.001 dB
of gain, 0.01 mV of offset, 3 dB of THD and 1% of power. All of these are schematic figures from
single runs at tt (``signoff sim ... --corner tt --samples 0``) on an 8-core machine shared with other
simulations.

.. list-table::
   :header-rows: 1

   * - Bench
     - Old
     - New
     - Figures, old and new
     - CPU time, old and new
   * - dc
     - 5 us a polarity, exact preload, synthesised sequencer in its ready state, default solver
     - 7 us a polarity, 98% preload, sequencer held by a tie cell, KLU
     - gain -0.00776 and -0.00756 dB, offset 0.0015 and -0.0049 mV, drift 0.0075 and 0.0069%
     - 238 s and 141 s for both polarities
   * - thd
     - record 7 to 23 us, default solver
     - record 5 to 21 us, KLU
     - THD -82.8 dBc (CI run of 635ad2e) and -84.1 dBc, power 3.05 and 3.047 mW
     - about 370 s a run, machine shared
   * - response
     - 8 us, fit from 2 us, synthesised sequencer
     - 9 us, fit from 5 us, sequencer held by a tie cell, KLU
     - see the CI run in the README
     -

The dc bench with a 2 ns largest step gave -0.00710 dB and 0.0028% drift for no saving of time, so the
1 ns step stays. With ``reltol=1e-4`` it gave -0.00746 dB and 0.00098% drift in 2.3 times the CPU time,
which shows that the drift over the last ten cycles at the default tolerance is mostly the solver's own
wobble of about 30 uV on the differential output.

Settling of the dc bench under mismatch
---------------------------------------

The last ten cycles of each dc run must move by less than 0.01% (design review R5).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Worst drift over 20 samples at tt
   * - 1
     - 5 us runs from the exact preload (CI run of 635ad2e)
     - 0.024%, 5 of 20 samples over 0.01%
   * - 2
     - 7 us runs from the 98% preload, default tolerance (``signoff sim signoff/pohlowpass.toml dc --corner
       tt --samples 20``, before the OTA and bias repairs)
     - 0.0185%, sigma 0.0043%
   * - 3
     - the same deck with ``reltol=1e-4``, at tt only
     - 0.00098% at tt, at 2.3 times the CPU time, which 23 runs in CI can't afford

The figure stays listed in ``signoff/pending`` with its best figure. The gain and offset that the
drift could move are 0.0001 dB and 0.005 mV at tt (default against tight tolerance).
