Long sweeps
===========

Two runs take too long for CI and are made by hand from make: the whole filter's frequency response on
transistors, and the dc bench over 100 mismatch samples. Both run at tt through ``signoff sim`` on
``signoff/pohlowpass.toml`` or a configuration that includes it, so the netlist is put together as in CI.
biquad1 is simulated from its extraction with the fingers merged (``make layout``), and every other block
from its schematic with estimated wire loads. Every figure below is therefore "extracted" in the sense of
the README's results table.

Frequency response on transistors
---------------------------------

``make response-sweep`` measures the gain at 50, 200, 400, 500 and 700 kHz and 1, 1.5 and 2 MHz
(``SWEEP_TONES``) and compares each with the z-domain design of the drawn unit ratios, which
``scripts/zdesign.py`` gives (``section_response`` with the ``realised`` K values of both sections).

The CI response bench (``benches/response.sp``) is left as it is. ``scripts/response_sweep.py`` writes a
copy of it for each tone to ``build/sweep/tone_*.sp``, in which only the tone, the preload from
``scripts/zdesign.py --preload FREQ 0.6`` and the length of the run change. It also writes
``build/sweep/response_sweep.toml``, which includes ``signoff/pohlowpass.toml`` and lists the copies as
benches, so they get the same cells, biquad1's extraction among them. The target then runs

.. code-block:: sh

   signoff sim build/sweep/response_sweep.toml tone_50k tone_200k ... tone_2000k --corner tt --samples 0 \
     -j $(JOBS) --out build/sweep/out

and prints the table from each run's figures, writing the measured gains to
``build/sweep/out/tones.csv`` for the model's plot (``doc/model.rst``). The copy at 500 kHz is the CI deck to the byte, which
``tests/test_response_sweep.py`` checks.

Every copy is measured by ``benches/post/tone.py``, which takes the tone and fits it as
``benches/post/response.py`` does: the differential output is sampled at each clock fall, and a
least-squares fit of DC and a sine of the known frequency, over whole tone periods after 5 us, gives
its amplitude against the source's. The CI bench's 7 us run holds one 500 kHz period in its record, but
most tones don't fit a whole number of periods into 2 us of 10 MHz samples. So each record is made of
whole blocks, a block being the fewest clock samples that hold whole tone periods (fs/f in lowest terms,
for example 100 samples and 7 periods at 700 kHz). The record is the fewest blocks that make 20 samples
or more, and the run ends at 5 us plus the record. At 500 kHz this is the CI bench's record. The post
refuses a record that holds no whole block or no whole number of periods.

Results
~~~~~~~

From the tree of commit 6d6fd05 (``make response-sweep JOBS=1``, tt, extracted biquad1). One simulation
ran at a time, beside the three of the mismatch run below on an 8-core machine shared with other
simulations. The target took 24.8 minutes of wall time and 24.6 core-minutes. Every run started on its
preload at the first try.

.. list-table::
   :header-rows: 1

   * - Tone
     - Record
     - Run
     - Transistors
     - z-domain design
     - Difference
     - Residual
   * - 50 kHz
     - 200 samples, 1 period
     - 25 us
     - -0.013 dB
     - 0.002 dB
     - -0.015 dB
     - -95.3 dB
   * - 200 kHz
     - 50 samples, 1 period
     - 10 us
     - 0.002 dB
     - 0.029 dB
     - -0.027 dB
     - -88.0 dB
   * - 400 kHz
     - 25 samples, 1 period
     - 7.5 us
     - -0.668 dB
     - -0.607 dB
     - -0.061 dB
     - -90.7 dB
   * - 500 kHz
     - 20 samples, 1 period
     - 7 us
     - -3.078 dB
     - -3.001 dB
     - -0.078 dB
     - -97.5 dB
   * - 700 kHz
     - 100 samples, 7 periods
     - 15 us
     - -12.036 dB
     - -11.956 dB
     - -0.080 dB
     - -109.1 dB
   * - 1 MHz
     - 20 samples, 2 periods
     - 7 us
     - -23.878 dB
     - -23.804 dB
     - -0.074 dB
     - -108.3 dB
   * - 1.5 MHz
     - 20 samples, 3 periods
     - 7 us
     - -37.219 dB
     - -37.155 dB
     - -0.065 dB
     - -95.2 dB
   * - 2 MHz
     - 20 samples, 4 periods
     - 7 us
     - -46.184 dB
     - -46.128 dB
     - -0.056 dB
     - -115.4 dB

