Javel op: reference accuracy and stack margins at the operating point
* ------------------------------------------------------------------------------
* op.spice   Reference error, OTA swing and stack margins
* ------------------------------------------------------------------------------
* Operating points at codes 7, 0 and 15, each with the clock high then low, so
* every source is seen both steering and dumped and each TIA at both ends of
* its swing. The driver nodesets follow static_code and clock_high.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=1
.include inc/static_inputs.spice
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

.control
set least_array = 1
set least_tia = 1
set least_ref = 1
set least_array_device = none
set least_tia_device = none
set least_ref_device = none
set worst_code_error = 0

foreach code 7 0 15
  alterparam static_code = $code
  alterparam clock_high = 1
  reset
  .include inc/analog_guess.spice

  * clock high
  op
  let code = $code
  .include inc/array_currents.spice
  let code_error = (code_error + $worst_code_error + abs(code_error - $worst_code_error)) / 2
  set worst_code_error = "$&code_error"

  * reference, at code 7
  if code eq 7
    let ref_error = 100 * (v(xdac.xref.vtop) / v(vref) - 1)
    echo ref_error_pct = $&ref_error
    let ota_low = v(xdac.xref.vg)
    let ota_high = v(vdda) - v(xdac.xref.vg)
    let ota_rail = 1000 * (ota_low + ota_high - abs(ota_low - ota_high)) / 2
    echo ota_rail_mv = $&ota_rail
  end
  print v(xdac.vbp) v(xdac.vbcas) v(xdac.xarray.dump) v(xdac.vgp) v(xdac.vgn) v(outp) v(outn)

  set state = code{$code}_high
  .include inc/stack_margins.spice

  * clock low
  alterparam clock_high = 0
  reset
  op
  set state = code{$code}_low
  .include inc/stack_margins.spice
end

echo code_error_pct = $worst_code_error

* least margin of each group and of all
let margin_array_mv = 1000 * $least_array
let margin_tia_mv = 1000 * $least_tia
let margin_ref_mv = 1000 * $least_ref
let margin_mv = (margin_array_mv + margin_tia_mv - abs(margin_array_mv - margin_tia_mv)) / 2
let margin_mv = (margin_mv + margin_ref_mv - abs(margin_mv - margin_ref_mv)) / 2
echo margin_array_mv = $&margin_array_mv
echo least array margin at $least_array_device
echo margin_tia_mv = $&margin_tia_mv
echo least tia margin at $least_tia_device
echo margin_ref_mv = $&margin_ref_mv
echo least ref margin at $least_ref_device
echo margin_mv = $&margin_mv
.endc
.end
