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
   * - ff_cold_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - the bias start-up once stayed on here (design review C4)
   * - ss_cold_duty
     - ss
     - 1.71 V, vddd 1.89 V
     - -40 C
     - high
     - THD's worst case: the clock at 55% duty and vddd at the top of its range (design review A2)

CI runs the THD and OTA swing rows at the two hot low-supply corners, the bias start-up row
(``bias_startup_fast_cold``, 2 us or less) at ff_cold_rc_high alone, and the THD row ``thd_duty`` (-60
dBc or better) at ss_cold_duty alone. The fixture's clock takes its duty from the parameter ``duty``
(0.5 unless a corner sets it) and the clock-edge breakpoints follow it. ``make crossings`` runs each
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
     - Figures at tt, old and new
     - Run time, old and new
   * - dc
     - 5 us a polarity, exact preload, synthesised sequencer in its ready state, default solver
     - 5 us a polarity, 98% preload, sequencer held by a tie cell, KLU
     - gain -0.00776 and -0.00854 dB, offset 0.0015 and -0.0005 mV, drift 0.0075 and 0.026% (the new
       figures from the CI run of 413cf5d)
     - 238 s alone, and about 135 s in that CI run
   * - thd
     - record 7 to 23 us, default solver
     - record 3 to 19 us, KLU, clock-edge breakpoints
     - THD -82.8 dBc (CI run of 635ad2e) and -84.5 dBc, power 3.05 and 3.040 mW
     - about 450 s a run with two other simulations beside it
   * - response
     - 8 us, fit from 2 us, synthesised sequencer
     - 9 us, fit from 5 us, sequencer held by a tie cell, KLU, clock-edge breakpoints
     - -3.032 dB (CI run of 635ad2e) and -3.039 dB
     - 106 s at ff_hot

The new dc and thd figures are from the design with the OTA and bias repairs, so they also carry
those changes. The first new dc run, before those repairs (7 us a polarity), gave -0.00756 dB,
-0.0049 mV and 0.0069% in 141 s, and with the repairs and clock-edge breakpoints at 6 us a polarity
-0.00907 dB, 0.0000 mV and 0.0051% in 144 s. The dc bench has no breakpoints: it measures a settled
state, where every transfer carries no net charge, so one skipped phase late in the run moves nothing.
The 5 us runs were chosen to bring CI within its 150 core-minutes, at the cost of the drift figure
below.

A first try of a 2 ns largest step in the dc bench, before KLU, gave -0.00710 dB and 0.0028% drift
for no saving of time, and the 1 ns step stayed then. With ``reltol=1e-4`` it gave -0.00746 dB and
0.00098% drift in 2.3 times the CPU time. Those were 7 us runs, in which the ring of the Q 1.31 section
had died away and the drift left was the solver's own wobble. In the 5 us runs the ring dominates
("What the drift is", below).

KLU in the block benches
~~~~~~~~~~~~~~~~~~~~~~~~

Every deck that runs no ``.noise`` was given ``.options klu`` where it lacked it (the thd decks had it already). Each was run at tt before and after on the same tree, one simulation
a deck, with up to two others beside it on the 8 cores (``signoff sim signoff/pohlowpass.toml BENCH
--corner tt --schematic --samples 0 -j 1``). Run times are the command's wall time. A figure without a
tolerance above was taken to agree within 1%, as the currents are.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt, old and new
     - Run time, old and new
     - KLU
   * - stability
     - every figure unchanged in its printed digits (worst margin 74.774 deg, overshoots 0%)
     - 236 and 179 s
     - kept
   * - sequencer
     - 22 edges at all five release phases, both
     - 72 and 63 s
     - kept
   * - pd
     - 0.0030289 and 0.0030287 uA
     - 25 and 21 s
     - kept
   * - startup
     - 1.47305 and 1.47305 us, share 0.0886848 and 0.0886847%
     - 3.5 and 2.5 s
     - kept
   * - switch
     - every on-resistance unchanged (largest 220.771 ohm)
     - under 1.5 s both
     - kept
   * - clockgen
     - power-down current 0.000841 and 0.000860 uA (2.2%), supply current 60.829 and 60.840 uA, edges
       unchanged
     - 36 and 41 s
     - not kept
   * - vcmgen
     - vcm error 10.7073 and 10.7078 mV, power-down current 1.78e-5 and 1.06e-5 uA (40%)
     - 25 and 25 s
     - not kept
   * - ota
     - every figure within 0.025% (power-down current 0.000468447 and 0.000468332 uA)
     - 11 and 19 s, and 10.6 and 19.5 s when repeated
     - not kept

The clockgen and vcmgen benches move their power-down currents (0.84 nA and 18 pA) beyond the tolerance, and
the ota bench, which runs many small operating points, is slower with KLU.

Largest step of 2 ns
~~~~~~~~~~~~~~~~~~~~

