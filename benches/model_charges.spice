Javel model charges: every unit's charge after a 1 and after a 0
* ------------------------------------------------------------------------------
* model_charges.spice   Unit charge, ISI and delay of all 15 units
* ------------------------------------------------------------------------------
* Units 7 to 14 play the sequence of scripts/isi_charge.py and units 0 to 6
* its complement, so the code only moves between 7 and 8 and each unit has
* its P and N patterns framed as in the isi bench. Array period 0 starts at
* the rising clock edge at 2.5 clock periods; its data is on sel one period
* earlier.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=0
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

* clock, 6.144 MHz, 200 ps edges through 50 Ohm
.param clock_start=81.38n clock_held=0
vclk clk_source 0 pulse(0 {vdig} {clock_held ? 1 : clock_start} 200p 200p 81.18n 162.76n)
rclk clk_source clk 50

* sequence and complement, 100 ps edges 1 ns after the clock
vsequence sequence 0 pwl(
+ 0.0000n 0 1384.4635n 0 1384.5635n {vdig} 1547.2240n {vdig}
+ 1547.3240n 0 2523.7865n 0 2523.8865n {vdig} 2849.3073n {vdig}
+ 2849.4073n 0 3500.3490n 0 3500.4490n {vdig} 4639.6719n {vdig}
+ 4639.7719n 0 4802.4323n 0 4802.5323n {vdig} 5778.9948n {vdig}
+ 5779.0948n 0 6104.5156n 0 6104.6156n {vdig})
vcomplement complement 0 pwl(
+ 0.0000n {vdig} 1384.4635n {vdig} 1384.5635n 0 1547.2240n 0
+ 1547.3240n {vdig} 2523.7865n {vdig} 2523.8865n 0 2849.3073n 0
+ 2849.4073n {vdig} 3500.3490n {vdig} 3500.4490n 0 4639.6719n 0
+ 4639.7719n {vdig} 4802.4323n {vdig} 4802.5323n 0 5778.9948n 0
+ 5779.0948n {vdig} 6104.5156n {vdig} 6104.6156n 0)

* pointer outputs through 500 Ohm
rsel0  complement sel0  500
rsel1  complement sel1  500
rsel2  complement sel2  500
rsel3  complement sel3  500
rsel4  complement sel4  500
rsel5  complement sel5  500
rsel6  complement sel6  500
rsel7  sequence   sel7  500
rsel8  sequence   sel8  500
rsel9  sequence   sel9  500
rsel10 sequence   sel10 500
rsel11 sequence   sel11 500
rsel12 sequence   sel12 500
rsel13 sequence   sel13 500
rsel14 sequence   sel14 500

.options klu

.control
.include inc/held_clock_guess.spice
.include inc/unit_switch_saves.spice
tran 1n 7.1u 0 10n

set wr_singlescale
set wr_vecnames
.include inc/unit_switch_currents.spice
.endc
.end
