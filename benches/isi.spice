Javel isi: unit charge after a 1 against after a 0
* ------------------------------------------------------------------------------
* isi.spice   Pattern-framed unit charge on the whole channel
* ------------------------------------------------------------------------------
* Unit 8 plays the patterns of scripts/isi_charge.py (000100 and 001100 on P,
* their complements on N), each framed by periods that leave its path idle.
* The other units hold code 7. Array period 0 starts at the rising clock edge
* at 2.5 clock periods; its data is on sel8 one period earlier.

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

* unit 8 pattern, 100 ps edges 1 ns after the clock
vsel8 sel8_source 0 pwl(
+ 0.0000n 0 1384.4635n 0 1384.5635n {vdig} 1547.2240n {vdig}
+ 1547.3240n 0 2523.7865n 0 2523.8865n {vdig} 2849.3073n {vdig}
+ 2849.4073n 0 3500.3490n 0 3500.4490n {vdig} 4639.6719n {vdig}
+ 4639.7719n 0 4802.4323n 0 4802.5323n {vdig} 5778.9948n {vdig}
+ 5779.0948n 0 6104.5156n 0 6104.6156n {vdig})
rsel8 sel8_source sel8 500

.options klu

.control
* The clock stays low through the first solution, which sets the analog
* nodesets so that the transient's operating point needs no gmin stepping.
alterparam clock_delay=1
reset
.include inc/analog_guess.spice
alterparam clock_delay=81.38n
reset

save @m.xdac.xarray.xxspa8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xarray.xxspb8.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdac.xarray.xxsna8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xarray.xxsnb8.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 7.1u 0 10n

* positive switch currents of unit 8
let i_pa = abs(@m.xdac.xarray.xxspa8.msky130_fd_pr__pfet_01v8_lvt[id])
let i_pb = abs(@m.xdac.xarray.xxspb8.msky130_fd_pr__pfet_01v8_lvt[id])
let i_na = abs(@m.xdac.xarray.xxsna8.msky130_fd_pr__pfet_01v8_lvt[id])
let i_nb = abs(@m.xdac.xarray.xxsnb8.msky130_fd_pr__pfet_01v8_lvt[id])
set wr_singlescale
set wr_vecnames
wrdata isi.dat i_pa i_pb i_na i_nb
.endc
.end
