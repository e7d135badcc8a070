* pair, extracted by Magic: the source in two fingers, one drawn reversed, a
* dummy on vdda, and a dummy switch on iop with its gate on vdda, whose source
* holds the whole diffusion of iop (1.2 of X3, 0.58 of its drain and 0.58 of
* its own source, and 8 + 4.29 + 4.29 um of edge)
.subckt pair vdda vssa vbp iop gp
X0 ns0 vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=3 ps=20 w=12 l=3.35
X1 vdda vbp ns0 vdda sky130_fd_pr__pfet_01v8 ad=4 pd=30 as=2 ps=15 w=12 l=3.35
X2 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12 l=3.35
X3 ns0 gp iop vdda sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4 as=1.2 ps=8 w=4 l=0.35
X4 vssa iop vssa sky130_fd_pr__res_high_po w=4 l=59.04
X5 iop vdda iop vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=2.36 ps=16.58 w=4 l=0.35
Cw0 iop vssa 2.5e-15
Cw1 ns0 vdda 1.25e-15
.ends
