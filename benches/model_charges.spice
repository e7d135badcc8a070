Javel model charges: every unit's charge after a 1 and after a 0
* ------------------------------------------------------------------------------
* model_charges.spice   Unit charge, ISI and delay of all 15 units
* ------------------------------------------------------------------------------
* Units 7 to 14 play the sequence of scripts/isi_charge.py and units 0 to 6
* its complement, so the code only moves between 7 and 8 and each unit has
* its P and N patterns framed as in the isi bench. A second run swaps the
* groups, because the settling of the code steps books a share of charge
* on each group that is not the units' own ISI.

.include inc/clocked_channel.spice

* The deck loads with the clock held, so its first solution needs no reset
* (12 s of netlist expansion). A later .param takes the place of the first.
.param clock_held=1

* ------------------------------------------------------------------------------
* Group data
* ------------------------------------------------------------------------------
* The edge times are those of the sequence in isi_sequence.spice. Each group's
* level follows swapped, so both runs come from one netlist.
.param swapped=0
.param first_low={vdig*(1 - swapped)} first_high={vdig*swapped}
.param second_low={vdig*swapped} second_high={vdig*(1 - swapped)}

vfirst first 0 pwl(
+ 0.0000n {first_low} 1384.4635n {first_low} 1384.5635n {first_high} 1547.2240n {first_high}
+ 1547.3240n {first_low} 2523.7865n {first_low} 2523.8865n {first_high} 2849.3073n {first_high}
+ 2849.4073n {first_low} 3500.3490n {first_low} 3500.4490n {first_high} 4639.6719n {first_high}
+ 4639.7719n {first_low} 4802.4323n {first_low} 4802.5323n {first_high} 5778.9948n {first_high}
+ 5779.0948n {first_low} 6104.5156n {first_low} 6104.6156n {first_high})

vsecond second 0 pwl(
+ 0.0000n {second_low} 1384.4635n {second_low} 1384.5635n {second_high} 1547.2240n {second_high}
+ 1547.3240n {second_low} 2523.7865n {second_low} 2523.8865n {second_high} 2849.3073n {second_high}
+ 2849.4073n {second_low} 3500.3490n {second_low} 3500.4490n {second_high} 4639.6719n {second_high}
+ 4639.7719n {second_low} 4802.4323n {second_low} 4802.5323n {second_high} 5778.9948n {second_high}
+ 5779.0948n {second_low} 6104.5156n {second_low} 6104.6156n {second_high})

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
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Units 7 to 14 on the sequence
* ------------------------------------------------------------------------------
run
.include inc/unit_switch_currents.spice
shell mv charges.dat charges_sequence.dat

* ------------------------------------------------------------------------------
* Units 0 to 6 on the sequence
* ------------------------------------------------------------------------------
* The latches start in the code 7 state of units 0 to 6 and take the swapped
* data at the first clock edges, 0.9 us before the first pattern's frame.
* The reset drops the saves, so they are given again.
alterparam swapped = 1
reset
.include inc/unit_switch_saves.spice
run
.include inc/unit_switch_currents.spice
shell mv charges.dat charges_swapped.dat
.endc
.end