Most timepoints of a whole-filter run lie at the clock edges: in a 3 us thd run at tt about 175 of the
262 timepoints of each clock period fell within 8 ns of the two clock edges, and the rest came at the
1 ns largest step. The whole-filter decks, the wakeup's settled run and the sequencer bench now take a
2 ns largest step; the clock-edge breakpoints keep the steps at the edges as before. The same decks
were run at tt from one tree, once with each step (``signoff sim signoff/pohlowpass.toml thd wakeup
response dc pd --corner tt --samples 0 -j 1``, schematic, with up to seven other simulations on the 8
cores). Run times are from each run's files.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures at tt, 1 ns and 2 ns
     - Run time, 1 ns and 2 ns
   * - dc
     - gain -0.00854 and -0.00838 dB, offset -0.0005 and 0.0012 mV, drift 0.026 and 0.030%
     - 133 and 114 s
   * - response
     - -3.0401 and -3.0399 dB
     - 140 and 120 s
   * - thd
     - -84.52 and -84.48 dBc, power 3.0399 and 3.0405 mW
     - 522 and 482 s
   * - wakeup
     - 5.583 and 5.583 us
     - about 395 and 316 s
   * - pd
     - 0.00696 and 0.00699 uA
     - under 30 s

Every figure is within the tolerances above (and the wake-up within 0.01 us, the pd current within
1%). The sequencer bench with the 2 ns step counted 22 edges at all five release phases at tt, ss_cold
and ff_hot (``signoff sim signoff/pohlowpass.toml sequencer --corner ff_hot,ss_cold,tt``).

Tried and not kept, each in a 3 us thd run at tt against the 1 ns run unless stated:

- ``bypass=1`` (device evaluation skipped where its voltages did not move): 27% less analysis time, but
  the differential output walked 2.1 mV away within 3 us, an error that the integrators accumulate.
- ``trtol=14`` with the 2 ns step: 25% fewer solver iterations, but in full runs at tt the dc gain moved
  by 0.0019 dB and the offset by 0.012 mV, over the tolerances, and THD read -82.45 dBc against -84.52.
- a 5 ns largest step: 14% fewer iterations than the 1 ns step, but 31 uV off against 5.6 uV for 2 ns.
- no clock-edge breakpoints, with junction areas on the cells: the sequencer bench with a 1 ns step
  raised ready on the first edge after release at tt, on edge 14 at ss_cold, and on edge 1 or 21 at
  ff_hot. Without the junction areas the review had seen it never raise ready at ff, 27 C.
- the thd record two periods from 1 us (a 17 us run): -79.3 dBc against -84.5, since the preload's start
  error has not died away by then; from 2 us it read -84.0 dBc, a saving of 5% that was not taken.

Shorter dc and wakeup runs, and the stability bench in two decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the two OTAs CI took 139.5 core-minutes (CI run of 3c62f94), and the room that the self-test needs
was not left. Three records were longer than their figures need:

- The stability bench ran its common-mode transient with the eight loops still in the circuit, eight
  OTAs that the transient does not use: at tt the .ac runs took 25 s and the transient 171 s. The bench is
  now a command (``benches/stability.sh``) that runs two decks one after the other with signoff's header
  and netlist, the loops' .ac runs (``benches/stability.sp``) and the transient with only the two OTAs
  that it steps (``benches/stability_cm.sp``), sharing supplies, bias and vcm
  (``benches/stability_common.spice``). The three corners took 117 s of CPU against about 590 s.
  ``make stability-extracted`` on the split bench (tree of commit 667e41a) gave the same worst margin
  on both drawn OTAs, 76.578 degrees at ff_hot, and 0% overshoot; ``make crossings`` was not run again
  on it.
- The dc bench runs 4 us a polarity in place of 5, from the preload that sets off no ring of the Q 1.31
  section (above).
- The wakeup bench's first run ends at 8 us in place of 10 (and later at 7.5 us). The output enters its
  1% band at 6.15 us at every corner (the wake-up of 5.583 us after the release at 0.5675 us), and no
  later sample leaves it up to 10 us in the CI run of 3c62f94; a wake-up later than about 7 us would now
  give no figure, and so fail, rather than pass.

Each was run at the three corners on the extracted biquad1 (``signoff sim signoff/pohlowpass.toml BENCH
--corner tt,ss_cold,ff_hot``, the stability bench with ``--schematic``, which it is in CI too), against the
CI run of 3c62f94:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, before and after
     - ss_cold, before and after
     - ff_hot, before and after
   * - stability, worst margin
     - 74.569 and 74.574 deg
     - 78.482 and 78.482 deg
     - 74.069 and 74.069 deg
   * - stability, CM overshoot
     - 0 and 0%
     - 0 and 0.35%
     - 0 and 0%
   * - dc, gain
     - -0.01355 and -0.01402 dB
     - -0.01364 and -0.01475 dB
     - -0.01276 and -0.01300 dB
   * - dc, offset
     - 0.085 and 0.081 mV
     - -0.008 and -0.016 mV
     - 0.141 and 0.167 mV
   * - dc, drift
     - 0.028 and 0.0079%
     - 0.026 and 0.012%
     - 0.032 and 0.015%
   * - wakeup
     - 5.583 and 5.583 us
     - 5.583 and 5.583 us
     - 5.583 and 5.583 us

The worst margin moved by 0.005 degrees at tt, where the loops' deck lost the common-mode circuits on
the bias lines, and not at all at the other corners. The common-mode step now has two OTAs on the bias
lines in place of ten, and at ss_cold the ota's output common mode overshoots by 0.35%, against the
row's 20%. At tt the dc figures are within the tolerances above; at ss_cold the gain moved by 0.0011 dB,
about what the old run's own ring left (0.026% of drift at its end), and at ff_hot the offset by 0.026 mV.
Under mismatch the offset's ring drifts more at 4 us: three samples at tt read 0.117, 0.057 and 0.060%
against 0.064, 0.042 and 0.053% in the 5 us runs, with their offsets within 0.07 mV and gains within
0.0008 dB of those runs (``signoff sim signoff/pohlowpass.toml dc --corner tt --samples 3``).

