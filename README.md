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
SystemVerilog synthesised to sky130_fd_sc_hd cells and simulated as their transistors. Nothing is drawn
yet.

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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice,
Yosys (with read_slang) and the sky130A kit under `$PDK_ROOT`. Python 3.11 with the packages in
`requirements.txt` runs the measurement scripts and the tests.

| command | what it does |
|---|---|
| `make` | builds the sequencer netlist and runs the filter's testbenches at the typical corner, printing the table of figures |
| `make test` | what CI runs (`.ci/run` calls it): builds from source, runs the measurement tests, runs `signoff run` on `signoff/pohlowpass.toml` and prints the open items |

`signoff run` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Ports

| pin | direction | range | function |
|---|---|---|---|
| vinp, vinn | in | common mode within vcm +-50 mV, 1.2 Vpp differential full scale | filter input |
| voutp, voutn | out | common mode at vcm, up to 1 pF per side | filter output, valid from 10 ns after the rising edge of clk until the falling edge; sample it on the falling edge |
| vcm | out | vdda/2, no DC load | common-mode reference for the stage ahead |
| clk | in | 10 MHz, 45 to 55% duty, vddd levels | sampling clock |
| pd | in | vddd levels, asynchronous | power-down, active high; held high while the supplies ramp |
| hold[4:0] | in | static, 20 to 31 | integrator reset time in clock cycles after power-down release |
| ready | out | vddd levels | rises when the hold count ends |
| vdda | supply | 1.71 to 1.89 V | analog supply |
| vddd | supply | equal to vdda within 20 mV | clock, gating and logic supply |
| vss | ground | | the one ground and substrate tie |

vdda and vddd must come from the same 1.71 to 1.89 V supply. They are separate pins so that the clock
currents return on their own wires, and they may differ by at most 20 mV.

## Operation

The clock generator makes two non-overlapping phases from clk: p1 while clk is high and p2 while clk
is low, each with an advanced copy (p1a, p2a) that opens the top-plate switches about 1.5 ns earlier.
Every sampling capacitor is charged on one phase and dumps its charge on the other. The output
integrator of each biquad transfers charge during p2, so the output moves while clk is low and is held
while clk is high. In the typical-corner response run the output had settled within 0.03 mV by 6 ns
after the rising edge of clk and held until 4 ns after the falling edge, so a following stage should
sample on the falling edge of clk and may add up to about 3 ns of clock delay.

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

## Files

| path | contents |
|---|---|
| `design/` | one SPICE subcircuit a block: ota, bias, vcmgen, switches, bqcore with biquad1 and biquad2, capbanks (generated), clockgen, pdgate, pohlowpass (top) |
| `rtl/sequencer.sv` | wake-up sequencer |
| `scripts/` | z-domain design, sequencer synthesis and its SPICE writer, sequencer ready state |
| `benches/` | ngspice testbenches, and the measurement scripts under `benches/post/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | tests of the measurement code, with their input files under `tests/cases/` |
| `doc/` | design review and design failures |
