* two sources of 24 um under schematic names, as scripts/pex_netlist.py writes them
.subckt strip vdda vbp ns0 ns1
XMS0 ns0 vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt l=3.35 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 m=1
XMS1 ns1 vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt l=3.35 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 m=1
C0 ns0 vdda 1e-15
.ends strip
