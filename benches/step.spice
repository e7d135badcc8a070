Javel step: virtual-ground excursion and overload recovery at code steps
* ------------------------------------------------------------------------------
* step.spice   Code steps on the clocked channel
* ------------------------------------------------------------------------------
* The codes of scripts/step_response.py, as a thermometer from unit 0: 7, then
* 5, 9 and 5 for four clocks each, then 0 for four, 15 for twelve and 0 for
* twelve. Each code reaches sel 1 ns after a rising clock edge, as from the
* pointer, and steers from the next rising edge on.

.include inc/clocked_channel.spice

* code changes after rising edges 0, 4, 8, 12, 16 and 28
* The code stays at 7 while the clock is held, so the power-up transient of
* the first solution settles at the state of the driver nodesets.
.param period=162.760417n edge=100p
.param t1=82.38n t2={t1+4*period} t3={t1+8*period} t4={t1+12*period}
.param t5={t1+16*period} t6={t1+28*period}
.func held(code) {clock_held ? 7 : code}
vcode code 0 pwl(0 7 {t1} 7 {t1+edge} {held(5)} {t2} {held(5)} {t2+edge} {held(9)}
+ {t3} {held(9)} {t3+edge} {held(5)} {t4} {held(5)} {t4+edge} {held(0)}
+ {t5} {held(0)} {t5+edge} {held(15)} {t6} {held(15)} {t6+edge} {held(0)})

* thermometer decoder, each line through 500 Ohm
bsel0  sel0_source  0 v = {vdig} * max(0, min(1, v(code) - 0))
bsel1  sel1_source  0 v = {vdig} * max(0, min(1, v(code) - 1))
bsel2  sel2_source  0 v = {vdig} * max(0, min(1, v(code) - 2))
bsel3  sel3_source  0 v = {vdig} * max(0, min(1, v(code) - 3))
bsel4  sel4_source  0 v = {vdig} * max(0, min(1, v(code) - 4))
bsel5  sel5_source  0 v = {vdig} * max(0, min(1, v(code) - 5))
bsel6  sel6_source  0 v = {vdig} * max(0, min(1, v(code) - 6))
bsel7  sel7_source  0 v = {vdig} * max(0, min(1, v(code) - 7))
bsel8  sel8_source  0 v = {vdig} * max(0, min(1, v(code) - 8))
bsel9  sel9_source  0 v = {vdig} * max(0, min(1, v(code) - 9))
bsel10 sel10_source 0 v = {vdig} * max(0, min(1, v(code) - 10))
bsel11 sel11_source 0 v = {vdig} * max(0, min(1, v(code) - 11))
bsel12 sel12_source 0 v = {vdig} * max(0, min(1, v(code) - 12))
bsel13 sel13_source 0 v = {vdig} * max(0, min(1, v(code) - 13))
bsel14 sel14_source 0 v = {vdig} * max(0, min(1, v(code) - 14))

rsel0  sel0_source  sel0  500
rsel1  sel1_source  sel1  500
rsel2  sel2_source  sel2  500
rsel3  sel3_source  sel3  500
rsel4  sel4_source  sel4  500
rsel5  sel5_source  sel5  500
rsel6  sel6_source  sel6  500
rsel7  sel7_source  sel7  500
rsel8  sel8_source  sel8  500
rsel9  sel9_source  sel9  500
rsel10 sel10_source sel10 500
rsel11 sel11_source sel11 500
rsel12 sel12_source sel12 500
rsel13 sel13_source sel13 500
rsel14 sel14_source sel14 500

.options klu

.control
.include inc/held_clock_guess.spice

save v(xdac.vgp) v(xdac.vgn) v(outp) v(outn)
tran 1n 6.76u 0 10n

let vgp = v(xdac.vgp)
let vgn = v(xdac.vgn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata step.dat vgp vgn outp outn
.endc
.end
