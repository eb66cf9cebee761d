The filter's model
==================

The model in ``model/`` is the two biquads' charge equations, stepped once a clock period, with the
non-idealities of the transistors put in where they act. It takes every parameter from block
simulations that its own testbench makes at the same corner, and from the capacitors of the netlists
that the filter's testbenches simulate (biquad1 from its extraction, biquad2 from its schematic). It
draws the datasheet's long curves, which no transistor run in CI could afford: the whole frequency
response, the noise density, and the spread of DC gain and offset.

Charge equations
----------------

Voltages are differential and capacitances are per side. A section holds three states at the end of
p2: the first integrator's output ``v1``, the section's output ``y``, and the sample of ``y`` that K2
and the next section take. On p1 the first OTA's summing node g1 collects the charge of K1 (the
input sampled on the last p2) and K2 (the output sampled then). With the OTA's finite gain ``A1``, g1
sits at ``vos1 - v1/A1``, and charge conservation at g1 gives ::

    v1' (CA + Ctot1/A1) = v1 (CA + (CA + Cp1)/A1) - C1 u - C2 y + (C1 + C2) vos1 - q1
    Ctot1 = C1 + C2 + CA + Cp1

where ``Cp1`` is the parasitic capacitance at g1 and at the shared top plate (the extracted wiring
and the input pair's gate capacitance) and ``q1`` any extra charge. On p2 the second OTA takes K3
from ``v1`` and has K4 across its C_B ::

    y' (C4 + CB + Ctot2/A2) = y (CB + (CB + Cp2)/A2) + C3 v1 + (C3 + C4) vos2 - q2
    Ctot2 = C3 + C4 + CB + Cp2

With infinite gain these are the z-domain biquad of the design, -K1 K3 z / ((1 + K4) z^2 + (K2 K3 -
K4 - 2) z + 1), and the model's tests hold them to it within 0.01 dB. The model is affine in its
states and inputs, so ``model.filter.Filter`` builds the state-space matrices by stepping unit
vectors, and takes the transfer from any input, the settled offset and the noise from them.

Settling
~~~~~~~~

A transfer that stops short leaves the fraction ``eps`` of its step, so ``v1_end = v1' + eps (v1 -
v1')``, and likewise for ``y``. ``eps = exp(-t/tau)`` with ``tau = CL_eff/(beta Gm)`` plus the
switches' RC, where ``beta`` is the feedback factor of the phase, ``CL_eff`` the load with the
feedback capacitor's series part, and ``t`` the settling window of 38 ns (half a period less the
non-overlap and the advance at ss_cold, a fixed figure of the clock generator that the model does not
simulate). If the full-scale step at 500 kHz needs more than ``SR tau``, the OTA first slews at
``SR = 2 I_slew/CL_eff`` and the linear part starts later. The hold phase of the first OTA, while K3
samples ``v1``, leaves its own residue, which scales K3. At every corner these residues are below
0.05%, so the model's gain error at 500 kHz comes from the finite gain and the capacitor values.

Offset
~~~~~~

