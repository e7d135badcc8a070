* pair, extracted by Magic: the source in two fingers, one drawn reversed
.subckt pair vdda vssa vbp iop gp
X0 ns0 vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=3 ps=20 w=12 l=3.35
X1 vdda vbp ns0 vdda sky130_fd_pr__pfet_01v8 ad=4 pd=30 as=2 ps=15 w=12 l=3.35
X2 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12 l=3.35
X3 ns0 gp iop vdda sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4 as=1.2 ps=8 w=4 l=0.35
X4 vssa iop vssa sky130_fd_pr__res_high_po w=4 l=59.04
Cw0 iop vssa 2.5e-15
Cw1 ns0 vdda 1.25e-15
.ends