These three brought CI to 127.2 core-minutes (CI run of c2562fb), still short of the room wanted, and
three more changes followed:

- The response bench's run ends at 7 us in place of 9, so its fit takes one tone period after 5 us in
  place of two. A least-squares fit of a sine of known frequency over whole periods needs only one; the
  gain at 500 kHz read -3.07841, -3.10412 and -3.07392 dB at tt, ss_cold and ff_hot against -3.07843,
  -3.10427 and -3.07392 dB in the CI run of c2562fb (``signoff sim signoff/pohlowpass.toml response
  --corner tt,ss_cold,ff_hot --samples 0``, extracted).
- The dc bench checks each polarity's start once, after its whole run, not first in a 1 ns run as well.
  No dc run of the two CI runs above missed its start. Four runs at tt (nominal and three samples) gave
  the same figures to the printed digit.
- The wakeup run ends at 7.5 us.

Tried and not kept: dc runs of 3.5 us, whose offsets under mismatch moved by up to 0.35 mV against the 4
us runs, and with no saving of time in that trial; a 4 ns largest step in the dc bench, with no saving;
the thd record from 2 to 18 us, which read -85.1 dBc at tt against -90.3 dBc from 3 us, beyond the 3 dB
tolerance; and section_dc runs of 2.5 us, whose gain at tt moved by 0.0016 dB and whose drift rose to
0.08% at ff_hot, near the post's 0.1%.

Tone runs with the sequencer held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer does not act in the thd run (it starts and stays ready), so the thd bench holds it with
the kit tie cell in place of the flops, as the dc and response benches do (``benches/sequencer_held.spice``).
At first only the crossings' copy of the deck did, since the crossings judge no power. In the 3 us thd
run at tt the held sequencer took 46 s against 81 s for the same timepoints, and the differential output
stayed within 25 uV of the synthesised sequencer's.

In full 19 us runs at tt with the 2 ns step and the cells with junction areas (a copy of
``signoff/pohlowpass.toml`` whose thd bench held the sequencer, not committed), the held deck read
-83.07 dBc and 3.0384 mW in 260 s, the synthesised sequencer -83.49 dBc and 3.0415 mW in 483 s: the
flops draw about 3 uW, and THD this far down moves by a dB between solver settings, against the 3 dB
tolerance. At the crossings the held deck gave -76.44 dBc at ff_hot_low in 233 s (-76.5 dBc with the
synthesised sequencer in the CI run of 413cf5d) and -85.47 dBc at ss_hot in 246 s, where that CI run
had taken 1134 s (``signoff sim signoff/crossings.toml thd --corner ss_hot,ff_hot_low``). The power row,
which the thd bench gives, therefore leaves out the flops' 3 uW at tt, 0.1% of the power. The sequencer's
own activity is judged by the sequencer and wakeup benches, which keep its cells.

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
   * - in CI
     - 5 us runs from the 98% preload (CI run of 413cf5d), for CI's core time
     - 0.043%, every sample over 0.01%, and 0.023 to 0.026% at the three corners
   * - in CI
     - the same with the 2 ns largest step (CI run of c75f4df)
     - 0.050%, every sample over 0.01%, and 0.026 to 0.038% at the three corners
   * - in CI
     - 4 us runs, the outputs at 98% and the first integrators where the shortfall sets off no ring, with
       the two OTAs (CI run of acdfda9)
     - 0.117%, and 0.0079 to 0.015% at the three corners

The figure stays listed in ``signoff/pending`` with its best figure. Between the default and the tight
tolerance the gain moved by 0.0001 dB and the offset by 0.005 mV at tt, and between 5 and 6 us runs
the gain at tt by 0.0005 dB, against the 0.15 dB limit.

What the drift is
~~~~~~~~~~~~~~~~~

In the 5 us runs that CI makes, the drift is not the solver's wobble. It is the ring of the Q 1.31
section, whose pole pair from ``scripts/zdesign.py`` sits at 458 kHz with a time constant of 0.84 us.
The preload's 2% shortfall starts it, and under mismatch the offset starts it too, since the preload
holds no offset. The solver's wobble only shows once the ring has died away.

The runs below are single runs at tt on the schematic, from copies of ``benches/dc.sp`` in a scratch
tree of commit 5153632 (``signoff sim ... --corner tt --schematic``, with up to seven other simulations
on the 8 cores). Each copy ran for 10 us a polarity, and the drift was taken over the ten cycles that end
at each time, the worse of the two polarities.

.. list-table::
   :header-rows: 1

   * - Preload
     - 3 us
     - 4 us
     - 5 us
     - 6 us
     - 7 us
     - 8 us
     - 9 us
     - 10 us
   * - 98%, as landed
     - 0.283%
     - 0.095%
     - 0.030%
     - 0.0102%
     - 0.0045%
     - 0.0110%
     - 0.0011%
     - 0.0027%
   * - 99%
     - 0.148%
     - 0.043%
     - 0.0128%
     - 0.0090%
     - 0.0099%
     - 0.0098%
     - 0.0090%
     - 0.0028%
   * - 100%
     - 0.0162%
     - 0.0081%
     - 0.0071%
     - 0.0050%
     - 0.0061%
     - 0.0116%
     - 0.0013%
     - 0.0019%
   * - output 98%, first integrators set off the ring (below)
     - 0.0036%
     - 0.0039%
     - 0.0058%
     - 0.0050%
     - 0.0010%
     - 0.0078%
     - 0.0016%
     - 0.0038%

