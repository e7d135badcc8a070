Javel ramp: whole channel stepping through codes 0 to 15
* ------------------------------------------------------------------------------
* ramp.spice   Channel with the pointer on the code ramp
* ------------------------------------------------------------------------------
* Every code plays 8 clocks in the array. Code 0 starts at 996.5625 ns (edge 6)
* and code 15 ends at 21829.896 ns (edge 134). The run stops one clock later.

.include inc/ramp_channel.spice

.control
* At ss_cold the operating point otherwise fails every stepping method, and
* ngspice's transient fallback leaves the channel unsettled at code 0.
.include inc/held_clock_guess.spice

save v(outp) v(outn)
tran 1n 21.992656e-6 0 10n

set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(outp) v(outn)
.endc
.end
