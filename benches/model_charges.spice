Javel model charges: every unit's charge after a 1 and after a 0
* ------------------------------------------------------------------------------
* model_charges.spice   Unit charge, ISI and delay of all 15 units
* ------------------------------------------------------------------------------
* Units 7 to 14 play the sequence of scripts/isi_charge.py and units 0 to 6
* its complement, so the code only moves between 7 and 8 and each unit has
* its P and N patterns framed as in the isi bench.

.include inc/clocked_channel.spice
.include inc/isi_sequence.spice

* complement of the sequence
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
.include inc/isi_transient.spice

.control
.include inc/held_clock_guess.spice
.include inc/unit_switch_saves.spice
run

set wr_singlescale
set wr_vecnames
.include inc/unit_switch_currents.spice
.endc
.end
