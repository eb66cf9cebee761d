# pohlowpass

pohlowpass is a hard-macro anti-aliasing filter for a sensor channel on SKY130. It is a fully
differential, fourth-order Butterworth switched-capacitor low-pass filter with a 500 kHz corner and
unity DC gain, clocked at 10 MHz. Two biquads are cascaded, the Q 0.54 section first and the Q 1.31
section second. Every integrator uses bottom-plate sampling on advanced clock phases, so the charge
that reaches the integrating capacitors comes only from switches at a fixed potential and cancels
between the two sides. DC gain is a ratio of identical 200 fF MIM units and the offset is set by device
matching, with no trim. A power-down pin stops the clock at its first gate and turns every analog block
off, and a wake-up sequencer holds the integrators in reset for a pin-set number of cycles after release.

Every block is a hand-written SPICE subcircuit on the kit's transistors, and the sequencer is
SystemVerilog synthesised to sky130_fd_sc_hd cells and simulated as their transistors, with junction
areas and 1 fF of wire a net added to the kit's cell netlists, which have neither. biquad1 is drawn by
a KLayout Python script, and every whole-filter testbench simulates its extracted netlist
(`doc/layout.rst`); the other blocks are simulated from their schematics with estimated wire loads. The
macro's datasheet is `doc/datasheet.rst`, and its Python model, with parameters from block simulations,
is described in `doc/model.rst`.

```
   vinp, vinn --> biquad1 (Q 0.54, 2 OTAs) --> biquad2 (Q 1.31, 2 OTAs) --> voutp, voutn
                    ^                             ^
   bias ------------+-- vbn, vbp, vbcn, vbcp -----+        (vdda)
   vcmgen ----------+-- vcm ----------------------+
   clockgen --------+-- p1, p1a, p2, p2a and inverses      (vddd)
      ^
   pdgate <-- clk, pd --> kills bias, vcmgen and the OTAs
   sequencer <-- gated clock, pd, hold[4:0] --> rst (integrator reset), ready
```

## Results

Every analog figure below is the worst over the corners tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C)
and ff_hot (ff, 1.89 V, 125 C), or over 20 mismatch samples at tt where a row says so. The "from"
column says what was simulated: "extracted" is the whole filter with biquad1 from its extraction
(fingers merged, `doc/layout.rst`) and every other block from its schematic, "schematic" is a block bench
on schematics only. The sequencer's logic rows come from Icarus runs of its RTL and from its routed block
(`doc/sequencer.rst`). They come from the CI run of commit a865444 on 2026-12-25 (`.ci/run` in a
fresh clone with an empty HOME, which runs `signoff run` on each configuration and leaves
`build/signoff/NAME/spec/table.md`); its values.csv was identical to that of the run of 4594e11, and
every figure of the table below reads the same, at its rounding, as in the run of 74f0aa4.
That run ended SIGNOFF PASS for the filter, the crossings and biquad1: every row of the specification
and of the project was met, the stretch row of dynamic range excepted, which gates nothing, and the four
planted faults were caught. The PASS covers what the configurations hold. The self-test is not built
yet, and it stands in `signoff/pending` with the design's own aims and open items, which signoff does
not judge.

