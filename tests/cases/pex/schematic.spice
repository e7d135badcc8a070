* pair of one source, its switch and a dump resistor, as xschem writes them
.subckt pair vdda vssa vbp iop gp
XMS0 ns0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=3.35 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd=1 ps=1 nrd='0.29 / W' nrs='0.29 / W' mult=1 m=1
XSP0 iop gp ns0 vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1 as=1 pd=1 ps=1 mult=1 m=1
XRD vssa iop vssa sky130_fd_pr__res_high_po W=4 L=59.04 mult=1 m=1
.ends
