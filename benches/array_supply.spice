Javel array: full scale and unit currents with the drop on vdda
* ------------------------------------------------------------------------------
* array_supply.spice   Array currents with and without the vdda drop
* ------------------------------------------------------------------------------
* xsupply carries the resistance of the drawn vdda net from the foot of each
* source strip, and xcontacts also Magic's resistor from each finger's terminal
* to its strip. Both networks come from make pex.

.include ../build/pex/javel_array_supply.spice

.param unit=13.33u

* The shifts sought are near 0.01%, below what the default tolerances hold.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15

* supplies
vdda vdda 0 {vdd}

* vbp and vbcas as in the array bench
ibias vbp 0 {unit}
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=3.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xreplica replica vbp vdda vdda sky130_fd_pr__pfet_01v8_hvt W=24 L=3.35 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xreplica_cascode cascode cascode replica vdda sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmargin cascode vbcas 0 sky130_fd_pr__res_high_po W=1 L=30
icascode vbcas 0 {0.9*unit}

* switch gates for code 7, clock high, through 1 kOhm
von on_source 0 0
ron on_source on 1k
voff off_source 0 {vdd}
roff off_source off 1k

* virtual grounds at 1.0 V through 100 Ohm, and vssa, for each copy
vp_ideal p_ideal 0 1.0
rp_ideal p_ideal iop_ideal 100
vn_ideal n_ideal 0 1.0
rn_ideal n_ideal ion_ideal 100
vs_ideal vssa_ideal 0 0
vp_supply p_supply 0 1.0
rp_supply p_supply iop_supply 100
vn_supply n_supply 0 1.0
rn_supply n_supply ion_supply 100
vs_supply vssa_supply 0 0
vp_contacts p_contacts 0 1.0
rp_contacts p_contacts iop_contacts 100
vn_contacts n_contacts 0 1.0
rn_contacts n_contacts ion_contacts 100
vs_contacts vssa_contacts 0 0

* arrays; each gate bus runs from unit 14 down to unit 0, in the order
* gpa, gna, gda, gpb, gnb, gdb
xideal vdda vssa_ideal vbp vbcas iop_ideal ion_ideal
+ off off off off off off off off on on on on on on on
+ on on on on on on on on off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on
+ javel_array
xsupply vdda vssa_supply vbp vbcas iop_supply ion_supply
+ off off off off off off off off on on on on on on on
+ on on on on on on on on off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on
+ javel_array_supply
xcontacts vdda vssa_contacts vbp vbcas iop_contacts ion_contacts
+ off off off off off off off off on on on on on on on
+ on on on on on on on on off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
+ on on on on on on on on on on on on on on on
+ javel_array_contacts

.control
op

* full scale, I_P + I_N + I_dump
foreach copy ideal supply contacts
  let full_{$copy} = abs(i(vp_{$copy})) + abs(i(vn_{$copy})) + abs(i(vs_{$copy}))
end
let full_scale_ideal_ua = 1e6 * full_ideal
let full_scale_shift_pct = 100 * (full_supply / full_ideal - 1)
let contacts_full_scale_shift_pct = 100 * (full_contacts / full_ideal - 1)
echo full_scale_ideal_ua = $&full_scale_ideal_ua
echo full_scale_shift_pct = $&full_scale_shift_pct
echo contacts_full_scale_shift_pct = $&contacts_full_scale_shift_pct

* unit currents, sources a and b, read at the cascodes, since a source whose
* fingers draw from separate pieces is split into one device for each
let mean_shift = 0
let contacts_mean_shift = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  foreach copy ideal supply contacts
    let unit_{$copy} = abs(@m.x{$copy}.xxmca{$unit}.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.x{$copy}.xxmcb{$unit}.msky130_fd_pr__pfet_01v8_lvt[id])
  end
  let shift_{$unit} = 100 * (unit_supply / unit_ideal - 1)
  let contacts_shift_{$unit} = 100 * (unit_contacts / unit_ideal - 1)
  let mean_shift = mean_shift + shift_{$unit} / 15
  let contacts_mean_shift = contacts_mean_shift + contacts_shift_{$unit} / 15
  let unit_ideal_ua = 1e6 * unit_ideal
  let unit_supply_ua = 1e6 * unit_supply
  let unit_shift_pct = shift_{$unit}
  echo unit_{$unit}_ideal_ua = $&unit_ideal_ua
  echo unit_{$unit}_supply_ua = $&unit_supply_ua
  echo unit_{$unit}_shift_pct = $&unit_shift_pct
end

* worst unit against the mean shift
let unit_spread_pct = 0
let worst_unit = -1
let contacts_unit_spread_pct = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let deviation = abs(shift_{$unit} - mean_shift)
  if deviation > unit_spread_pct
    let unit_spread_pct = deviation
    let worst_unit = {$unit}
  end
  let deviation = abs(contacts_shift_{$unit} - contacts_mean_shift)
  if deviation > contacts_unit_spread_pct
    let contacts_unit_spread_pct = deviation
  end
end
let unit_mean_shift_pct = mean_shift
let contacts_unit_mean_shift_pct = contacts_mean_shift
echo unit_mean_shift_pct = $&unit_mean_shift_pct
echo unit_spread_pct = $&unit_spread_pct
echo worst_unit = $&worst_unit
echo contacts_unit_mean_shift_pct = $&contacts_unit_mean_shift_pct
echo contacts_unit_spread_pct = $&contacts_unit_spread_pct
.endc
.end
