biquad1 layout
==============

biquad1 is drawn by ``layout/biquad1.py`` with KLayout's Python module, from the same sizes as its
schematic. The kit's KLayout PCells need packages that are not installed here, so ``layout/devices.py``
draws each transistor, tap ring and MIM unit layer by layer. ``make layout`` writes
``build/layout/biquad1.gds`` (and the OTA alone, labelled, as ``build/layout/ota.gds``), extracts it and
merges its fingers. Neither the GDS nor the extraction is committed.

.. image:: biquad1_layout.png

The picture is drawn from the GDS by ``scripts/layout_png.py`` (``make doc/biquad1_layout.png``).

Floorplan
---------

The two OTAs (one cell, placed twice) and the row of switches sit above one routing channel, and the
capacitor array sits below it. Every block brings its pins to the edge that faces the channel as met3
stubs. The channel has one horizontal met2 track a net, and a met3 stub runs from each pin straight to its
track, where a via2 lands it.

========================  ===================  ==========================================
block                     size (um)            contents
========================  ===================  ==========================================
OTA (``layout/ota.py``)   72.9 x 112.7         folded cascode, CMFB, bias gates, six MIMs
switches                  188.3 x 22.8         the 28 transmission gates of bqcore
capacitor array           217.0 x 150.0        108 units and a ring of 46 dummies
biquad1                   340.1 x 309.3        0.105 mm2 with the channel
========================  ===================  ==========================================

The channel keeps its tracks in groups, from the array upwards: vss, the top plates and virtual grounds
(t12, g1, t34, g2), a vss shield, the bottom plates, integrator outputs, inputs, vcm and bias lines,
another vss shield, the clocks, and vdda. A bottom plate or a clock that runs beside a top plate for
200 um couples charge into one side's integrator only, which the first extraction showed as a 0.07 dB
gain error (``doc/failures.rst``). Every vss stub from above crosses the shields and lands on them.

Every net of biquad1's own level is labelled on its track, and the ports are pins as well, so the extracted
netlist keeps the names that the testbenches preload (v1p, g1p, cmc1 and so on).

OTA
---

The OTA is one cell with a substrate ring at vss round it and its PMOS devices in one well with its own
ring at vdda. Lines of taps run along the pair and tail rows and under the supply straps, since Magic
wants every diffusion within 15 um of a tap.

* The input pair is one row of eight units of 25/1 (four fingers of 6.25 um), in the order ABBA BAAB, with
  a dummy at each end.
* The PMOS sources are two rows back to back on one vdda strap, each unit 10 fingers of 9.75 um, in a
  checkerboard (fp fn fp fn fp over fn fp fn fp fn) with a dummy at each end of both rows.
* The NMOS sinks are one row in the order bp mn mp bn bn mp mn bp, so each of the four devices has its
  centroid at the row's centre, with dummies at the ends.
* The cascodes and the tail are single devices of many fingers between them, and the six MIMs lie in one
  row at the top.

Dummies have gate, drain and source on their rail, so LVS drops them.

The wiring is mirrored about the cell's centre line: each p/n pair of nets (inp/inn, fp/fn, sp/sn,
outp/outn, tp/tn, bp/bn) runs on mirrored trunks, the small devices' row is mirrored, and cmc sits on the
centre line with a track of its own in the sink channel. The clocks enter at the far ends of the pin row
and couple 0.05 fF or less to either fold node. cmc's couplings to the two halves must stay equal (12.6
and 12.9 fF now): the first cut had 5.9 fF from cmc to sn against 2.8 fF to sp, and a differential
signal on the outputs then leaked into cmc and back into one side (``doc/failures.rst``). Of the 144
mirrored pairs of couplings, five still differ by more than 0.5 fF and 15%, the worst fp to outn at
1.49 fF against fn to outp at 0.58 fF, where each pair of wide nets must take two different tracks.

Switches
--------

Each transmission gate is a column with its NMOS below and its PMOS above in one well that runs the length
of the row. Every gate is cut into fingers of 2 um (NMOS) and 7.2 um (PMOS), so both halves of a gate have
wn/2 fingers. Four met2 lines run down each column to its pins (a, b, on, onb); the clocks join in the
channel.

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
every net has one met3 line, with a vss line between the top plates' and the bottom plates' groups.

Checks and extraction
---------------------

``signoff run signoff/biquad1.toml`` runs the kit's KLayout deck and Magic's full rules (zero errors),
LVS (302 devices and 23 ports match) and the extraction (capacitance only, 6.68 pF of wiring in all), as
in the CI run of 6d355e8. Magic writes each finger as a device of its own, which made a whole-filter run
about 2.8 times slower than on the schematic (``signoff sim signoff/pohlowpass.toml dc --corner tt``,
278 s against 99 s, single runs while the layout was built). ``scripts/merge_fingers.py`` merges fingers of the same nets,
length and finger width into one device of nf fingers and drops the shorted dummies; the MIM units and
every wiring capacitance stay as extracted. The configurations point their ``extracted`` key at that
netlist, which signoff matches against the schematic again.

In the CI run of 6d355e8 biquad1 alone (``section_dc``) read +0.026 dB of DC gain at ss_cold, -0.0002
dB at tt and +0.003 dB at ff_hot from the extraction, against +0.003, -0.006 and -0.0004 dB on its
schematic (single runs while the bench was built). The whole filter's figures with biquad1 extracted are
in the README.

The layout costs the filter most in THD at ss_cold: -66.5 dBc in that CI run, against -74.7 dBc for the
same tree with biquad1's schematic (``signoff sim signoff/pohlowpass.toml thd --corner ss_cold --schematic``,
run beside nothing else). The loss is in the odd harmonics (third -67.2 against -75.1 dBc, fifth -76.1
against -86.1 dBc), with the second at -82.4 dBc against -110.7 dBc from the remaining asymmetry, so it
comes from the extra load on the OTAs' outputs (365 fF of wiring on v1 and 269 fF on the section's
output, against 138 and 54 fF estimated before) rather than from a mismatch of the two sides. The row is
met by 6.5 dB there.

The stability testbench takes biquad1's wiring loads from the same extraction
(``scripts/extracted_loads.py``, committed as ``benches/stability_wiring.spice``, which signoff compares
with a fresh one in every run). Each coupling from a p net to an n net is placed between the two nets,
and the rest of each net's wiring is lumped to ground (``doc/corners.rst``).

The planted layout fault (``tests/faults/k4_bottom_on_b3.patch``) types K4's bottom plate as K3's in the
array's bank table. LVS finds 22 capacitor groups in the layout against 24 in the schematic.
