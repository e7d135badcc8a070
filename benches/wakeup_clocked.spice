Javel clocked wake-up at code 7
* ------------------------------------------------------------------------------
* wakeup_clocked.spice   Power-down cycle with the clock running
* ------------------------------------------------------------------------------
* The pointer outputs hold code 7 through 500 Ohm while the clock runs. pd
* rises at 2 us and falls at 12 us, and the run ends 30 us later, so a
* wake-up is read against the 200 us row only within that window.

.include inc/clocked_channel.spice

* code 7 from unit 0
vselhigh sel_high 0 {vdig}
vsellow  sel_low  0 0
rsel0  sel_high sel0  500
rsel1  sel_high sel1  500
rsel2  sel_high sel2  500
rsel3  sel_high sel3  500
rsel4  sel_high sel4  500
rsel5  sel_high sel5  500
rsel6  sel_high sel6  500
rsel7  sel_low  sel7  500
rsel8  sel_low  sel8  500
rsel9  sel_low  sel9  500
rsel10 sel_low  sel10 500
rsel11 sel_low  sel11 500
rsel12 sel_low  sel12 500
rsel13 sel_low  sel13 500
rsel14 sel_low  sel14 500

.options klu

.control
.include inc/held_clock_guess.spice

* healthy array current from the replica
op
.include inc/array_healthy.spice
set array_healthy = "$&array_healthy"
let array_healthy_ua = 1e6 * array_healthy
echo array_healthy_ua = $&array_healthy_ua

alterparam pd_entry = 2u
alterparam pd_exit = 12u
reset
save v(pd) v(outp) v(outn) v(xdac.vbp) v(xdac.xref.vg)
.include inc/array_output_saves.spice
tran 1n 42u 0 10n
.include inc/array_outputs.spice
let array_ratio = i_array / $array_healthy
let vbp = v(xdac.vbp)
let vg = v(xdac.xref.vg)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pd) v(outp) v(outn) array_ratio vbp vg
.endc
.end
