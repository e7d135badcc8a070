.. ------------------------------------------------------------------------------
.. model.rst   Real-number model of the Javel channel
.. ------------------------------------------------------------------------------

===================
Javel channel model
===================

1. Design
=========

The channel model (model/javel_model.sv) is a clocked SystemVerilog model in
real arithmetic. It instantiates rtl/javel_dwa.sv unchanged, so the pointer is
the one that the transistor benches run. Every rising edge ends one clock
period, and the model computes the differential output at that edge from the
units that played during the period.

The array plays sel after ``latency_clocks`` more edges, one for the drivers'
flops. Unit k carries its own current I_k. Because of the dual return-to-zero
cell the charge of a period is I_k T, and the residual ISI scales it by
1 + isi_p_k into P when the unit was on P in the period before, or by
1 + isi_n_k into N when it was on N before. A reference and bias noise r[n]
multiplies every unit current by 1 + r[n].

Each virtual-ground current passes the closed-loop response of its TIA, two
real poles tau and tau2 behind a delay. The current steps ``delay_s`` after
the edge. Each pole is a first-order section, discretised exactly for that
piecewise-constant input, with a = exp(-T/tau) and
a_d = exp(-(T - delay)/tau)::

    y[n] = a y[n-1] + (1 - a_d) x[n] + (a_d - a) x[n-1]

The two sections are added with weights tau / (tau - tau2) and
-tau2 / (tau - tau2), which gives the step response of the two poles in
cascade at every edge. With tau2 = 0 the model has one pole.

Each TIA output is a fifth-order polynomial of its filtered current over
200 uA, and the model prints outp - outn plus the output noise.

Every noise generator (model/javel_noise.sv) has a one-sided density of
white + flicker / f. The white part is a Gaussian sample of variance
white x fs / 2 each clock. The flicker part is a bank of 15 first-order
filters, one pole an octave from 2.5 Hz to 41 kHz, whose sum follows 1/f
within 0.2 dB over 20 Hz to 20 kHz. The samples come from seeded splitmix64
generators through Box-Muller, the cosine and the sine of each draw serving
two samples, so a run is repeatable for a given seed and exact with the
noise off. The bank starts from its stationary spread.

The model holds 32 generators. One adds the output noise of every device
outside the array's sources (TIAs, R_dump, the dummies and the switches that
do not conduct), and one makes the reference's r[n]. Each of the 30 array
sources has its own, a current added to the mean current of its unit's
path, P or N as the unit's data sends it. Source A plays while the clock is
high and B while it is low, and each is dumped in the other half, so a
source reaches the output for half of every period. The sample of a period
is the source's mean current over the whole period, which gives each part
its own weight against a source that conducts for the whole period:

- Flicker. The current hardly moves within a period, so the mean is half of
  it and the flicker coefficient takes a weight of 1/4.
- White. A current of one-sided density S integrated over T/2 and divided by
  T has variance S / 4T, half of the S / 2T of the whole period, so the white
  density takes a weight of 1/2.

Because the sign of each source follows its unit's data, the pointer's
rotation moves most of the array's flicker noise out of the band.

A source's densities come from .noise at code 7 (section 2), summed over the
devices that carry its noise to the output: the source, its cascode and the
switch that conducts (P for units 0 to 6, N for units 7 to 14). These three
carry the source's current, so their noise follows the source's half period
and sign. The other steering switch and the dump switch carry no current in
that half and stay in the output generator with the rest of the channel. The
densities of A come from the clock-high run, those of B from the clock-low
run, in which B steers and A is dumped. Each output-referred density is
turned into a current density through the small-signal gain of the TIA that
the source fed, the slope of that TIA's fitted polynomial at its input
current in the same run (about 3.5 kOhm). The output generator takes the
channel's code 7 noise less the reference's share and less the A sources'
parts.

With ``+mode=held`` the array keeps the static benches' selection of code 7
(units 0 to 6 on P, 7 to 14 on N, no ISI), every A source conducts for the
whole period with weights of 1, and every B source is off. The in-band noise
of that run must then equal the .noise total at code 7 of the same block run.