Up to 5 us the drift scales with the shortfall and falls by a factor of 3.1 a microsecond, as a 0.84 to
0.9 us time constant gives. The error at the clock falls rings at 459 kHz. Beyond 6 us every preload
reads between 0.001% and 0.012% in no order, and that floor is the solver's own wobble of 5 to 60 uV. The
attempts above with 7 us runs measured that floor.

The ring can be kept out of the runs without losing the check on a held filter. The output and biquad1's
output stay at 98%, so a filter that holds its preload still reads -0.18 dB and is refused, and the two
first integrators are set so that the start error lies in biquad1's own, faster modes (0.35 us). The
ideal z-domain model gives 98.66% and 100.42% for them. Three runs with different first-integrator
preloads gave the ring's amplitude as a linear function of the two, and its zero is at 98.800% for
biquad1's first integrator and 100.591% for biquad2's. That preload cut the amplitude of the ring at
t = 0 from 10.2 mV to 0.3 mV and the drift at 5 us from 0.030% to 0.0058%, and the gain moved by
0.0004 dB.

Under mismatch the offset starts the same ring, and no preload can hold it. Three fixed-seed samples at
tt with the 5 us deck (``signoff sim signoff/pohlowpass.toml dc --corner tt --schematic --samples 3``),
as landed and with the preload above (not landed):

.. list-table::
   :header-rows: 1

   * - Run
     - Offset
     - Drift as landed
     - Drift with the preload above
     - Ring at t = 0 from the preload, as landed and above
     - Ring at t = 0 common to both polarities
   * - nominal
     - 0.0 mV
     - 0.030%
     - 0.0058%
     - 10.2 and 0.34 mV
     - 0.1 to 0.3 mV
   * - sample 1
     - 2.1 mV
     - 0.031%
     - 0.0044%
     - 9.9 and 0.42 mV
     - 3.3 to 3.5 mV
   * - sample 2
     - -5.8 mV
     - 0.043%
     - 0.016%
     - 10.5 and 0.17 mV
     - 4.8 to 5.0 mV
   * - sample 3
     - -1.6 mV
     - 0.035%
     - 0.013%
     - 10.2 and 0.17 mV
     - 3.8 to 3.9 mV

The ring's amplitudes come from a fit of the error at the clock falls from 1.5 to 5 us to the section's
pole pair. The part that is the same in both polarities grows with the mismatch, and it keeps two of the
three samples over 0.01% with the preload above. ``dc_settling`` stays in ``signoff/pending`` with this
cause. A longer run would take the ring out (it falls by about 30 in 3 us), but it would raise CI's core
time, and the solver's floor of up to 0.012% would still remain at the default tolerance.

The preload above was later landed, with 4 us runs in place of 5 (below), to bring CI's core time down:
with the preload's ring gone, the gain and offset settle sooner, and the drift of the nominal runs fell,
while under mismatch the offset's ring, a microsecond younger at the end of the run, drifts more.

DC gain and offset over 100 mismatch samples
--------------------------------------------

``make mismatch`` (``signoff sim signoff/pohlowpass.toml dc --corner tt --samples 100``) ran the dc bench
at tt over 100 fixed-seed mismatch samples from the tree of commit 2e137ff, whose circuit is that of
413cf5d, with the dc deck's 1 ns largest step (schematic; 4 simulations at once, about 130 s a sample,
32 minutes of wall time). Every sample gave its figures at the first try, with no repeat and no failure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Least and greatest sample
     - Limit
   * - DC gain
     - -0.00783 dB
     - 0.00323 dB
     - -0.0175 dB
     - 0.0019 dB
     - -0.0141 and 0.0011 dB
     - within +-0.15 dB
   * - output offset
     - 0.12 mV
     - 3.57 mV
     - -10.59 mV
     - 10.83 mV
     - -7.88 and 10.57 mV
     - within +-20 mV
   * - drift over the last ten cycles
     - 0.0297%
     - 0.0073%
     -
     -
     - 0.0126 and 0.0707%
     - 0.01% (design review R5, listed as ``dc_settling``)

Both rows are met with margin: the offset's three sigma is 54% of its limit and the gain's 12%. The
20-sample run in CI gave 7.66 mV for the offset's three sigma, lower than these 100 samples give. All
100 samples drift by more than 0.01% over their last ten cycles, which stays listed.

DC gain and offset under mismatch at ss_cold and ff_hot
-------------------------------------------------------

CI runs the mismatch samples at tt only. The dc bench ran 24 fixed-seed samples at each of ss_cold and
ff_hot on the extracted biquad1, with both OTAs at their final sizes (``signoff sim
signoff/pohlowpass.toml dc --corner ss_cold,ff_hot --samples 24 -j 3``, tree of commit 0fa78ec, up to
five other simulations beside it on the 8 cores, about 50 minutes). Every sample gave its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - Limit
   * - DC gain, nominal
     - -0.0136 dB
     - -0.0128 dB
     - within +-0.15 dB
   * - DC gain, mean - 3 sigma and mean + 3 sigma
     - -0.0222 and -0.0049 dB (sigma 0.0029)
     - -0.0236 and -0.0029 dB (sigma 0.0035)
     - within +-0.15 dB
   * - output offset, mean - 3 sigma and mean + 3 sigma
     - -9.92 and 8.70 mV (sigma 3.10)
     - -9.49 and 8.69 mV (sigma 3.03)
     - within +-20 mV
   * - least and greatest offset sample
     - -7.78 and 6.47 mV
     - -7.68 and 5.98 mV
     -
   * - drift over the last ten cycles, least and greatest sample
     - 0.013 and 0.067%
     - 0.017 and 0.225%
     - 0.01% (``dc_settling``)

