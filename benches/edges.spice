Javel edges: cascode drain excursion through the switching edges
* ------------------------------------------------------------------------------
* edges.spice   Unit 8 cascode drains across a few clock edges
* ------------------------------------------------------------------------------
* Unit 8 steers to N, then P for one period, then N again, while the other
* units hold code 7. A switch pair that breaks before it makes leaves the
* cascode drain floating, and it rises toward vdda.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=0
* The driver nodes are held at their .ic values through the initial operating
* point, so the latches start in the code's state.
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

* clock, 6.144 MHz, 200 ps edges through 50 Ohm
.param clock_delay=81.38n
vclk clk_source 0 pulse(0 {vdig} {clock_delay} 200p 200p 81.18n 162.76n)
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
rsel9  sel_low  sel9  500
rsel10 sel_low  sel10 500
rsel11 sel_low  sel11 500
rsel12 sel_low  sel12 500
rsel13 sel_low  sel13 500
rsel14 sel_low  sel14 500

* unit 8 selected for one period, 100 ps edges 1 ns after the clock
vsel8 sel8_source 0 pwl(0 0 245.14n 0 245.24n {vdig} 407.90n {vdig} 408.00n 0)
rsel8 sel8_source sel8 500

.control
* The clock stays low through the first solution, which sets the analog
* nodesets so that the transient's operating point needs no gmin stepping.
alterparam clock_delay=1
reset
.include inc/analog_guess.spice
alterparam clock_delay=81.38n
reset

save v(xdac.xarray.nca8) v(xdac.xarray.ncb8)
tran 1n 650n 0 10n

* excursion after the first clock edge, both sources
meas tran drain_a_high max v(xdac.xarray.nca8) from=160n to=650n
meas tran drain_a_low min v(xdac.xarray.nca8) from=160n to=650n
meas tran drain_b_high max v(xdac.xarray.ncb8) from=160n to=650n
meas tran drain_b_low min v(xdac.xarray.ncb8) from=160n to=650n
let swing_a = drain_a_high - drain_a_low
let swing_b = drain_b_high - drain_b_low
let drain_swing_mv = 1000 * (swing_a + swing_b + abs(swing_a - swing_b)) / 2
echo drain_swing_mv = $&drain_swing_mv
.endc
.end
