* ------------------------------------------------------------------------------
* javel_dac.spice   Javel channel: reference, array, drivers, TIAs
* ------------------------------------------------------------------------------
* Wire loads are estimates for the blocks not drawn yet and for the routes
* between blocks. The drawn array brings its own extracted capacitance.

.subckt javel_dac vdda vssa clk
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vref vcm outp outn pd

* reference
xref vdda vssa vref vbp vbcas ibtp ibtn pd javel_ref

* drivers
xdrv vdda vssa clk
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ gpa14 gpa13 gpa12 gpa11 gpa10 gpa9 gpa8 gpa7 gpa6 gpa5 gpa4 gpa3 gpa2 gpa1 gpa0
+ gna14 gna13 gna12 gna11 gna10 gna9 gna8 gna7 gna6 gna5 gna4 gna3 gna2 gna1 gna0
+ gda14 gda13 gda12 gda11 gda10 gda9 gda8 gda7 gda6 gda5 gda4 gda3 gda2 gda1 gda0
+ gpb14 gpb13 gpb12 gpb11 gpb10 gpb9 gpb8 gpb7 gpb6 gpb5 gpb4 gpb3 gpb2 gpb1 gpb0
+ gnb14 gnb13 gnb12 gnb11 gnb10 gnb9 gnb8 gnb7 gnb6 gnb5 gnb4 gnb3 gnb2 gnb1 gnb0
+ gdb14 gdb13 gdb12 gdb11 gdb10 gdb9 gdb8 gdb7 gdb6 gdb5 gdb4 gdb3 gdb2 gdb1 gdb0
+ pd javel_drivers

* array
xarray vdda vssa vbp vbcas vgp vgn
+ gpa14 gpa13 gpa12 gpa11 gpa10 gpa9 gpa8 gpa7 gpa6 gpa5 gpa4 gpa3 gpa2 gpa1 gpa0
+ gna14 gna13 gna12 gna11 gna10 gna9 gna8 gna7 gna6 gna5 gna4 gna3 gna2 gna1 gna0
+ gda14 gda13 gda12 gda11 gda10 gda9 gda8 gda7 gda6 gda5 gda4 gda3 gda2 gda1 gda0
+ gpb14 gpb13 gpb12 gpb11 gpb10 gpb9 gpb8 gpb7 gpb6 gpb5 gpb4 gpb3 gpb2 gpb1 gpb0
+ gnb14 gnb13 gnb12 gnb11 gnb10 gnb9 gnb8 gnb7 gnb6 gnb5 gnb4 gnb3 gnb2 gnb1 gnb0
+ gdb14 gdb13 gdb12 gdb11 gdb10 gdb9 gdb8 gdb7 gdb6 gdb5 gdb4 gdb3 gdb2 gdb1 gdb0
+ javel_array

* transimpedance amplifiers
xtiap vdda vssa vgp vcm outp ibtp pd javel_tia
xtian vdda vssa vgn vcm outn ibtn pd javel_tia

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* bias routes from the reference to the array's edge
cw_vbp   vbp   vssa 0.1p
cw_vbcas vbcas vssa 0.1p

* summing routes from the array's edge to the TIA inputs
cw_vgp vgp vssa 0.1p
cw_vgn vgn vssa 0.1p

* clock tree input
cw_clk clk vssa 0.2p

* power-down line to the four blocks
cw_pd pd vssa 50f

