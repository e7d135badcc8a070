.. ------------------------------------------------------------------------------
.. design_notes.rst   Design failures met on Javel, with cause and fix
.. ------------------------------------------------------------------------------

==================
Javel design notes
==================

Each failure met while designing the channel is kept here with its cause and
its fix. Figures are from the schematic unless a note says otherwise.

1. Current array
================

1.1 Array devices could not be probed
-------------------------------------

The first array schematic used xschem vector instances (XMS[14:0]). ngspice
reads the bracket in ``@m.x.xms[3].m...[id]`` as a vector index, so no bench
could read a single device's current or VDSAT. Every source, cascode and
switch is now its own instance with a plain name (XMSA3, XSPB7), written by
scripts/gen_array_sch.py. This also keeps one mismatch draw per device.

1.2 Cascode in triode with its gate at ground
---------------------------------------------

A first operating point with vbcas at 0 V put every cascode in deep triode
(9 mV across it) and the source at VSD = 0.75 V, because an lvt cascode at
13.3 uA needs only about 0.7 V of VSG. The cascode gate must sit near
vdda - (VDSAT + 50 mV) - VSG, about 0.85 V at tt and 0.45 V at ss_cold, which
is what the vbcas replica of javel_ref provides.

2. Reference
============

2.1 No model bin for long lvt devices
-------------------------------------

pfet_01v8_lvt with L = 32 um or 40 um has no model bin (the kit stops at
L = 20 um). The OTA's lvt load uses L = 20 um.

2.2 Positive feedback through the gate line
-------------------------------------------

The OTA's tail and second-stage sink were first mirrored from the gate line
that the OTA itself drives. That closed a second, positive loop through the
gate line, and the loop gain's phase rose while its magnitude fell. The OTA
now takes its bias from its own always-on branch.

2.3 Loop gain read with the wrong sign
--------------------------------------

The first refloop results were 134 and then 202 degrees. The Tian formula was
checked against a loop with a known answer, and the loop gain is
T = -1 / (1 - 1/D) with this probe orientation.

2.4 Low phase margin from the replica's gain
--------------------------------------------

The replica adds a common-source gain of about 8 inside the loop, so the first
cut had 22 degrees at 430 kHz. A lower first-stage tail current, a 40 pF
Miller capacitor (two stacked MIM layers) and a 24 kOhm nulling resistor give
80 to 89 degrees at every corner.

2.5 OTA noise on the gate line
------------------------------

With about 0.15 uA per input device, the OTA's thermal noise gave 5.9 uVrms on
vbp at ss_hot. The tail and bias currents were raised, and the second-stage
sink is mirrored 3:1.

2.6 Source margin too small
---------------------------

The vbcas replica first held the source 0 to 20 mV above VDSAT. A margin
resistor in the vbcas branch sets 64 to 91 mV over the corners.

2.7 RC filter from the gate line to the array
---------------------------------------------

A filter corner near 100 Hz made more noise than it removed, because the
filter resistor's own noise reaches the array sources unfiltered below the
corner (about 5 uVrms on vbp with 33 MOhm, against 3.6 uVrms with 3.5 kOhm).
The filter is one R_ref unit with 5 pF, which keeps switching kickback off the
gate line and adds little noise.

3. Transimpedance amplifier
===========================

3.1 PMOS bias out of headroom
-----------------------------

A pfet_01v8 bias diode needed VSG = 1.6 V at tt (threshold 1.06 V), which left
its gate at 0.2 V and the NMOS sink under it near triode. Every PMOS in the
TIA is pfet_01v8_lvt.

3.2 Phase margin at code 0
--------------------------

With 10 pF of Miller compensation the loop had 28 degrees at code 0, where the
output stage sources 100 uA at 1.0 V and its NMOS is nearly starved. The
output load current was raised to about 270 uA, with Cc = 40 pF and
Rz = 1 kOhm.

3.3 Loop probe at the input
---------------------------

With Tian's probe between the virtual ground and Rf, the loop gain levelled
off near 0 dB at 180 degrees from 100 MHz to 1 GHz, because the input pair's
gate capacitance and Cf close a second path around the probe. The probe sits
between the output stage and the pin, where the whole loop passes through one
wire. The formula was checked on an ideal two-pole loop first.

3.4 Compensation from the mirror cascode
----------------------------------------

Compensating from the mirror cascode node put the cascode's gm/Cc pole near
4.6 MHz and made the local loop peak by 3.8 dB near 30 MHz. Plain Miller
compensation with a nulling resistor was kept.

3.5 Bottom mirror flicker noise
-------------------------------

At W/L 80/4 the bottom mirror gave 2.45 uVrms per device. At 160/8 with
3 kOhm source resistors it gives 0.33 uVrms; its larger gate capacitance cost
phase margin, which Cc = 40 pF recovered.

3.6 Cascode margin at ss_hot, code 0
------------------------------------

The output-side cascode had 20 mV and the mirror 47 mV of margin, and the gain
at 1.0 V was 90 dB against 105 dB at mid-scale. A smaller output NMOS
(150/1 from 400/0.5, so a larger VGS) and a larger RN give 51 and 83 mV and
97.5 dB.

3.7 Feedback resistor off its value
-----------------------------------

The symbol's length formula gave 3.59 kOhm. The feedback resistor is now the
R_ref unit itself (W = 4 um, L = 41.84 um), so full scale is a ratio of equal
resistors and tracks the resistor corner.

