Javel start-up from all nodes at zero
* ------------------------------------------------------------------------------
* startup.spice   Reference and array current after a supply ramp
* ------------------------------------------------------------------------------
* Final values are the healthy ones at the corner, never the end of the same
* transient: I(R_ref) is judged as v(vtop) / vref, and the array's 30 source
* currents against 30 x vref / R_ref / 7 with R_ref taken from the healthy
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

* channel
xdac vdda vssa clk
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vref vcm outp outn javel_dac

* output loads
rloadp outp vssa 10k
cloadp outp vssa 20p
rloadn outn vssa 10k
cloadn outn vssa 20p

* clock held low, code 7
.param static_code=7 clock_high=0
.include inc/static_inputs.spice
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
let array_final = i_src * 7 / 30 / op_ratio
set array_final = "$&array_final"
set op_ratio = "$&op_ratio"
echo op_ratio = $&op_ratio

* from all nodes at zero, 2500 fixed steps
alterparam driver_ic = 0
reset
.include inc/array_source_saves.spice
save v(xdac.xref.vtop) v(vref)
tran 0.1u 250u 0 0.1u uic

* reference and array errors, worst of the two
.include inc/array_sources.spice
let ref_error = abs(v(xdac.xref.vtop) / 0.98 - 1)
let array_error = abs(i_src * 7 / 30 / $array_final - 1)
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

* A run that ends outside 1%, or an unhealthy operating point, reads 1000 us.
let settle_us = time[k] * 1e6
if k = last
  let settle_us = 1000
end
if abs($op_ratio - 1) > 0.01
  let settle_us = 1000
end
let ref_end_pct = 100 * (v(xdac.xref.vtop)[last] / 0.98 - 1)
let array_end_pct = 100 * (i_src[last] * 7 / 30 / $array_final - 1)
print ref_end_pct array_end_pct
print settle_us
.endc
.end
