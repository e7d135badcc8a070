Javel start-up from all nodes at zero
* ------------------------------------------------------------------------------
* startup.spice   Reference and array current after a supply ramp
* ------------------------------------------------------------------------------
* Final values are the healthy ones at the corner, never the end of the same
* transient: I(R_ref) is judged as v(vtop) / vref, and the array's 30 source
* currents against 30 x vref / R_ref / 14 with R_ref taken from the healthy
* operating point. The clock is held low so a 250 us run stays short; the
* sources' total does not depend on which switch each one steers through.

.include ../spice/javel_dac.spice

* supplies and references ramp from zero in 10 us
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vssa vssa 0 0
vvref vref_source 0 dc 0.98 pwl(0 0 10u 0.98)
rvref vref_source vref 10k
vvcm vcm_source 0 dc 1.0 pwl(0 0 10u 1.0)
rvcm vcm_source vcm 1k

* power-down held low through 500 Ohm
vpd pd_source 0 0
rpd pd_source pd 500

* channel
xdac vdda vssa clk
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vref vcm outp outn pd javel_dac

* output loads
rloadp outp vssa 10k
cloadp outp vssa 20p
rloadn outn vssa 10k
cloadn outn vssa 20p

* clock held low, code 7
* The pointer outputs ramp with the supplies. Held at vdig from zero, they
* would charge the first latch of each selected unit through its pass gate.
.param static_code=7 clock_high=0
vclk clk_source 0 0
rclk clk_source clk 50

vsel0  sel0_source  0 dc {vdig*(static_code > 0 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 0 ? 1 : 0)})
vsel1  sel1_source  0 dc {vdig*(static_code > 1 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 1 ? 1 : 0)})
vsel2  sel2_source  0 dc {vdig*(static_code > 2 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 2 ? 1 : 0)})
vsel3  sel3_source  0 dc {vdig*(static_code > 3 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 3 ? 1 : 0)})
vsel4  sel4_source  0 dc {vdig*(static_code > 4 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 4 ? 1 : 0)})
vsel5  sel5_source  0 dc {vdig*(static_code > 5 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 5 ? 1 : 0)})
vsel6  sel6_source  0 dc {vdig*(static_code > 6 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 6 ? 1 : 0)})
vsel7  sel7_source  0 dc {vdig*(static_code > 7 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 7 ? 1 : 0)})
vsel8  sel8_source  0 dc {vdig*(static_code > 8 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 8 ? 1 : 0)})
vsel9  sel9_source  0 dc {vdig*(static_code > 9 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 9 ? 1 : 0)})
vsel10 sel10_source 0 dc {vdig*(static_code > 10 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 10 ? 1 : 0)})
vsel11 sel11_source 0 dc {vdig*(static_code > 11 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 11 ? 1 : 0)})
vsel12 sel12_source 0 dc {vdig*(static_code > 12 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 12 ? 1 : 0)})
vsel13 sel13_source 0 dc {vdig*(static_code > 13 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 13 ? 1 : 0)})
vsel14 sel14_source 0 dc {vdig*(static_code > 14 ? 1 : 0)} pwl(0 0 10u {vdig*(static_code > 14 ? 1 : 0)})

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

.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

.control
* healthy operating point
* Plain Newton finds none at ss_cold with hvt sources, and ngspice's transient
* fallback leaves the array off, so the op starts from the static benches'
* first solution.
.include inc/analog_guess.spice
op
let code = 7
.include inc/array_currents.spice
let op_ratio = v(xdac.xref.vtop) / v(vref)
let array_final = i_src * 14 / 30 / op_ratio
set array_final = "$&array_final"
set op_ratio = "$&op_ratio"
echo op_ratio = $&op_ratio

* from all nodes at zero, 2500 fixed steps
* Under uic ngspice starts a node at its nodeset, not at zero, so the analog
* guesses are zeroed with the driver .ic lines and the first samples checked.
alterparam driver_ic = 0
alterparam analog_ic = 0
reset
set start_nodes = ( vref outp outn xdac.vbp xdac.vbcas xdac.vgp xdac.vgn
+ xdac.xref.vtop xdac.xref.vg xdac.xref.o1 xdac.xref.vbo xdac.xref.vbk
+ xdac.xarray.nsa0 xdac.xarray.nca0 xdac.xarray.dump
+ xdac.xtiap.o1 xdac.xtiap.od xdac.xtian.o1 xdac.xtian.od
+ xdac.gda0 xdac.xdrv.clkb xdac.xdrv.fan
+ xdac.xdrv.xu0.ma xdac.xdrv.xu0.qa xdac.xdrv.xu14.man xdac.xdrv.xu14.sa )
.include inc/array_source_saves.spice
save $start_nodes
tran 0.1u 250u 0 0.1u uic

* largest first sample of the saved nodes
let start_mv = 0
foreach node $start_nodes
  let first = 1000 * abs(v($node)[0])
  if first > start_mv
    let start_mv = first
  end
end

* reference and array errors, worst of the two
.include inc/array_sources.spice
let ref_error = abs(v(xdac.xref.vtop) / 0.98 - 1)
let array_error = abs(i_src * 14 / 30 / $array_final - 1)
let worst = (ref_error + array_error + abs(ref_error - array_error)) / 2

* last sample outside 1%
let last = length(time) - 1
let k = last
while k > 0
  if worst[k] > 0.01
    break
  end
  let k = k - 1
end

* A run that ends outside 1%, starts above 10 mV, or has an unhealthy
* operating point reads 1000 us.
let settle_us = time[k] * 1e6
if k = last
  let settle_us = 1000
end
if abs($op_ratio - 1) > 0.01
  let settle_us = 1000
end
if start_mv > 10
  let settle_us = 1000
end
let ref_end_pct = 100 * (v(xdac.xref.vtop)[last] / 0.98 - 1)
let array_end_pct = 100 * (i_src[last] * 14 / 30 / $array_final - 1)
print start_mv ref_end_pct array_end_pct
print settle_us
.endc
.end
