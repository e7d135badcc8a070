Javel ramp: whole channel stepping through codes 0 to 15
* ------------------------------------------------------------------------------
* ramp.spice   Channel with the pointer on the code ramp
* ------------------------------------------------------------------------------
* Every code plays 8 clocks in the array. Code 0 starts at 996.5625 ns (edge 6)
* and code 15 ends at 21829.896 ns (edge 134). The run stops one clock later.

.include inc/ramp_channel.spice

.control
* The clock stays low through the first solution, which sets the analog
* nodesets; at ss_cold the operating point otherwise fails every stepping
* method and ngspice falls back to a transient that leaves the channel
* unsettled at code 0.
alterparam clock_delay=1
reset
.include inc/analog_guess.spice
alterparam clock_delay=20n
reset

save v(outp) v(outn)
tran 1n 21.992656e-6 0 10n

set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(outp) v(outn)
.endc
.end
