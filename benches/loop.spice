Javel TIA loop gain by Tian's probe
* ------------------------------------------------------------------------------
* loop.spice   TIA phase and gain margin at codes 0, 7 and 15
* ------------------------------------------------------------------------------
* Both TIAs in the whole channel, with the array, the dump node and the output
* loads attached. The output stage's current changes severalfold over the
* swing, so each TIA is measured at codes 0, 7 and 15 and the least margins
* are the figures. Tian's voltage injection is the 0 V probe Vloop inside
* javel_tia, between the output stage and the pin; the current is injected at
* the output by the bench. tests/cases/loop runs the same formula and margin
* lines on loops with analytic answers.
*
* A margin that the sweep cannot read prints as 0 and fails its row:
* pm without a 0 dB crossing, gm when the phase stays short of -180 deg up
* to 1 GHz. margins_unread counts them.

.include ../spice/javel_dac.spice
.include inc/channel_fixture.spice
.param static_code=7 clock_high=1
.include inc/static_inputs.spice
.include inc/nodeset_static.spice
.include inc/nodeset_analog.spice

* current injection, AC only
iinjp vssa outp dc 0 ac 0
iinjn vssa outn dc 0 ac 0

.control
set pm_least = 1000
set gm_least = 1000
set margins_unread = 0
set code_error_worst = 0
foreach code 0 7 15
  alterparam static_code = $code
  reset
  .include inc/analog_guess.spice

  * static state of the code
  op
  let code = $code
  .include inc/array_currents.spice
  echo code_error_code{$code}_pct = $&code_error
  if code_error > $code_error_worst
    set code_error_worst = "$&code_error"
  end

  foreach side p n
    * voltage injection, then current injection
    alter @v.xdac.xtia{$side}.vloop[acmag] = 1
    ac dec 20 10 1g
    set voltage_plot = $curplot
    alter @v.xdac.xtia{$side}.vloop[acmag] = 0
    alter iinj{$side} acmag = 1
    ac dec 20 10 1g
    set current_plot = $curplot
    alter iinj{$side} acmag = 0

    * loop gain and margins
    setplot $voltage_plot
    let driving = v(xdac.xtia{$side}.od)
    let loaded = v(out{$side})
    let returned = -{$current_plot}.i(v.xdac.xtia{$side}.vloop)
    .include inc/tian_loop.spice
    .include inc/loop_margins.spice
    if $code = 7
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$side}.dat loop_db loop_deg
    end
    echo loop_{$side}_code{$code}_db = $&dc_db
    echo crossing_{$side}_code{$code}_hz = $&crossing_hz
    echo pm_{$side}_code{$code}_deg = $&pm
    echo gm_{$side}_code{$code}_hz = $&gm_hz
    echo gm_{$side}_code{$code}_db = $&gm
  end
  destroy all
end
echo pm_deg = $pm_least
echo gm_db = $gm_least
echo margins_unread = $margins_unread
echo code_error_pct = $code_error_worst
.endc
.end