Both rows are met at both corners, the offset at half its limit, and the offset's spread is about the
same at the two. Its sigma is larger than the 2.1 mV that the first OTAs' input offset gives alone (0.73
mV sigma over 20 samples of the OTA alone with its bias, a run of the OTA bench with mismatch outside the
project, times 2 sqrt 2 from biquad1's first OTA to the output, design review A4), so about 2.2 mV of
sigma comes from elsewhere; it was not traced. The largest drift, 0.225% at ff_hot, is in the sample with
the largest offset (-7.68 mV), as the ring that the offset starts would give (above).

Stability loops with biquad1 drawn
----------------------------------

Since biquad1 is drawn, the stability bench takes biquad1's wiring loads from its extraction, lumped to
ground and without the wiring across each bank's own plates (``benches/stability_wiring.spice``, for
example 214 fF on g1 and 365 fF on v1, against the 46 and 138 fF estimated before). The OTA in CI's run
is still the schematic. ``make stability-extracted`` runs the same loops with the OTA as drawn as well,
from its extraction with the fingers merged, which adds the wiring at the fold nodes, the sinks and the
CMFB nodes. It ran at the three locked corners from the tree of commit cb0e677 (extracted OTA, the
wiring loads above):

.. list-table::
   :header-rows: 1

   * - Loop, phase margin (deg)
     - tt
     - ss_cold
     - ff_hot
   * - biquad1 OTA1, transfer and hold
     - 83.1, 84.3
     - 88.7, 90.1
     - 82.1, 83.4
   * - biquad1 OTA2, transfer and hold
     - 87.4, 72.2
     - 91.7, 72.6
     - 86.7, 72.5
   * - biquad2 OTA1, transfer and hold
     - 84.5, 86.0
     - 92.1, 93.3
     - 83.1, 84.8
   * - biquad2 OTA2, transfer and hold
     - 87.2, 74.3
     - 91.8, 75.2
     - 86.4, 74.1
   * - common-mode overshoot
     - 0%
     - 0%
     - 0%

Every loop is above the 60 degrees of the OTA stability row. The margins are higher than on the
schematic OTA with the old estimates (64.7 degrees at worst, ss_cold), because the larger wiring loads
lower each loop's unity-gain frequency further below the OTA's second pole. The first drawn OTA gave no
figure on four loops (``doc/failures.rst``).

Stability loops on two OTAs, with the couplings between the sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since the second integrators have an OTA of their own, the loops of each section's first OTA run on
``ota`` and those of the second on ``ota_fast``, and the common-mode step is run on both, each in
biquad1's integrator that it serves: ``ota`` with C_A as feedback and K3 as load, ``ota_fast`` with C_B
and biquad2's K1, each with biquad1's extracted wiring to ground. The bench prints the overshoot of
each (``cm_overshoot_ota_pct``, ``cm_overshoot_fast_pct``) and the worse of the two as
``cm_overshoot_pct``.

The wiring from a p net to an n net of biquad1 (outp to outn 66 fF, v1p to v1n 51 fF, g1p to g1n 33
fF, b1p to b2n 0.2 fF, and so on) used to be lumped to ground on both sides, which left each loop's
differential load short by that much. ``scripts/extracted_loads.py`` now writes each such coupling as
a parameter of its own (``bq1_wire_v1p_v1n`` and the like) and a subcircuit, ``bq1_wiring``, that
places them between the nets. Every biquad1 loop instantiates it, with the nets that it takes as vcm
tied to vcm. The rest of each net's wiring stays lumped to ground, so v1's load to ground fell from 365
to 286 fF and the output's from 269 to 192 fF. biquad2's loops keep their estimates.

From the tree of this change, with both OTAs at their first cut (``signoff sim signoff/pohlowpass.toml
stability --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3``, schematic OTAs and biquad1's
extracted wiring, about 5 minutes of one core a corner):

.. list-table::
   :header-rows: 1

   * - Loop, phase margin (deg)
     - tt
     - ss_cold
     - ff_hot
   * - biquad1 OTA1 (ota), transfer and hold
     - 80.4, 82.3
     - 86.4, 88.9
     - 79.7, 81.8
   * - biquad1 OTA2 (ota_fast), transfer and hold
     - 87.0, 74.8
     - 94.2, 78.3
     - 86.3, 74.3
   * - biquad2 OTA1 (ota), transfer and hold
     - 81.4, 84.2
     - 90.0, 92.8
     - 80.0, 83.3
   * - biquad2 OTA2 (ota_fast), transfer and hold
     - 86.7, 74.8
     - 94.3, 77.6
     - 86.0, 74.2
   * - common-mode overshoot, ota and ota_fast
     - 0%, 0%
     - 0%, 0%
     - 0%, 0%

The worst loop is biquad2's second OTA in its hold phase at ff_hot, 74.2 degrees, against the row's 60.
These margins are not comparable with the tables above, because both OTAs have been resized since.

