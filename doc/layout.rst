biquad1 layout
==============

biquad1 is drawn by ``layout/biquad1.py`` with KLayout's Python module, from the same sizes as its
schematic. The kit's KLayout PCells need packages that are not installed here, so ``layout/devices.py``
draws each transistor, tap ring and MIM unit layer by layer. ``make layout`` writes
``build/layout/biquad1.gds`` (and each OTA alone, labelled, as ``build/layout/ota.gds`` and
``build/layout/ota_fast.gds``), extracts it and merges its fingers. Neither the GDS nor the extraction is
committed.

.. image:: biquad1_layout.png

The picture is drawn from the GDS by ``scripts/layout_png.py`` (``make doc/biquad1_layout.png``).

Floorplan
---------

The whole section is mirror-symmetric about one vertical line, x = 0, with side p on the left and side n
on the right. The capacitor array sits at the bottom, under the main routing channel. Above the channel,
the fast OTA (``ota_fast``, xota2) straddles the centre line with a row of switches on each side, and the
precision OTA (``ota``, xota1) sits on top of it behind a second, shorter channel. Every block brings its
pins to the edge that faces its channel as met3 stubs, and each channel has horizontal met2 tracks.

Both OTAs and the array must be centred on the line, and one channel has only two sides, so we stacked
the OTAs. The fast OTA is the one next to the main channel because its outputs are the section's output,
whose wiring load slows the second integrator at ss_cold (case L7 of ``doc/design_review.rst``). xota1's
nets come down from the upper channel to the main one on met3 risers, one bundle on each side of
ota_fast. vcm, which xota1 has on its right only, comes down both sides like the rest.

========================  ===================  ==============================================
block                     size (um)            contents
========================  ===================  ==============================================
``ota``                   72.9 x 116.5         xota1: folded cascode, CMFB, bias gates, 4 MIMs
``ota_fast``              86.9 x 126.9         xota2: the same with the switched load, 6 MIMs
switch row                95.9 x 22.8          the 14 transmission gates of side p
capacitor array           217.0 x 150.0        108 units and a ring of 46 dummies
main channel              33.8 high            31 tracks, two of them vss shields
channel between the OTAs  17.0 high            10 tracks
biquad1                   313.1 x 444.3        0.139 mm2
========================  ===================  ==============================================

The section is taller than the first drawing (340.1 x 309.3 um, 0.105 mm2), which placed the two OTAs and
one row of all 28 switches side by side. That row was translated rather than mirrored and the OTAs were not
mirrored either, so t12p sat beside p1b where t12n sat beside p1ab, and the channel's tracks differed in
length between the sides (t12 24.7 against 131.3 um, b1 40.8 against 172.3 um).

Mirrored routing
----------------

The switch row (``layout/switches.py``) holds the 14 gates of side p and is placed twice, the second time
mirrored about the centre line with every net taken to its twin (``switches.twin``: b1p to b1n, outn to
outp, and so on). The array is mirrored already, and each OTA is mirrored about its own centre line. Every
stub of a p net therefore has a stub of its n twin at the mirrored place, and the router in
``layout/biquad1.py`` (``Route``) draws the tracks from that:

* A net and its twin share one track, each on its own side, with mirrored spans.
* Where both of a pair cross the centre line they take two neighbouring tracks and change tracks at the
  line, one on met3 and the other on met1 in its mirror image, so that each half of either net has the
  same neighbours as the other net's half. v1 and out cross, because xs3p samples v1n and xs2p samples
  outn, and these two gates sit at the inner end of the row to keep the crossing short.
* Lines common to both sides (clocks, vcm, vdda, vss) run equally far to each side.

inp and inn reach only xs1n and xs1p, so inn is a port on the left and inp on the right, and neither
crosses. A stub that comes down over another's stub from below needs the higher track, so the router
orders the tracks within each group that way and the script moves the switch rows outwards until no two
stubs clash. The channel keeps its groups, from the array upwards: vss, the top plates and virtual grounds
(t12, g1, t34, g2), a vss shield, the bottom plates, integrator outputs, inputs and bias lines, another vss
shield, the clocks, and vdda. A bottom plate or a clock that runs beside a top plate couples charge into
one side's integrator only, which the first extraction showed as a 0.07 dB gain error
(``doc/failures.rst``). Every vss stub from above lands on the shields it crosses.

Each p track is as long as its n twin. In the main channel, a side:

====  ========  ====  ========
net   um        net   um
====  ========  ====  ========
t12   80.8      t34   82.3
b1    73.5      b3    73.1
b2    72.9      b4    71.3
g1    100.1     g2    97.7
v1    244.5     out   167.3
====  ========  ====  ========

