* node, extracted by Magic: the MIM in two pieces, 100 fF and 5 fF between the plates
.subckt node dump vssa
X0 vssa dump vssa sky130_fd_pr__res_high_po_2p85 l=42.07
X1 dump vssa sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X2 dump vssa sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 dump vssa 1e-13
Cw1 vssa dump 5e-15
Cw2 dump 0 2e-15
.ends
