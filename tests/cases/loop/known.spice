Known loop gains for Tian's probe
* ------------------------------------------------------------------------------
* known.spice   Ideal amplifier loops with analytic margins
* ------------------------------------------------------------------------------
* An inverting amplifier of gain 1000, its poles buffered from one another,
* drives a 10 kOhm load and a 10 kOhm / 10 kOhm divider through 1 kOhm, with
* the probe of benches/loop.spice between the output resistance and the load.
* Broken at the amplifier's high-impedance input the loop gain is 434.8 at DC.

.param gain=1000 c1=15.9155n c2=0 c3=0 cload=10p
.options num_threads=1

* amplifier
eamp a 0 0 mid {gain}
r1 a p1 1k
c1 p1 0 {c1}
ebuf1 b 0 p1 0 1
r2 b p2 1k
c2 p2 0 {c2}
ebuf2 c 0 p2 0 1
r3 c p3 1k
c3 p3 0 {c3}
ebuf3 d 0 p3 0 1
rout d od 1k

* probe, load and divider
vloop od out dc 0 ac 0
iinj 0 out dc 0 ac 0
rload out 0 10k
cload out 0 {cload}
rtop out mid 10k
rbottom mid 0 10k

.control
set margins_unread = 0

* one pole and the load capacitance
set pm_least = 1000
set gm_least = 1000
set case = one_pole
.include sweep.spice
echo one_pole_unread = $margins_unread

* two further poles
set margins_unread = 0
set pm_least = 1000
set gm_least = 1000
alterparam c2 = 7.9577p
alterparam c3 = 3.9789p
reset
set case = poles_a
.include sweep.spice
alterparam c2 = 15.9155p
reset
set case = poles_b
.include sweep.spice
echo least_ab_pm_deg = $pm_least
echo least_ab_gm_db = $gm_least

* the same two, the other way round
set pm_least = 1000
set gm_least = 1000
set case = again_b
.include sweep.spice
alterparam c2 = 7.9577p
reset
set case = again_a
.include sweep.spice
echo least_ba_pm_deg = $pm_least
echo least_ba_gm_db = $gm_least
echo poles_unread = $margins_unread

* too little gain to cross 0 dB
set margins_unread = 0
set pm_least = 1000
set gm_least = 1000
alterparam gain = 1
alterparam c2 = 0
alterparam c3 = 0
reset
set case = low_gain
.include sweep.spice
echo low_gain_unread = $margins_unread
echo low_gain_least_pm_deg = $pm_least
.endc
.end