In the extraction the wiring of each p net is within 3% of its twin's (t12p 195.6 against t12n 200.2 fF
in all, v1p 574.7 against v1n 580.5 fF), and no bottom plate couples more than 0.011 fF to a bias line
(b1n had 12.5 fF to vbp). Much of the rest comes from the array's trunks above its units, where each p
line lies at a different height from its twin (see below). Every net of biquad1's own level is labelled on
its track, and the ports are pins as well, so the extracted netlist keeps the names that the testbenches
preload (v1p, g1p, cmc1 and so on). cmc1 and cmc2 reach nothing outside their OTA and are labelled on a
short stub under their pin.

OTAs
----

``layout/ota.py`` draws both OTAs from one set of steps, with each cell's sizes as data (``ota.CELLS``).
Each cell has a substrate ring at vss round it and its PMOS devices in one well with its own ring at vdda.
Lines of taps run along the pair and tail rows and under the supply straps, since Magic wants every
diffusion within 15 um of a tap. Dummies at the row ends have gate, drain and source on their rail, so LVS
drops them.

=====================  ================  ========================  =================  =========================
device                 ``ota``           drawn as                  ``ota_fast``       drawn as
=====================  ================  ========================  =================  =========================
input pair, a side     8 x 25/1          8 units of 2 x 12.5 um    4 x 25/0.5         4 units of 4 x 6.25 um
tail                   2 x 45/1          20 x 4.5 um               2 x 81/1           20 x 8.1 um
PMOS sources, a side   4 x 112.5/0.75    4 units of 12 x 9.375 um  6 x 131.25/0.75    6 units of 10 x 13.125 um
PMOS cascodes, a side  2 x 69/0.5        20 x 6.9 um               4 x 60/0.5         32 x 7.5 um
NMOS cascodes, a side  189/0.75          20 x 9.45 um              2 x 162/0.75       30 x 10.8 um
sinks, each            31.5/1            2 units of 2 x 7.875 um   54/1               2 units of 2 x 13.5 um
load switches          none                                        4/0.15, 14.4/0.35  4 x 1 um, 16 x 0.9 um
=====================  ================  ========================  =================  =========================

The matched rows are these, left to right, each with a dummy at both ends:

* The input pair is one row, ABBA BAAB ABBA BAAB in ``ota`` and ABBA BAAB in ``ota_fast`` (A = inp).
* The PMOS sources are two rows back to back on one vdda strap, fp fn fp fn over fn fp fn fp in ``ota`` and
  fp fn fp fn fp fn over fn fp fn fp fn fp in ``ota_fast``.
* The NMOS sinks are one row, bp mn mp bn bn mp mn bp.

The pair and source rows are each their own mirror image with p and n exchanged, and the sink row puts
each of its four devices' centroid on the centre line, so both sides have their centroid there. ota_fast's source rows are 76 um long, which makes the cell 14 um wider than ``ota``. Units of five
23.75 um fingers would have kept the old width but put the far edge of each row 24 um from the tap line
between the rows.

The wiring is mirrored about the cell's centre line as before: each p/n pair of nets runs on mirrored
trunks, the small devices' row is mirrored, and cmc sits on the centre line with a track of its own in the
sink channel. Risers from a cascode's strap slide along it until they clear the risers of the row across
the channel, by their distance from the centre line, so that mirrored risers stay mirrored. The CMFB
switches now charge their capacitors on p2 and lay them across on p1, as the schematics do. ota_fast's
load switches (xdn1, xdp1 and their twins) are the innermost group of the small devices' row, and dp and
dn run on neighbouring tracks between two static lines (ncb and kill) and up to xcd1 and xcd2 on the
MIMs' own trunks. Either plate floats once p1 falls, and a clock beside one of them only would kick the two
apart. The precision OTA's pb trunk runs inside the source rows' gate pads and the fast OTA's outside them,
since its longer rows reach past the bias trunks.

``scripts/mirror_pairs.py`` sets every coupling of an OTA extracted alone against the coupling between the
mirror images of its nets, and counts the pairs that are more than 0.5 fF and 15% apart. The OTAs were
extracted by ``signoff extract signoff/pohlowpass.toml ota -D ota_layout=build/layout/ota.gds`` and the
same for ota_fast with ``ota_fast_layout``.

