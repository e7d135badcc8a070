Javel array: P to N current ratio at code 7 and iop capacitance
* ------------------------------------------------------------------------------
* array.spice   Array code ratio and iop bus capacitance
* ------------------------------------------------------------------------------
* The array alone at code 7, clock high: sources A of units 0 to 6 steer to P,
* those of units 7 to 14 to N, and every source B is dumped.

.param unit=13.33u

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* vbp: the unit current into a source-sized diode
ibias vbp vssa {unit}
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=3.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58

* vbcas: a replica source held just out of saturation by 90% of its current,
* its cascode as a diode, and below that about 10 kOhm, which adds some 0.1 V
* to every array source's VSD
xreplica replica vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=3.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xreplica_cascode cascode cascode replica vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmargin cascode vbcas vssa sky130_fd_pr__res_high_po W=1 L=30
icascode vbcas vssa {0.9*unit}

* virtual grounds at 1.0 V through 100 Ohm, low like a TIA input; AC on P only
vp p_source 0 1.0 ac 1
rp p_source iop 100
vn n_source 0 1.0
rn n_source ion 100

* switch gates for code 7, clock high, through 1 kOhm
von on_source 0 0
ron on_source on 1k
voff off_source 0 {vdd}
roff off_source off 1k

* array; each gate bus runs from unit 14 down to unit 0, in the order
* gpa, gna, gda, gpb, gnb, gdb
xarray vdda vssa vbp vbcas iop ion
+ off off off off off off off off on on on on on on on
+ on on on on on on on on off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on
+ javel_array

.control
op
let current_p = abs(i(vp))
let current_n = abs(i(vn))
let ratio_error = 100 * ((current_p / current_n) / (7 / 8) - 1)
let current_p_ua = 1e6 * current_p
let current_n_ua = 1e6 * current_n
echo ratio_error_pct = $&ratio_error
echo current_p_ua = $&current_p_ua
echo current_n_ua = $&current_n_ua

* iop capacitance from the admittance at 1 MHz
ac lin 1 1meg 1meg
let admittance = (v(p_source) - v(iop)) / 100 / v(iop)
let iop_cap = imag(admittance) / (2 * pi * 1e6)
let iop_cap_pf = 1e12 * real(iop_cap)
echo iop_cap_pf = $&iop_cap_pf
.endc
.end
