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
       should stay under 0.01%. It does not: in the CI run it was 0.023 to 0.026% at the corners and up
       to 0.043% over the 20 mismatch samples with the 5 us runs that CI's core time allows, and it
       stands in the pending list with its attempts in ``doc/corners.rst``.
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

Review of the first cut
-----------------------

The first cut was then read as a design review would read it, with its benches and CI run beside it.
Each case below is a failing case that the review could show.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The sequencer miscounted on transistors. Ready came 14 edges late at tt and ss_cold, and early
       or late by a few edges at other release phases. With the benches' 1 ns largest step a step can
       span a clock edge and settle a flop in the wrong state, and ngspice's truncation-error test
       accepts it.
     - serious
     - Numerical. A flop's slave node fell from 1.78 V to 0.15 V in one 0.3 ns step with its D tied
       high. The same netlist counted right with a 50 ps or 0.2 ns largest step and with breakpoints
       every 0.1 to 0.5 ns over each clock edge (40 runs at four corners). trtol 3 still miscounted at
       ff_hot and gear integration stuck. The decks in which logic acts (sequencer, wakeup, thd)
       include ``benches/edges.spice``, which places breakpoints every 0.25 ns over the first 2.5 ns
       of each clock edge.
     - The sequencer bench counts the gated-clock edges from release to ready at five release phases
       at every corner (own row ``sequencer_count``, exactly 22), and the wakeup post refuses any
       other count.
   * - C2
     - The dc bench preloaded the answer, so a filter that held its preload read 0.0 dB.
     - serious
     - Each run starts at 98% of its settled state. A held filter then reads -0.18 dB, and the post
       refuses a run whose outputs did not move apart by a tenth of the 2% shortfall.
     - ``tests/cases/dc_held_*.dat``, from a dc run with the macro's clk pin held low, and the
       synthetic held-output tests of ``tests/test_measure.py``.
   * - C3
     - Settling was judged against the run's own end, so a slow tail read early.
     - serious
     - The wakeup bench runs the same circuit a second time from its settled state, and the 1% band
       is taken about that run's output. The start-up time is taken against the final currents of
       the bias core started alone.
     - ``tests/test_wakeup.py`` (a 3% tail of 6 us) and ``tests/test_startup.py`` (a tenth of the
       current on a 1.2 us tail, 2.76 us).
   * - C4
     - The bias start-up stayed on at ff, -40 C, 1.89 V with res high, and the startup bench could not
       see it.
     - serious
     - The start-up's pull-down is a bias unit on vbn, which sinks far more than the pull-up gives.
       The bias is split into its core and its start-up, so the bench can run the core alone.
     - The startup bench prints the start-up's share of the OTA unit currents and the level of st
       against the core alone.
   * - C5
     - The bias resistor used a res_high_po width that the kit can't draw.
     - serious
     - res_high_po at 1.41 um, with the length that keeps its resistance.
     - Every bench that the bias feeds.
   * - C6
     - At ss, 125 C, 1.71 V with res low the OTA swing fell to 0.325 V per side, and no run covered
       THD there.
     - serious
     - The OTA's NMOS cascodes are widened (162/0.75) and the bias's cascode levels moved, for 0.375 V
       per side there and 0.40 V at ff, 125 C, 1.71 V, at 1.3 to 2.5 dB less OTA gain (67.2 dB or more).
       The crossing is a corner of ``signoff/crossings.toml``, with the fast one at 1.71 V beside it.
     - Own rows ``thd_hot_low_supply`` and ``ota_swing_hot_low_supply`` at both crossings.
   * - C7
     - The preloaded benches started each CMFB node by its hierarchical name, which an extracted
       section loses.
     - serious
     - The CMFB node is a port of the OTA, and the nets cmc1 and cmc2 are nets of each section, as are
       the other preloaded nodes (v1, g1, g2). The drawn biquad1 must label them in its top cell.
     - The dc, response and thd benches, which check that each run started at its preload.
   * - C8
     - The stability loops were not built from the sections' own switches, and section 2's first OTA
       and transfer phase were not simulated.
     - serious
     - Eight loops, two sections by two OTAs by two phases, each from its own section's switches,
       banks and wire loads. Running them with biquad1 extracted waits for the layout.
     - ``ota_stability``, with every loop's margin printed.
   * - C9
     - Power, pd current, the worst phase margin and the CM overshoot were computed in control blocks,
       with no tests.
     - serious
     - Computed in post scripts.
     - ``tests/test_measure.py`` (power), ``tests/test_pd.py``, ``tests/test_stability.py``.
   * - C10
     - The response fit started at 2 us, where a start error still moved the gain.
     - serious
     - The fit starts at 5 us: at first over two whole periods in a 9 us run, now over one in a 7 us run
       (``doc/corners.rst``).
     - The response rows.
   * - C11
     - The switched capacitors pull vcm by 11 to 25 mV in the vcmgen bench.
     - minor
     - Not changed. The pull comes from the bench's fixed signal sources, whose level sits at vdda/2
       while vcm moves.
     - Listed in ``signoff/pending`` (``vcm_pull``) until a whole-filter run prints vcm.
   * - C12
     - The tail Vds was checked only above vcm, while the NMOS pair is tighter below.
     - minor
     - The OTA bench takes the worse of vcm + 50 mV and vcm - 50 mV.
     - ``ota_tail_vds``.
   * - C13
     - The CMFB switched capacitors and the differential load put their bottom plates on one side.
     - minor
     - The load is split into two halves in opposite senses. The CMFB switched capacitors were left as
       they are: both have their bottom plates on their own switched node (tp, tn) and their top plates
       towards cmc, so the two sides already match.
     - The OTA and stability benches.
   * - C14
     - After a retry the 1 Tohm shunt stayed set for the other polarity's run.
     - minor
     - The dc bench opens the shunt again (1e30 ohm) before each polarity.
     - The dc bench.
   * - C15
     - The wakeup bench released pd exactly on a rising edge of clk.
     - minor
     - It releases at 0.5675 us, while clk is low. The sequencer bench covers five phases in the low
       half. A release while clk is high raises the gated clock at once, inside the flops' recovery
       time, where the count is not defined.
     - The wakeup and sequencer rows.
   * - C16
     - Found while measuring CI's core time: the kit's standard-cell netlists give their transistors no
       junction areas, and nothing carried the wiring between the sequencer's cells, while the
       specification simulates schematics with junction areas and estimated wire loads.
     - minor
     - ``scripts/yosys_to_spice.py`` writes a copy of each cell that the sequencer uses, each transistor
       with the junction areas of the project's own schematics, and 1 fF of wire on each net between
       cells. The clock-edge breakpoints are still needed: without them the cells with junction areas
       miscounted as before.
     - ``tests/test_netlist.py``; the sequencer, wakeup, thd and pd rows.
   * - C17
     - The pin tables gave the output a valid window and a common mode at vcm, and vcm a settled
       vdda/2; the whole filter holds none.
     - moderate
     - The tables, Operation and Limitations say what it holds.
     - ``vcm_pull`` in ``signoff/pending``.

