v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p557 lab=vdda}
C {devices/iopin.sym} -500 -280 0 0 {name=p558 lab=vssa}
C {devices/ipin.sym} -500 -260 0 0 {name=p559 lab=clk}
C {devices/ipin.sym} -500 -240 0 0 {name=p560 lab=sel[14:0]}
C {devices/opin.sym} -500 -220 0 0 {name=p561 lab=gpa[14:0]}
C {devices/opin.sym} -500 -200 0 0 {name=p562 lab=gna[14:0]}
C {devices/opin.sym} -500 -180 0 0 {name=p563 lab=gda[14:0]}
C {devices/opin.sym} -500 -160 0 0 {name=p564 lab=gpb[14:0]}
C {devices/opin.sym} -500 -140 0 0 {name=p565 lab=gnb[14:0]}
C {devices/opin.sym} -500 -120 0 0 {name=p566 lab=gdb[14:0]}
C {devices/ipin.sym} -500 -100 0 0 {name=p567 lab=pd}
T {Clock input} -60 -110 0 0 0.4 0.4 {}
T {clkb and clk for the NOR gates} -60 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPc1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l192 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l193 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l194 sig_type=std_logic lab=clkg}
C {devices/lab_pin.sym} 20 0 2 0 {name=l195 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNc1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l196 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l197 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 30 2 0 {name=l198 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 0 2 0 {name=l199 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPc2
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 2 0 {name=l200 sig_type=std_logic lab=clkt}
C {devices/lab_pin.sym} 380 0 0 0 {name=l201 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l202 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 0 2 0 {name=l203 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNc2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l204 sig_type=std_logic lab=clkt}
C {devices/lab_pin.sym} 580 0 0 0 {name=l205 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 30 2 0 {name=l206 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 0 2 0 {name=l207 sig_type=std_logic lab=vssa}
T {Overlap generator} -60 280 0 0 0.4 0.4 {}
T {A phase ends only after the other phase has begun, so every switch turns on before its partner turns off. The two light inverters (W 0.42/0.84) and the NOR pull-up set the overlap.} -60 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 390 0 0 {name=MPoaB
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 2 0 {name=l208 sig_type=std_logic lab=offa_x}
C {devices/lab_pin.sym} -20 390 0 0 {name=l209 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} 20 360 2 0 {name=l210 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 390 2 0 {name=l211 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 390 0 0 {name=MPoaA
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 420 2 0 {name=l212 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 180 390 0 0 {name=l213 sig_type=std_logic lab=clkt}
C {devices/lab_pin.sym} 220 360 2 0 {name=l214 sig_type=std_logic lab=offa_x}
C {devices/lab_pin.sym} 220 390 2 0 {name=l215 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=MNoaA
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 420 360 2 0 {name=l216 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 380 390 0 0 {name=l217 sig_type=std_logic lab=clkt}
C {devices/lab_pin.sym} 420 420 2 0 {name=l218 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 390 2 0 {name=l219 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 390 0 0 {name=MNoaB
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 360 2 0 {name=l220 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 580 390 0 0 {name=l221 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} 620 420 2 0 {name=l222 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 390 2 0 {name=l223 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPodB
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 2 0 {name=l224 sig_type=std_logic lab=offd_x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l225 sig_type=std_logic lab=ckhd}
C {devices/lab_pin.sym} 20 490 2 0 {name=l226 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 520 2 0 {name=l227 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MPodA
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 550 2 0 {name=l228 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 180 520 0 0 {name=l229 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 490 2 0 {name=l230 sig_type=std_logic lab=offd_x}
C {devices/lab_pin.sym} 220 520 2 0 {name=l231 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNodA
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 420 490 2 0 {name=l232 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l233 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 420 550 2 0 {name=l234 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 520 2 0 {name=l235 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MNodB
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 490 2 0 {name=l236 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 580 520 0 0 {name=l237 sig_type=std_logic lab=ckhd}
C {devices/lab_pin.sym} 620 550 2 0 {name=l238 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 520 2 0 {name=l239 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MPdh1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 680 2 0 {name=l240 sig_type=std_logic lab=offab}
C {devices/lab_pin.sym} -20 650 0 0 {name=l241 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 20 620 2 0 {name=l242 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 650 2 0 {name=l243 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=MNdh1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 220 620 2 0 {name=l244 sig_type=std_logic lab=offab}
C {devices/lab_pin.sym} 180 650 0 0 {name=l245 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 220 680 2 0 {name=l246 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 650 2 0 {name=l247 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MPdh2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 420 680 2 0 {name=l248 sig_type=std_logic lab=ckhd}
C {devices/lab_pin.sym} 380 650 0 0 {name=l249 sig_type=std_logic lab=offab}
C {devices/lab_pin.sym} 420 620 2 0 {name=l250 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 650 2 0 {name=l251 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MNdh2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 620 620 2 0 {name=l252 sig_type=std_logic lab=ckhd}
C {devices/lab_pin.sym} 580 650 0 0 {name=l253 sig_type=std_logic lab=offab}
C {devices/lab_pin.sym} 620 680 2 0 {name=l254 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 650 2 0 {name=l255 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPdl1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 20 810 2 0 {name=l256 sig_type=std_logic lab=offdb}
C {devices/lab_pin.sym} -20 780 0 0 {name=l257 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 20 750 2 0 {name=l258 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 780 2 0 {name=l259 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=MNdl1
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
spiceprefix=X
}
C {devices/lab_pin.sym} 220 750 2 0 {name=l260 sig_type=std_logic lab=offdb}
C {devices/lab_pin.sym} 180 780 0 0 {name=l261 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 220 810 2 0 {name=l262 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 780 2 0 {name=l263 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=MPdl2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 420 810 2 0 {name=l264 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} 380 780 0 0 {name=l265 sig_type=std_logic lab=offdb}
C {devices/lab_pin.sym} 420 750 2 0 {name=l266 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 780 2 0 {name=l267 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNdl2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 620 750 2 0 {name=l268 sig_type=std_logic lab=ckld}
C {devices/lab_pin.sym} 580 780 0 0 {name=l269 sig_type=std_logic lab=offdb}
C {devices/lab_pin.sym} 620 810 2 0 {name=l270 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 780 2 0 {name=l271 sig_type=std_logic lab=vssa}
T {Phase buffers} -60 1060 0 0 0.4 0.4 {}
T {W 4.0/8.0 for 45 NAND inputs and 0.1 pF of wire on each phase} -60 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1170 0 0 {name=MPbh
L=0.15
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l272 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} -20 1170 0 0 {name=l273 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 20 1140 2 0 {name=l274 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l275 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1170 0 0 {name=MNbh
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 220 1140 2 0 {name=l276 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 180 1170 0 0 {name=l277 sig_type=std_logic lab=offa}
C {devices/lab_pin.sym} 220 1200 2 0 {name=l278 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 1170 2 0 {name=l279 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1170 0 0 {name=MPbl
L=0.15
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1200 2 0 {name=l280 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l281 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 420 1140 2 0 {name=l282 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l283 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1170 0 0 {name=MNbl
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 620 1140 2 0 {name=l284 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 580 1170 0 0 {name=l285 sig_type=std_logic lab=offd}
C {devices/lab_pin.sym} 620 1200 2 0 {name=l286 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1170 2 0 {name=l287 sig_type=std_logic lab=vssa}
T {Flop clocks} -60 1450 0 0 0.4 0.4 {}
T {Taken after the phases, so a flop output moves only after its gating has closed.} -60 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPfa1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1590 2 0 {name=l288 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l289 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l290 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1560 2 0 {name=l291 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MNfa1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 220 1530 2 0 {name=l292 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l293 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 220 1590 2 0 {name=l294 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 1560 2 0 {name=l295 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=MPfa2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1590 2 0 {name=l296 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l297 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l298 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 1560 2 0 {name=l299 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MNfa2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 1530 2 0 {name=l300 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l301 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 620 1590 2 0 {name=l302 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1560 2 0 {name=l303 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1690 0 0 {name=MPfb1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1720 2 0 {name=l304 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} -20 1690 0 0 {name=l305 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 20 1660 2 0 {name=l306 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1690 2 0 {name=l307 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1690 0 0 {name=MNfb1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 220 1660 2 0 {name=l308 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 180 1690 0 0 {name=l309 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 220 1720 2 0 {name=l310 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 1690 2 0 {name=l311 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1690 0 0 {name=MPfb2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1720 2 0 {name=l312 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 380 1690 0 0 {name=l313 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 420 1660 2 0 {name=l314 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 1690 2 0 {name=l315 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 1690 0 0 {name=MNfb2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 1660 2 0 {name=l316 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 580 1690 0 0 {name=l317 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 620 1720 2 0 {name=l318 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 1690 2 0 {name=l319 sig_type=std_logic lab=vssa}
T {Estimated wire loads} -60 1790 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1900 0 0 {name=cw_ckh
m=1
value=100f}
C {devices/lab_pin.sym} 0 1870 2 0 {name=l320 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 0 1930 2 0 {name=l321 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 160 1900 0 0 {name=cw_ckl
m=1
value=100f}
C {devices/lab_pin.sym} 160 1870 2 0 {name=l322 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 160 1930 2 0 {name=l323 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 320 1900 0 0 {name=cw_fa
m=1
value=60f}
C {devices/lab_pin.sym} 320 1870 2 0 {name=l324 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 320 1930 2 0 {name=l325 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 480 1900 0 0 {name=cw_fan
m=1
value=60f}
C {devices/lab_pin.sym} 480 1870 2 0 {name=l326 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 480 1930 2 0 {name=l327 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 640 1900 0 0 {name=cw_fb
m=1
value=60f}
C {devices/lab_pin.sym} 640 1870 2 0 {name=l328 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 640 1930 2 0 {name=l329 sig_type=std_logic lab=vssa}
C {devices/capa.sym} 800 1900 0 0 {name=cw_fbn
m=1
value=60f}
C {devices/lab_pin.sym} 800 1870 2 0 {name=l330 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 800 1930 2 0 {name=l331 sig_type=std_logic lab=vssa}
T {Units} 1400 -210 0 0 0.4 0.4 {}
C {javel_drivers_unit.sym} 1500 -100 0 0 {name=xu0}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l332 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1400 -80 0 0 {name=l333 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1400 -60 0 0 {name=l334 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1400 -40 0 0 {name=l335 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l336 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l337 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l338 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l339 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l340 sig_type=std_logic lab=sel[0]}
C {devices/lab_pin.sym} 1600 -100 2 0 {name=l341 sig_type=std_logic lab=gpa[0]}
C {devices/lab_pin.sym} 1600 -80 2 0 {name=l342 sig_type=std_logic lab=gna[0]}
C {devices/lab_pin.sym} 1600 -60 2 0 {name=l343 sig_type=std_logic lab=gda[0]}
C {devices/lab_pin.sym} 1600 -40 2 0 {name=l344 sig_type=std_logic lab=gpb[0]}
C {devices/lab_pin.sym} 1600 -20 2 0 {name=l345 sig_type=std_logic lab=gnb[0]}
C {devices/lab_pin.sym} 1600 0 2 0 {name=l346 sig_type=std_logic lab=gdb[0]}
C {javel_drivers_unit.sym} 1900 -100 0 0 {name=xu1}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l347 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 -80 0 0 {name=l348 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=l349 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1800 -40 0 0 {name=l350 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1800 -20 0 0 {name=l351 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l352 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1800 20 0 0 {name=l353 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1800 40 0 0 {name=l354 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l355 sig_type=std_logic lab=sel[1]}
C {devices/lab_pin.sym} 2000 -100 2 0 {name=l356 sig_type=std_logic lab=gpa[1]}
C {devices/lab_pin.sym} 2000 -80 2 0 {name=l357 sig_type=std_logic lab=gna[1]}
C {devices/lab_pin.sym} 2000 -60 2 0 {name=l358 sig_type=std_logic lab=gda[1]}
C {devices/lab_pin.sym} 2000 -40 2 0 {name=l359 sig_type=std_logic lab=gpb[1]}
C {devices/lab_pin.sym} 2000 -20 2 0 {name=l360 sig_type=std_logic lab=gnb[1]}
C {devices/lab_pin.sym} 2000 0 2 0 {name=l361 sig_type=std_logic lab=gdb[1]}
C {javel_drivers_unit.sym} 2300 -100 0 0 {name=xu2}
C {devices/lab_pin.sym} 2200 -100 0 0 {name=l362 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2200 -80 0 0 {name=l363 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2200 -60 0 0 {name=l364 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2200 -40 0 0 {name=l365 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2200 -20 0 0 {name=l366 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l367 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2200 20 0 0 {name=l368 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 40 0 0 {name=l369 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2200 60 0 0 {name=l370 sig_type=std_logic lab=sel[2]}
C {devices/lab_pin.sym} 2400 -100 2 0 {name=l371 sig_type=std_logic lab=gpa[2]}
C {devices/lab_pin.sym} 2400 -80 2 0 {name=l372 sig_type=std_logic lab=gna[2]}
C {devices/lab_pin.sym} 2400 -60 2 0 {name=l373 sig_type=std_logic lab=gda[2]}
C {devices/lab_pin.sym} 2400 -40 2 0 {name=l374 sig_type=std_logic lab=gpb[2]}
C {devices/lab_pin.sym} 2400 -20 2 0 {name=l375 sig_type=std_logic lab=gnb[2]}
C {devices/lab_pin.sym} 2400 0 2 0 {name=l376 sig_type=std_logic lab=gdb[2]}
C {javel_drivers_unit.sym} 2700 -100 0 0 {name=xu3}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l377 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=l378 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2600 -60 0 0 {name=l379 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2600 -40 0 0 {name=l380 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2600 -20 0 0 {name=l381 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2600 0 0 0 {name=l382 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2600 20 0 0 {name=l383 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2600 40 0 0 {name=l384 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2600 60 0 0 {name=l385 sig_type=std_logic lab=sel[3]}
C {devices/lab_pin.sym} 2800 -100 2 0 {name=l386 sig_type=std_logic lab=gpa[3]}
C {devices/lab_pin.sym} 2800 -80 2 0 {name=l387 sig_type=std_logic lab=gna[3]}
C {devices/lab_pin.sym} 2800 -60 2 0 {name=l388 sig_type=std_logic lab=gda[3]}
C {devices/lab_pin.sym} 2800 -40 2 0 {name=l389 sig_type=std_logic lab=gpb[3]}
C {devices/lab_pin.sym} 2800 -20 2 0 {name=l390 sig_type=std_logic lab=gnb[3]}
C {devices/lab_pin.sym} 2800 0 2 0 {name=l391 sig_type=std_logic lab=gdb[3]}
C {javel_drivers_unit.sym} 3100 -100 0 0 {name=xu4}
C {devices/lab_pin.sym} 3000 -100 0 0 {name=l392 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3000 -80 0 0 {name=l393 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3000 -60 0 0 {name=l394 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 3000 -40 0 0 {name=l395 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 3000 -20 0 0 {name=l396 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 3000 0 0 0 {name=l397 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 3000 20 0 0 {name=l398 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3000 40 0 0 {name=l399 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 3000 60 0 0 {name=l400 sig_type=std_logic lab=sel[4]}
C {devices/lab_pin.sym} 3200 -100 2 0 {name=l401 sig_type=std_logic lab=gpa[4]}
C {devices/lab_pin.sym} 3200 -80 2 0 {name=l402 sig_type=std_logic lab=gna[4]}
C {devices/lab_pin.sym} 3200 -60 2 0 {name=l403 sig_type=std_logic lab=gda[4]}
C {devices/lab_pin.sym} 3200 -40 2 0 {name=l404 sig_type=std_logic lab=gpb[4]}
C {devices/lab_pin.sym} 3200 -20 2 0 {name=l405 sig_type=std_logic lab=gnb[4]}
C {devices/lab_pin.sym} 3200 0 2 0 {name=l406 sig_type=std_logic lab=gdb[4]}
C {javel_drivers_unit.sym} 1500 400 0 0 {name=xu5}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l407 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l408 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1400 440 0 0 {name=l409 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l410 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1400 480 0 0 {name=l411 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1400 500 0 0 {name=l412 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l413 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l414 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l415 sig_type=std_logic lab=sel[5]}
C {devices/lab_pin.sym} 1600 400 2 0 {name=l416 sig_type=std_logic lab=gpa[5]}
C {devices/lab_pin.sym} 1600 420 2 0 {name=l417 sig_type=std_logic lab=gna[5]}
C {devices/lab_pin.sym} 1600 440 2 0 {name=l418 sig_type=std_logic lab=gda[5]}
C {devices/lab_pin.sym} 1600 460 2 0 {name=l419 sig_type=std_logic lab=gpb[5]}
C {devices/lab_pin.sym} 1600 480 2 0 {name=l420 sig_type=std_logic lab=gnb[5]}
C {devices/lab_pin.sym} 1600 500 2 0 {name=l421 sig_type=std_logic lab=gdb[5]}
C {javel_drivers_unit.sym} 1900 400 0 0 {name=xu6}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l422 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l423 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 440 0 0 {name=l424 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1800 460 0 0 {name=l425 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l426 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l427 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l428 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1800 540 0 0 {name=l429 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1800 560 0 0 {name=l430 sig_type=std_logic lab=sel[6]}
C {devices/lab_pin.sym} 2000 400 2 0 {name=l431 sig_type=std_logic lab=gpa[6]}
C {devices/lab_pin.sym} 2000 420 2 0 {name=l432 sig_type=std_logic lab=gna[6]}
C {devices/lab_pin.sym} 2000 440 2 0 {name=l433 sig_type=std_logic lab=gda[6]}
C {devices/lab_pin.sym} 2000 460 2 0 {name=l434 sig_type=std_logic lab=gpb[6]}
C {devices/lab_pin.sym} 2000 480 2 0 {name=l435 sig_type=std_logic lab=gnb[6]}
C {devices/lab_pin.sym} 2000 500 2 0 {name=l436 sig_type=std_logic lab=gdb[6]}
C {javel_drivers_unit.sym} 2300 400 0 0 {name=xu7}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l437 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l438 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2200 440 0 0 {name=l439 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2200 460 0 0 {name=l440 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l441 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2200 500 0 0 {name=l442 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2200 520 0 0 {name=l443 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 540 0 0 {name=l444 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2200 560 0 0 {name=l445 sig_type=std_logic lab=sel[7]}
C {devices/lab_pin.sym} 2400 400 2 0 {name=l446 sig_type=std_logic lab=gpa[7]}
C {devices/lab_pin.sym} 2400 420 2 0 {name=l447 sig_type=std_logic lab=gna[7]}
C {devices/lab_pin.sym} 2400 440 2 0 {name=l448 sig_type=std_logic lab=gda[7]}
C {devices/lab_pin.sym} 2400 460 2 0 {name=l449 sig_type=std_logic lab=gpb[7]}
C {devices/lab_pin.sym} 2400 480 2 0 {name=l450 sig_type=std_logic lab=gnb[7]}
C {devices/lab_pin.sym} 2400 500 2 0 {name=l451 sig_type=std_logic lab=gdb[7]}
C {javel_drivers_unit.sym} 2700 400 0 0 {name=xu8}
C {devices/lab_pin.sym} 2600 400 0 0 {name=l452 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2600 420 0 0 {name=l453 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2600 440 0 0 {name=l454 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2600 460 0 0 {name=l455 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2600 480 0 0 {name=l456 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2600 500 0 0 {name=l457 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2600 520 0 0 {name=l458 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2600 540 0 0 {name=l459 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2600 560 0 0 {name=l460 sig_type=std_logic lab=sel[8]}
C {devices/lab_pin.sym} 2800 400 2 0 {name=l461 sig_type=std_logic lab=gpa[8]}
C {devices/lab_pin.sym} 2800 420 2 0 {name=l462 sig_type=std_logic lab=gna[8]}
C {devices/lab_pin.sym} 2800 440 2 0 {name=l463 sig_type=std_logic lab=gda[8]}
C {devices/lab_pin.sym} 2800 460 2 0 {name=l464 sig_type=std_logic lab=gpb[8]}
C {devices/lab_pin.sym} 2800 480 2 0 {name=l465 sig_type=std_logic lab=gnb[8]}
C {devices/lab_pin.sym} 2800 500 2 0 {name=l466 sig_type=std_logic lab=gdb[8]}
C {javel_drivers_unit.sym} 3100 400 0 0 {name=xu9}
C {devices/lab_pin.sym} 3000 400 0 0 {name=l467 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3000 420 0 0 {name=l468 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3000 440 0 0 {name=l469 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 3000 460 0 0 {name=l470 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 3000 480 0 0 {name=l471 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 3000 500 0 0 {name=l472 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 3000 520 0 0 {name=l473 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3000 540 0 0 {name=l474 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 3000 560 0 0 {name=l475 sig_type=std_logic lab=sel[9]}
C {devices/lab_pin.sym} 3200 400 2 0 {name=l476 sig_type=std_logic lab=gpa[9]}
C {devices/lab_pin.sym} 3200 420 2 0 {name=l477 sig_type=std_logic lab=gna[9]}
C {devices/lab_pin.sym} 3200 440 2 0 {name=l478 sig_type=std_logic lab=gda[9]}
C {devices/lab_pin.sym} 3200 460 2 0 {name=l479 sig_type=std_logic lab=gpb[9]}
C {devices/lab_pin.sym} 3200 480 2 0 {name=l480 sig_type=std_logic lab=gnb[9]}
C {devices/lab_pin.sym} 3200 500 2 0 {name=l481 sig_type=std_logic lab=gdb[9]}
C {javel_drivers_unit.sym} 1500 900 0 0 {name=xu10}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l482 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l483 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1400 940 0 0 {name=l484 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1400 960 0 0 {name=l485 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l486 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l487 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l488 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1400 1040 0 0 {name=l489 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1400 1060 0 0 {name=l490 sig_type=std_logic lab=sel[10]}
C {devices/lab_pin.sym} 1600 900 2 0 {name=l491 sig_type=std_logic lab=gpa[10]}
C {devices/lab_pin.sym} 1600 920 2 0 {name=l492 sig_type=std_logic lab=gna[10]}
C {devices/lab_pin.sym} 1600 940 2 0 {name=l493 sig_type=std_logic lab=gda[10]}
C {devices/lab_pin.sym} 1600 960 2 0 {name=l494 sig_type=std_logic lab=gpb[10]}
C {devices/lab_pin.sym} 1600 980 2 0 {name=l495 sig_type=std_logic lab=gnb[10]}
C {devices/lab_pin.sym} 1600 1000 2 0 {name=l496 sig_type=std_logic lab=gdb[10]}
C {javel_drivers_unit.sym} 1900 900 0 0 {name=xu11}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l497 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l498 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 940 0 0 {name=l499 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l500 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 1800 980 0 0 {name=l501 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l502 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 1800 1020 0 0 {name=l503 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l504 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1800 1060 0 0 {name=l505 sig_type=std_logic lab=sel[11]}
C {devices/lab_pin.sym} 2000 900 2 0 {name=l506 sig_type=std_logic lab=gpa[11]}
C {devices/lab_pin.sym} 2000 920 2 0 {name=l507 sig_type=std_logic lab=gna[11]}
C {devices/lab_pin.sym} 2000 940 2 0 {name=l508 sig_type=std_logic lab=gda[11]}
C {devices/lab_pin.sym} 2000 960 2 0 {name=l509 sig_type=std_logic lab=gpb[11]}
C {devices/lab_pin.sym} 2000 980 2 0 {name=l510 sig_type=std_logic lab=gnb[11]}
C {devices/lab_pin.sym} 2000 1000 2 0 {name=l511 sig_type=std_logic lab=gdb[11]}
C {javel_drivers_unit.sym} 2300 900 0 0 {name=xu12}
C {devices/lab_pin.sym} 2200 900 0 0 {name=l512 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2200 920 0 0 {name=l513 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2200 940 0 0 {name=l514 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2200 960 0 0 {name=l515 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2200 980 0 0 {name=l516 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l517 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2200 1020 0 0 {name=l518 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 1040 0 0 {name=l519 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2200 1060 0 0 {name=l520 sig_type=std_logic lab=sel[12]}
C {devices/lab_pin.sym} 2400 900 2 0 {name=l521 sig_type=std_logic lab=gpa[12]}
C {devices/lab_pin.sym} 2400 920 2 0 {name=l522 sig_type=std_logic lab=gna[12]}
C {devices/lab_pin.sym} 2400 940 2 0 {name=l523 sig_type=std_logic lab=gda[12]}
C {devices/lab_pin.sym} 2400 960 2 0 {name=l524 sig_type=std_logic lab=gpb[12]}
C {devices/lab_pin.sym} 2400 980 2 0 {name=l525 sig_type=std_logic lab=gnb[12]}
C {devices/lab_pin.sym} 2400 1000 2 0 {name=l526 sig_type=std_logic lab=gdb[12]}
C {javel_drivers_unit.sym} 2700 900 0 0 {name=xu13}
C {devices/lab_pin.sym} 2600 900 0 0 {name=l527 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2600 920 0 0 {name=l528 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2600 940 0 0 {name=l529 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 2600 960 0 0 {name=l530 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 2600 980 0 0 {name=l531 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2600 1000 0 0 {name=l532 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 2600 1020 0 0 {name=l533 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2600 1040 0 0 {name=l534 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2600 1060 0 0 {name=l535 sig_type=std_logic lab=sel[13]}
C {devices/lab_pin.sym} 2800 900 2 0 {name=l536 sig_type=std_logic lab=gpa[13]}
C {devices/lab_pin.sym} 2800 920 2 0 {name=l537 sig_type=std_logic lab=gna[13]}
C {devices/lab_pin.sym} 2800 940 2 0 {name=l538 sig_type=std_logic lab=gda[13]}
C {devices/lab_pin.sym} 2800 960 2 0 {name=l539 sig_type=std_logic lab=gpb[13]}
C {devices/lab_pin.sym} 2800 980 2 0 {name=l540 sig_type=std_logic lab=gnb[13]}
C {devices/lab_pin.sym} 2800 1000 2 0 {name=l541 sig_type=std_logic lab=gdb[13]}
C {javel_drivers_unit.sym} 3100 900 0 0 {name=xu14}
C {devices/lab_pin.sym} 3000 900 0 0 {name=l542 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3000 920 0 0 {name=l543 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3000 940 0 0 {name=l544 sig_type=std_logic lab=ckh}
C {devices/lab_pin.sym} 3000 960 0 0 {name=l545 sig_type=std_logic lab=ckl}
C {devices/lab_pin.sym} 3000 980 0 0 {name=l546 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 3000 1000 0 0 {name=l547 sig_type=std_logic lab=fan}
C {devices/lab_pin.sym} 3000 1020 0 0 {name=l548 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 3000 1040 0 0 {name=l549 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 3000 1060 0 0 {name=l550 sig_type=std_logic lab=sel[14]}
C {devices/lab_pin.sym} 3200 900 2 0 {name=l551 sig_type=std_logic lab=gpa[14]}
C {devices/lab_pin.sym} 3200 920 2 0 {name=l552 sig_type=std_logic lab=gna[14]}
C {devices/lab_pin.sym} 3200 940 2 0 {name=l553 sig_type=std_logic lab=gda[14]}
C {devices/lab_pin.sym} 3200 960 2 0 {name=l554 sig_type=std_logic lab=gpb[14]}
C {devices/lab_pin.sym} 3200 980 2 0 {name=l555 sig_type=std_logic lab=gnb[14]}
C {devices/lab_pin.sym} 3200 1000 2 0 {name=l556 sig_type=std_logic lab=gdb[14]}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPc1g
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 820 30 0 0 {name=l900 lab=clkg}
C {devices/lab_pin.sym} 780 0 0 1 {name=l901 lab=pd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l902 lab=vdda}
C {devices/lab_pin.sym} 820 0 0 0 {name=l903 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNc1g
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
C {devices/lab_pin.sym} 1020 30 0 0 {name=l904 lab=vssa}
C {devices/lab_pin.sym} 980 0 0 1 {name=l905 lab=pd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l906 lab=clkb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l907 lab=vssa}
T {Clock gate: with MPc1 and MNc1 a NOR of clk and pd, so clkt stays high in power-down. The series PMOS, W 3.36 on the vdda side, is twice MPc1, so clkb's rising edge slows little, and MNc1g is minimum width to load clkb least.} 800 -80 0 0 0.25 0.25 {}
