v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vref}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vbcas}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=ibtp}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=ibtn}
T {Replica and R_ref} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MR0
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=rs0}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l2 lab=vg}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdda}
T {hvt W/L 24/3.35 in two fingers, drawn as the array source: 14 own instances, so their flicker noise is 1/14 of I_ref in power} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -300 0 0 {name=MR1
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l5 lab=rs1}
C {devices/lab_pin.sym} 80 -300 0 1 {name=l6 lab=vg}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MR2
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l9 lab=rs2}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l10 lab=vg}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=MR3
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l13 lab=rs3}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l14 lab=vg}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=MR4
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l17 lab=rs4}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l18 lab=vg}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -300 0 0 {name=MR5
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l21 lab=rs5}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l22 lab=vg}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l24 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MR6
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l25 lab=rs6}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l26 lab=vg}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l28 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MRC0
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l29 lab=vtop}
C {devices/lab_pin.sym} -20 0 0 1 {name=l30 lab=vbcas}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l31 lab=rs0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l32 lab=vdda}
T {W/L 24/0.5 lvt in two fingers: the array cascode} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MRC1
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l33 lab=vtop}
C {devices/lab_pin.sym} 80 0 0 1 {name=l34 lab=vbcas}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l35 lab=rs1}
C {devices/lab_pin.sym} 120 0 0 0 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MRC2
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l37 lab=vtop}
C {devices/lab_pin.sym} 180 0 0 1 {name=l38 lab=vbcas}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l39 lab=rs2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MRC3
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l41 lab=vtop}
C {devices/lab_pin.sym} 280 0 0 1 {name=l42 lab=vbcas}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l43 lab=rs3}
C {devices/lab_pin.sym} 320 0 0 0 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MRC4
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l45 lab=vtop}
C {devices/lab_pin.sym} 380 0 0 1 {name=l46 lab=vbcas}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l47 lab=rs4}
C {devices/lab_pin.sym} 420 0 0 0 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MRC5
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l49 lab=vtop}
C {devices/lab_pin.sym} 480 0 0 1 {name=l50 lab=vbcas}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l51 lab=rs5}
C {devices/lab_pin.sym} 520 0 0 0 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MRC6
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l53 lab=vtop}
C {devices/lab_pin.sym} 580 0 0 1 {name=l54 lab=vbcas}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l55 lab=rs6}
C {devices/lab_pin.sym} 620 0 0 0 {name=l56 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RR1
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l57 lab=vtop}
C {devices/lab_pin.sym} 0 330 0 0 {name=l58 lab=rr1}
C {devices/lab_pin.sym} -20 300 0 1 {name=l59 lab=vssa}
T {R_ref: two strings of 3 units of 3.5 kOhm, 5.25 kOhm for the 14 sources, 4 um wide for 0.1% sigma} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RR2
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l60 lab=rr1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l61 lab=rr2}
C {devices/lab_pin.sym} -20 600 0 1 {name=l62 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RR3
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l63 lab=rr2}
C {devices/lab_pin.sym} 0 930 0 0 {name=l64 lab=vssa}
C {devices/lab_pin.sym} -20 900 0 1 {name=l65 lab=vssa}
C {devices/vsource.sym} 1100 300 0 0 {name=Vloop value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l66 lab=vfb}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l67 lab=vtop}
T {loop probe: 0 V and 0 A, driven in AC by refloop only} 1160 280 0 0 0.2 0.2 {}
C {devices/isource.sym} 1100 600 0 0 {name=Iloop value="dc 0 ac 0"}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l68 lab=vssa}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l69 lab=vfb}
T {OTA} 2200 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=M1
L=16.0
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l70 lab=o1a}
C {devices/lab_pin.sym} 2180 300 0 1 {name=l71 lab=vref}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l72 lab=tail}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l73 lab=vssa}
T {lvt W/L 64/16: 1024 um2 in weak inversion, flicker noise 9e41 against 2.5e42 for nfet_01v8} 2260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 300 0 0 {name=M2
L=16.0
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 0 0 {name=l74 lab=o1}
C {devices/lab_pin.sym} 3280 300 0 1 {name=l75 lab=vfb}
C {devices/lab_pin.sym} 3320 330 0 0 {name=l76 lab=tail}
C {devices/lab_pin.sym} 3320 300 0 0 {name=l77 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M3
L=20.0
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l78 lab=o1a}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l79 lab=o1a}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l81 lab=vdda}
T {W/L 12/20 lvt: low gm against the pair, at the density of M6, and o1 stays above the tail at ss_cold} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=M4
L=20.0
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l82 lab=o1}
C {devices/lab_pin.sym} 3280 0 0 1 {name=l83 lab=o1a}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l84 lab=vdda}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l85 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M5
L=8
W=17.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l86 lab=tail}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l87 lab=vbo}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l88 lab=vssa}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l89 lab=vssa}
T {tail about 8.7 uA at tt: the pair's thermal noise multiplies the full-scale output} 2260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 0 0 0 {name=M6
L=2.0
W=19.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l90 lab=vg}
C {devices/lab_pin.sym} 4380 0 0 1 {name=l91 lab=o1}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l92 lab=vdda}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l93 lab=vdda}
T {W/L 19.8/2 lvt: the load current density, so no systematic offset; its gm sets the second pole, which sees vbp through RF} 4460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=M7
L=8.0
W=144
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l94 lab=vg}
C {devices/lab_pin.sym} 4380 600 0 1 {name=l95 lab=vbo}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l96 lab=vssa}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l97 lab=vssa}
T {sink 9x the bias diode, 1.5x the current of 96/8: 1/gm6 must stay under RZ at ss, low R, 125 C} 4460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5500 0 0 0 {name=RZ
W=1
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5500 -30 0 0 {name=l98 lab=o1}
C {devices/lab_pin.sym} 5500 30 0 0 {name=l99 lab=cz}
C {devices/lab_pin.sym} 5480 0 0 1 {name=l100 lab=vssa}
T {about 6.4 kOhm: sets the loop's high-frequency plateau with the larger pair gm; below 1/gm6 the zero crosses to the right half plane at 125 C} 5560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 300 0 0 {name=CC1 model=cap_mim_m3_1 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 270 0 0 {name=l101 lab=cz}
C {devices/lab_pin.sym} 5500 330 0 0 {name=l102 lab=vg}
T {Miller capacitor, 8 x 20 pF on stacked MIM layers} 5560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 5500 600 0 0 {name=CC2 model=cap_mim_m3_2 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 570 0 0 {name=l103 lab=cz}
C {devices/lab_pin.sym} 5500 630 0 0 {name=l104 lab=vg}
T {Bias and vbcas} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MB1
L=3.35
W=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l105 lab=vbk}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l106 lab=vg}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l108 lab=vdda}
T {half source: I_unit / 2 into the bias diode} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MBD0
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l109 lab=vbk}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l110 lab=vbk}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l112 lab=vssa}
T {bias diode, 10 units} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MBD1
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l113 lab=vbk}
C {devices/lab_pin.sym} 80 1500 0 1 {name=l114 lab=vbk}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l116 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MBD2
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l117 lab=vbk}
C {devices/lab_pin.sym} 180 1500 0 1 {name=l118 lab=vbk}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l119 lab=vssa}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l120 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MBD3
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l121 lab=vbk}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l122 lab=vbk}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l123 lab=vssa}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l124 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MBD4
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 lab=vbk}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l126 lab=vbk}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 lab=vssa}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MBD5
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l129 lab=vbk}
C {devices/lab_pin.sym} 480 1500 0 1 {name=l130 lab=vbk}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l131 lab=vssa}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l132 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MBD6
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l133 lab=vbk}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l134 lab=vbk}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l135 lab=vssa}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MBD7
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l137 lab=vbk}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l138 lab=vbk}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l139 lab=vssa}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l140 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MBD8
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l141 lab=vbk}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l142 lab=vbk}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l143 lab=vssa}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MBD9
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l145 lab=vbk}
C {devices/lab_pin.sym} 880 1500 0 1 {name=l146 lab=vbk}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l147 lab=vssa}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l148 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 1200 0 0 {name=MK1
L=3.35
W=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l149 lab=xk}
C {devices/lab_pin.sym} 1080 1200 0 1 {name=l150 lab=vg}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l152 lab=vdda}
T {half source held in triode at 9/10 of its current} 1160 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1500 0 0 {name=MK2
L=0.5
W=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l153 lab=dk}
C {devices/lab_pin.sym} 1080 1500 0 1 {name=l154 lab=dk}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l155 lab=xk}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l156 lab=vdda}
T {cascode replica at the array current density} 1160 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 1800 0 0 {name=RM
W=1
L=72.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l157 lab=dk}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l158 lab=vbcas}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l159 lab=vssa}
T {sets source VSD - VDSAT to 59 to 101 mV; L 64 left 48 mV at slow, low res, 1.62 V, 125 C} 1160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2100 0 0 {name=MKS0
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 2070 0 0 {name=l160 lab=vbcas}
C {devices/lab_pin.sym} 1080 2100 0 1 {name=l161 lab=vbk}
C {devices/lab_pin.sym} 1120 2130 0 0 {name=l162 lab=vssa}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l163 lab=vssa}
T {sink, 9 units} 1160 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MKS1
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l164 lab=vbcas}
C {devices/lab_pin.sym} 1180 2100 0 1 {name=l165 lab=vbk}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l166 lab=vssa}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l167 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=MKS2
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l168 lab=vbcas}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=l169 lab=vbk}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l170 lab=vssa}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l171 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MKS3
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l172 lab=vbcas}
C {devices/lab_pin.sym} 1380 2100 0 1 {name=l173 lab=vbk}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l174 lab=vssa}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l175 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MKS4
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l176 lab=vbcas}
C {devices/lab_pin.sym} 1480 2100 0 1 {name=l177 lab=vbk}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l178 lab=vssa}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l179 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MKS5
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l180 lab=vbcas}
C {devices/lab_pin.sym} 1580 2100 0 1 {name=l181 lab=vbk}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l182 lab=vssa}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l183 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=MKS6
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 2070 0 0 {name=l184 lab=vbcas}
C {devices/lab_pin.sym} 1680 2100 0 1 {name=l185 lab=vbk}
C {devices/lab_pin.sym} 1720 2130 0 0 {name=l186 lab=vssa}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l187 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MKS7
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l188 lab=vbcas}
C {devices/lab_pin.sym} 1780 2100 0 1 {name=l189 lab=vbk}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l190 lab=vssa}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l191 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2100 0 0 {name=MKS8
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 2070 0 0 {name=l192 lab=vbcas}
C {devices/lab_pin.sym} 1880 2100 0 1 {name=l193 lab=vbk}
C {devices/lab_pin.sym} 1920 2130 0 0 {name=l194 lab=vssa}
C {devices/lab_pin.sym} 1920 2100 0 0 {name=l195 lab=vssa}
T {OTA bias} 3300 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1200 0 0 {name=MO1
L=20.0
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3320 1230 0 0 {name=l196 lab=vbo}
C {devices/lab_pin.sym} 3280 1200 0 1 {name=l197 lab=vssa}
C {devices/lab_pin.sym} 3320 1170 0 0 {name=l198 lab=vdda}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=l199 lab=vdda}
T {start-up and OTA bias, always on, so the loop has no zero-current state} 3360 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1500 0 0 {name=MO2
L=8
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3320 1470 0 0 {name=l200 lab=vbo}
C {devices/lab_pin.sym} 3280 1500 0 1 {name=l201 lab=vbo}
C {devices/lab_pin.sym} 3320 1530 0 0 {name=l202 lab=vssa}
C {devices/lab_pin.sym} 3320 1500 0 0 {name=l203 lab=vssa}
T {OTA bias diode, W 16 with MO1 at twice its width, so M7 mirrors it 9 times and its noise less} 3360 1480 0 0 0.2 0.2 {}
T {Filter and bias outputs} 5500 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 5500 1200 0 0 {name=RF
W=4
L=10.46
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5500 1170 0 0 {name=l204 lab=vg}
C {devices/lab_pin.sym} 5500 1230 0 0 {name=l205 lab=vbp}
C {devices/lab_pin.sym} 5480 1200 0 1 {name=l206 lab=vssa}
T {a quarter R_ref unit: its thermal noise reaches the array unfiltered in band} 5560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 1500 0 0 {name=CF model=cap_mim_m3_1 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5500 1470 0 0 {name=l207 lab=vdda}
C {devices/lab_pin.sym} 5500 1530 0 0 {name=l208 lab=vbp}
T {20 pF to vdda, with about 20 pF of array gate: corner near 4.5 MHz} 5560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6600 1200 0 0 {name=MTP0
L=3.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 6620 1230 0 0 {name=l209 lab=tp0}
C {devices/lab_pin.sym} 6580 1200 0 1 {name=l210 lab=vbp}
C {devices/lab_pin.sym} 6620 1170 0 0 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 6620 1200 0 0 {name=l212 lab=vdda}
T {two source-sized devices, 26.67 uA} 6660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6700 1200 0 0 {name=MTP1
L=3.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 6720 1230 0 0 {name=l213 lab=tp1}
C {devices/lab_pin.sym} 6680 1200 0 1 {name=l214 lab=vbp}
C {devices/lab_pin.sym} 6720 1170 0 0 {name=l215 lab=vdda}
C {devices/lab_pin.sym} 6720 1200 0 0 {name=l216 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 1500 0 0 {name=MTPC0
L=0.5
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 6620 1530 0 0 {name=l217 lab=ibtp}
C {devices/lab_pin.sym} 6580 1500 0 1 {name=l218 lab=vbcas}
C {devices/lab_pin.sym} 6620 1470 0 0 {name=l219 lab=tp0}
C {devices/lab_pin.sym} 6620 1500 0 0 {name=l220 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6700 1500 0 0 {name=MTPC1
L=0.5
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 6720 1530 0 0 {name=l221 lab=ibtp}
C {devices/lab_pin.sym} 6680 1500 0 1 {name=l222 lab=vbcas}
C {devices/lab_pin.sym} 6720 1470 0 0 {name=l223 lab=tp1}
C {devices/lab_pin.sym} 6720 1500 0 0 {name=l224 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7700 1200 0 0 {name=MTN0
L=3.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 7720 1230 0 0 {name=l225 lab=tn0}
C {devices/lab_pin.sym} 7680 1200 0 1 {name=l226 lab=vbp}
C {devices/lab_pin.sym} 7720 1170 0 0 {name=l227 lab=vdda}
C {devices/lab_pin.sym} 7720 1200 0 0 {name=l228 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7800 1200 0 0 {name=MTN1
L=3.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 7820 1230 0 0 {name=l229 lab=tn1}
C {devices/lab_pin.sym} 7780 1200 0 1 {name=l230 lab=vbp}
C {devices/lab_pin.sym} 7820 1170 0 0 {name=l231 lab=vdda}
C {devices/lab_pin.sym} 7820 1200 0 0 {name=l232 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7700 1500 0 0 {name=MTNC0
L=0.5
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 7720 1530 0 0 {name=l233 lab=ibtn}
C {devices/lab_pin.sym} 7680 1500 0 1 {name=l234 lab=vbcas}
C {devices/lab_pin.sym} 7720 1470 0 0 {name=l235 lab=tn0}
C {devices/lab_pin.sym} 7720 1500 0 0 {name=l236 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7800 1500 0 0 {name=MTNC1
L=0.5
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 7820 1530 0 0 {name=l237 lab=ibtn}
C {devices/lab_pin.sym} 7780 1500 0 1 {name=l238 lab=vbcas}
C {devices/lab_pin.sym} 7820 1470 0 0 {name=l239 lab=tn1}
C {devices/lab_pin.sym} 7820 1500 0 0 {name=l240 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -300 0 0 {name=MR7
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l301 lab=rs7}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l302 lab=vg}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l303 lab=vdda}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l304 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=MR8
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l305 lab=rs8}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l306 lab=vg}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l307 lab=vdda}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l308 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=MR9
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l309 lab=rs9}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l310 lab=vg}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l311 lab=vdda}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l312 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -300 0 0 {name=MR10
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l313 lab=rs10}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l314 lab=vg}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l315 lab=vdda}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l316 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=MR11
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l317 lab=rs11}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l318 lab=vg}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l319 lab=vdda}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l320 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -300 0 0 {name=MR12
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l321 lab=rs12}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l322 lab=vg}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l323 lab=vdda}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l324 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=MR13
L=3.35
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l325 lab=rs13}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l326 lab=vg}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l327 lab=vdda}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l328 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MRC7
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l329 lab=vtop}
C {devices/lab_pin.sym} 680 0 0 1 {name=l330 lab=vbcas}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l331 lab=rs7}
C {devices/lab_pin.sym} 720 0 0 0 {name=l332 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MRC8
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l333 lab=vtop}
C {devices/lab_pin.sym} 780 0 0 1 {name=l334 lab=vbcas}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l335 lab=rs8}
C {devices/lab_pin.sym} 820 0 0 0 {name=l336 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MRC9
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l337 lab=vtop}
C {devices/lab_pin.sym} 880 0 0 1 {name=l338 lab=vbcas}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l339 lab=rs9}
C {devices/lab_pin.sym} 920 0 0 0 {name=l340 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MRC10
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l341 lab=vtop}
C {devices/lab_pin.sym} 980 0 0 1 {name=l342 lab=vbcas}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l343 lab=rs10}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l344 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MRC11
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l345 lab=vtop}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l346 lab=vbcas}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l347 lab=rs11}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l348 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MRC12
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l349 lab=vtop}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l350 lab=vbcas}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l351 lab=rs12}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l352 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MRC13
L=0.5
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l353 lab=vtop}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l354 lab=vbcas}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l355 lab=rs13}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l356 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RR4
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l357 lab=vtop}
C {devices/lab_pin.sym} 300 330 0 0 {name=l358 lab=rr3}
C {devices/lab_pin.sym} 280 300 0 1 {name=l359 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RR5
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l360 lab=rr3}
C {devices/lab_pin.sym} 300 630 0 0 {name=l361 lab=rr4}
C {devices/lab_pin.sym} 280 600 0 1 {name=l362 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RR6
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l363 lab=rr4}
C {devices/lab_pin.sym} 300 930 0 0 {name=l364 lab=vssa}
C {devices/lab_pin.sym} 280 900 0 1 {name=l365 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8800 300 0 0 {name=CC3 model=cap_mim_m3_1 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 270 0 0 {name=l366 lab=cz}
C {devices/lab_pin.sym} 8800 330 0 0 {name=l367 lab=vg}
C {sky130_fd_pr/cap_mim_m3_2.sym} 8800 600 0 0 {name=CC4 model=cap_mim_m3_2 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 570 0 0 {name=l368 lab=cz}
C {devices/lab_pin.sym} 8800 630 0 0 {name=l369 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8800 900 0 0 {name=CC5 model=cap_mim_m3_1 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 870 0 0 {name=l370 lab=cz}
C {devices/lab_pin.sym} 8800 930 0 0 {name=l371 lab=vg}
C {sky130_fd_pr/cap_mim_m3_2.sym} 8800 1200 0 0 {name=CC6 model=cap_mim_m3_2 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 1170 0 0 {name=l372 lab=cz}
C {devices/lab_pin.sym} 8800 1230 0 0 {name=l373 lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8800 1500 0 0 {name=CC7 model=cap_mim_m3_1 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 1470 0 0 {name=l374 lab=cz}
C {devices/lab_pin.sym} 8800 1530 0 0 {name=l375 lab=vg}
C {sky130_fd_pr/cap_mim_m3_2.sym} 8800 1800 0 0 {name=CC8 model=cap_mim_m3_2 W=100.0 L=100.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 1770 0 0 {name=l376 lab=cz}
C {devices/lab_pin.sym} 8800 1830 0 0 {name=l377 lab=vg}