Layout
------

biquad1's layout was read the same way once it was drawn and extracted, with cases worked through the
extracted netlist and the runs that used it. Figures here come from the extracted biquad1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The channel's tracks in pin order ran top plates beside bottom plates and clocks for about 200 um,
       so each side's K1 and K2 took unequal coupling (t12n to b1n 35.0 fF, t12p to b1p 28.1 fF) and the
       section's DC gain read +0.063 dB at tt.
     - serious
     - Top plates and virtual grounds have a track group of their own next to the array, with vss shields
       between it, the bottom plates and signals, and the clocks. The section reads -0.001 dB at tt.
     - ``section_dc_gain`` at every corner, and ``dc_gain`` on the whole filter.
   * - L2
     - Magic writes every finger as a device (830 transistors in biquad1), and a whole-filter dc run at tt
       took 278 s against 99 s on the schematic, which CI's core time can't carry.
     - serious
     - ``scripts/merge_fingers.py`` merges fingers of equal nets, length and finger width into one device
       of nf fingers (264 devices with the MIM units) and drops shorted dummies; the wiring is kept whole.
       The dc run at tt takes 98 s.
     - signoff matches the merged netlist against the schematic in every run (``lvs``, ``pex``).
   * - L3
     - The stability loops carried wire estimates for biquad1 (46 fF on g1, 138 fF on v1), about a quarter
       of the extracted wiring to other nets (220 and 365 fF).
     - moderate
     - The loops take biquad1's loads from the extraction (``benches/stability_wiring.spice``, rebuilt and
       compared in every run); ``make stability-extracted`` runs them on the drawn OTA as well.
     - ``ota_stability`` and ``cmfb_stability``; the recorded runs in ``doc/corners.rst``.
   * - L4
     - A dummy unit with a plate on a signal net adds an unmatched capacitor to that net.
     - moderate
     - Both plates of every dummy are tied to the vss frame, so LVS drops them and any dummy on a signal
       shows as an extra device.
     - ``lvs``, and the planted layout fault, which moves a bank's plate to another net.
   * - L5
     - With one bank's bottom plates all on one side of the array, a gradient across the array shifts that
       bank's ratio to the others.
     - moderate
     - Every bank is built from groups of four units symmetric about the centre, sides p and n mirrored;
       the odd units share the middle row (largest pair offset 5.3 um, K1 to K2).
     - The map and symmetry check in ``layout/capacitors.py``; no testbench models a gradient.
   * - L6
     - Diffusion more than 15 um from a tap fails Magic's latch-up rules, which the OTA's long rows did in
       its first cut (195 errors).
     - minor
     - Lines of taps along the pair and tail rows and under the supply straps.
     - ``drc`` (Magic).
   * - L7
     - The extracted wiring on the OTAs' outputs (365 fF on v1, 269 fF on the section's output, against
       138 and 54 fF estimated) slows their settling at ss_cold, and the THD there falls from -74.7 to
       -66.5 dBc, the third harmonic from -75.1 to -67.2 dBc.
     - moderate
     - None then: the row was met by 6.5 dB. The fast second OTAs of case A1 below later brought the
       same corner to -73.6 dBc.
     - ``thd`` at ss_cold on the extracted biquad1; the schematic run in ``doc/layout.rst``.