Each OTA's input-referred offset sigma is the root sum of squares of each transistor's threshold
sigma (the kit's ``sw_mm_vth0`` coefficient of its model over the square root of its area) times its
sensitivity, which the block deck measures by raising that transistor's threshold by 1 mV in a DC
servo. The top-plate switches leave half their channel charge at the summing nodes, and the spread
of that charge between the two sides is the gate capacitance times the threshold sigma. An offset at
g1 reaches the output (C1 + C2)/C2 times, about twice; one at g2 only moves ``v1``.

Noise
~~~~~

Noise is an estimate from ``.noise`` plus kT/C. ngspice has no periodic noise analysis, and its
devices are silent in a transient. Each switched capacitor leaves 2 kT/C a side each period (once
sampled, once transferred), as charge at its summing node. Each OTA's input-referred density from
``.noise`` (without KLU) is integrated from 1 kHz to the closed loop's noise bandwidth, pi/2 times its
unity-gain frequency in that phase. At the end of a transfer only the charge that the switched
capacitors carry away stays in the integrator (``(C1 + C2)/CA`` of the noise voltage at g1); the rest
is in the output while it is sampled and gone by the next phase. Every source is white from one
period to the next, flicker noise included in its variance, and reaches the output through its own
transfer function. The dynamic range is a 1.2 Vpp differential sine against the total output noise
over the Nyquist band.

Where the parameters come from
------------------------------

``benches/model_bench.py`` is the command bench ``model``. It lists the filter's blocks as cells,
builds each deck from signoff's header and netlist, and exits non-zero if a simulation or a figure
fails.

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
   * - OTA DC gain, transconductance, slew current
     - ``benches/model_blocks.sp``: both OTAs in the OTA testbench's DC servo (``benches/ota_setup.spice``),
       .ac into 3 pF, .ac into 1 F for Gm at 100 kHz, inputs 0.6 V apart with the outputs held for the
       slew current
   * - OTA input noise
     - the same deck, ``.noise`` on each OTA's output referred to its input by the .ac gain
   * - Offset sensitivities, input-pair capacitance
     - the same deck, one DC solve a transistor; gate capacitance from the operating point
   * - Switch on-resistance, gate capacitance and device sizes
     - the same deck, a unit transmission gate (1/3.6 um) closed at vcm
   * - Unit capacitor
     - the same deck, a 10 x 10 um MIM unit by .ac
   * - Capacitor banks and summing-node wiring
     - biquad1's extracted netlist from signoff, biquad2's schematic with its wire estimates
   * - Mismatch coefficients, temperature
     - the kit's ``models_global.spice`` and the header's ``.temp``
   * - Transistor tone
     - ``benches/response.sp`` as it stands, measured by its own post

The deck's two generated parts (the pair capacitance and the sensitivities) are written in by the
bench from the OTAs' netlists, so a transistor that is added or renamed is covered.

Results
-------

``signoff sim signoff/pohlowpass.toml model --corner C --samples 0`` at each corner, whole filter with
biquad1 extracted, on the tree of commit b056ec1 (about 2.3 minutes a corner, of which 2 minutes are
the tone). The CI runs of 32d6e02 and 74f0aa4 gave the same figures for both rows at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at 500 kHz, model
     - -3.068 dB
     - -3.081 dB
     - -3.070 dB
   * - gain at 500 kHz, transistors
     - -3.078 dB
     - -3.104 dB
     - -3.074 dB
   * - model minus transistors (``model_agreement``, within +-0.3 dB)
     - 0.010 dB
     - 0.023 dB
     - 0.004 dB
   * - dynamic range (``dynamic_range``, stretch 66 dB)
     - 63.6 dB
     - 65.3 dB
     - 61.6 dB
   * - output noise, rms
     - 281 uV
     - 230 uV
     - 352 uV
   * - output offset sigma
     - 2.99 mV
     - 3.08 mV
     - 2.99 mV
   * - input offset sigma of ota and ota_fast
     - 1.04 and 1.30 mV
     - 1.09 and 1.31 mV
     - 1.03 and 1.30 mV
   * - DC gain, model
     - -0.003 dB
     - -0.006 dB
     - -0.002 dB
   * - largest settling residue
     - 0.0004%
     - 0.05%
     - below 0.0001%

The model agrees with the transistors at 500 kHz within 0.023 dB at every corner. Its output offset
sigma of 3.0 mV matches the 3.1 mV of CI's 20 mismatch samples at tt, and it traces it: the first
OTA's 1.04 mV input offset is 0.54 mV from its input pair, 0.70 mV from its PMOS folding sources and
0.54 mV from its NMOS sinks, and each first OTA reaches the output twice. The injection residue adds
0.4 mV. The model's DC gain is 0.01 dB above the transistors' (-0.014 dB at tt), which finite gain
alone does not explain. That part is not modelled.

At tt about three quarters of the output noise is the OTAs' sampled thermal noise, biquad2's second
OTA the largest part (145 uV), and a quarter is kT/C. The dynamic range misses the stretch row's 66
dB by 0.7 to 4.4 dB, and stands in ``signoff/pending`` as ``dynamic_range_aim``. More of it would
take lower-noise OTAs (more current, or narrower bandwidth in the phases that have time to spare).

Against the transistors over frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's parameters at tt (``make model-plots``, run ``build/model_tt``) against the tones
of ``make response-sweep`` (``doc/sweeps.rst``, whole filter with biquad1 extracted, tt):

.. list-table::
   :header-rows: 1

   * - Tone
     - Transistors
     - Model
     - Model minus transistors
   * - 50 kHz
     - -0.013 dB
     - -0.002 dB
     - +0.011 dB
   * - 200 kHz
     - 0.002 dB
     - 0.012 dB
     - +0.011 dB
   * - 400 kHz
     - -0.668 dB
     - -0.657 dB
     - +0.011 dB
   * - 500 kHz
     - -3.078 dB
     - -3.068 dB
     - +0.010 dB
   * - 700 kHz
     - -12.036 dB
     - -12.030 dB
     - +0.006 dB
   * - 1 MHz
     - -23.878 dB
     - -23.877 dB
     - +0.001 dB
   * - 1.5 MHz
     - -37.219 dB
     - -37.227 dB
     - -0.008 dB
   * - 2 MHz
     - -46.184 dB
     - -46.201 dB
     - -0.016 dB

The model stays within 0.016 dB of the transistors up to 2 MHz. In the passband it reads 0.011 dB
high, the same shortfall of the transistors' DC gain that the model does not explain. Over the 100
mismatch samples of ``make mismatch`` (``doc/sweeps.rst``) the transistors' DC gain has a sigma of
3.03 mdB and the offset one of 3.25 mV; the model's 2000 draws give 3.01 mdB and 2.96 mV.

Curves
------

``make model-plots TONES=build/sweep/out/tones.csv`` runs the model bench at tt into
``build/model_tt`` and draws ``doc/model_response.png`` (10 kHz to 5 MHz, with the transistor tones
that ``make response-sweep`` wrote to ``build/sweep/out/tones.csv``), ``doc/model_noise.png`` and
``doc/model_distributions.png`` (2000 draws with seed 1 of the MIM units of K1 and K2, each OTA's
offset and each injection residue). Every plot is labelled as from the model. The committed PNGs come
from the model bench run ``build/model_tt`` on the tree of commit cfce024 and from the tones of the
sweep that ``doc/sweeps.rst`` records.

Tests
-----

``tests/test_model.py``: an ideal cascade and each ideal section reproduce the z-domain design within
0.01 dB from DC to 4.9 MHz; the DC gain with finite gain matches the closed form -C1/(C2 + (C1 + C2)
C4/(C3 A1)), and halving the gain doubles the error; the settling residue matches exp(-t/tau) and the
gain at 500 kHz matches the z-domain design with K1, K2 and K3 scaled by it, and halving Gm takes the
residue to its square root; slewing shortens the window as its formula says; the first OTA's offset
reaches the output twice; the noise of a lone charge equals the sum of squares of its impulse
response; a missing, garbled, non-finite or repeated block figure and a missing capacitor bank fail,
and the input noise is the output noise over the gain interpolated on log axes, refusing a run beyond
the gain's frequencies or a zero gain. The bench reads its logs and records with the posts' own readers
(``printed_figures`` and ``read_data`` in ``benches/post/measure.py``), which have their own tests.

Planted circuit faults
----------------------

Two ``[[fault]]`` entries in ``signoff/pohlowpass.toml`` plant slips that a designer could make in the
circuit, each as a patch that signoff applies to a copy of the project.

``tests/faults/k4_damping_short.patch`` types biquad2's K4 as 6 units instead of 7 in the design
table of ``scripts/zdesign.py`` and regenerates the banks and biquad2 from it, as the generator
writes them. Q rises, and the gain at 500 kHz moves from -3.00 to -1.66 dB in the z-domain design and
the model, and to -1.74 dB on transistors at tt (``signoff sim ... response --corner tt`` on the
patched tree, biquad1 extracted). The model reads biquad2's banks from the same files, so its own
figure moves with the circuit's and ``model_agreement`` holds; the fault is aimed at ``gain_500k``,
which fails at every corner.

``tests/faults/fast_cmfb_sense_on_nb.patch`` ties the fast OTA's two CMFB sense capacitors to nb, the
gate line of the sinks' bias half, in place of cmc, the gate line of their CMFB half. In p2 no
capacitor then ties cmc to the outputs, and the output common mode rings after the stability bench's
50 mV vcm step: 26.8, 30.2 and 31.7% overshoot at tt, ss_cold and ff_hot against the 20% of
``cmfb_stability`` (schematic OTAs, biquad1's extracted wiring, ``signoff sim ... stability`` on the
patched tree), while every loop's phase margin is unchanged. Slips that keep the circuit symmetric
(both sense capacitors on one output, the CMFB's phases swapped) moved no margin by more than about 1
degree and left the step as it was, so the bench cannot catch them. A swapped precharge in the
precision OTA (its switched capacitors' top plates charged to nb and bottom plates to vcm) moved its
output common mode to about 455 mV and the step the wrong way, and the bench first passed it, since
it judged the overshoot alone. Its post now also requires the output common mode within 50 mV of vcm
before and after the step and a move in the step's own direction, so that case gives no figure and
fails both stability rows (tried by hand at tt, schematic OTAs). The clean design sits within 13 mV of
vcm at every corner (CI run of 32d6e02), and the CMFB fault above still gives its overshoot figures at
the three corners with the new check.
