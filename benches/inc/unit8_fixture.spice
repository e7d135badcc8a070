* ------------------------------------------------------------------------------
* unit8_fixture.spice   Channel with unit 8 free, others at code 7
* ------------------------------------------------------------------------------
* The deck drives sel8 through its own 500 Ohm.

.include clocked_channel.spice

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