| row | limit | worst | where | at tt | from |
|---|---|---|---|---|---|
| DC gain from +-0.5 V | within +-0.15 dB | -0.015 dB | ss_cold | -0.014 dB | extracted |
| DC gain under mismatch, mean and 3 sigma | within +-0.15 dB | -0.023 dB | tt, 20 samples | | extracted |
| output offset, mean and 3 sigma | within +-20 mV | -9.8 mV | tt, 20 samples | | extracted |
| gain at 500 kHz | -3 dB +-0.5 dB | -3.104 dB | ss_cold | -3.078 dB | extracted |
| THD, 1.2 Vpp at 125 kHz | -60 dBc or better | -73.6 dBc | ss_cold | -90.3 dBc | extracted |
| THD at 55% duty, vddd 1.89 V, vdda 1.71 V, ss, -40 C (own row) | -60 dBc or better | -68.7 dBc | ss_cold_duty | | extracted |
| THD at 125 C and 1.71 V, fast and slow (own row) | -60 dBc or better | -75.3 dBc | ff, 125 C, 1.71 V | | extracted |
| wake-up from power-down release | 12 us or less | 5.58 us | every corner | 5.58 us | extracted |
| power-down supply current | 5 uA or less | 0.087 uA | ff_hot | 0.003 uA | extracted |
| power | 6 mW or less at tt | 3.91 mW | tt | 3.91 mW | extracted |
| biquad1 alone, DC gain from +-0.5 V (`signoff/biquad1.toml`) | within +-0.15 dB | -0.010 dB | tt | -0.010 dB | extracted, section alone |
| OTA phase margin, worst of eight loops | 60 deg or more | 74.1 deg | ff_hot | 74.6 deg | schematic OTAs, biquad1's extracted wiring |
| CMFB overshoot after a vcm step, both OTAs | 20% or less | 0.35% | ss_cold | 0% | schematic OTAs, biquad1's extracted wiring |
| bias start-up | 2 us or less | 1.73 us | ss_cold | 1.47 us | schematic |
| bias start-up at ff, -40 C, 1.89 V, res high (own row) | 2 us or less | 1.60 us | ff_cold_rc_high | | schematic |
| sequencer edges from release to ready (own row) | exactly 22 | 22 | every corner, five phases | 22 | schematic |
| OTA swing at 125 C and 1.71 V, fast and slow, both OTAs (own rows) | 0.35 V or more | 0.375 V | ss, 125 C, 1.71 V | | schematic |
| model against transistors at 500 kHz | within +-0.3 dB | 0.023 dB | ss_cold | 0.010 dB | model and extracted |
| dynamic range from the model (stretch) | 66 dB or more | 61.6 dB (unmet) | ff_hot | 63.6 dB | model, an estimate from .noise plus kT/C |
| sequencer logic bench against its model, failures | 0 | 0 | Icarus, RTL | | |
| sequencer reset test, unknown outputs | 0 | 0 | Icarus, RTL | | |
| sequencer routing violations after the OpenROAD flow | 0 | 0 | routed, sky130hd | | |
| sequencer worst setup and hold slack, 5% derate | 0 ns or more | 0.146 ns | hold at the fast corner | | |

Each section has a precision first OTA (`design/ota.spice`) and a fast second OTA
(`design/ota_fast.spice`), since only the first reaches the output with its offset and the second sets
the settling at ss_cold (design review A1 to A4). THD at ss_cold, vdda 1.71 V, on the extracted biquad1
at the duty and vddd that the ports allow (`doc/corners.rst`, outside CI):

| vddd | 45% duty | 50% duty | 55% duty |
|---|---|---|---|
| 1.71 V | -74.0 dBc | -73.6 dBc | -73.2 dBc |
| 1.89 V | -77.5 dBc | -73.9 dBc | -68.7 dBc |

On the schematic at tt the filter reads -82.4 dBc and 3.77 mW against -90.3 dBc and 3.91 mW extracted,
and at ss_cold -75.1 against -73.6 dBc (`doc/layout.rst`). Over 24 mismatch samples at each of ss_cold
and ff_hot, outside CI, the offset's mean and 3 sigma reached -9.9 and -9.5 mV and the DC gain's -0.022
and -0.024 dB (`doc/corners.rst`). Over 100 samples at tt (`make mismatch`) the offset's reached -9.7 and
9.8 mV and the DC gain's -0.023 dB, as CI's 20 samples give (`doc/sweeps.rst`). On both OTAs as drawn,
from their extractions, the eight stability loops keep 76.6 degrees or more at the three corners
(`make stability-extracted`, `doc/corners.rst`).

The z-domain design of the drawn unit ratios gives -3.001 dB at 500 kHz and -46.1 dB at 2 MHz. Tone
runs made as the response bench is, at tt with the extracted biquad1 from 50 kHz to 2 MHz, read 0.015 to
0.080 dB below that design at every tone, and -46.18 dB at 2 MHz, so the filter rejects four times its
corner frequency by 46 dB (`make response-sweep`, outside CI, `doc/sweeps.rst`).

The block testbenches print at every corner and gate nothing. In the same run the first OTA had 64.8 dB
of DC gain or more and the fast one 64.4 dB, 0.229 and 0.183 V or more across their tails, 0.475 V of
swing per side and 5.7 and 3.6 uA or more in every cascode when fully steered; the unit transmission
gate 490 ohm at most, the clock generator 1.76 ns of non-overlap and 1.20 ns of advance at ff_hot, and
vcm settled in 0.59 us.