=========  =====  ======  =============================================
cell       pairs  differ  the largest difference
=========  =====  ======  =============================================
``ota``    112    4       fn to inn 5.82 fF, fp to inp 1.56 fF
ota_fast   151    5       dn to ncb 2.60 fF, dp to ncb 6.69 fF
=========  =====  ======  =============================================

The outputs swing the most, so the channel orders favour their pairs. In the channel under the input
pair the two fold nodes' tracks both lie under the outputs' track, with inn just below it and inp just
above, and in the sink channel sp and sn both lie under it, so each output's risers cross both nets of
every pair. With the old orders the new cells had fp to outn at 1.73 and 1.79 fF against fn to outp at
0.58 and 0.59 fF, and outn to sp at 0.75 and 0.68 fF against outp to sn at 0.07 and 0.06 fF. Now the
sink pairs are within the bounds, and fp to outn against fn to outp is 1.85 against 1.22 fF in ``ota``
and 1.85 against 0.99 fF in ota_fast. The price is fn to inn against fp to inp, between two nodes of
small swing. The other differences are with bias or static lines: nb to sp against nb to sn (4.35
against 2.67 fF in ``ota``, 5.26 against 3.63 fF in ota_fast), fn to pcb against fp to pcb in ``ota``
(6.09 against 7.36 fF), and dp and dn to the lines beside them in ota_fast (dn to kill 4.91 against dp to
kill 0.89 fF), which with ncb leaves dp and dn 7.6 and 7.5 fF in all. The same count on the old cell gives
113 pairs and 5 apart, the largest fn to pcb at 6.85 against 8.66 fF. Within biquad1 the OTAs' inputs and
outputs also couple to the bias lines beside their pins, such as g1p to killb 9.58 fF against g1n to kill
9.68 fF. Those lines are mirrored onto other static lines, so these pairs match in effect though not by
name.

Switches
--------

Each transmission gate is a column with its NMOS below and its PMOS above in one well that runs the length
of the row. Every gate is cut into fingers of 2 um (NMOS) and 7.2 um (PMOS), so both halves of a gate have
wn/2 fingers. Four met2 lines run down each column to its pins (a, b, on, onb), and the clocks join in the
channel. The row's rails come down at its outer end. From the outer end inwards the row holds xt12cp,
xt12gp, xs1p, xr1p, xr2p, xq1p, xt34cp, xt34gp, xr3p, xr4p, xs4p, xq2p, xs3p and xs2p.

Capacitor array
---------------

The array holds both sides of the section, side p on the left and side n mirrored on the right, as 12 x 9
units of 10 x 10 um with a full ring of dummies whose plates are both at vss. The map below is the top row
first, upper case for side p; W is K1, X K2, A C_A, Y K3, Z K4 and B C_B.

::

    aybxaaAAXBYA
    aybzaaAAZBYA
    aybzaaAAZBYA
    aybzwaAWZBYA
    aybzwxXWZBYA
    AYBZWAawzbya
    AYBZAAaazbya
    AYBZAAaazbya
    AYBXAAaaxbya

Every bank is built from groups of four units placed symmetrically about the array's centre, and each
bank's odd unit lies on the middle row. The script checks each bank's count and the mirror symmetry. The
remaining centroid offsets are along x only:

========  ==============
bank      offset (um)
========  ==============
K1        7.90
K2        2.63
C_A       3.78
K3        7.90
K4        5.64
C_B       6.14
========  ==============

Each top plate (met4) is strapped to a met4 track in the column gap on the side towards the centre, and
each bottom plate has a met3 tab and a via2 off its capm to a met2 track on the outer side. Above the array
every net has one met3 line, with a vss line between the top plates' and the bottom plates' groups. The
units of each side fill two opposite quadrants, so every line runs on both sides of the centre and a p
line can't share a row with its twin. The lines are stacked in mirror order instead (t12p, g1p, t34p,
g2p, then g2n, t34n, g1n, t12n), which gives each line the same neighbours as its twin, but an n line's
risers cross more lines than its twin's do. That leaves b2n 1.2 fF more than b2p to b4 and t12n 2.0 fF
more than t12p to g1.

Magic's extraction adds about 8.7 fF of metal4 to metal3 capacitance inside every 10 x 10 um unit (one
unit extracted alone), which the kit's MIM model already holds in its fringe term. Every unit therefore
reads about 4% high. In biquad1's extraction each bank's plate-to-plate wiring comes to 8.9 to 9.8 fF a
unit, with the routing of its plates. Ratios of equal units are unchanged, so no row of the specification
moves.

Checks and extraction
---------------------