2. Parameter file
=================

The parameter file holds one ``name value`` pair a line. A missing, unknown or
repeated name, or a value that is not a plain decimal number, stops the run
with an error. The following table lists the names.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Name
     - Unit
     - Meaning
   * - period_s
     - s
     - Clock period T
   * - latency_clocks
     - clocks
     - Edges from sel to the array, 0 to 4 (1 for the drivers' flops)
   * - delay_s
     - s
     - Current step after the edge, 0 to below T
   * - tau_p_s, tau_n_s
     - s
     - Slower closed-loop pole of each TIA
   * - tau2_p_s, tau2_n_s
     - s
     - Faster pole of each TIA, 0 to below tau_p_s and tau_n_s
   * - unit_current_a_0 to unit_current_a_14
     - A
     - Current of each unit
   * - unit_isi_p_0 to unit_isi_p_14
     - 1
     - Share of charge added into P after a period on P
   * - unit_isi_n_0 to unit_isi_n_14
     - 1
     - Share of charge added into N after a period on N
   * - tia_p_c0 to tia_p_c5, tia_n_c0 to tia_n_c5
     - V
     - Polynomial of each TIA output against its input current over 200 uA
   * - noise_white_v2_per_hz, noise_flicker_v2
     - V2/Hz, V2
     - Output noise density white + flicker / f, differential
   * - ref_white_per_hz, ref_flicker
     - 1/Hz, 1
     - Fractional density of r[n], white + flicker / f
   * - source_white_a_0 to source_white_a_14, source_white_b_0 to
       source_white_b_14
     - A2/Hz
     - White current density of each source conducting for a whole period
   * - source_flicker_a_0 to source_flicker_a_14, source_flicker_b_0 to
       source_flicker_b_14
     - A2
     - Flicker coefficient of each source's current (density x f)

tests/cases/model/params_nominal.txt holds an ideal channel: 13.333 uA units,
no ISI, 1.0 V - 0.7 V x I / 200 uA at each TIA, one 160 ns pole, a 1 ns delay
and no noise. tests/cases/model/params_held.txt adds known source densities
to it: white A densities that rise with the unit, flicker on A of units 2
and 11, and large B densities that a held run must not show.

3. Runs
=======

The harness (model/javel_model_tb.sv) releases reset in the low half before
rising edge 5, as the transistor ramp does, and writes one line an edge,
``edge code volts``. The output is the one at the edge, and the code is the
one that the source presents after it. The following table lists the modes.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Mode
     - Code source
     - Noise
   * - ramp
     - benches/sv/javel_ramp.sv with 8 clocks a code. Code k is set at edge
       8k + 4 and played from edge 8k + 6 to edge 8k + 14
     - Off
   * - tone
     - Second-order 4-bit error-feedback modulator with NTF (1 - z^-1)^2,
       1 kHz at -3 dBFS (6144 clocks a cycle)
     - On, seeded by +seed, or off with +noiseless
   * - held
     - None. The array holds code 7 as the static benches set it
     - A sources on all period, B sources off, seeded by +seed

``make model`` builds build/model/javel_model with Verilator. It runs 320,000
edges of the tone with all 32 generators on in about 5.5 s (about 1.0 s with
the two generators of the earlier model), and a held run of eight records in
about 26 s. The commands are::

    build/model/javel_model +mode=ramp +params=PARAMS +out=ramp.txt +edges=140
    build/model/javel_model +mode=tone +params=PARAMS +out=tone.txt +edges=320000 +seed=1
    build/model/javel_model +mode=tone +params=PARAMS +out=thd.txt +edges=315392 +seed=1 +noiseless
    build/model/javel_model +mode=held +params=PARAMS +out=held.txt +edges=2465792 +seed=1

4. Measurements
===============

scripts/sndr.py takes the tone run after its settling edges. It removes the
window-weighted mean, applies a 4-term Blackman-Harris window and sums the
bins whose centres lie from 20 Hz to 20 kHz. The signal is the tone's 7 bins,
the noise under them is taken from the 10 bins on either side, and THD sums
harmonics 2 to 9 inside the band. With 307,200 samples the bins are 20 Hz wide
and the tone falls in bin 50. With ``--records`` the power spectra of that
many consecutive records are averaged before the sums::

    python3 scripts/sndr.py tone.txt --settle 8192 --samples 307200 --records 4

scripts/agree.py reads the transistor ramp record (time, v(outp), v(outn)),
interpolates it at each rising edge and prints the largest difference from the
model as a share of 0.7 V, with the edge where it lies. Each code plays
``--hold`` clocks from ``--from-edge`` on, so its output is read at the next
``--hold`` edges. The script prints the same figure over the first edge of
every code after the first (``agree_first_pct``) and over the last four edges
of every code (``agree_settled_pct``)::

    python3 scripts/agree.py ramp.txt ramp.dat --period 162.760417e-9 \
      --first-edge-time 20e-9 --from-edge 6 --to-edge 134 --hold 8

One record's in-band flicker noise scatters by about 1 dB, because half of it
lies below 630 Hz in a few bins, so the sndr bench averages four records.
White noise scatters by about 0.2 dB in one record.

scripts/inband_noise.py takes the same records of a held run, removes each
record's window-weighted mean, sums the Blackman-Harris power spectrum over
the bins from 20 Hz to 20 kHz, and averages the records. It prints the
in-band noise (``noise_held_uv``) and its distance in dB, either way, from
the .noise total given with ``--static-uv`` (``noise_held_error_db``)::

    python3 scripts/inband_noise.py held.txt --settle 8192 --samples 307200 \
      --records 8 --static-uv 5.133

5. Checks
=========

tests/test_model.py builds the model and runs it. The following table lists
its checks with the nominal parameters unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - Settled ramp levels against 0.7 V x (7.5 - k) / 7.5
     - within 0.1 mV
   * - Step of code 1 through the pole and delay, three edges
     - within 1 nV of the exact step
   * - Step of code 1 through two poles on each side, unequal sides in both
       orders, four edges
     - within 1 nV of the exact step
   * - One unit 1 % high, ISI, TIA curvature, latency 0 and 2, fast pole
     - within 1 nV of a prediction from the pointer rules and the codes
   * - Tone without noise
     - SNDR 119.2 dB, -3.0008 dBFS
   * - Tone with +noiseless and every density set
     - equal to the tone without noise
   * - White output noise, 4 seeds
     - +0.05 dB from density x 20 kHz
   * - Flicker output noise, 32 seeds
     - -0.09 dB from coefficient x ln(1000)
   * - White reference noise, 4 seeds
     - +0.04 dB from density x mean square output x 20 kHz
   * - Held, tests/cases/model/params_held.txt, 4 records, seed 3
     - +0.18 dB from the A densities x 3.5 kOhm squared over the band
       (seeds 4 to 6 gave -0.35, +0.09 and -0.18 dB)
   * - Held with the B densities of params_held.txt alone
     - equal to the run without noise, at code 7
   * - White source noise in the tone, A and B on every unit, 2 seeds
     - -0.05 dB from half of each density x 3.5 kOhm squared x 20 kHz

Every noise figure in the table was read with the generators that serve two
samples from each Box-Muller draw. tests/test_inband_noise.py checks the
in-band power on tones in and out of the band, on white noise of known
density and on averaged records, and a short, garbled or missing record
fails.

6. Benches
==========

Three command benches of signoff/javel.toml run the model
(scripts/model_bench.py). Each first runs benches/model_blocks.spice and
benches/model_charges.spice through ngspice at the corner and mismatch sample
that signoff sets, and scripts/model_params.py turns those runs into the
parameter file (*Javel design notes*, section 10, lists which run gives which
parameter). The following table lists what each bench does next.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Model run
     - Figures
   * - sndr
     - Tone for 8192 settling edges and four records of 307,200, with the
       sample's seed
     - ``sndr_db``
   * - thd
     - Tone without noise for 8192 settling edges and one record of 307,200
     - ``thd_db``, ``signal_dbfs``
   * - ramp
     - The transistor ramp (benches/ramp.spice) first, then the model over
       the same codes, compared over edges 6 to 134. Then the held mode for
       8192 settling edges and eight records of 307,200, with the sample's
       seed
     - ``span_error_pct``, ``agree_pct``, ``agree_first_pct``,
       ``agree_settled_pct``, ``noise_held_uv``, ``noise_held_error_db``

Without noise, the harmonics of the thd bench lie over the modulator's shaped
quantisation noise alone, which is 150 dB or more below the tone in each
harmonic's bins (ss_hot), so one record reads them. Each run folder keeps the
parameter file (params.txt), the model's output (model.dat, and held.dat of
the ramp bench), the logs and the CPU seconds of each block run and model run
(cpu.txt).