The CI run of a865444 took 1746 s (29.1 minutes) of wall time and 9434 s of user and 74 s of system
time, 158.5 core-minutes, on an 8-core machine of this kind with nothing else running, six of the
filter's simulations and one of the crossings' at once (`.ci/run` prints the figures). That is 8.5
core-minutes over the 150 that CI is allowed; the run of 4594e11 took 164.5. Both ran the same
simulations that took 120.9 core-minutes in the run of 74f0aa4, on a machine where the model bench
alone took 2.6 minutes at tt against about 2.3 before; CI's core time has not been cut since. The model bench (about 2.3 minutes a corner) and the two
circuit faults (the response bench and the stability bench at three corners each, 204 s of the run
for all three faults in the run of 6fe282c) came on top of the 116.9 to 121.3 core-minutes of the runs of acdfda9 and 7917678
before them; the runs of 32d6e02 and 6fe282c took 124.3 and 120.3 core-minutes. The two OTAs had first brought CI to 139.5 core-minutes (CI run of 3c62f94); splitting the
stability bench's transient from its loops, 4 us dc runs from a preload that sets off no ring, and
shorter wakeup and response runs brought it down, each checked against the figures before it
(`doc/corners.rst`). Earlier runs here varied by up to 20% in core time on the same simulations. A
2-core machine runs one simulation of each configuration at once, so the same work would take about an
hour there (not run here).

## Testbenches

Every filter bench drives the inputs through 1 kohm per side at a 0.9 V common mode and the clock with
1 ns edges through 50 ohm, loads each output with 1 pF of kit MIM and ties hold to 20
(`benches/fixture.spice`). The dc, response and thd benches start from the ideal z-domain state of
their input (`scripts/zdesign.py --preload`), check that each run started there with rst low, and
repeat or give no figure otherwise. The dc bench starts its outputs 2% short of the settled state, so a
filter that holds its preload reads -0.18 dB and its post refuses it, and its first integrators where
that shortfall sets off none of the Q 1.31 section's slow ring. In the dc and response benches the
sequencer does not act, and a kit tie cell holds it in its ready state
(`benches/sequencer_held.spice`). The thd bench holds it too; the power that it gives therefore leaves
out the flops, about 3 uW at tt (`doc/corners.rst`). The clock's duty is the fixture's parameter `duty`,
0.5 unless a corner sets it. The wakeup bench judges its 1% band against a second run of the same circuit
that starts settled.

The kit's flops and the clock generator's gates can settle in the wrong state when one 1 ns solver
step spans a clock edge, so the decks in which logic acts or a skipped phase would show
(response, thd, wakeup, sequencer) place breakpoints over every clock edge
(`benches/edges.spice`). Between the edges every whole-filter deck takes a 2 ns largest step, which
moved no figure at tt beyond the tolerances in `doc/corners.rst`. The sequencer bench counts the gated-clock edges from release to ready at
five release phases at every corner, and the count must be exactly 22. The stability bench runs two
decks, the loops' .ac runs and the common-mode step, so that the transient carries only the two OTAs
that it steps (`benches/stability.sh`). The common-mode output must sit within 50 mV of vcm
before and after the step and move with it, or the bench gives no figure.

biquad1 is also signed off alone (`signoff/biquad1.toml`). Its section_dc bench feeds it through the
same 1 kohm sources from the project's own bias, vcmgen, clock generator and power-down gate, loads it
with biquad2's K1 branch (switches, bank and wire estimates, with vcm standing in for biquad2's virtual
ground), and reads the magnitude of its inverting DC gain from +0.5 V and -0.5 V, preloaded as the dc
bench is. Its 3.5 us runs settle at every corner, and its post refuses a run that still moves by more
than 0.1% over its last ten cycles.

