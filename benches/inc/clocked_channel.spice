* ------------------------------------------------------------------------------
* clocked_channel.spice   Channel at code 7 with the running clock
* ------------------------------------------------------------------------------
* The deck drives the pointer outputs sel0 to sel14. The driver nodes are held
* at their .ic values through the initial operating point, so the latches
* start in the state of code 7.

.include ../../spice/javel_dac.spice
.include channel_fixture.spice
.param static_code=7 clock_high=0
.include nodeset_static.spice
.include nodeset_analog.spice

* clock, 6.144 MHz, 200 ps edges through 50 Ohm
.param clock_start=81.38n clock_held=0
vclk clk_source 0 pulse(0 {vdig} {clock_held ? 1 : clock_start} 200p 200p 81.18n 162.76n)
rclk clk_source clk 50