``signoff run signoff/biquad1.toml`` ends SIGNOFF PASS: zero errors in the kit's KLayout deck and in
Magic's full rules, an LVS match against the schematics, the extraction (capacitance only), the
section_dc row at the three corners, and the planted layout fault. Magic writes each finger as a device of
its own, which made a whole-filter run about 2.8 times slower than on the schematic (278 s against 99 s
for the dc bench at tt, with the first drawing). ``scripts/merge_fingers.py`` merges fingers of the same
nets, length and finger width into one device of nf fingers and drops the shorted dummies, which leaves
266 devices with the MIM units. The MIM units and every wiring capacitance stay as extracted. The
configurations point their ``extracted`` key at that netlist, which signoff matches against the schematic
again.

biquad1 alone (``section_dc``) reads these DC gains, from the extraction in that run and from the
schematic in ``signoff sim signoff/biquad1.toml section_dc --schematic --samples 0``:

=========  =============  =============
corner     extracted      schematic
=========  =============  =============
tt         -0.0091 dB     -0.0078 dB
ss_cold    -0.0061 dB     -0.0060 dB
ff_hot     -0.0039 dB     -0.0004 dB
=========  =============  =============

The whole filter's THD bench, with biquad1 extracted and with its schematic, gave these harmonics of the
differential output sampled at the falling clk crossings from 3 to 19 us (``scripts/harmonics.py`` on
each run's ``thd.dat``), with both OTAs at their final sizes. The runs were ``signoff sim
signoff/pohlowpass.toml thd --corner CORNER --samples 0 -j 1``, with ``--schematic`` for the schematic,
from the tree of commit 0fa78ec; the extracted run at ss_cold is the 50% duty, vddd 1.71 V point of the
six-point run in ``doc/corners.rst``.

=========  ===========  ===========  ===========  ===========
corner     netlist      THD (dBc)    HD2 (dBc)    HD3 (dBc)
=========  ===========  ===========  ===========  ===========
tt         extracted    -90.3        -105.3       -91.0
tt         schematic    -82.4        -117.0       -82.4
ss_cold    extracted    -73.6        -97.2        -74.2
ss_cold    schematic    -75.1        -105.7       -75.4
=========  ===========  ===========  ===========  ===========

The row's limit is -60 dBc, so the extraction meets it by 13.6 dB at ss_cold, where the first drawing
with the earlier OTA had -66.5 dBc in CI. At tt the extracted HD2 sits 11.7 dB above the schematic's,
where we aimed for 10 dB (the first drawing had -82.4 against -110.7 dBc at ss_cold), but neither figure
stands clear of its record's floor. The record holds two tone periods, so the odd bins of its spectrum
hold no harmonic. Bins 3 to 11 read -103.8 to -114.4 dBc at tt on the extraction and -110.9 to -116.3 dBc
on the schematic, and -97.3 to -104.3 and -103.6 to -109.3 dBc at ss_cold. This record therefore
resolves the extracted HD2 little better than about -105 dBc at tt and -100 dBc at ss_cold, and it can't
show whether the gap is under 10 dB.

We located what is left with runs of the same tt command outside the project, on copies of the
extraction from before the OTAs' channel orders were changed, which read -104.1 dBc of HD2 as drawn.
With every coupling averaged with its mirror image, HD2 fell to -110.2 dBc and the output's systematic
offset from about 85 uV to about 1 uV. Averaging only the couplings inside the OTAs that touch no port
left HD2 at -105.5 dBc, so the rest lies in couplings that touch an OTA's port or lie outside the OTAs.
The largest uneven ones among them were fp to outn against fn to outp and outn to sp against outp to sn,
which the orders above reduce. With the final orders HD2 reads -105.1 dBc at tt, against -102.5 dBc for an order with
both inputs above the outputs (both with the OTAs' sizes before their final ones). These differences
are within the resolution above. HD3 is lower on the extraction than on the schematic at tt, and the
extracted filter draws 3.91 against 3.77 mW at tt, perhaps because each transistor is modelled at its
drawn finger width where the schematic has one wide device; this was not separated.

The stability testbench takes biquad1's wiring loads from the same extraction
(``scripts/extracted_loads.py``, committed as ``benches/stability_wiring.spice``, which signoff compares
with a fresh one in every run). Each coupling from a p net to an n net is placed between the two nets,
and the rest of each net's wiring is lumped to ground (``doc/corners.rst``).

The planted layout fault (``tests/faults/k4_bottom_on_b3.patch``) types K4's bottom plate as K3's in the
array's bank table. LVS finds 20 capacitor groups in the layout against 22 in the schematic.
