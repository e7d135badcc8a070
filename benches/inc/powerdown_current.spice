* ------------------------------------------------------------------------------
* powerdown_current.spice   Supply current of vdda and the pd driver
* ------------------------------------------------------------------------------
* Needs an operating point. Both magnitudes are added, so a current that runs
* from vdda into the pd driver counts twice and the figure errs high.

let idd_pd = 1e6 * (abs(i(vdda)) + abs(i(vpd)))