Crossings that the ranges allow and no locked corner covers are corners of
`signoff/crossings.toml`: THD and OTA swing at 125 C and 1.71 V with res and cap low, for fast and for
slow transistors, the bias start-up at ff, -40 C, 1.89 V with res and cap high, and THD at ss, -40 C,
vdda 1.71 V with vddd at 1.89 V and the clock at 55% duty, run in CI. The OTA bench's full-steering
figures of both OTAs run at every crossing.
`make crossings` runs each block's shortest bench at every crossing once (`doc/corners.rst`).

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice,
Yosys (with read_slang), Icarus Verilog, OpenROAD and its flow scripts, Magic, Netgen, KLayout and the
sky130A kit under `$PDK_ROOT`. Python 3.11 with the packages in `requirements.txt` (KLayout's Python
module among them) draws the layout and runs the measurement scripts and the tests.

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and runs the filter's testbenches at the typical corner, printing the table of figures |
| `make test` | what CI runs (`.ci/run` calls it): builds from source, runs the measurement tests, runs `signoff run` on `signoff/pohlowpass.toml`, `signoff/crossings.toml` and `signoff/biquad1.toml`, and prints the open items |
| `make crossings` | each block's shortest bench once at the crossings of `signoff/crossings.toml`, outside CI (results in `doc/corners.rst`) |
| `make mismatch` | the dc bench at tt over 100 mismatch samples, outside CI (results in `doc/sweeps.rst`) |
| `make mismatch-figures` | mean, sigma and extremes of the dc figures over the samples in `build/mismatch` |
| `make response-sweep` | the whole filter's gain at tones from 50 kHz to 2 MHz at tt against the z-domain design, outside CI (`doc/sweeps.rst`) |
| `make model-plots` | the model bench at tt and the model's datasheet curves; `TONES=build/sweep/out/tones.csv` adds the sweep's tones (`doc/model.rst`) |
| `make datasheet-runs`, `make doc-plots` | the wakeup, thd and response benches at tt into `build/datasheet`, and the datasheet's transistor plots from them and from `build/mismatch` |
| `make layout` | draws biquad1 (`build/layout/biquad1.gds`, and each OTA alone), extracts it and merges its fingers into the netlist that the testbenches simulate |
| `make doc/biquad1_layout.png` | redraws the layout's picture |
| `make stability-extracted` | the stability loops on the drawn OTA as well, at the three corners, outside CI (`doc/corners.rst`) |
| `make logic` | the sequencer's logic testbench and reset test in Icarus |
| `make flow` | the sequencer through the kit's OpenROAD flow, with its timing at the slow and fast corners (`doc/sequencer.rst`) |

`signoff run` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.
Keys in that file without a colon are the project's own open items, which signoff does not judge.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| vinp, vinn | in | common mode within vcm +-50 mV, 1.2 Vpp differential full scale | filter input |
| voutp, voutn | out | common mode below vcm by a few tens of millivolts, set by the OTAs' common-mode feedback; up to 1 pF per side | filter output; sample it on the falling edge of clk |
| vcm | out | vdda/2 on average, with a ripple at the clock rate in operation; no DC load | the filter's own common-mode reference; a stage ahead that uses it sees the ripple |
| clk | in | 10 MHz, 45 to 55% duty, vddd levels | sampling clock |
| pd | in | vddd levels, asynchronous | power-down, active high; held high while the supplies ramp |
| hold[4:0] | in | static, 20 to 31 | integrator reset time in clock cycles after power-down release |
| ready | out | vddd levels | rises when the hold count ends |
| vdda | supply | 1.71 to 1.89 V | analog supply |
| vddd | supply | 1.71 to 1.89 V | clock, gating and logic supply |
| vss | ground | | the one ground and substrate tie |

vdda and vddd are separate pins so that the clock currents return on their own wires. Each may lie
anywhere in 1.71 to 1.89 V. The switches' NMOS gates swing to vddd, so THD depends on vddd as well as
on the clock's duty; the worst case, vddd at 1.89 V with vdda at 1.71 V and 55% duty at ss, -40 C, is a
row of its own (`doc/corners.rst`). vddd below vdda was not simulated.

## Operation

The clock generator makes two non-overlapping phases from clk: p1 while clk is high and p2 while clk
is low, each with an advanced copy (p1a, p2a) that turns the top-plate switches off about 1.5 ns earlier.
Every sampling capacitor is charged on one phase and dumps its charge on the other. The output
integrator of each biquad transfers charge during p2, so the output moves while clk is low and settles
while clk is high. The output moves again within a few nanoseconds after the falling edge of clk, when
p1 falls, so the stage that follows must sample on that edge with no added delay. The testbenches
sample the output at the falling edge of the clk pin.

Each section is the low-pass biquad of the master's thesis "A High Bandwidth Switched-capacitor
Low-pass Filter and Built-in-self-test Circuit" (section 3.2.2, Figure 3.28), with
H(z) = -K1 K3 z / ((1 + K4) z^2 + (K2 K3 - K4 - 2) z + 1). Each section inverts, so the cascade does
not. `scripts/zdesign.py` places the Butterworth poles exactly in the z-plane for -3.01 dB at 500 kHz
and rounds every capacitor to whole units. K1 and K2 of each section use the same number of units,
so DC gain is a matched ratio of one. The first integrator of each section is scaled so that it never
swings more than the section's output. It also writes `design/capbanks.spice` and prints the
integrator states that the testbenches preload.

