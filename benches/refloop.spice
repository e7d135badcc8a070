Javel reference loop gain
* ------------------------------------------------------------------------------
* refloop.spice   Reference loop phase margin by Tian's probe
* ------------------------------------------------------------------------------
* The loop is broken at the OTA input by the 0 V probe Vloop and the 0 A probe
* Iloop inside javel_ref. They carry no DC value, so the operating point is the
* normal one. Two AC runs drive each in turn, with the whole channel at code 7
* loading the gate lines.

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

* voltage injection, then current injection
alter @v.xdac.xref.vloop[acmag]=1
ac dec 40 10 100meg
set voltage_plot = $curplot
alter @v.xdac.xref.vloop[acmag]=0
alter @i.xdac.xref.iloop[acmag]=1
ac dec 40 10 100meg

* loop gain
let vv = {$voltage_plot}.v(xdac.xref.vfb)
let iv = {$voltage_plot}.i(v.xdac.xref.vloop)
let vi = v(xdac.xref.vfb)
let ii = i(v.xdac.xref.vloop)
let tian = 2 * (iv * vi - vv * ii) + vv + ii
let loop = -1 / (1 - 1 / tian)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi

meas ac ugf_hz when loop_db=0
meas ac phase_ugf find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + phase_ugf
print pm_deg

set wr_singlescale
set wr_vecnames
wrdata refloop.dat loop_db loop_deg
.endc
.end
