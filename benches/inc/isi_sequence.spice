* ------------------------------------------------------------------------------
* isi_sequence.spice   Data sequence of the pattern-framed ISI runs
* ------------------------------------------------------------------------------
* The sequence of scripts/isi_charge.py on node sequence, with 100 ps edges
* 1 ns after the clock of clocked_channel.spice. Array period 0 starts at the
* rising clock edge at 2.5 clock periods; its data is on sel one period
* earlier.

vsequence sequence 0 pwl(
+ 0.0000n 0 1384.4635n 0 1384.5635n {vdig} 1547.2240n {vdig}
+ 1547.3240n 0 2523.7865n 0 2523.8865n {vdig} 2849.3073n {vdig}
+ 2849.4073n 0 3500.3490n 0 3500.4490n {vdig} 4639.6719n {vdig}
+ 4639.7719n 0 4802.4323n 0 4802.5323n {vdig} 5778.9948n {vdig}
+ 5779.0948n 0 6104.5156n 0 6104.6156n {vdig})
