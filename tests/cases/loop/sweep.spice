* ------------------------------------------------------------------------------
* sweep.spice   Both injections and the loop bench's formula
* ------------------------------------------------------------------------------

alter vloop acmag = 1
ac dec 20 10 1g
set voltage_plot = $curplot
alter vloop acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
set current_plot = $curplot
alter iinj acmag = 0

setplot $voltage_plot
let driving = v(od)
let loaded = v(out)
let returned = -{$current_plot}.i(vloop)
.include ../../../benches/inc/tian_loop.spice
.include ../../../benches/inc/loop_margins.spice
echo {$case}_dc_db = $&dc_db
echo {$case}_crossing_hz = $&crossing_hz
echo {$case}_pm_deg = $&pm
echo {$case}_gm_hz = $&gm_hz
echo {$case}_gm_db = $&gm
