Javel isi: unit charge after a 1 against after a 0
* ------------------------------------------------------------------------------
* isi.spice   Pattern-framed unit charge on the whole channel
* ------------------------------------------------------------------------------
* Unit 8 plays the patterns of scripts/isi_charge.py (000100 and 001100 on P,
* their complements on N), each framed by periods that leave its path idle.
* The other units hold code 7. Array period 0 starts at the rising clock edge
* at 2.5 clock periods; its data is on sel8 one period earlier.

.include inc/unit8_fixture.spice

* unit 8 plays the sequence
.include inc/isi_sequence.spice
rsel8 sequence sel8 500

.options klu
.include inc/isi_transient.spice

.control
.include inc/held_clock_guess.spice

save @m.xdac.xarray.xxspa8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xarray.xxspb8.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdac.xarray.xxsna8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xarray.xxsnb8.msky130_fd_pr__pfet_01v8_lvt[id]
run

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
