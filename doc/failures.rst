Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix.

Bias stuck at zero current at ss_cold
-------------------------------------

The whole filter drew 117 uA at ss_cold and the response bench read -47 dB at 500 kHz, because the
first bias had operating points at zero current. Its cascode-level branches hung from the cascoded
mirror, so vbcp or vbp could rest at a rail and hold the core off, and the start-up only lifted vbn.
The cascode levels are now fed from uncascoded branches, and the start-up lifts vbn and pulls vbp and
vbcp down until vbn and vbcn are both up. The start-up bench covers it at every corner, from power-down
release and from a supply ramp.

OTA phase margin in the hold phase
----------------------------------

The first OTA drew about 480 uA and had about 43 degrees of phase margin in the hold phase of the
lightest-loaded integrator, where the feedback factor is near one. A 0.39 pF differential MIM load across
the outputs brings it to 64 degrees with 386 uA. The stability bench checks the hold and transfer
phases of both sections.

Advanced phases late at ff_hot
------------------------------

With a load equal to the switches on each phase line, the advance of p1a and p2a over p1 and p2 fell to
0.97 ns at ff_hot, under the 1 ns that the settling budget assumes. The advanced phases now have the
same driver size as the main ones, which gives 1.20 ns.

Switch widths not passed to the transmission gates
--------------------------------------------------

The biquad core passed ``w=`` to ``tgate``, whose parameters are ``wn`` and ``wp``, so every switch would
have taken the cell's default size. The core now passes both widths, with the PMOS 3.6 times the NMOS.

Glitch in a long THD record
---------------------------

The first THD run read -46 dBc at tt. The output had a 17 mV disturbance at 11 us that then rang down,
and the same deck stopped at 13 us showed none, so the integration step was at fault, not the circuit.
ngspice's default largest step is a fiftieth of the run. Every filter bench now sets a 1 ns largest
step, which also ran faster, and the THD is -84 dBc at tt.

Preload lost at start
---------------------

The dc bench at ff_hot started 13% away from its preloaded output and drifted 0.29% over its last ten
cycles. The CMFB node of each OTA has no DC path, so the operating point left it where gmin put it,
the outputs started near the rail and the integrators lost charge. The preloaded benches now start each
CMFB node at vbn, its settled level, from an .op run first.

Two response runs at tt of the same deck, with the same preloaded states, then differed by 56 mV in
their first cycles and by 0.045 dB in the fitted gain. In one of them the clock generator's latches had
settled with every phase low, so the sampling capacitors floated and started with the wrong charge. The
preloaded benches now also start the clock generator in p2, which is where clk low puts it.

Sequencer in reset after a failed operating point
-------------------------------------------------

At ss_cold the dc bench's output sat at zero for the first 2 us and then rose as a step response, so the
last ten cycles still moved by 11%. In another run at tt the output started at 0.25 V instead of its
preloaded 0.5 V. Both times the operating point had failed and ngspice had fallen back to a transient
one, which ignores .ic. The preload was lost, and once the sequencer came up in reset and cleared the
integrators. The preloaded benches now check that rst stayed low and that the output started at its
preload. A run that fails the check is repeated from a slightly different CMFB start with a 1 Tohm
shunt on every node, up to three times, and writes no data if every try fails, so the run gives no
figure rather than a wrong one.

Sequencer miscounted on transistors
-----------------------------------

In the wakeup bench ready came about 14 clock edges late at tt and ss_cold, and at other release phases
a few edges early or late. The sequencer netlist alone with the clock straight into its flops never
raised ready at ff, 27 C: a flop whose D is tied high dropped its slave node from 1.78 V to 0.15 V in
one 0.3 ns step at a falling clock edge. With a 50 ps largest step the same netlist counted as the RTL
does, so the fault was numerical. The kit's cells have almost no capacitance on their internal nodes
and a 1 ns step can cross a clock edge. The decks with live logic now include
``benches/edges.spice``, whose breakpoints keep the steps over each clock edge under about 0.1 ns.
The sequencer bench counts 22 edges at five release phases at every corner.

Bias start-up that never let go
-------------------------------

At ff, -40 C, 1.89 V with res high the start-up's long pull-up gave 0.79 uA that its 1/1 pull-down
could not sink, so st rested at 0.60 V and the start-up kept pulling on vbp and vbcp. The startup bench
did not see it, because its reference bias had the same start-up. The pull-down is now a bias unit on
vbn (9/1) in series with a 4/1 device on vbcn, which sinks 10 uA or more, and st rests under 10 mV at
every corner and crossing. The bias is split into its core and its start-up, and the startup bench
takes its reference from the core alone.

Bias resistor at a width the kit can't draw
-------------------------------------------

The constant-gm resistor was res_high_po at w = 1 um, which ngspice accepts but the kit has no device
for. Drawn at 1.41 um with the same length it would have been 29% low. It is now 1.41 um wide and
17.1 um long, within 0.1% of the old resistance at every corner.

Swing at slow, 125 C, 1.71 V
----------------------------

The OTA swung only 0.325 V per side at ss, 125 C, 1.71 V with res low, because the constant-gm bias
raises every overdrive as mobility falls. The NMOS cascodes were widened (162/0.75) and the bias's
cascode levels moved, which gives 0.375 V there and 0.40 V at ff at the same temperature and supply.
The OTA's DC gain fell by 1.3 to 2.5 dB, to 67.2 dB or more.

