* ------------------------------------------------------------------------------
* array_healthy.spice   Healthy I_P + I_N + I_dump from the replica
* ------------------------------------------------------------------------------
* Needs an operating point. R_ref and the replica count come from the run:
* the count is the current in R_ref over that of the first replica device,
* so the healthy value follows the number of replica devices. R_ref is two
* strings in parallel, topped by RR1 and RR4.

let i_ref = abs(@r.xdac.xref.xrr1.rbody[i]) + abs(@r.xdac.xref.xrr4.rbody[i])
let r_ref = v(xdac.xref.vtop) / i_ref
let replicas = floor(i_ref / abs(@m.xdac.xref.xmr0.msky130_fd_pr__pfet_01v8_hvt[id]) + 0.5)
let array_healthy = 30 / replicas * v(vref) / r_ref
