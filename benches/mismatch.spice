Javel mismatch: unit 8 current with the reference beside it
* ------------------------------------------------------------------------------
* mismatch.spice   Unit 8 current at the operating point
* ------------------------------------------------------------------------------
* Each run is one mismatch sample. Both sources of unit 8 conduct in either
* clock phase (one steers, one is dumped), so their drain currents together
* are the unit current.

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
echo code_error_pct = $&code_error

let unit = 1e6 * (abs(@m.xdac.xarray.xxmsa8.msky130_fd_pr__pfet_01v8_hvt[id]) + abs(@m.xdac.xarray.xxmsb8.msky130_fd_pr__pfet_01v8_hvt[id]))
echo unit_ua = $&unit
* reference current, the sum of the 14 replica sources
let reference = 0
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr0.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr1.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr2.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr3.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr4.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr5.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr6.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr7.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr8.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr9.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr10.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr11.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr12.msky130_fd_pr__pfet_01v8_hvt[id])
let reference = reference + 1e6 * abs(@m.xdac.xref.xmr13.msky130_fd_pr__pfet_01v8_hvt[id])
echo i_ref_ua = $&reference
.endc
.end