* switch gate routes from the drivers, 20 fF each
cw_gpa14 gpa14 vssa 20f
cw_gpa13 gpa13 vssa 20f
cw_gpa12 gpa12 vssa 20f
cw_gpa11 gpa11 vssa 20f
cw_gpa10 gpa10 vssa 20f
cw_gpa9 gpa9 vssa 20f
cw_gpa8 gpa8 vssa 20f
cw_gpa7 gpa7 vssa 20f
cw_gpa6 gpa6 vssa 20f
cw_gpa5 gpa5 vssa 20f
cw_gpa4 gpa4 vssa 20f
cw_gpa3 gpa3 vssa 20f
cw_gpa2 gpa2 vssa 20f
cw_gpa1 gpa1 vssa 20f
cw_gpa0 gpa0 vssa 20f
cw_gna14 gna14 vssa 20f
cw_gna13 gna13 vssa 20f
cw_gna12 gna12 vssa 20f
cw_gna11 gna11 vssa 20f
cw_gna10 gna10 vssa 20f
cw_gna9 gna9 vssa 20f
cw_gna8 gna8 vssa 20f
cw_gna7 gna7 vssa 20f
cw_gna6 gna6 vssa 20f
cw_gna5 gna5 vssa 20f
cw_gna4 gna4 vssa 20f
cw_gna3 gna3 vssa 20f
cw_gna2 gna2 vssa 20f
cw_gna1 gna1 vssa 20f
cw_gna0 gna0 vssa 20f
cw_gda14 gda14 vssa 20f
cw_gda13 gda13 vssa 20f
cw_gda12 gda12 vssa 20f
cw_gda11 gda11 vssa 20f
cw_gda10 gda10 vssa 20f
cw_gda9 gda9 vssa 20f
cw_gda8 gda8 vssa 20f
cw_gda7 gda7 vssa 20f
cw_gda6 gda6 vssa 20f
cw_gda5 gda5 vssa 20f
cw_gda4 gda4 vssa 20f
cw_gda3 gda3 vssa 20f
cw_gda2 gda2 vssa 20f
cw_gda1 gda1 vssa 20f
cw_gda0 gda0 vssa 20f
cw_gpb14 gpb14 vssa 20f
cw_gpb13 gpb13 vssa 20f
cw_gpb12 gpb12 vssa 20f
cw_gpb11 gpb11 vssa 20f
cw_gpb10 gpb10 vssa 20f
cw_gpb9 gpb9 vssa 20f
cw_gpb8 gpb8 vssa 20f
cw_gpb7 gpb7 vssa 20f
cw_gpb6 gpb6 vssa 20f
cw_gpb5 gpb5 vssa 20f
cw_gpb4 gpb4 vssa 20f
cw_gpb3 gpb3 vssa 20f
cw_gpb2 gpb2 vssa 20f
cw_gpb1 gpb1 vssa 20f
cw_gpb0 gpb0 vssa 20f
cw_gnb14 gnb14 vssa 20f
cw_gnb13 gnb13 vssa 20f
cw_gnb12 gnb12 vssa 20f
cw_gnb11 gnb11 vssa 20f
cw_gnb10 gnb10 vssa 20f
cw_gnb9 gnb9 vssa 20f
cw_gnb8 gnb8 vssa 20f
cw_gnb7 gnb7 vssa 20f
cw_gnb6 gnb6 vssa 20f
cw_gnb5 gnb5 vssa 20f
cw_gnb4 gnb4 vssa 20f
cw_gnb3 gnb3 vssa 20f
cw_gnb2 gnb2 vssa 20f
cw_gnb1 gnb1 vssa 20f
cw_gnb0 gnb0 vssa 20f
cw_gdb14 gdb14 vssa 20f
cw_gdb13 gdb13 vssa 20f
cw_gdb12 gdb12 vssa 20f
cw_gdb11 gdb11 vssa 20f
cw_gdb10 gdb10 vssa 20f
cw_gdb9 gdb9 vssa 20f
cw_gdb8 gdb8 vssa 20f
cw_gdb7 gdb7 vssa 20f
cw_gdb6 gdb6 vssa 20f
cw_gdb5 gdb5 vssa 20f
cw_gdb4 gdb4 vssa 20f
cw_gdb3 gdb3 vssa 20f
cw_gdb2 gdb2 vssa 20f
cw_gdb1 gdb1 vssa 20f
cw_gdb0 gdb0 vssa 20f

* outputs to the pads
cw_outp outp vssa 0.3p
cw_outn outn vssa 0.3p
.ends javel_dac