| section | Q | C_A | K1 = K2 | C_B | K3 | K4 |
|---|---|---|---|---|---|---|
| biquad1 | 0.54 | 23 units | 3 units | 9 units | 9 units | 7 units |
| biquad2 | 1.31 | 17 units | 4 units | 26 units | 12 units | 7 units |

With pd high the clock stops at the gate right after the clk pin, every phase is held low, the bias,
vcmgen and the OTAs are off with every gate at a rail, and the integrator reset switches are closed.
After pd falls the bias starts, vcm recharges and the clock runs again. The sequencer synchronises the
release in two stages and keeps rst high for hold cycles, then releases the integrators and raises
ready. The output then follows the filter's step response.

## Limitations

Only biquad1 is drawn. biquad2, the references, the clock generator and the sequencer's cells are
simulated from their schematics with estimated wire loads, and the macro has no layout of its own. The
self-test is not built, and `signoff/pending` lists it.

vcm comes from a plain resistor divider of about 25 uA. In the vcmgen bench, whose sampled nodes are
fixed sources at vdda/2 +-0.3 V, the switches pull vcm away from vdda/2 by 11 mV at tt and 25 mV at
ff_hot. In the whole filter vcm takes a different level in each phase, a square wave at the clock rate,
largest at fast and hot. The filter's rows are met with this error, which moves only the common mode,
but a stage that uses vcm as its own reference sees it.

The design set itself aims beyond the specification's limits when it split the OTAs, and misses four
of them, each listed in `signoff/pending` with its figure. THD at ss_cold on the extracted biquad1 is
-73.6 and -73.9 dBc at 50% duty (aim -75) and -68.7 dBc at 55% duty with vddd at 1.89 V (aim -70), the
row's -60 dBc met at all six points of duty and vddd (`doc/corners.rst`); what is left follows the
balance of the signal-side switches' NMOS and PMOS, which vddd moves; a switch drive on vdda should
remove it, but was not simulated. The power at tt is 3.91 mW (aim 3.5), since the fast second OTAs draw 618 uA each. The offset's
mean and 3 sigma reaches 9.9 mV at ss_cold (aim 8); the model traces its spread to the first OTAs'
folding sources and sinks as much as to their input pairs (`doc/model.rst`). HD2 at tt is
11.7 dB higher extracted than on the schematic (aim 10 dB), both at the floor of the two-period record.

The model puts the dynamic range at 61.6 to 65.3 dB over the corners, against the specification's
stretch row of 66 dB, which gates nothing. At tt about three quarters of the output noise is the OTAs'
sampled thermal noise (`doc/model.rst`). `signoff/pending` keeps the figure as `dynamic_range_aim`.

The dc bench's last ten cycles move by up to 0.117% in the mismatch samples of CI's 4 us runs (0.156%
over the 100 samples of `make mismatch`), against the 0.01% that the design review asked for, and by
0.008 to 0.015% in its nominal runs. It is the ring of the Q 1.31 section, which the offset starts and
the preload does not hold (`doc/corners.rst`).

## Files

| path | contents |
|---|---|
| `design/` | one SPICE subcircuit a block: ota (the precision first OTA), ota_fast (the fast second OTA), bias, vcmgen, switches, bqcore with biquad1 and biquad2, capbanks (generated), clockgen, pdgate, pohlowpass (top) |
| `rtl/sequencer.sv` | wake-up sequencer |
| `layout/` | biquad1's layout script, with its two OTAs, switch row, capacitor array and device shapes |
| `model/` | the filter's model: charge equations, parameters from the model bench, mismatch draws and the datasheet's model curves (`doc/model.rst`) |
| `scripts/` | z-domain design, sequencer synthesis and its SPICE writer, sequencer ready state, layout picture, finger merging, the stability loads from the extraction, the OTAs' mirrored couplings, the THD run's harmonics, the response sweep's decks and table, the mismatch run's statistics, and the datasheet's transistor plots |
| `benches/` | ngspice testbenches, and the measurement scripts under `benches/post/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | tests of the measurement code and the model, with their input files under `tests/cases/` |
| `doc/` | datasheet, design review, design failures, the model, layout, the sequencer, corners, crossings and bench numerics, and the long sweeps outside CI |