Skipped phase at ff_hot
-----------------------

The first CI run with the faster benches read -3.62 dB at 500 kHz at ff_hot. Its output held the same
value on two clock falls at 4.9 us, a transfer that never happened, and then rang back. Only the
sequencer's decks had the clock-edge breakpoints then. The phases were not saved, so the skipped phase
was not seen directly, but the same deck with the breakpoints reads -3.031 dB at ff_hot, and we take it
to be the flops' numerical fault in the clock generator's gates. Every whole-filter deck now takes the
breakpoints from the fixture.

Section gain after the first extraction
---------------------------------------

The first extraction of biquad1 read +0.063 dB of section DC gain at tt and +0.074 dB at ff_hot, against
-0.006 dB on the schematic, with DRC and LVS both clean. The routing channel had put its tracks in the
order of the pins, so top plates ran beside bottom plates and clocks for some 200 um. t12n took 35.0 fF
from b1n against 28.1 fF from t12p to b1p, and g1n 9.9 fF from b2n against 2.7 fF on the other side, so
the two sides' K1 and K2 were no longer equal. The channel now keeps the top plates and virtual grounds
in a group of their own next to the array, with a vss shield track on each side of the bottom plates and
signals, and the clocks beyond them. The same couplings are now 27.5 and 27.4 fF, and the section reads
-0.001 dB at tt.

Stability loops on the drawn OTA
--------------------------------

With the OTA taken from its extraction, the stability bench refused the four loops whose CMFB switches
sit in p2, because their loop phase had already wrapped past +90 degrees at 10 kHz. The bench read each
loop from one side's ratio, which equals the differential loop only in an exactly symmetric amplifier.
The drawn OTA couples its CMFB node unequally to the two halves (cmc to sn 5.9 fF, to sp 2.8 fF), and in
p2, with the CMFB capacitors across the outputs and cmc, one side's ratio took in the bench's
common-mode loop through its 10 Mohm path. Removing the OTA's couplings to cmc, or to tp, tn, bp and bn,
gave normal loops. Two things were changed. The bench now reads every loop from the differences of the
two sides, which leaves the schematic's figures as they were (69.26 degrees at tt, the same to 0.001
degree) and, in a run of one of the refused loops on the first drawn OTA, started its phase at -6
degrees. The OTA's wiring is now mirrored about its centre line with cmc's couplings to the two halves
balanced (``doc/layout.rst``), and ``make stability-extracted`` gives all eight loops at every corner,
the worst at 72.2 degrees.

Tap contacts at the corners of the shorter switch row
-----------------------------------------------------

When the switch row was cut to the 14 gates of one side, Magic found 16 licon.7 errors on each of its two
tap rings, all at the rings' corners. The contacts of a ring's top and bottom sides were centred on the
whole side, so at some lengths the end contacts landed 85 nm from the ring's end, under the 0.12 um of
tap that the rule wants one way. The contacts of those sides now start 0.2 um in from the corners.

pb shorted to the fold nodes in the fast OTA
--------------------------------------------

The first drawing of ota_fast failed LVS with pb, fp and fn as one net. The source rows' channels have a
fixed track order in which pb shares a track with fp, since pb runs only from its gate pad to its trunk.
ota_fast's longer rows put the first fp riser inside that stretch. Its pb trunk now runs outside the gate
pads, and the order is kept.

Uneven output couplings in the OTAs' channels
---------------------------------------------

The first extraction of the symmetric section read -104.1 dBc of HD2 at tt, against -118.2 dBc on the
schematic, and a copy of the extraction with every coupling averaged with its mirror image read -110.2
dBc. In the channel under the input pair, fp's track lay under the outputs' track and fn's above it, so
only fp was crossed by the output risers (fp to outn 1.79 fF against fn to outp 0.59 fF in ota_fast), and
the sink channel did the same to sp and sn. Both fold nodes and both sink nodes now lie under the outputs'
track, with inn just below it and inp just above, and HD2 reads -105.1 dBc, which is about what the
bench resolves on the extraction (``doc/layout.rst``).


THD over its limit at 55% duty with vddd at 1.89 V
--------------------------------------------------

At ss, -40 C, vdda 1.71 V, the extracted section read -66.5 dBc of THD at 50% duty, and -58.1 dBc at 55%
duty with vddd at 1.89 V, a point that the port table allows and no bench ran; the third harmonic
dominated. The second OTA of each section set it. In p2 it drives about 4.3 pF a side at a feedback
factor of about 0.31, a time constant of about 8 ns that is mostly slewing, in a 38 ns window that a 55%
duty shortens. Its sources carried 13 units against a tail of 14, so under full steering a cascode cut
off and the slew was asymmetric. Each section now has a precision first OTA and a fast second OTA with
its differential load switched in during p1 only and its CMFB sensing in p1, and both OTAs' sources
carry clearly more than their tails. The same point reads -68.7 dBc and the crossing ss_cold_duty keeps
it as a row. What is left of the vddd effect comes from the balance of the signal-side switches' NMOS
and PMOS, which vddd moves (``doc/corners.rst``).
