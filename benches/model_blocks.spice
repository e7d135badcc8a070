Javel model blocks: TIA transfer, closed-loop pole and noise of the channel
* ------------------------------------------------------------------------------
* model_blocks.spice   Static parameters of the channel model
* ------------------------------------------------------------------------------
* The whole channel at its operating point, clock high. Each TIA's transfer
* is swept over the array's full-scale current by a test current drawn from
* its virtual ground, with the array, the dump node and the output load
* attached. A step of one unit's current into each virtual ground gives the
* poles and delay that the model fits at the clock edges. The noise of the
* A sources comes from code 7 with the clock high, that of the B sources
* from code 7 with the clock low.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=1
.include inc/static_inputs.spice
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

* test currents out of the virtual grounds
itestp xdac.vgp vssa dc 0
itestn xdac.vgn vssa dc 0

* one unit up on P and down on N, 100 ns into the step transient
.param step_current=13.33u
istepp vssa xdac.vgp pulse(0 {step_current} 100n 0.1n 0.1n 10u 20u)
istepn xdac.vgn vssa pulse(0 {step_current} 100n 0.1n 0.1n 10u 20u)

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Code 7
* ------------------------------------------------------------------------------
.include inc/analog_guess.spice
op
let code = 7
.include inc/array_currents.spice
echo code_error_pct = $&code_error
echo array_p_a = $&i_p
echo array_n_a = $&i_n

* Transfer of each TIA. The test current spans 0.55 of the corner's full
* scale either way in 23 points, so each input covers -5% to 105% of full
* scale at every corner, which is all that the fit reads. Each point costs
* about half a second, so the sweep holds no more points than the fit needs.
let full_scale_a = i_p + i_n
let sweep_low = -0.55 * full_scale_a
let sweep_high = 0.5501 * full_scale_a
let sweep_step = 0.05 * full_scale_a
set sweep = ( $&sweep_low $&sweep_high $&sweep_step )
dc itestp $sweep[1] $sweep[2] $sweep[3]
wrdata tia_p.dat v(outp)
dc itestn $sweep[1] $sweep[2] $sweep[3]
wrdata tia_n.dat v(outn)

* step response of both TIAs, 15 clocks after the step
tran 2n 2.6u 0 2n
wrdata step.dat v(outp) v(outn)

* Output noise, device parts integrated over the band. Five points a decade
* give the integrated parts of twenty within 1e-6.
alter @vvref[acmag] = 1
noise v(outp, outn) vvref dec 5 20 20k 1
print all > noise_code7.txt
alter @vvref[acmag] = 0

* ------------------------------------------------------------------------------
* Code 7, clock low
* ------------------------------------------------------------------------------
* The B sources steer while the A sources are dumped. The latches need the
* clock-low nodesets and so a reset: with the clock source altered alone,
* every unit's B source steered into P at ff_cold.
alterparam clock_high = 0
reset
op
let code = 7
.include inc/array_currents.spice
echo code_error_low_pct = $&code_error
echo array_p_b = $&i_p
echo array_n_b = $&i_n

alter @vvref[acmag] = 1
noise v(outp, outn) vvref dec 5 20 20k 1
print all > noise_code7_low.txt
alter @vvref[acmag] = 0

* ------------------------------------------------------------------------------
* Code 15
* ------------------------------------------------------------------------------
* Reference noise cancels at mid-scale. At code 15 every unit steers into P,
* so it scales the whole full-scale output. The operating point starts from
* the code 7 guess and reaches the same solution as from a guess of its own
* (-0.699695 V at tt either way), 11 s sooner.
alterparam static_code = 15
alterparam clock_high = 1
reset
op
let code = 15
.include inc/array_currents.spice
echo code_error_code15_pct = $&code_error
let full_scale = v(outp) - v(outn)
echo output_code15_v = $&full_scale

alter @vvref[acmag] = 1
noise v(outp, outn) vvref dec 5 20 20k 1
print all > noise_code15.txt
.endc
.end
