* Magic's resistance extraction of the flattened strip: a metal4 strip of three
* 10-square pieces at 47 mOhm a square (0.47 Ohm each) from the port at vdda
* through n1 and n2 to n3, and a bypass of 30 squares (1.41 Ohm) from the port
* to n3. XMS0's fingers both draw at n1, XMS1's at n2 and n3, each behind a
* 20 Ohm contact. The well piece t9 ties the bodies to n1.
.subckt strip_flat vdda vbp ns0 ns1
X0 vdda.t1 vbp ns0 vdda.t9 sky130_fd_pr__pfet_01v8_hvt ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=3.35
X1 ns0 vbp vdda.t2 vdda.t9 sky130_fd_pr__pfet_01v8_hvt ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=3.35
X2 vdda.t3 vbp ns1 vdda.t9 sky130_fd_pr__pfet_01v8_hvt ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=3.35
X3 ns1 vbp vdda.t4 vdda.t9 sky130_fd_pr__pfet_01v8_hvt ad=1.74 pd=12.29 as=3.48 ps=24.58 w=12 l=3.35
X4 vdda.t9 vdda.t9 vdda.t9 vdda.t9 sky130_fd_pr__pfet_01v8_hvt ad=3.48 pd=24.58 as=0 ps=0 w=12 l=3.35
R0 vdda vdda.n1 0.47
R1 vdda.n1 vdda.n2 0.47
R2 vdda.n2 vdda.n3 0.47
R3 vdda.n3 vdda 1.41
R4 vdda.t1 vdda.n1 20
R5 vdda.n1 vdda.t2 20
R6 vdda.t3 vdda.n2 20
R7 vdda.n3 vdda.t4 20
R8 vdda.t9 vdda.n1 100
C0 ns0 vdda.n1 1e-15
.ends