The 500 kHz copy read -3.07841 dB, which is the CI bench's figure at tt (-3.078 dB in the CI run of
acdfda9, and -3.07841 dB in the run of the 7 us bench in ``doc/corners.rst``). A first run of that copy
alone gave the same figure to the last printed digit.

The filter reads 0.015 to 0.080 dB below the design at every tone, so the shape is the design's and the
whole curve is a little low. At low tones the shortfall is about the DC gain's (-0.014 dB at tt in CI),
and it grows to 0.08 dB around the corner. A copy of the response bench at 2 MHz gave -46.2 dB on the
first cut while designing, and this design gives the same, so the filter rejects four times its corner
frequency by 46 dB.

Floor of the measurement
~~~~~~~~~~~~~~~~~~~~~~~~

The residual column is what the output record holds besides DC and the tone (the rms of the fit's
residual, as the peak of a sine), against the input's 0.6 V peak. It lies between -88 and -115 dB, which
is 1 to 24 uV at the output. A gain at that level could not be told from the record's other content,
so that is the floor of the measurement, -95 dB at 1.5 MHz and -115 dB at 2 MHz. Above 1 MHz the tones
stand 84, 58 and 69 dB above their residuals (1, 1.5 and 2 MHz). Even if the whole residual fell on the
tone, it would move those readings by 0.0005, 0.011 and 0.003 dB, far less than the 0.056 to 0.074 dB by
which they differ from the design.

DC gain and offset over 100 mismatch samples
--------------------------------------------

``make mismatch`` runs the dc bench at tt over 100 fixed-seed mismatch samples
(``signoff sim signoff/pohlowpass.toml dc --corner tt --samples 100 -j $(JOBS) --out build/mismatch``) and
leaves every sample's run in ``build/mismatch/spec/dc/tt_sample_N``, whose ``post.log`` holds the dc post's
figures. ``make mismatch-figures`` reads them back (``scripts/mismatch_figures.py``) and prints the table
below. Sigma is taken with n - 1, as signoff takes it for its 3 sigma rows, and the mean and 3 sigma that
the script gives equal those of signoff's table to the printed digit. The datasheet's histograms read
the same folder, so it is kept.

This run supersedes the section "DC gain and offset over 100 mismatch samples" in ``doc/corners.rst``
for the current circuit. That run was made on the circuit of 413cf5d, before the second OTA and with
biquad1 as a schematic.

It ran from the tree of commit f05ec00 (``make mismatch JOBS=3``, tt, extracted biquad1) on an 8-core
machine shared with other simulations, with the response sweep above on a fourth core for 25 of its
minutes. It took 64.3 minutes of wall time and 190.7 core-minutes. Every sample and the nominal run gave
all three figures at the first try, with no repeated start and no failed run. signoff's table marks the
two rows "met on the schematic", but the netlist of every run holds biquad1's extraction (each run's
``cells.spice`` begins with it) and the other blocks' schematics, as in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Least and greatest sample
     - Limit
   * - DC gain (``gain_db``)
     - -0.01402 dB
     - -0.01377 dB
     - 0.00303 dB
     - -0.02285 dB
     - -0.00468 dB
     - -0.02070 and -0.00704 dB
     - within +-0.15 dB
   * - output offset (``offset_mv``)
     - 0.081 mV
     - 0.074 mV
     - 3.251 mV
     - -9.679 mV
     - 9.827 mV
     - -7.685 and 8.530 mV
     - within +-20 mV
   * - drift over the last ten cycles (``dc_drift_pct``)
     - 0.0079%
     - 0.0378%
     - 0.0269%
     - -0.0429%
     - 0.1185%
     - 0.0055 and 0.1561%
     - 0.01% (design review R5, listed as ``dc_settling``)

Both rows are met. The offset's 3 sigma reaches 9.83 mV, about half its limit, and the gain's -0.0229
dB, 15% of its limit. The first 20 samples give the same -9.8 mV and -0.023 dB as CI's 20-sample rows in
the README's table, and the same largest drift (0.117%), so the fixed seeds are CI's. Between the older
circuit and this one the offset's sigma over 100 samples fell from 3.57 to 3.25 mV, and the gain's mean
moved from -0.0078 to -0.0138 dB.

The drift is a magnitude with a long upper tail, so its mean - 3 sigma is below zero and means nothing.
95 of the 100 samples drift by more than the 0.01% that design review R5 asks for, and 4 by more than
0.1%, the largest by 0.156% (sample 98, with an offset of -0.11 mV). This is more than the 0.117% of CI's
20 samples, and ``dc_settling`` stays listed in ``signoff/pending``. The ring of the Q 1.31 section
that causes it is described in ``doc/corners.rst``.
