Javel model charges: every unit's charge after a 1 and after a 0
* ------------------------------------------------------------------------------
* model_charges.spice   Unit charge, ISI and delay of all 15 units
* ------------------------------------------------------------------------------
* Units 7 to 14 play the sequence of scripts/isi_charge.py and units 0 to 6
* its complement, so the code only moves between 7 and 8 and each unit has
* its P and N patterns framed as in the isi bench. From array period 40 the
* groups swap and play it again, because the settling of the code steps can
* book a share of charge on each group that is not the units' own ISI. The
* second run starts in the state that the first one ends in (units 7 to 14
* on P), so one transient holds both.

.include inc/clocked_channel.spice

* The deck loads with the clock held, so its first solution needs no reset
* (12 s of netlist expansion). A later .param takes the place of the first.
.param clock_held=1

* ------------------------------------------------------------------------------
* Group data
* ------------------------------------------------------------------------------
* The edge times are those of the sequence in isi_sequence.spice, and 40
* array periods (6510.4167 ns) later for the second run.
vfirst first 0 pwl(
+ 0.0000n {vdig} 1384.4635n {vdig} 1384.5635n 0 1547.2240n 0
+ 1547.3240n {vdig} 2523.7865n {vdig} 2523.8865n 0 2849.3073n 0
+ 2849.4073n {vdig} 3500.3490n {vdig} 3500.4490n 0 4639.6719n 0
+ 4639.7719n {vdig} 4802.4323n {vdig} 4802.5323n 0 5778.9948n 0
+ 5779.0948n {vdig} 6104.5156n {vdig} 6104.6156n 0 7894.8802n 0
+ 7894.9802n {vdig} 8057.6407n {vdig} 8057.7407n 0 9034.2032n 0
+ 9034.3032n {vdig} 9359.7240n {vdig} 9359.8240n 0 10010.7657n 0
+ 10010.8657n {vdig} 11150.0886n {vdig} 11150.1886n 0 11312.8490n 0
+ 11312.9490n {vdig} 12289.4115n {vdig} 12289.5115n 0 12614.9323n 0
+ 12615.0323n {vdig})

vsecond second 0 pwl(
+ 0.0000n 0 1384.4635n 0 1384.5635n {vdig} 1547.2240n {vdig}
+ 1547.3240n 0 2523.7865n 0 2523.8865n {vdig} 2849.3073n {vdig}
+ 2849.4073n 0 3500.3490n 0 3500.4490n {vdig} 4639.6719n {vdig}
+ 4639.7719n 0 4802.4323n 0 4802.5323n {vdig} 5778.9948n {vdig}
+ 5779.0948n 0 6104.5156n 0 6104.6156n {vdig} 7894.8802n {vdig}
+ 7894.9802n 0 8057.6407n 0 8057.7407n {vdig} 9034.2032n {vdig}
+ 9034.3032n 0 9359.7240n 0 9359.8240n {vdig} 10010.7657n {vdig}
+ 10010.8657n 0 11150.0886n 0 11150.1886n {vdig} 11312.8490n {vdig}
+ 11312.9490n 0 12289.4115n 0 12289.5115n {vdig} 12614.9323n {vdig}
+ 12615.0323n 0)

* pointer outputs through 500 Ohm
rsel0  first  sel0  500
rsel1  first  sel1  500
rsel2  first  sel2  500
rsel3  first  sel3  500
rsel4  first  sel4  500
rsel5  first  sel5  500
rsel6  first  sel6  500
rsel7  second sel7  500
rsel8  second sel8  500
rsel9  second sel9  500
rsel10 second sel10 500
rsel11 second sel11 500
rsel12 second sel12 500
rsel13 second sel13 500
rsel14 second sel14 500

.options klu
.include inc/isi_transient.spice

.control
* first solution with the clock held low, then the running clock
.include inc/analog_guess.spice
alterparam clock_held = 0
reset
.include inc/unit_switch_saves.spice

* the isi transient's tolerance and steps over both runs
tran 1n 13.6u 0 2n

set wr_singlescale
set wr_vecnames
.include inc/unit_switch_currents.spice
.endc
.end
