* ------------------------------------------------------------------------------
* ramp_channel.spice   Channel with the pointer playing the code ramp
* ------------------------------------------------------------------------------
* Reset is released in the low half before rising edge 5 (edges at 20 ns plus
* whole clock periods). The ramp source moves to code k at edge 8k + 4 and the
* pointer registers it one edge later. The drivers add one more clock, so the
* array plays code k from edge 8k + 6 to edge 8k + 14.

.include ../../spice/javel_dac.spice
.include channel_fixture.spice

* The pointer holds code 0 through reset, and the clock starts low.
.param static_code=0 clock_high=0
.include nodeset_static.spice
.include nodeset_analog.spice

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
.param period = {1 / 6.144e6}
.param clock_start=20n clock_held=0
vclk clk_source 0 pulse(0 {vdig} {clock_held ? 1 : clock_start} 200p 200p {period / 2 - 200p} {period})
rclk clk_source clk 50

vrst rst_source 0 pwl(0 0 {20n + 4.5 * period} 0 {20n + 4.5 * period + 200p} {vdig})
rrst rst_source rst_n 1k

* ------------------------------------------------------------------------------
* Ramp source and pointer
* ------------------------------------------------------------------------------
* The library has one input vector {rst_n, clk} and one output vector
* {code[3:0], sel[14:0]}.
ain [rst_n clk] [drst_n dclk] logic_in
.model logic_in adc_bridge(in_low = {0.3 * vdig} in_high = {0.7 * vdig})

alogic [drst_n dclk] [dcode3 dcode2 dcode1 dcode0 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] ramp_pointer
.model ramp_pointer d_cosim simulation = "$ROOT/build/cosim/javel_ramp.so"

* Bridges default to 1 ns edges; the logic's drivers give about 100 ps.
aout [dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] [bsel14 bsel13 bsel12 bsel11 bsel10 bsel9 bsel8 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdig} t_rise = 100p t_fall = 100p)

* output driver of the logic
rsel14 bsel14 sel14 300
rsel13 bsel13 sel13 300
rsel12 bsel12 sel12 300
rsel11 bsel11 sel11 300
rsel10 bsel10 sel10 300
rsel9  bsel9  sel9  300
rsel8  bsel8  sel8  300
rsel7  bsel7  sel7  300
rsel6  bsel6  sel6  300
rsel5  bsel5  sel5  300
rsel4  bsel4  sel4  300
rsel3  bsel3  sel3  300
rsel2  bsel2  sel2  300
rsel1  bsel1  sel1  300
rsel0  bsel0  sel0  300

* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the
* run time here; the default of 7 is restored. KLU is safe because no bench
* of the ramp runs .noise.
.options xtrtol=7 klu
