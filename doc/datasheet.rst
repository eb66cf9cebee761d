pohlowpass datasheet
====================

pohlowpass is an anti-aliasing filter for a sensor channel, delivered as a hard macro on SKY130. It is
a fully differential fourth-order Butterworth low-pass filter built from switched capacitors, with a
500 kHz corner and unity DC gain, clocked at 10 MHz. Its DC gain is a ratio of matched MIM units and
its offset is set by device matching, so neither needs trimming over -40 to 125 C and 1.71 to 1.89 V.
A power-down pin turns every analog block off, and a wake-up sequencer tells the chip when the output
is valid again.

Block diagram
-------------

::

   vinp, vinn --> biquad1 (Q 0.54, 2 OTAs) --> biquad2 (Q 1.31, 2 OTAs) --> voutp, voutn
                    ^                             ^
   bias ------------+-- vbn, vbp, vbcn, vbcp -----+        (vdda)
   vcmgen ----------+-- vcm ----------------------+
   clockgen --------+-- p1, p1a, p2, p2a and inverses      (vddd)
      ^
   pdgate <-- clk, pd --> kills bias, vcmgen and the OTAs
   sequencer <-- gated clock, pd, hold[4:0] --> rst (integrator reset), ready

Each biquad has a precision first OTA, whose offset reaches the output, and a fast second OTA, which
settles the output in half a clock period. Every integrator samples on its capacitors' bottom plates
with advanced phases, so the charge that the switches inject is signal-independent and cancels
between the two sides.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vinp, vinn
     - in
     - common mode within vcm +-50 mV, 1.2 Vpp differential full scale
     - filter input
   * - voutp, voutn
     - out
     - common mode below vcm by a few tens of millivolts, set by the OTAs' common-mode feedback; up to
       1 pF per side
     - filter output; sample it on the falling edge of clk
   * - vcm
     - out
     - vdda/2 on average, with a ripple at the clock rate in operation; no DC load
     - the filter's own common-mode reference; a stage ahead that uses it sees the ripple
   * - clk
     - in
     - 10 MHz, 45 to 55% duty, vddd levels
     - sampling clock
   * - pd
     - in
     - vddd levels, asynchronous
     - power-down, active high, held high while the supplies ramp
   * - hold[4:0]
     - in
     - static, 20 to 31
     - integrator reset time in clock cycles after power-down release
   * - ready
     - out
     - vddd levels
     - rises when the reset time has ended
   * - vdda
     - supply
     - 1.71 to 1.89 V
     - analog supply
   * - vddd
     - supply
     - 1.71 to 1.89 V
     - clock, gating and logic supply
   * - vss
     - ground
     -
     - the one ground and substrate tie

vddd may lie anywhere in its range independently of vdda, as long as it is not below vdda (that case
was not simulated).

Operation
---------

The filter samples its input once a clock period. The output moves while clk is low and settles
while clk is high. The output moves again within a few nanoseconds after the falling edge of clk, when
p1 falls, so the stage that follows must sample on that edge with no added delay. A sampled output
has no hold step between samples, so the frequency response below is the filter's own, with the
periodic images of a sampled system above 5 MHz. Signals near multiples of 10 MHz alias into the
passband, as for any sampled filter.

Pulling pd high stops the clock at its first gate, turns off the bias, the common-mode reference and
the four OTAs, and closes the integrators' reset switches, which leaves a few nA at tt and 0.09 uA
at ff_hot. Releasing pd restarts the bias and vcm and, after two clock cycles of synchronisation,
the sequencer holds the integrators in reset for hold cycles. It then releases them and raises ready,
and the output follows the filter's step response. With hold at 20 the output is within 1% of its
final value 5.6 us after the release at every corner. pd should be released while clk is low.

Characteristics
---------------