THD margin
----------

THD missed its limit at an operating point that the port table allows: on the extracted biquad1 at ss,
-40 C, vdda 1.71 V, with vddd at 1.89 V and the clock at 55% duty, the 1.2 Vpp 125 kHz tone read -58.1
dBc, its third harmonic dominant (runs outside CI on the design before this review). The landed netlists,
benches and layout were read again with that case beside them. Cases A concern the amplifiers and the
clock, G the geometry of biquad1 and V the corners that no bench reached. Unless a row names another
run, THD figures at ss_cold are from the extracted biquad1 (``signoff sim signoff/pohlowpass.toml thd
--corner ss_cold --at duty=0.45,0.5,0.55 --at vddd=1.71,1.89 --samples 0``, tree of commit 0fa78ec), and
the measurements behind each choice are in ``doc/corners.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - THD at ss_cold is set by the second OTA of each section settling in p2. In biquad1 its feedback
       factor is about 0.31 with about 4.3 pF a side, a time constant of about 8 ns of which about 7 ns
       is slewing, leaving about 3.9 time constants in the 38 ns window. A 55% duty shortens the window.
     - serious
     - Each section has a precision first OTA (``ota``) and a fast second OTA (``ota_fast``, its own file,
       since it differs in its switched load as well as in sizes): 281 uA of tail at tt against 156 uA, a
       4 x 25/0.5 pair for less input capacitance, its differential load capacitors switched in during
       p1 only, where they are needed for phase margin, and its CMFB sensing in p1 only. Each lever was
       measured alone first. At 55% duty and vddd 1.89 V the extracted section now reads -68.7 dBc, and
       -73.2 to -77.5 dBc at the other five points of the table. The aims of -75 dBc at 50% duty and -70
       dBc at 45 and 55% are missed at 50% (-73.6 and -73.9 dBc) and at 55% with vddd 1.89 V.
     - ``thd`` at ss_cold and ``thd_duty`` at the crossing ss_cold_duty; the six-point table and the
       levers in ``doc/corners.rst``.
   * - A2
     - No bench ran the 45 and 55% duty that the port table allows, nor vddd apart from vdda, and both
       moved THD by several dB.
     - serious
     - The fixture's clock takes its duty as a parameter, and the crossing ss_cold_duty (ss, -40 C, vdda
       1.71 V, vddd 1.89 V, 55% duty) has its own row, ``thd_duty``. The duty sets the p2 window: 55%
       leaves clk low for 45 ns in place of 50. vddd is not a timing effect (at 1.89 V the p2 window is
       about 1.5 ns longer). It follows the NMOS of the signal-side switches, whose gate drive rises with
       vddd while that of their PMOS does not. In estimates on the schematic with biquad1's wiring lumped,
       those NMOS at half width gained 3.6 dB at the worst case and lost 6.3 dB at the same point with
       vddd at 1.71 V, while the top-plate switches' NMOS at half width gained nothing (-71.4 against
       -72.0 dBc). No fix yet: a switch drive whose NMOS swing follows vdda should take vddd out;
       it was not simulated.
     - ``thd_duty``; the runs in ``doc/corners.rst``.
   * - A3
     - The OTA's PMOS sources were 13 units against a tail of 14, so under full steering a cascode cut
       off, slew was asymmetric and the output common mode jumped.
     - serious
     - Both OTAs' sources carry clearly more than the tail: in ``ota`` 12 source units against a tail of
       10, in ``ota_fast`` 21 against 18. Under full steering the smallest cascode current is 5.7 uA in
       ``ota`` and 3.6 uA in ``ota_fast`` at ss_cold, and 3.5 uA at worst over the crossings (ff, -40 C,
       1.89 V, res high).
     - ``ota_steer`` and ``fast_steer`` (1 uA or more) at every corner and crossing; the common-mode
       step on both OTAs in the stability bench.
   * - A4
     - Only the first OTA of each section reaches the output with its offset, so the OTA's comment on
       offset was wrong and area spent in the second OTAs bought nothing.
     - moderate
     - ``ota`` takes a 8 x 25/1 pair a side (0.73 mV input-referred sigma over 20 samples, against 1.09 mV
       before), ``ota_fast`` a small one. 1 mV at biquad1's first OTA gives 2.13 mV at the output and at
       its second 0.01 mV. The output offset's mean and 3 sigma reach -9.9 mV at ss_cold and -9.5 mV at
       ff_hot (24 samples each, V2), over the 8 mV aim: its sigma of 3.0 to 3.1 mV is larger than the
       2.1 mV that 2 sqrt 2 times the first OTAs' input pairs give. The model traced the rest
       (``doc/model.rst``): with every transistor's sensitivity, the first OTA's input offset is 1.04 mV,
       0.54 mV from the pair, 0.70 mV from the PMOS folding sources and 0.54 mV from the NMOS sinks,
       and the output's sigma 3.0 mV.
     - ``offset`` under mismatch in CI (20 samples at tt) and the 24-sample runs at ss_cold and ff_hot
       (V2).
   * - G1
     - Magic's extraction adds about 8.7 fF of metal4 to metal3 inside every 10 x 10 um MIM unit, which
       the kit's model already holds in its fringe term, so every unit reads about 4% high.
     - minor
     - None needed: equal units keep their ratios and no row moves. ``doc/layout.rst`` says so.
     - ``section_dc_gain`` and ``dc_gain`` on the extraction.
   * - G2
     - The switch row was translated, not mirrored, so t12p sat beside p1b where t12n sat beside p1ab,
       and similar pairs: about 1.0 to 1.4 mV of systematic offset that cancelled only by accident.
     - moderate
     - Side n's switch row is the mirror image of side p's about the section's centre line.
     - ``lvs``, ``section_dc_gain`` and the offset rows.
   * - G3
     - The OTAs were placed unmirrored above the array, so the channels' tracks differed between the
       sides (t12 24.7 against 131.3 um, b1 40.8 against 172.3 um) and b1n coupled 12.5 fF to vbp
       against 0.15 fF for b1p. HD2 went from -110.7 dBc on the schematic to -82.4 extracted.
     - serious
     - Both OTAs sit on the centre line, each net runs on one track beside its twin, and v1 and out
       change tracks at the centre line. HD2 at tt reads -105.3 dBc extracted against -117.0
       dBc on the schematic, 11.7 dB apart against the 10 dB aim, but both lie at their records' floor
       (``doc/layout.rst``). The OTAs' own channels were reordered so that each output's risers
       cross both nets of a pair (``doc/failures.rst``).
     - ``Route`` in ``layout/biquad1.py`` and its tests; ``scripts/harmonics.py`` on the thd run.
   * - G4
     - A compact floorplan alone would save only 22 to 31 fF an output, about 1% of its load.
     - minor
     - Not taken as the THD fix; the fast OTAs are (A1). The symmetric section of G3 is about as compact
       as before.
     - The THD rows.
   * - G5
     - ``scripts/extracted_loads.py`` counted each p to n coupling once to ground, so the stability
       loops' differential loads were low by 33 to 66 fF.
     - moderate
     - Each coupling between the sides is a parameter of its own, placed between its two nets by the
       generated subcircuit ``bq1_wiring``. The unity-gain frequencies of biquad1's loops fell by 1.3 to
       7.2% and their margins moved by 1.7 degrees at most.
     - ``ota_stability`` and ``cmfb_stability``; ``tests/test_layout_scripts.py``.
   * - G6
     - The layout notes counted 5 of 144 mirrored coupling pairs of the OTA more than 0.5 fF and 15%
       apart, where the extraction showed 7 and 6, the worst fn to pcb at 6.85 against 8.66 fF.
     - minor
     - ``scripts/mirror_pairs.py`` counts them on each OTA extracted alone: 4 of 112 in ``ota`` and 5 of
       151 in ``ota_fast``, after the channels were reordered.
     - ``tests/test_layout_scripts.py``; the counts in ``doc/layout.rst``.
   * - V1
     - The start-up repair's corner (ff, -40 C, 1.89 V, res high) was in no configuration.
     - moderate
     - It is the crossing ff_cold_rc_high, with the row ``bias_startup_fast_cold`` (2 us or less): 1.598
       us on the schematic.
     - ``bias_startup_fast_cold`` in CI.
   * - V2
     - Offset and DC gain under mismatch ran at tt only.
     - moderate
     - 24 samples each at ss_cold and ff_hot on the extracted biquad1, outside CI: the
       offset's mean and 3 sigma from -9.9 to +8.7 mV at ss_cold and -9.5 to +8.7 mV at ff_hot, the DC
       gain's from -0.022 to -0.005 dB and -0.024 to -0.003 dB, each within its limit (20 mV, 0.15 dB).
     - The runs recorded in ``doc/corners.rst``.
   * - V3
     - The ``dc_settling`` pending reason blamed the solver, where the drift of the last cycles is the
       Q 1.31 section's ring (about 0.85 us at about 460 kHz) left by the preload's 2% shortfall, and CI's
       samples read up to 0.064% (CI run of 3c62f94), above the 0.050% stated.
     - minor
     - The reason gives that cause and the best figure. The dc bench now starts its first integrators
       where the shortfall sets off no ring (0.0079% at tt in 4 us runs), but under mismatch the offset
       starts the same ring, and no preload holds it.
     - ``dc_settling`` in ``signoff/pending``; ``doc/corners.rst``.
