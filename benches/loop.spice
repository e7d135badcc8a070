Javel TIA loop gain by Tian's probe
* ------------------------------------------------------------------------------
* loop.spice   TIA phase margin at codes 0, 7 and 15
* ------------------------------------------------------------------------------
* Both TIAs in the whole channel, with the array, the dump node and the output
* loads attached. The output stage's current changes severalfold over the
* swing, so each TIA is measured at codes 0, 7 and 15 and the least margin
* is the figure. Tian's voltage injection is the 0 V probe Vloop inside
* javel_tia, between the output stage and the pin; the current is injected at
* the output by the bench.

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
set code_error_worst = 0
foreach code 0 7 15
  alterparam static_code = $code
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

    * loop gain
    setplot $voltage_plot
    let tv = -v(xdac.xtia{$side}.od) / v(out{$side})
    let iod = -{$current_plot}.i(v.xdac.xtia{$side}.vloop)
    let ti = -iod / (1 - iod)
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    if $code = 7
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$side}.dat loop_db loop_deg
    end
    meas ac loop_gain_db find loop_db at=10
    meas ac crossing_hz when loop_db=0 fall=1
    meas ac crossing_deg find loop_deg when loop_db=0 fall=1
    let pm = 180 + crossing_deg
    echo pm_{$side}_code{$code}_deg = $&pm
    if pm < $pm_least
      set pm_least = "$&pm"
    end
  end
  destroy all
end
echo pm_deg = $pm_least
echo code_error_pct = $code_error_worst
.endc
.end