4. Switch drivers and pointer
=============================

4.1 Latch stuck at mid-rail
---------------------------

Weak-feedback latches with feedback inverters at L = 1 um beat a 0.42 um
forward PMOS and sat at mid-rail, drawing 0.66 mA. The feedback inverters are
W/L 0.42/4 and the forward PMOS 0.84 um wide.

4.2 Overlap too long
--------------------

The overlap generator first took its feedback from the heavily loaded flop
clock line (745 ps of overlap), then from after the phase buffer (300 to
450 ps). It now takes it from the NOR output through two light inverters,
which gives 90 to 220 ps at the switch threshold over the corners.

4.3 Whole-channel transient too slow
------------------------------------

ngspice tightens the truncation error to trtol = 1 whenever XSPICE devices are
present, and the typ run timed out at 30 minutes. ``.options xtrtol=7 klu``
brings it to about 17 minutes with the same supply current. A maximum step of
0.25 ns made the isi run take 19 minutes; with KLU and a 2 ns maximum step it
takes under 3 minutes and reads the same ISI within 0.001%.

4.4 vlnggen library name
------------------------

vlnggen names its library after a .v argument; with .sv sources only it wrote
``.so``, and ngspice rejected ``--top-module`` as its own option. The make rule
passes Verilator's options after ``--`` and renames the library.

5. Static benches
=================

5.1 Driver latches all in one state
-----------------------------------

With the clock held, each flop has a latch in hold, set by .nodeset. The
channel's operating point did not converge by plain Newton (the reference and
TIA loops), and ngspice's dynamic gmin stepping releases the nodesets while
about 1 mS still ties every node to ground, so every latch resolved the same
way and all 15 units steered to P at code 7 (code_error_pct = 53%). Two
changes fixed it:

* the analog nodes of the reference, array and TIAs get nodesets from a first
  solution of the same bench (benches/inc/analog_guess.spice, see 5.4), so the
  final solution converges directly;
* every driver node, not only the latches, gets a nodeset from an operating
  point of the drivers alone at tt (scripts/nodesets.py), because at ff_cold
  the latch nodesets alone still let Newton wander.

Every static bench prints I_P, I_N and I_dump against its code, so a lost
state fails its own row.

5.2 Noise plot numbering
------------------------

In this deck ngspice named the integrated plot noise3, not noise2, so
``setplot noise2`` picked the spectral plot and the integrated figures were
missing. The bench reads the current plot, which after the analysis is the
integrated one.

5.3 Make-before-break is invisible to the ISI figure
----------------------------------------------------

The planted fault that removes the overlap generator's cross-coupling (both
clock phases then switch together) leaves isi at 0.014% at tt, against 0.017%
with the overlap. In the dual return-to-zero cell every transition of a source
goes between the dump path and a data path, so the charge that a floating gap
costs is the same after a 1 as after a 0 and the pattern difference cancels
it. What the fault does show is the cascode drain rising toward vdda in the
gap: 216 mV of excursion at tt against 43 mV with the overlap. The isi bench
therefore also prints drain_swing_mv, held to 100 mV by the make_before_break
row, which catches the fault. The fault entry aimed at spec:isi stays in as a
listed miss.

5.4 Mismatch samples with no operating point at ss_cold
-------------------------------------------------------

At ss_cold, 12 of the 30 mismatch samples reached no DC operating point:
dynamic gmin stepping, true gmin stepping and source stepping all failed, and
ngspice's transient fallback ended with the reference near zero current
(I_ref of 3 to 30 uA, vbcas near 1.0 V so the replica cascodes were almost
off), so sigma/mean read 57%. Turning the sample's mismatch off for the first
solution did not help. A power-up transient of the same sample (uic, 60 us)
reached the healthy reference (84.7 uA), so the fault was numerical, not a
second state of the reference. The first solution of every static bench is
now such a transient (80 us, from the code's driver state set by .ic), and
its node values seed the final operating point, which converges directly in
all 30 samples (0.38% at ss_cold).

6. Array layout
===============

6.1 Devices placed off centre
-----------------------------

The first drawing gave 1822 errors in Magic's full rules, mostly metal1 and
diffusion spacing at the n-tap rows. A MOSFET generated with its gate
contacted on one side only is centred on its poly, not its diffusion, so the
diffusion sits 0.18 um off the instance origin, towards the side without
contacts. The script now shifts each such instance by that amount.

6.2 Generator limits on R_dump and C_dump
-----------------------------------------

The kit offers res_high_po generators only for its fixed widths (0.35 um to
5.73 um), and its cap_mim_m3_1 generator stops at 30 um a side. The script
calls the 5.73 um generator with its width limits set to 4 um, and the MIM
generator with its limits set to 50 um. Both extract as the schematic's
devices (res_high_po W/L 4/59.04 and one 50 um by 50 um MIM), and the kit's
KLayout deck passes them.

6.3 P and N coupled unequally to dump
-------------------------------------

With a one-finger dump switch beside the N switch, the extracted coupling to
dump was 20.1 fF from iop and 14.2 fF from ion, because the P drain strip
faced the previous cell's dump strip while the N drain strip faced an nc
strip. The dump switch is now two half-width fingers with nc in the middle, so
each of the P and N strips faces one dump strip at 0.72 um, and the couplings
are 20.1 fF and 20.6 fF.
