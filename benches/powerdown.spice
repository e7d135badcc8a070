Javel power-down: supply current, wake-up and pop
* ------------------------------------------------------------------------------
* powerdown.spice   Power-down current, wake-up and pop at code 7
* ------------------------------------------------------------------------------
* The clock is held high with the latches at code 7, as in the static benches.
* With clk high the drivers' clock gate passes the same level in both modes, so
* pd moves no driver node. The transient starts from the healthy operating
* point, enters power-down at pd_entry and leaves it at pd_exit; the wake-up
* and pop figures come from scripts/powerdown.py on powerdown.dat.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=1
.include inc/static_inputs.spice
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

.control
* ------------------------------------------------------------------------------
* Power-down current
* ------------------------------------------------------------------------------
* vdda and the pd driver, pd held at vdig, then the pin left open
alterparam pd_held = 1
reset
op
.include inc/powerdown_current.spice
echo idd_pd_ua = $&idd_pd
print v(xdac.vbp) v(xdac.vbcas) v(xdac.xref.vg) v(xdac.xref.vbo) v(outp) v(outn)

alterparam pd_held = 0
alterparam pd_open = 1
reset
op
let idd_open = 1e6 * abs(i(vdda))
let pd_open = v(pd)
echo idd_open_ua = $&idd_open
echo pd_open_v = $&pd_open

* ------------------------------------------------------------------------------
* Healthy operating point
* ------------------------------------------------------------------------------
alterparam pd_open = 0
reset
.include inc/analog_guess.spice
alterparam pd_entry = 2u
alterparam pd_exit = 32u
reset
op

.include inc/array_healthy.spice
.include inc/array_outputs.spice
let op_error = 100 * (i_array / array_healthy - 1)
set array_healthy = "$&array_healthy"
echo r_ref_ohm = $&r_ref
echo replicas = $&replicas
let array_healthy_ua = 1e6 * array_healthy
echo array_healthy_ua = $&array_healthy_ua
echo op_array_error_pct = $&op_error

* the pull-up's cost in operation, sunk by the pd driver
let pd_pull = 1e6 * abs(i(vpd))
echo pd_pull_ua = $&pd_pull

* ------------------------------------------------------------------------------
* Entry at 2 us, exit at 32 us, 210 us after the exit
* ------------------------------------------------------------------------------
save v(pd) v(outp) v(outn) v(xdac.vbp) v(xdac.vbcas) v(xdac.xref.vg)
.include inc/array_output_saves.spice
tran 0.05u 242u 0 0.1u
.include inc/array_outputs.spice
let array_ratio = i_array / $array_healthy
let vbp = v(xdac.vbp)
let vg = v(xdac.xref.vg)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(pd) v(outp) v(outn) array_ratio vbp vg
.endc
.end
