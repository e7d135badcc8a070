v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
javel_tia.sch   Transimpedance amplifier, folded cascode and class-A output
------------------------------------------------------------------------------} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=vdda}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vssa}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vin}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -400 -280 0 0 {name=p110 lab=pd}
T {Bias from ibias} -400 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p6 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 1 {name=p7 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=p8 lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=p9 lab=vssa}
T {W/L 40/4: ibias diode, 26.67 uA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT
L=4
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=p10 lab=tail}
C {devices/lab_pin.sym} 380 0 0 1 {name=p11 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=p12 lab=vssa}
C {devices/lab_pin.sym} 420 0 0 0 {name=p13 lab=vssa}
T {W/L 160/4: tail 4x, VDSAT 0.14 V} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=p14 lab=vbp}
C {devices/lab_pin.sym} 780 0 0 1 {name=p15 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=p16 lab=vssa}
C {devices/lab_pin.sym} 820 0 0 0 {name=p17 lab=vssa}
T {W/L 40/4: 1x into vbp diode} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2
L=4
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p18 lab=vbpc}
C {devices/lab_pin.sym} 1180 0 0 1 {name=p19 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p20 lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p21 lab=vssa}
T {W/L 40/4: 1x into vbpc diode} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP0
L=4
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=p22 lab=vbp}
C {devices/lab_pin.sym} -20 200 0 1 {name=p23 lab=vbp}
C {devices/lab_pin.sym} 20 170 0 0 {name=p24 lab=vdda}
C {devices/lab_pin.sym} 20 200 0 0 {name=p25 lab=vdda}
T {W/L 64/4: vbp diode, matches XMPT density} 40 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPN
L=4
W=64
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 0 {name=p26 lab=vbnc}
C {devices/lab_pin.sym} 380 200 0 1 {name=p27 lab=vbp}
C {devices/lab_pin.sym} 420 170 0 0 {name=p28 lab=vdda}
C {devices/lab_pin.sym} 420 200 0 0 {name=p29 lab=vdda}
T {W/L 64/4: 1x into vbnc diode} 440 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RB
W=2
L=102.8
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 170 0 0 {name=p30 lab=vdda}
C {devices/lab_pin.sym} 800 230 0 0 {name=p31 lab=sb}
C {devices/lab_pin.sym} 780 200 0 1 {name=p32 lab=vssa}
T {16.9k: folding node 0.45 V below vdda} 840 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPB
L=1
W=30
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 0 {name=p33 lab=vbpc}
C {devices/lab_pin.sym} 1180 200 0 1 {name=p34 lab=vbpc}
C {devices/lab_pin.sym} 1220 170 0 0 {name=p35 lab=sb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=p36 lab=vdda}
T {W/L 30/1: half of XMC, same density} 1240 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNB
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=p37 lab=vbnc}
C {devices/lab_pin.sym} -20 400 0 1 {name=p38 lab=vbnc}
C {devices/lab_pin.sym} 20 430 0 0 {name=p39 lab=sn}
C {devices/lab_pin.sym} 20 400 0 0 {name=p40 lab=vssa}
T {W/L 40/1: half of XMNC, same density} 40 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=RN
W=2
L=95.7
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 400 370 0 0 {name=p41 lab=sn}
C {devices/lab_pin.sym} 400 430 0 0 {name=p42 lab=vssa}
C {devices/lab_pin.sym} 380 400 0 1 {name=p43 lab=vssa}
T {15.7k: mirror drains 0.42 V above vssa} 440 440 0 0 0.15 0.15 {}
T {Folded cascode first stage} -400 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M1
L=5
W=1000
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=p44 lab=f1}
C {devices/lab_pin.sym} -20 800 0 1 {name=p45 lab=vin}
C {devices/lab_pin.sym} 20 830 0 0 {name=p46 lab=tail}
C {devices/lab_pin.sym} 20 800 0 0 {name=p47 lab=vssa}
T {W/L 1000/5 lvt: 5000 um2 and noia 9e41 for flicker, tail 0.1 V higher} 40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=M2
L=5
W=1000
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=p48 lab=f2}
C {devices/lab_pin.sym} 380 800 0 1 {name=p49 lab=vcm}
C {devices/lab_pin.sym} 420 830 0 0 {name=p50 lab=tail}
C {devices/lab_pin.sym} 420 800 0 0 {name=p51 lab=vssa}
T {W/L 1000/5: matches XM1} 440 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPT1
L=4
W=256
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 0 0 {name=p52 lab=f1}
C {devices/lab_pin.sym} 780 800 0 1 {name=p53 lab=vbp}
C {devices/lab_pin.sym} 820 770 0 0 {name=p54 lab=vdda}
C {devices/lab_pin.sym} 820 800 0 0 {name=p55 lab=vdda}
T {W/L 256/4: 4x, 107 uA} 840 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MPT2
L=4
W=256
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p56 lab=f2}
C {devices/lab_pin.sym} 1180 800 0 1 {name=p57 lab=vbp}
C {devices/lab_pin.sym} 1220 770 0 0 {name=p58 lab=vdda}
C {devices/lab_pin.sym} 1220 800 0 0 {name=p59 lab=vdda}
T {W/L 256/4: 4x, 107 uA} 1240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MC1
L=1
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p60 lab=d1}
C {devices/lab_pin.sym} -20 1000 0 1 {name=p61 lab=vbpc}
C {devices/lab_pin.sym} 20 970 0 0 {name=p62 lab=f1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=p63 lab=vdda}
T {W/L 60/1: folded cascode, 53 uA} 40 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MC2
L=1
W=60
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1030 0 0 {name=p64 lab=o1}
C {devices/lab_pin.sym} 380 1000 0 1 {name=p65 lab=vbpc}
C {devices/lab_pin.sym} 420 970 0 0 {name=p66 lab=f2}
C {devices/lab_pin.sym} 420 1000 0 0 {name=p67 lab=vdda}
T {W/L 60/1: folded cascode, 53 uA} 440 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNC1
L=1
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 0 0 {name=p68 lab=d1}
C {devices/lab_pin.sym} 780 1000 0 1 {name=p69 lab=vbnc}
C {devices/lab_pin.sym} 820 1030 0 0 {name=p70 lab=e1}
C {devices/lab_pin.sym} 820 1000 0 0 {name=p71 lab=vssa}
T {W/L 80/1: mirror cascode, low VDSAT: 42 mV at 40/1, ff, 125 C, low R, code 0} 840 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNC2
L=1
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 0 {name=p72 lab=o1}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=p73 lab=vbnc}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=p74 lab=e2}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=p75 lab=vssa}
T {W/L 80/1: mirror cascode, low VDSAT: 42 mV at 40/1, ff, 125 C, low R, code 0} 1240 1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MM1
L=8
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 0 {name=p76 lab=e1}
C {devices/lab_pin.sym} -20 1200 0 1 {name=p77 lab=d1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p78 lab=s1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=p79 lab=vssa}
T {W/L 160/8: long L and 3k degeneration for flicker} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MM2
L=8
W=160
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1170 0 0 {name=p80 lab=e2}
C {devices/lab_pin.sym} 380 1200 0 1 {name=p81 lab=d1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=p82 lab=s2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=p83 lab=vssa}
T {W/L 160/8: matches XMM1} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RS1
W=2
L=17.24
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 1170 0 0 {name=p84 lab=s1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=p85 lab=vssa}
C {devices/lab_pin.sym} 780 1200 0 1 {name=p86 lab=vssa}
T {3k: degeneration, 0.16 V} 840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RS2
W=2
L=17.24
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=p87 lab=s2}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=p88 lab=vssa}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=p89 lab=vssa}
T {3k: degeneration, 0.16 V} 1240 1240 0 0 0.15 0.15 {}
T {Class-A output stage} -400 1540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MO
L=1
W=100
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 0 {name=p90 lab=od}
C {devices/lab_pin.sym} -20 1600 0 1 {name=p91 lab=o1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=p92 lab=vssa}
C {devices/lab_pin.sym} 20 1600 0 0 {name=p93 lab=vssa}
T {W/L 100/1: VGS holds MNC2 saturated at 1.00 V; 150/1 left 46 mV at ff, 125 C} 40 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MPO
L=4
W=640
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1630 0 0 {name=p94 lab=od}
C {devices/lab_pin.sym} 380 1600 0 1 {name=p95 lab=vbp}
C {devices/lab_pin.sym} 420 1570 0 0 {name=p96 lab=vdda}
C {devices/lab_pin.sym} 420 1600 0 0 {name=p97 lab=vdda}
T {W/L 640/4: 10x, 267 uA, sources 100 uA at 1.00 V} 440 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 1600 0 0 {name=RZ
W=2
L=4.93
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 1570 0 0 {name=p98 lab=o1}
C {devices/lab_pin.sym} 800 1630 0 0 {name=p99 lab=cz}
C {devices/lab_pin.sym} 780 1600 0 1 {name=p100 lab=vssa}
T {1k: Miller zero} 840 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=p101 lab=cz}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=p102 lab=od}
T {50.9 pF: Miller, crossover under the output pole at hot, low R and C} 1240 1640 0 0 0.15 0.15 {}
C {devices/ammeter.sym} 0 1800 0 0 {name=Vloop savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 0 1770 0 0 {name=p103 lab=od}
C {devices/lab_pin.sym} 0 1830 0 0 {name=p104 lab=out}
T {0 V loop-gain probe} 40 1840 0 0 0.15 0.15 {}
T {Feedback} -400 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RF
W=4
L=41.84
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 2170 0 0 {name=p105 lab=vin}
C {devices/lab_pin.sym} 0 2230 0 0 {name=p106 lab=out}
C {devices/lab_pin.sym} -20 2200 0 1 {name=p107 lab=vssa}
T {3.5k: one R_ref unit, W=4 L=41.84, so full scale tracks the resistor corner} 40 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2200 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 400 2170 0 0 {name=p108 lab=vin}
C {devices/lab_pin.sym} 400 2230 0 0 {name=p109 lab=out}
T {45.6 pF: Rf Cf = 160 ns, 1 MHz} 440 2240 0 0 0.15 0.15 {}
T {Power-down} 2000 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPDP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=p900 lab=pdb}
C {devices/lab_pin.sym} 1980 0 0 1 {name=p901 lab=pd}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=p902 lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 0 {name=p903 lab=vdda}
T {pd input inverter, W 0.84/0.42} 2060 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MPDN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2220 30 0 0 {name=p904 lab=vssa}
C {devices/lab_pin.sym} 2180 0 0 1 {name=p905 lab=pd}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=p906 lab=pdb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=p907 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPIP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=p908 lab=pdi}
C {devices/lab_pin.sym} 1980 200 0 1 {name=p909 lab=pdb}
C {devices/lab_pin.sym} 2020 170 0 0 {name=p910 lab=vdda}
C {devices/lab_pin.sym} 2020 200 0 0 {name=p911 lab=vdda}
T {second inverter: the switch gates see vssa and vdda, never the pin's own ground} 2060 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MPIN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2220 230 0 0 {name=p912 lab=vssa}
C {devices/lab_pin.sym} 2180 200 0 1 {name=p913 lab=pdb}
C {devices/lab_pin.sym} 2220 170 0 0 {name=p914 lab=pdi}
C {devices/lab_pin.sym} 2220 200 0 0 {name=p915 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MSB
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=p916 lab=vbp}
C {devices/lab_pin.sym} 1980 400 0 1 {name=p917 lab=pdb}
C {devices/lab_pin.sym} 2020 370 0 0 {name=p918 lab=vdda}
C {devices/lab_pin.sym} 2020 400 0 0 {name=p919 lab=vdda}
T {W/L 2/0.5: vbp to vdda against about 40 pF of mirror gates, so no PMOS source leaks through the output stage} 2060 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MSI
L=0.5
W=1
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
C {devices/lab_pin.sym} 2020 630 0 0 {name=p920 lab=vssa}
C {devices/lab_pin.sym} 1980 600 0 1 {name=p921 lab=pdi}
C {devices/lab_pin.sym} 2020 570 0 0 {name=p922 lab=ibias}
C {devices/lab_pin.sym} 2020 600 0 0 {name=p923 lab=vssa}
T {W/L 1/0.5: ibias to vssa, tail and NMOS mirrors off} 2060 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MSO
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 2020 830 0 0 {name=p924 lab=vssa}
C {devices/lab_pin.sym} 1980 800 0 1 {name=p925 lab=pdi}
C {devices/lab_pin.sym} 2020 770 0 0 {name=p926 lab=out}
C {devices/lab_pin.sym} 2020 800 0 0 {name=p927 lab=vssa}
T {W/L 0.42/0.5: out to vssa, about 4 kOhm into the 20 pF load; small, so its junction adds nothing to the output} 2060 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MSC
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 2020 1030 0 0 {name=p928 lab=vssa}
C {devices/lab_pin.sym} 1980 1000 0 1 {name=p929 lab=pdi}
C {devices/lab_pin.sym} 2020 970 0 0 {name=p930 lab=o1}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=p931 lab=vssa}
T {W/L 0.42/0.5: o1 to vssa, so both TIAs wake from the same state; left floating, o1 sat 50 mV apart in the two TIAs and their outputs parted by up to 34 mV on the way up} 2060 980 0 0 0.15 0.15 {}
