Javel edges: cascode drain excursion through the switching edges
* ------------------------------------------------------------------------------
* edges.spice   Unit 8 cascode drains across a few clock edges
* ------------------------------------------------------------------------------
* Unit 8 steers to N, then P for one period, then N again, while the other
* units hold code 7. A switch pair that breaks before it makes leaves the
* cascode drain floating, and it rises toward vdda.

.include inc/unit8_fixture.spice

* unit 8 selected for one period, 100 ps edges 1 ns after the clock
vsel8 sel8_source 0 pwl(0 0 245.14n 0 245.24n {vdig} 407.90n {vdig} 408.00n 0)
rsel8 sel8_source sel8 500

.control
.include inc/held_clock_guess.spice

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