The table holds every row of the specification and the macro's own rows, from the CI run named in
the README. The worst figure is over the corners tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C) and
ff_hot (ff, 1.89 V, 125 C), or over 20 mismatch samples where the row says so. "Extracted" means the
whole filter with biquad1 from its extracted layout and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - DC gain from +-0.5 V
     - within +-0.15 dB
     - -0.015 dB
     - ss_cold
     - extracted
   * - DC gain under mismatch, mean and 3 sigma
     - within +-0.15 dB
     - -0.023 dB
     - tt, 20 samples
     - extracted
   * - output offset, mean and 3 sigma
     - within +-20 mV
     - -9.8 mV
     - tt, 20 samples
     - extracted
   * - gain at 500 kHz
     - -3 dB +-0.5 dB
     - -3.104 dB
     - ss_cold
     - extracted
   * - THD, 1.2 Vpp at 125 kHz
     - -60 dBc or better
     - -73.6 dBc
     - ss_cold
     - extracted
   * - THD at 55% duty, vddd 1.89 V, vdda 1.71 V, ss, -40 C
     - -60 dBc or better
     - -68.7 dBc
     - own corner
     - extracted
   * - wake-up from power-down release, hold 20
     - 12 us or less
     - 5.58 us
     - every corner
     - extracted
   * - power-down supply current
     - 5 uA or less
     - 0.087 uA
     - ff_hot
     - extracted
   * - power in operation
     - 6 mW or less at tt
     - 3.91 mW
     - tt
     - extracted
   * - model against transistors, gain at 500 kHz
     - within +-0.3 dB
     - 0.023 dB
     - ss_cold
     - model and extracted
   * - dynamic range, 1.2 Vpp sine against total output noise (stretch)
     - 66 dB or more
     - 61.6 dB
     - ff_hot
     - model, estimate from .noise plus kT/C
   * - OTA phase margin, worst of eight loops
     - 60 deg or more
     - 74.1 deg
     - ff_hot
     - schematic OTAs, biquad1's extracted wiring
   * - common-mode overshoot after a vcm step
     - 20% or less
     - 0.35%
     - ss_cold
     - schematic OTAs
   * - bias start-up
     - 2 us or less
     - 1.73 us
     - ss_cold
     - schematic
   * - clock edges from release to ready, hold 20
     - exactly 22
     - 22
     - every corner
     - schematic

The dynamic range is the one figure below its aim, and it is a stretch row, which gates nothing. At
tt the model finds three quarters of the output noise in the OTAs' sampled thermal noise
(``doc/model.rst``).

Frequency response
------------------

.. image:: model_response.png

The model's response from 10 kHz to 5 MHz, with parameters from block simulations at tt, and the
gain of transistor tones of the whole filter (biquad1 extracted, tt). At 500 kHz the model reads
-3.068 dB against -3.078 dB on transistors. The design's passband ripple is +0.03 dB near 230
kHz, and 2 MHz is attenuated by 46 dB.

Wake-up
-------

.. image:: wakeup.png

The differential output after power-down release with 0.5 V at the input, at tt on transistors with
biquad1 extracted (the wakeup bench). ready rises at 2.13 us, and the output is within 1% of its final
value from 5.58 us on.

Distortion
----------

.. image:: thd_spectrum.png

The output spectrum of a 1.2 Vpp differential 125 kHz tone over a coherent two-period record, at tt
on transistors with biquad1 extracted (the thd bench): THD -90.3 dBc. The bins away from the
harmonics, near -104 dBc and below, are the floor of the two-period record. At ss_cold the THD is
-73.6 dBc.

Offset and DC gain
------------------

.. image:: mismatch_histograms.png

Output offset and DC gain over 100 mismatch samples at tt on transistors with biquad1 extracted
(``make mismatch``, recorded in ``doc/sweeps.rst``).

.. image:: model_distributions.png

The same two figures from the model, 2000 draws of the kit's mismatch of the MIM units and of every
OTA transistor's threshold.

Noise
-----

.. image:: model_noise.png

The output noise density from the model, an estimate from .noise plus kT/C at tt. The output noise
totals 281 uV rms at tt, 230 uV at ss_cold and 352 uV at ff_hot.

Layout
------

.. image:: biquad1_layout.png

biquad1 as drawn (``doc/layout.rst``): both OTAs, the switches and a common-centroid array of MIM
units with dummies. The other blocks are not drawn yet, so the macro has no outline of its own.