7. Agreement with the transistors
=================================

The ramp bench was run with ``signoff sim signoff/javel.toml ramp`` at each
corner without mismatch, on the schematic reference, drivers and TIAs with the
extracted array. The model took two poles and one delay fitted to the
one-unit step at code 7 of each run. The following table gives the differences
from the transistor ramp as a share of 0.7 V.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - agree_pct
     - agree_first_pct
     - agree_settled_pct
   * - tt
     - 0.063% (edge 127)
     - 0.063%
     - 0.006%
   * - ss_hot
     - 0.234% (edge 127)
     - 0.234%
     - 0.012%
   * - ss_cold
     - 0.041% (edge 80)
     - 0.038%
     - 0.022%
   * - ff_cold
     - 0.013% (edge 55)
     - 0.013%
     - 0.004%

The settled edges agree within 0.022% at every corner. At ss_hot and tt the
worst edge is the first after a code step, and its miss grows toward the ends
of the range. At ss_hot it is 0.017% to 0.022% for codes 6 to 9, 0.18% for
code 1 and 0.23% for code 15, where one TIA carries almost none or all of the
array current while the poles are fitted at code 7. At tt the same edges miss
by 0.014% to 0.063%. With one pole at the -3 dB frequency of each TIA, taken from the
earlier block runs at the same corners and compared with the same transistor
ramps, the model missed by 0.376% at ss_hot and 0.157% at tt, and by 0.115%
and 0.043% on settled edges.

