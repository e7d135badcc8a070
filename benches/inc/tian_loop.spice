* ------------------------------------------------------------------------------
* tian_loop.spice   Loop gain from Tian's two injections
* ------------------------------------------------------------------------------
* Needs three vectors in the current AC plot. driving and loaded are the node
* voltages either side of the 0 V probe while it injects. returned is the
* current from the loaded side back into the driving side while 1 A is
* injected into the loaded node. Ti is positive for a healthy loop; with the
* other sign a loop of finite output resistance reads wrong.

let tv = -driving / loaded
let ti = returned / (1 - returned)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
