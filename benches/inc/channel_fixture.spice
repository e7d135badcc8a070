* ------------------------------------------------------------------------------
* channel_fixture.spice   Supplies, references and loads of the channel
* ------------------------------------------------------------------------------

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* references through their source impedance
vvref vref_source 0 0.98
rvref vref_source vref 10k
vvcm vcm_source 0 1.0
rvcm vcm_source vcm 1k

* power-down through 500 Ohm, as the pointer outputs
* pd is low unless a deck holds it high (pd_held) or moves it between pd_entry
* and pd_exit; pd_open leaves the pin to the channel's own pull-up.
.param pd_held=0 pd_entry=1 pd_exit=2 pd_open=0
vpd pd_source 0 pwl(0 {vdig*pd_held} {pd_entry} {vdig*pd_held} {pd_entry + 200p} {vdig}
+ {pd_exit} {vdig} {pd_exit + 200p} {vdig*pd_held})
rpd pd_source pd {pd_open ? 1e15 : 500}

* channel
xdac vdda vssa clk
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vref vcm outp outn pd javel_dac

* output loads
rloadp outp vssa 10k
cloadp outp vssa 20p
rloadn outn vssa 10k
cloadn outn vssa 20p
