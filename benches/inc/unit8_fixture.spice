* ------------------------------------------------------------------------------
* unit8_fixture.spice   Channel with unit 8 free, others at code 7
* ------------------------------------------------------------------------------
* The deck drives sel8_source. The driver nodes are held at their .ic values
* through the initial operating point, so the latches start in the code's
* state.

.include ../../spice/javel_dac.spice
.include channel_fixture.spice
.param static_code=7 clock_high=0
.include nodeset_static.spice
.include nodeset_analog.spice

* clock, 6.144 MHz, 200 ps edges through 50 Ohm
.param clock_start=81.38n clock_held=0
vclk clk_source 0 pulse(0 {vdig} {clock_held ? 1 : clock_start} 200p 200p 81.18n 162.76n)
rclk clk_source clk 50

* static units through 500 Ohm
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
rsel8  sel8_source sel8 500
rsel9  sel_low  sel9  500
rsel10 sel_low  sel10 500
rsel11 sel_low  sel11 500
rsel12 sel_low  sel12 500
rsel13 sel_low  sel13 500
rsel14 sel_low  sel14 500
