Javel noise: dynamic range at mid-scale by .noise
* ------------------------------------------------------------------------------
* noise.spice   Dynamic range at code 7, reference noise at code 15
* ------------------------------------------------------------------------------
* ngspice's devices are silent in transient and it has no periodic noise
* analysis, so this is a static estimate. One source of each unit conducts all
* the time, which equals the switched pair for white noise and is 3 dB
* pessimistic for flicker noise. The reference's noise cancels at mid-scale
* and scales the whole output at full scale, so it is split at code 15.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=1
.include inc/static_inputs.spice
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

.control
.include inc/analog_guess.spice
op
let code = 7
.include inc/array_currents.spice
set code7_error = "$&code_error"

* 20 Hz to 20 kHz, differential, one summary point for device totals. The input
* source only names the input-referred figure, which is not used.
alter @vvref[acmag]=1
noise v(outp, outn) vvref dec 20 20 20k 1
* the integrated plot is the current one after the analysis
print all > noise_parts.txt
let dr = 20 * log10(0.7 / sqrt(2) / onoise_total)
echo dr_db = $&dr
let total_uv = onoise_total * 1e6
echo noise_total_uv = $&total_uv

* output density, from the spectral plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum

* code 15, from its own guess
alterparam static_code = 15
reset
.include inc/analog_guess.spice
op
let code = 15
.include inc/array_currents.spice
let code_error = (code_error + $code7_error + abs(code_error - $code7_error)) / 2
echo code_error_pct = $&code_error
* The reset dropped the AC magnitude set above, and .noise aborts without it.
alter @vvref[acmag]=1
noise v(outp, outn) vvref dec 20 20 20k 1
print all > noise_parts_code15.txt
let total_uv = onoise_total * 1e6
echo noise_code15_total_uv = $&total_uv
.endc
.end