The same deck with the couplings lumped to ground as before (the loads of commit bec70e3 and an empty
``bq1_wiring``, from a scratch tree, same command) shows what the change moves. With the couplings
between the nets, the unity-gain frequencies of biquad1's four loops are 1.3 to 7.2% lower at each corner
(the hold loop of its second OTA 132.7 against 125.4 MHz at tt), and their margins move by 1.7 degrees
at most: 74.2 against 74.8 degrees for that loop at tt, 79.2 against 78.3 at ss_cold and 73.6 against
74.3 at ff_hot, lumped first. biquad2's loops are unchanged, and the common-mode overshoot stays 0% for
both OTAs.

At the final sizes of both OTAs: the loops on the schematic OTAs (``signoff sim signoff/pohlowpass.toml
stability --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 1``, tree of commit 0fa78ec), and on both
OTAs as drawn, from their extractions with the fingers merged (``make stability-extracted JOBS=3``, tree
of commit 014ebe5, which extended the target to the fast OTA, with the same circuit). Both take
biquad1's extracted wiring as above.

.. list-table::
   :header-rows: 1

   * - Loop, phase margin (deg), schematic OTAs / drawn OTAs
     - tt
     - ss_cold
     - ff_hot
   * - biquad1 OTA1 (ota), transfer and hold
     - 81.0, 82.8 / 82.5, 84.0
     - 86.4, 87.8 / 88.7, 89.6
     - 80.2, 82.2 / 81.2, 82.9
   * - biquad1 OTA2 (ota_fast), transfer and hold
     - 87.2, 74.6 / 87.8, 78.8
     - 94.5, 79.0 / 95.5, 82.0
     - 86.4, 74.1 / 86.8, 77.1
   * - biquad2 OTA1 (ota), transfer and hold
     - 82.0, 84.6 / 83.5, 85.6
     - 89.7, 91.2 / 91.9, 92.8
     - 80.6, 83.7 / 81.6, 84.3
   * - biquad2 OTA2 (ota_fast), transfer and hold
     - 86.9, 74.8 / 87.6, 78.0
     - 94.3, 78.5 / 95.3, 81.7
     - 86.1, 74.2 / 86.5, 76.6
   * - common-mode overshoot, ota and ota_fast
     - 0%, 0% / 0%, 0%
     - 0%, 0% / 0%, 0%
     - 0%, 0% / 0%, 0%

