* dump node with a fixed-width resistor and a MIM of two pieces, as xschem writes them
.subckt node dump vssa
XRD vssa dump vssa sky130_fd_pr__res_high_po_2p85 L=42.07 mult=1 m=1
XCD dump vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2
.ends