8. Noise in the band
====================

The following table splits the in-band noise and distortion of the sndr
bench's tone at ss_hot, mismatch sample 1 (``signoff sim signoff/javel.toml
sndr --corner ss_hot --samples 2``, schematic reference, drivers and TIAs with
the extracted array, figures from the model). Each noise part is the model
run again on the same parameter file and seed with only that part's
generators on, less the run without noise. The last row puts the A sources'
static parts back into the output generator at full weight, as the earlier
model did.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Part
     - Power (uV2)
     - SNDR (dB)
   * - Quantisation and distortion, run without noise
     - 1.22
     - 110.02
   * - Array sources, each through its half period and data sign
     - 5.79
     - 102.43
   * - Output generator (TIAs, dump, dummies, idle switches)
     - 17.02
     - 98.28
   * - Reference and bias, r[n] times the output
     - 37.65
     - 95.00
   * - Whole model
     - 61.60
     - 93.00
   * - Whole model, A sources at full weight in the output generator
     - 71.50
     - 92.35

These figures come from the reference and TIA pair before their noise was
reduced. The datasheet, section 4, gives the same split on the final
circuit, from the whole CI run of 4a1fa50 (34.5 uV2 in all, 95.5 dB).

The array's sources give 5.79 uV2 against 17.2 uV2 of static .noise for the A
sources alone (4.15 uVrms), because the pointer's rotation moves most of their
flicker noise out of the band while their white noise stays. The reference
gives 61% of the band's noise.