The worst loop is biquad1's second OTA in its hold phase at ff_hot, 74.1 degrees on the schematic and
77.1 degrees as drawn (biquad2's at 76.6 degrees is the worst as drawn), against the row's 60.

OTA bench on both OTAs
----------------------

The OTA bench holds one ``ota`` and one ``ota_fast`` under test, each on its own supply and servo, and
one more of each as a unity-gain buffer, so the shared bias carries the four OTAs of the filter. The
figures of ``ota`` keep their names (``ota_dc_gain_db`` and so on) and those of ``ota_fast`` start with
``fast_``. Each type has stretch rows for gain, tail headroom, swing and full steering in
``signoff/pohlowpass.toml``, and ``signoff/crossings.toml`` has a swing row at the hot low-supply
crossings for each, with the steering rows at all of its corners.

The full-steering check opens the servo, drives the inputs 0.6 V apart each way and holds the outputs
at vcm through 1 ohm, as when an OTA slews into a large load. On the side that takes the whole tail, the
PMOS cascodes carry what the folding sources give beyond the tail. The bench prints the smallest current
of any cascode device of each type (``ota_steer_ua``, ``fast_steer_ua``), and a row asks for 1 uA. The
cascode names are listed in the deck, so a renamed device voids the run rather than being skipped.

Both OTAs at their first cut, from the tree of this change (``signoff sim signoff/pohlowpass.toml ota
--corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3``, schematic, about 15 s a corner):

.. list-table::
   :header-rows: 1

   * - Figure, ota and ota_fast
     - tt
     - ss_cold
     - ff_hot
   * - DC gain (dB)
     - 67.5, 67.3
     - 66.2, 66.0
     - 67.8, 67.3
   * - unity-gain frequency (MHz), phase margin with 3 pF (deg)
     - 70.7, 72.5 and 81.6, 77.5
     - 60.5, 72.6 and 71.3, 79.8
     - 81.8, 73.2 and 95.1, 77.8
   * - worst tail Vds (V)
     - 0.312, 0.270
     - 0.229, 0.188
     - 0.401, 0.355
   * - swing per side (V)
     - 0.525, 0.525
     - 0.525, 0.525
     - 0.475, 0.475
   * - supply current (uA)
     - 325, 502
     - 237, 367
     - 470, 727
   * - smallest cascode current, fully steered (uA)
     - 2.30, 0.28
     - 0.85, 0.003
     - 5.48, 1.82

Both types fail the steering check somewhere. In ``ota`` the folding sources carry about 160 uA a side
at tt against 162 uA in the tail, so with the pair fully steered the fold node on that side falls by
0.18 V and its cascodes keep only 2.3 uA a device. ``ota_fast`` has 259 uA in its tail, and its cascodes
there fall to 0.28 uA a device. The sources must carry clearly more than the tail for the cascodes to
stay on while the OTA slews. At the four crossings (``signoff sim signoff/crossings.toml ota --corner
ff_hot_low,ss_hot,ss_cold_rc_low,ff_hot_rc_high --schematic --samples 0 -j 3``) the swing per side was
0.400, 0.375, 0.500 and 0.500 V for both types, and the steering figures 6.08 and 2.30, 5.70 and 1.87,
2.02 and 0.12, and 2.97 and 0.69 uA.

Both OTAs at their final sizes, from the tree of commit 0fa78ec (the same command, schematic):

.. list-table::
   :header-rows: 1

   * - Figure, ota and ota_fast
     - tt
     - ss_cold
     - ff_hot
   * - DC gain (dB)
     - 66.2, 65.7
     - 64.8, 64.4
     - 66.6, 65.8
   * - unity-gain frequency (MHz), phase margin with 3 pF (deg)
     - 70.4, 73.2 and 88.3, 77.4
     - 60.2, 73.4 and 77.5, 79.7
     - 81.4, 73.8 and 102.8, 77.6
   * - worst tail Vds (V)
     - 0.312, 0.265
     - 0.229, 0.183
     - 0.401, 0.349
   * - swing per side (V)
     - 0.525, 0.525
     - 0.525, 0.525
     - 0.475, 0.475
   * - supply current (uA)
     - 354, 618
     - 258, 452
     - 512, 896
   * - smallest cascode current, fully steered (uA)
     - 9.12, 6.25
     - 5.66, 3.64
     - 15.55, 11.23

``ota`` now has 12 source units against a tail of 10 and ``ota_fast`` 21 against 18, so each cascode
keeps a few microamperes with the pair fully steered. At the five crossings of the OTA bench (``signoff
sim signoff/crossings.toml ota --corner ff_hot_low,ss_hot,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high
--schematic --samples 0 -j 1``, same tree) the swing per side was 0.400, 0.375, 0.500, 0.500 and 0.625
V for both types, and the steering figures 16.18 and 11.84, 16.16 and 11.65, 9.22 and 6.18, 9.81 and
6.93, and 5.37 and 3.48 uA, the least at ff_cold_rc_high.

THD at ss_cold: the second OTA, the duty and vddd
-------------------------------------------------

On the design before the two OTAs, the extracted biquad1 at ss, -40 C, vdda 1.71 V read -66.5 dBc at
50% duty with vddd at 1.71 V (CI's row), and -58.1 dBc at 55% duty with vddd at 1.89 V, against the
-60 dBc limit; the third harmonic dominated every point (design review A1, A2).

The same six points on the design with the two OTAs, extracted biquad1 (``signoff sim
signoff/pohlowpass.toml thd --corner ss_cold --at duty=0.45,0.5,0.55 --at vddd=1.71,1.89 --samples 0 -j
3``, tree of commit 0fa78ec, three simulations at once with up to five others on the 8 cores). The
harmonics are from ``scripts/harmonics.py`` on each run's record.

.. list-table::
   :header-rows: 1

   * - vddd
     - 45% duty
     - 50% duty
     - 55% duty
   * - 1.71 V
     - -74.0 dBc (HD3 -74.4)
     - -73.6 dBc (HD3 -74.2, HD2 -97.2)
     - -73.2 dBc
   * - 1.89 V
     - -77.5 dBc (HD3 -77.6)
     - -73.9 dBc
     - -68.7 dBc

The worst point is the crossing ss_cold_duty, a row in CI. Against the aims that the design set itself,
-75 dBc at 50% duty and -70 dBc at 45 and 55% with vddd at either end, 50% misses by 1.1 to 1.4 dB and
55% with vddd at 1.89 V by 1.3 dB; the other three points meet theirs. At vddd 1.71 V the duty now moves
THD by less than a dB, so the second OTA's settling in p2 no longer sets it there. At 1.89 V the duty
still moves it by 8.8 dB.

The levers
~~~~~~~~~~

Each lever was first measured alone, at the worst point (ss, -40 C, vdda 1.71 V, vddd 1.89 V, 55% duty),
on the schematic with biquad1's extracted wiring lumped to ground on its nets, in scratch trees that
were not committed (``signoff sim ... thd --corner worst --schematic``, one simulation each). These
estimates read 3 to 4 dB better than the extraction at the same point (-72.0 against -68.7 dBc for the
final design), so they rank the levers but do not replace the table above.

.. list-table::
   :header-rows: 1

   * - Design
     - THD at the worst point
   * - one OTA in all four places, as landed before
     - -59.6 dBc (-64.1 at vddd 1.71 V, -70.4 at 50% and 1.71 V)
   * - second OTA without its differential load capacitors
     - -61.2 dBc
   * - second OTA with its CMFB sensing in p1 only
     - -61.6 dBc
   * - second OTA with its pair at 0.5 um
     - -61.7 dBc
   * - second OTA with its current proportions mended alone
     - -59.4 dBc
   * - all four, with more current in the second OTA
     - -66.5 dBc
   * - the same, and the first OTA without its load capacitors and sensing in p1
     - -67.7 dBc (-76.0 at 50% and 1.71 V)
   * - final sizes (``ota`` and ``ota_fast`` as landed)
     - -72.0 dBc (-76.1 at vddd 1.71 V)
   * - final sizes, the OTAs' power-down pass gates on the bias lines ten times wider
     - -72.0 dBc
   * - final sizes, 1 pF of MIM from each of the OTAs' four local bias nodes to its rail
     - -72.7 dBc

Switching the second OTA's load capacitors in during p1 alone gave the same THD as leaving them out,
and keeps its hold-phase margin at about 74 degrees where leaving them out leaves about 60, so
``ota_fast`` switches them. The first OTA's large pair cost nothing in these runs. Neither the wider
pass gates nor the decoupling was kept: the decoupling's 0.7 dB would cost eight 22 x 22 um MIM plates a
section.

Why vddd matters
~~~~~~~~~~~~~~~~

The clock generator runs on vddd, so a higher vddd speeds its edges: at 1.89 V the p2 window is about
1.5 ns longer than at 1.71 V, which would help, not hurt. The switches' on-resistance is lower at 1.89
V. What moves is the balance of the transmission gates: their NMOS gates swing to vddd and their PMOS
gates to 0 V, so only the NMOS gain drive with vddd. With the NMOS of one group of switches at half
width, the other sizes as landed (the estimate above, same point):

.. list-table::
   :header-rows: 1

   * - Switches with their NMOS at half width
     - vddd 1.89 V
     - vddd 1.71 V
   * - none (final sizes)
     - -72.0 dBc
     - -76.1 dBc
   * - the signal-side (bottom-plate) switches
     - -75.6 dBc
     - -69.8 dBc
   * - the top-plate switches
     - -71.4 dBc
     -
   * - every signal switch
     - -75.5 dBc
     -

So the loss at 1.89 V comes from the signal-side switches' NMOS growing stronger than their PMOS: at
fixed widths the best balance is at one vddd, and halving the NMOS moves it from 1.71 to 1.89 V. That is
consistent with the charge that each device's channel moves at its edges, which depends on the signal
with opposite slopes in the NMOS and the PMOS and cancels best at one gate drive, but it was not
isolated further. A switch drive whose NMOS gate swing follows vdda, not vddd, should take vddd out; it
is not built. The duty works through the window: 55% leaves clk low, and so p2, for 45 ns in place of
50, and 45% lengthens it.

Shortest benches at the crossings
---------------------------------

``make crossings`` ran each block's shortest bench once at the three corners below (schematic, single
runs, ``signoff sim signoff/crossings.toml ... --corner CORNER``) from the tree of commit 717b155,
before the clock-edge breakpoints reached the response bench's deck. The ff_hot_low corner runs in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot
   * - OTA DC gain, swing per side, worst tail Vds
     - 67.7 dB, 0.50 V, 0.176 V
     - 69.0 dB, 0.50 V, 0.364 V
     - 67.2 dB, 0.375 V, 0.224 V
   * - unit transmission gate, largest on-resistance
     - 490 ohm
     - 173 ohm
     - 315 ohm
   * - clock non-overlap, advance
     - 2.83 ns, 2.15 ns
     - 1.75 ns, 1.21 ns
     - 2.83 ns, 2.11 ns
   * - vcm error, settling
     - 5.6 mV, 0.47 us
     - 28.0 mV, 0.66 us
     - 10.6 mV, 0.51 us
   * - bias start-up, start-up's share, st
     - 1.18 us, 0.013%, 2.8 mV
     - 1.80 us, 0.35%, 7.8 mV
     - 1.32 us, 0.021%, 3.1 mV
   * - worst phase margin, CM overshoot
     - 63.1 deg, 0%
     - no figure (see below)
     - 65.9 deg, 0%
   * - power-down current
     - 0.0024 uA
     - 0.098 uA
     - 0.041 uA
   * - sequencer edges to ready, five phases
     - 22
     - 22
     - 22
   * - gain at 500 kHz
     - -3.041 dB
     - -3.050 dB
     - -3.046 dB

At ff_hot_rc_high the stability bench gave no figure. Its clocked common-mode record still moved
1.8 mV over its last p2 ends, which the post refuses as unsettled. The drift comes through the
bench's 100 Mohm DC paths at 125 C, and the overshoot itself was not judged there. It stays listed in
``signoff/pending`` then. The bias start-up at ff, -40 C, 1.89 V with res high, the case that
showed the start-up staying on, gave 1.60 us, a 0.17% share and st at 7 mV (``signoff sim
signoff/crossings.toml startup --corner ff_hot_rc_high --at temp=-40``, run while designing). That
case is now the corner ff_cold_rc_high with a row of its own, and the startup bench gave the same
there: 1.598 us, a 0.174% share and st at 7.0 mV (``signoff sim signoff/crossings.toml startup --corner
ff_cold_rc_high --schematic --samples 0 -j 1``, schematic, tree of the start-up row).

Once biquad1 was drawn, the benches that it reaches ran again at the three corners, with biquad1 from
its extraction in the pd and response runs and its extracted wiring loads in the stability loops
(``signoff sim signoff/crossings.toml stability pd response --corner
ss_cold_rc_low,ff_hot_rc_high,ss_hot --samples 0``, tree of commit cb0e677). The other benches hold no
part of biquad1, and their figures above stand.

.. list-table::
   :header-rows: 1

   * - Figure, biquad1 extracted
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_hot
   * - worst phase margin, CM overshoot
     - 67.7 deg, 0%
     - 71.2 deg, 1.5%
     - 70.1 deg, 0%
   * - power-down current
     - 0.0061 uA
     - 0.081 uA
     - 0.027 uA
   * - gain at 500 kHz
     - -3.059 dB
     - -3.076 dB
     - -3.062 dB

The stability bench now gives its figure at ff_hot_rc_high too: with the extracted wiring loads in its
loops, its common-mode record settles within the post's limit there.
