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

1.3 Sources moved to pfet_01v8_hvt
----------------------------------

The array's flicker noise set the dynamic range (95.9 dB at ss_hot against
the 98 dB stretch row). pfet_01v8_hvt has a flicker coefficient of 1.2e41
against 1.5e42, and one W/L 24/3.35 source at its current gives 291 pA of drain
current noise over the band at ss_hot against 460 pA. Every PMOS whose gate
is the gate line or vbp moved to hvt in one change: the 30 array sources, the
7 replica sources, the vbk and vbcas half sources (MB1, MK1) and the four TIA
bias mirrors. A device left in pfet_01v8 would see 45 to 70 mV more drive
than the rest, and MB1 alone would pull vbcas toward ground. Sizes are
unchanged. The gate line sits 45 to 70 mV lower, so the OTA output is now
205 mV from ground at ss_cold (272 mV before). Single runs on the extracted
array gave the following figures against those of the last CI run before
the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - pfet_01v8
     - pfet_01v8_hvt
   * - Dynamic range at ss_hot (dB)
     - 95.9
     - 98.35
   * - Array noise at code 7, tt (uVrms)
     - 6.23
     - 3.81
   * - Unit sigma/mean, 30 samples, ss_hot and ss_cold (%)
     - 0.30, 0.38
     - 0.37, 0.46
   * - OTA output from ground, ss_cold (mV)
     - 272
     - 205

The unit mismatch rose although hvt's threshold coefficient is lower
(5.5 against 5.856 mV x um), and stays inside the 0.55% design target. The
cause was not split further.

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
resistor in the vbcas branch sets 64 to 91 mV over the corners (73 to 101 mV
since it was lengthened, see 7.1).

2.7 RC filter from the gate line to the array
---------------------------------------------

A filter corner near 100 Hz made more noise than it removed, because the
filter resistor's own noise reaches the array sources unfiltered below the
corner (about 5 uVrms on vbp with 33 MOhm, against 3.6 uVrms with 3.5 kOhm).
The filter was one R_ref unit with 5 pF, which keeps switching kickback off the
gate line. Its resistor later became a quarter unit (see 2.8).

2.8 Reference noise at full signal
----------------------------------

The first SNDR runs on the model gave 88.4 dB to 88.7 dB at ss_hot over three
mismatch samples, against the 88 dB row. Reference noise cancels at mid-scale
but multiplies the whole output at full signal, and at code 15 the reference
put 20.6 uVrms on the output at ss_hot, against 8.0 uVrms of all other noise
at code 7. The OTA input pair's thermal noise (9.1 uVrms from each device)
and the filter resistor (6.9 uVrms) led. The OTA tail current was raised
fourfold, to about 3.6 uA, and the filter became a quarter R_ref unit with
20 pF, which keeps the corner above 4 MHz. The reference then gave
14.3 uVrms at code 15, SNDR rose to 90.2 dB to 90.3 dB at ss_hot and 91.3 dB
to 91.4 dB at ss_cold, and the reference loop kept 65.6 degrees or more. A
fourfold tail with the old filter kept 78.5 degrees, and an eightfold tail
fell to 61.9 degrees at ff_cold.

2.9 OTA second stage below the loads' current density
-----------------------------------------------------

After the move to hvt (1.3), the reference loop read 42.9 degrees at
ss_lowres_hot and 52.8 degrees at ff_hot_lowres (7.2), and the op bench's
wider margins (5.8) found the OTA's first-stage load M4 out of saturation at
the hot crossings. Both came from the second stage. It was sized at 3 times
the bias diode when the OTA tail was a quarter of today's (2.8), so M6 ran at
less than half the loads' current density. M4's VSD is M6's VSG, which then
sat well below the loads' VSG, which left M4 near triode and gave a
systematic offset (I(R_ref) x R_ref / vref - 1 = -0.10% at tt). M6's gm sets
the second pole at vg, which sees about 36 pF: the replica's gates and, through
the 875 Ohm filter resistor, vbp with the array's gates and the filter's
20 pF. On a copy of the refloop run at ss_lowres_hot, doubling M7 gave
67.3 degrees, and doubling M6 with it 75.6 degrees but 61.8 degrees at
ff_cold. With M7 at 6 times the bias diode, M4 had -34 mV at ff_hot_lowres
with M6 at 1.5 times its width, and 19.6 mV at fs_hot with M6 unchanged.

M7 is now 96/8 (12 times the bias diode, about 30 uA) and M6 13.2/2, at the
loads' current density, so M4's VSD equals their VSG at every corner. The
following table gives single runs (extracted array) before and after.

.. list-table::
   :header-rows: 1

   * - Figure
     - M7 24/8, M6 14.4/2
     - M7 96/8, M6 13.2/2
   * - Reference PM, least of the four corners (deg)
     - 66.2 (ff_cold)
     - 65.3 (ff_cold)
   * - Reference PM, least of the eight crossings (deg)
     - 42.9 (ss_lowres_hot)
     - 70.1 (fs_cold)
   * - I(R_ref) x R_ref / vref - 1, worst of corners and crossings (%)
     - -0.41 (ff_hot_lowres)
     - -0.024 (fs_hot)
   * - Reference margin, least of corners and crossings (mV)
     - -34.0 (M4, ff_hot_lowres)
     - 59.5 (tail M5, ff_cold)

2.10 Reference noise at code 15 split by device
-----------------------------------------------

The noise bench now also solves code 15 from its own analog guess and runs a
second .noise, whose listing noise_split.py splits. The reference's share is
printed as reference_code15_uv and by device group, and the own row
reference_code15 holds it to 5 uVrms at ss_hot. The groups are the OTA pair
(M1, M2), its loads (M3, M4), the rest of the OTA (M5 to M7, MO1, MO2, RZ),
the replica sources and cascodes, R_ref, the filter resistor RF, the vbcas
chain and the TIA bias mirrors.

The following table gives the split before any change, in uVrms at the
output, from single ``signoff sim signoff/javel.toml noise`` runs of the new
bench on the circuit of commit 9899188 (schematic reference, extracted
array), with noise_split.py and the groups of signoff/javel.toml applied to
their listings.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - OTA pair (nfet_01v8 16/16)
     - 6.92
     - 9.11
   * - Replica sources (7)
     - 5.58
     - 6.06
   * - Filter resistor RF
     - 2.98
     - 3.48
   * - OTA other (M5 to M7, bias, RZ)
     - 1.31
     - 2.92
   * - OTA loads
     - 1.87
     - 2.85
   * - R_ref
     - 1.33
     - 1.68
   * - vbcas chain
     - 0.33
     - 0.52
   * - Replica cascodes
     - 0.23
     - 0.29
   * - TIA bias mirrors
     - 0.006
     - 0.011
   * - Reference at code 15
     - 9.75
     - 12.32

The OTA pair leads, and its thermal part is larger than its flicker part
(5.36 against 3.57 uVrms from each device at ss_hot). The replica's 7 sources
are second, mostly flicker noise.

The first run with the code 15 analysis aborted with "Noise input source
vvref has no AC value": the reset before the code 15 guess drops the alter of
vvref's AC magnitude. The bench sets it again after the reset.

The noise bench took 23.7 CPU seconds at tt before and 37.8 s after
(``signoff sim`` of the whole command), and 37.1 s at ss_hot, 34.4 s at
ss_cold and 41.1 s at ff_cold with the final reference.

2.11 Reference sized from the split
-----------------------------------

The changes below were sized from copies of the noise and refloop decks in
which only the reference netlist was edited, run at ss_hot for noise and at
ff_cold and ss_lowres_hot for the loop, the two ends of the loop's gain. The
figures of the final circuit come from ``signoff sim`` of the committed tree.

- The replica has 14 source-sized instances, MR0 to MR13, each with its own
  cascode, and R_ref is two strings of three 3.5 kOhm units in parallel
  (5.25 kOhm), so full scale stays 30/14 x vref / R_ref. The replica's
  noise relative to I_ref falls as one over the square root of the count.
- The OTA pair is nfet_01v8_lvt at W/L 64/16 (1024 um2 against 256 um2), and
  the tail carries twice the current (M5 17.6/8, 8.7 uA at tt). The loads
  double in width to keep M6's current density.
- The loop's gain above the RZ zero rises with the pair's gm, so RZ falls
  from about 24 to 6.4 kOhm (L 20 um) and the Miller capacitor rises from 2
  to 8 MIM layers of 20 pF (160 pF). RZ must stay above 1/gm6 at 125 C with
  low resistors (2.13), so the second stage runs at 1.5 times its current
  (M7 144/8, M6 19.8/2).
- MO1 and MO2 are twice as wide, so M7 mirrors the bias diode 9 times
  instead of 12 (2.14).

RF keeps its 875 Ohm. At a quarter of that it gave 1.99 uVrms at ss_hot, but
in a deck copy with RZ at 2.6 kOhm the reference margin at ff_cold fell from
63.7 to 58.5 degrees, and the final circuit has less margin to give.

The following table gives the split after the change, from single ``signoff
sim signoff/javel.toml noise`` runs of commit 79f1b0f, in uVrms.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - OTA pair (nfet_01v8_lvt 64/16)
     - 2.92
     - 4.35
   * - Replica sources (14)
     - 3.95
     - 4.29
   * - Filter resistor RF
     - 2.98
     - 3.48
   * - OTA other (M5 to M7, bias, RZ)
     - 1.54
     - 3.45
   * - OTA loads
     - 1.09
     - 1.67
   * - R_ref
     - 0.94
     - 1.19
   * - vbcas chain
     - 0.35
     - 0.60
   * - Replica cascodes
     - 0.16
     - 0.20
   * - TIA bias mirrors
     - 0.006
     - 0.011
   * - Reference at code 15
     - 6.13
     - 8.12

The reference gives 8.12 uVrms at ss_hot, 6.26 at ss_cold and 5.14 at
ff_cold, so the 5 uVrms row is missed at ss_hot and stands in
signoff/pending. The replica alone leaves 4.29 uVrms at 14 sources, and 5
uVrms would leave 2.6 uVrms for every other group together, less than RF
gives alone (3.48 uVrms) and less than half of the OTA's groups (5.8 uVrms).
Each step of pair current so far cost phase margin at ff_cold that RZ and
the Miller capacitor could not win back without losing it at ss_lowres_hot
(2.13), and 21 replica sources would spend 187 uA on the replica alone. Dynamic range at code 7 reads 99.73 dB at
tt, 98.39 dB at ss_hot, 99.99 dB at ss_cold and 100.65 dB at ff_cold. The
model's SNDR at ss_hot reads 93.52 dB and 93.72 dB over two mismatch samples
(``signoff sim signoff/javel.toml sndr --corner ss_hot --samples 2``, commit
79f1b0f), against 92.11 dB and 92.31 dB before (10.10).

The typ bench reads 1.898 mA at tt (``signoff sim signoff/javel.toml typ``,
commit 79f1b0f), against 1.77 mA in the CI run of ee3bfb3, 128 uA more, and
its tone error 0.161%. Operating points of the channel at code 7 with
the clock high (deck copies at tt) put the static supply current at 1.738 mA
before and 1.864 mA after. The following table gives where the 126 uA go.

.. list-table::
   :header-rows: 1

   * - Branch
     - Before (uA)
     - After (uA)
   * - Replica (I_ref)
     - 93.3
     - 186.7
   * - Second stage M7
     - 47.8
     - 72.0
   * - OTA tail M5
     - 4.3
     - 8.7
   * - OTA bias MO1, MO2
     - 4.0
     - 8.0

Unit matching over 30 mismatch samples (``signoff sim signoff/javel.toml
mismatch --samples 30``, commit 79f1b0f) reads 0.41% at ss_hot and 0.51% at
ss_cold, against 0.37% and 0.46% in the CI run of ee3bfb3. The reference
current's own spread fell from 0.10% to 0.064% of I_ref at both corners.
The new devices are expanded before the array, which probably shifts the
draw that each array source takes; this was not checked. With 30 samples
the estimate's own sigma is about 13%.

2.12 Phase margin with 14 replica sources
-----------------------------------------

With the replica doubled and the OTA unchanged, the reference loop read 10.3
degrees at ff_cold (crossing at 5.2 MHz with -169.7 degrees), where it read
65.4 degrees. The gate line carries twice the replica's gate capacitance and
the loop's gain above the RZ zero, set by the pair's gm and RZ, put the
crossing near the second pole. RZ at half its length with 80 pF gave 82.0
degrees at 2.08 MHz. The larger pair then needed RZ and the capacitor of 2.11.

2.13 Right-half-plane zero at 125 C with low resistors
------------------------------------------------------

A candidate with the pair at four times its tail, M7 at twice its width and
RZ at 2.6 kOhm read 60.6 degrees at ff_cold but 16.9 degrees at
ss_lowres_hot, where the phase fell from -108 to -181 degrees between 100 kHz
and 560 kHz. gm6 is lowest at 125 C with slow devices, and with RZ under
1/gm6 the zero moves to the right half plane; a longer RZ restored the margin
there. RZ is now 6.4 kOhm with M7 at 1.5 times. The deck
copies with that second stage read, for RZ of L 15, 18, 20 and 25 um, 67.7,
61.1, 57.4 and 49.8 degrees at ff_cold and 47.4, 58.9, 66.0 and 81.3 degrees
at ss_lowres_hot. RZ of L 20 um was taken. The following table gives the
committed circuit (79f1b0f) at the four corners and the eight crossings,
from single ``signoff sim`` runs of the refloop, op and startup benches with
signoff/javel.toml and benches/crossings/crossings.toml. Every row holds.
The least reference margin is 57.4 degrees at ff_cold, where it read
65.4 degrees before, and 66.6 degrees at ss_lowres_hot (78.3 before, 7.3).
Start-up from zero takes up to 22.7 us (ss_hot), against 17.4 us before,
and every first sample was under 0.2 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference PM (deg)
     - Stack margin (mV)
     - OTA from rail (mV)
     - Reference error (%)
     - Start-up (us)
   * - tt
     - 77.7
     - 85.5
     - 469.2
     - -0.016
     - 16.0
   * - ss_hot
     - 91.2
     - 72.6
     - 405.4
     - -0.023
     - 22.7
   * - ss_cold
     - 75.0
     - 74.0
     - 204.9
     - -0.012
     - 22.6
   * - ff_cold
     - 57.5
     - 101.9
     - 576.6
     - -0.011
     - 12.1
   * - ss_lowres_cold
     - 77.0
     - 62.8
     - 171.7
     - -0.013
     - 20.1
   * - ss_lowres_hot
     - 66.6
     - 58.6
     - 362.6
     - -0.023
     - 20.5
   * - ff_hot_highres
     - 89.6
     - 74.3
     - 450.9
     - -0.033
     - 20.5
   * - ff_hot_lowres
     - 75.3
     - 63.8
     - 408.8
     - -0.033
     - 18.1
   * - sf_cold
     - 80.5
     - 67.4
     - 177.1
     - -0.027
     - 22.6
   * - sf_hot
     - 78.5
     - 66.1
     - 373.4
     - -0.031
     - 21.9
   * - fs_cold
     - 66.6
     - 84.8
     - 254.6
     - -0.016
     - 17.2
   * - fs_hot
     - 87.1
     - 73.8
     - 452.6
     - -0.033
     - 19.2

The pair at four times its tail (7.15 uVrms at ss_hot in the deck copies)
needed M7 at twice its width for about the same margins (57.0 and 60.4
degrees), 159 uA more supply current
at tt in all, above the 0.15 mA that the noise work may spend.

2.14 Bias diode noise through the second stage
----------------------------------------------

With 160 pF of Miller capacitance the OTA's first stage has less gain in band,
so noise current injected at the gate line is suppressed less. With M7 at 1.5
times its width and the old bias, mirroring the bias diode MO2 18 times, the
OTA's other devices gave 4.75 uVrms at ss_hot in the deck copies, most of it
from MO2, against 2.92 uVrms before. MO1 and MO2 are now twice as wide, so M7
mirrors MO2 9 times at the same current. The group reads 3.45 uVrms at
ss_hot, of which MO2 gives 3.12 uVrms, and stays the fourth.

2.15 Margin probes on the old pair model
----------------------------------------

The op bench failed at every corner with "no such device or model name
m.xdac.xref.xm1.msky130_fd_pr__nfet_01v8", because scripts/gen_probes.py
named the reference pair by its old model. The pair is probed as
nfet_01v8_lvt and the replica list holds 14 sources.

2.16 Reference noise at code 15 above its 5 uVrms aim
----------------------------------------------------

The reference's part of the code 15 output noise was aimed at 5 uVrms at
ss_hot within 0.15 mA more supply current. Three sizings were simulated
(2.11 to 2.13, deck copies and single runs); the following table gives each
with its figures.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reference at code 15, ss_hot (uVrms)
     - Extra current, tt (uA)
     - Least reference PM (deg)
   * - 14 replica sources, OTA as before
     - not read
     - about 93 (the replica's share)
     - 10.3 (ff_cold)
   * - 14 replica sources, pair at four times its tail, M7 twice, RZ
       2.6 kOhm
     - 7.15
     - 159
     - 16.9 (ss_lowres_hot)
   * - 14 replica sources, lvt pair 64/16 at twice its tail, M7 1.5
       times, RZ 6.4 kOhm, 160 pF (committed)
     - 8.12
     - 128
     - 57.5 (ff_cold)

The aim is out of reach with this topology and current. At 14 sources the
replica alone leaves 4.29 uVrms, and 5 uVrms then leaves 2.6 uVrms for every
other device, less than the filter resistor gives alone (3.48 uVrms). The
replica and the filter resistor lie outside the OTA's loop, so no OTA change
removes them. Reaching 5 uVrms by the replica alone needs about 21 sources,
187 uA for the replica, beyond the 0.15 mA allowed, and a quarter of the
filter resistor cost reference phase margin at ff_cold. The stretch SNDR
row is met without it: 95.4 dB to 95.6 dB at ss_hot and 97.9 dB to 98.2 dB at
ss_cold (whole CI run of 4a1fa50, model), so the reference's row stays on
signoff/pending with its best figure, 8.12 uVrms. Routes that remain are a
nulling resistor that tracks 1/gm of the second stage over the corners, so
that the pair's current can rise without a right-half-plane zero at 125 C,
and the replica's gates on vbp with the filter inside the loop.

3. Transimpedance amplifier
===========================

3.1 PMOS bias out of headroom
-----------------------------

A pfet_01v8 bias diode needed VSG = 1.6 V at tt (threshold 1.06 V), which left
its gate at 0.2 V and the NMOS sink under it near triode. Every PMOS in the
TIA is pfet_01v8_lvt.

3.2 Phase margin at code 0
--------------------------

With 10 pF of Miller compensation the loop read 28 degrees at code 0, where
the output stage sources 100 uA at 1.0 V and its NMOS is nearly starved. The
output load current was raised to about 270 uA, with Cc = 40 pF and
Rz = 1 kOhm. These readings took Ti with the wrong sign (3.8) and were not
repeated. Read correctly, Cc = 40 pF gave 63.8 to 72.0 degrees at the
sign-off corners and 54.6 degrees at ss_lowres_hot, still least at code 0 on
P and code 15 on N, and Cc is now 50.9 pF (3.9).

3.3 Loop probe at the input
---------------------------

With Tian's probe between the virtual ground and Rf, the loop gain levelled
off near 0 dB at 180 degrees from 100 MHz to 1 GHz, because the input pair's
gate capacitance and Cf close a second path around the probe. The probe sits
between the output stage and the pin, where the whole loop passes through one
wire. The formula was checked on an ideal two-pole loop driven by a voltage
source, which returns Tv for either sign of Ti, so the check could not catch
the sign error of 3.8. The readings at the input were taken with that sign
and were not repeated.

3.4 Compensation from the mirror cascode
----------------------------------------

Compensating from the mirror cascode node put the cascode's gm/Cc pole near
4.6 MHz and made the local loop peak by 3.8 dB near 30 MHz. Plain Miller
compensation with a nulling resistor was kept.

3.5 Bottom mirror flicker noise
-------------------------------

At W/L 80/4 the bottom mirror gave 2.45 uVrms per device. At 160/8 with
3 kOhm source resistors it gives 0.33 uVrms; its larger gate capacitance cost
phase margin, which Cc = 40 pF recovered (as read with the old sign of Ti,
3.8).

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

3.8 Loop gain read with the wrong sign of Ti
--------------------------------------------

The loop bench took Ti = -iod / (1 - iod), where iod is the current returned
from the pin into the output stage through Vloop while 1 A is injected at the
pin. Vloop runs from od to out, so iod = -i(Vloop) is positive in a healthy
loop and Ti = iod / (1 - iod). Because a loop driven by an ideal voltage
source returns Tv for either sign, the first check passed. On an amplifier of
gain 1000 behind 1 kOhm into a 10 kOhm / 10 kOhm divider and a 10 kOhm load,
the old sign reads 588.6 at DC against 434.8. In the channel it read 81.3 to
88 degrees at the sign-off corners, where the loop has 63.8 to 72.0, and the
peak near -3.6 dB at 20 to 50 MHz in the published loop curve was the same
error. A copy of the tt loop run (extracted array, Cc = 40 pF) with the old
sign reads 84.7 to 88.4 degrees and a peak of -3.7 dB at 32 MHz, past
-180 degrees. With the right sign the same run reads 65.2 to 76.0 degrees,
and the gain stays 14.0 dB or more below 0 dB past -180 degrees.

Tian's formula now sits in benches/inc/tian_loop.spice and the margins in
benches/inc/loop_margins.spice. The loop bench and tests/cases/loop/known.spice
include both files, and tests/test_loop_gain.py runs the deck through ngspice
against the analytic loop gain broken at the amplifier's input: DC gain and
phase margin with one pole and the load capacitance, phase and gain margin
with two further poles, the least of two loops taken in both orders, and a
copy with the old sign, which must miss.

The bench now prints the gain margin beside the phase margin, at codes 0, 7
and 15 for both TIAs, with the least as gm_db. It is the least distance of the
loop gain below 0 dB wherever the phase is past -180 degrees above the first
0 dB crossing, from the samples past -180 degrees and from the gain
interpolated where the phase passes -180 degrees. A margin that the sweep
cannot read is printed as 0 and fails its row: the phase margin without a
0 dB crossing, and the gain margin when the phase stays short of -180 degrees
up to 1 GHz. margins_unread counts them. The own row tia_gain_margin asks for
at least 10 dB.

Read correctly, the gain stays 11.6 dB or more below 0 dB wherever the phase
is past -180 degrees. It is flat near -12 to -26 dB from about 20 to 80 MHz,
where the Miller zero holds it while the phase passes -180 degrees, and it is
highest at code 15 on P and code 0 on N, where the output NMOS carries the
most current.

3.9 Phase margin at 125 C with low resistors and capacitors
-----------------------------------------------------------

Read correctly (3.8), the TIA had 54.6 degrees at ss_lowres_hot and
55.4 degrees at ff_hot_lowres, against the 55 degree row. The TIA's bias
comes from javel_ref and follows vref / R, so low resistors raise the input
pair's gm, and a low MIM corner lowers Cc. The crossing rises from 1.87 MHz at
ss_hot to 2.76 MHz at ss_lowres_hot while the output pole, set by the output
NMOS at code 0 and the fixed load, falls at 125 C. Cc was raised from 40 pF
to 50.9 pF (28 MIM units of 30 um by 30 um, from 22), which moves the crossing
down by about 15% and leaves the Miller zero's plateau, and so the gain
margin, where it was. Two other changes were tried at ss_lowres_hot, on a copy
of the loop run cut to codes 0 and 15 on P. RZ at 1.5 times its length gave
64.6 degrees but raised the plateau by 3.6 to 4.5 dB, where the gain margin at
ss_cold is only 11.6 dB. The output pull-up at 800 um (from 640 um) gave
59.2 degrees, for about 67 uA more a TIA (a quarter of its 267 uA) and 0.8 to
3.3 dB less gain margin. Cc at 47.3 pF and 54.5 pF gave 59.5 and 63.4 degrees.

The following table gives the least margins over codes 0, 7 and 15 and both
TIAs before and after, from single loop runs (``signoff sim`` of
signoff/javel.toml at the sign-off corners and of
benches/crossings/crossings.toml at the crossings) on the extracted array with
hvt sources and schematic TIAs. The least phase margin is always at code 0 on
P and code 15 on N, the least gain margin at code 15 on P and code 0 on N.

.. list-table::
   :header-rows: 1

   * - Corner
     - PM, 40 pF (deg)
     - GM, 40 pF (dB)
     - PM, 50.9 pF (deg)
     - GM, 50.9 pF (dB)
     - Crossing, 50.9 pF (MHz)
   * - tt
     - 65.2
     - 14.0
     - 72.5
     - 13.9
     - 2.52
   * - ss_hot
     - 64.0
     - 16.0
     - 70.6
     - 16.0
     - 1.55
   * - ss_cold
     - 72.0
     - 11.6
     - 79.7
     - 11.6
     - 2.62
   * - ff_cold
     - 63.8
     - 12.4
     - 71.2
     - 12.3
     - 3.68
   * - ss_lowres_cold
     - 62.3
     - 13.0
     - 69.7
     - 13.0
     - 3.66
   * - ss_lowres_hot
     - 54.6 (missed)
     - 17.4
     - 61.6
     - 17.3
     - 2.33
   * - ff_hot_highres
     - 64.6
     - 15.5
     - 71.2
     - 15.5
     - 1.53
   * - ff_hot_lowres
     - 55.4
     - 16.9
     - 62.2
     - 16.9
     - 2.30
   * - sf_cold
     - 67.9
     - 11.7
     - 75.5
     - 11.7
     - 3.08
   * - sf_hot
     - 60.2
     - 16.0
     - 67.0
     - 16.0
     - 1.89
   * - fs_cold
     - 67.8
     - 12.3
     - 75.4
     - 12.2
     - 3.05
   * - fs_hot
     - 60.2
     - 16.7
     - 67.0
     - 16.7
     - 1.85

The crossing column is at code 0 on P. Cc carries no DC current, so the
operating point is unchanged: a copy of the op run at tt with a 0 V source in
each TIA's supply gave 560.8 uA for the P TIA and 561.1 uA for the N TIA with
either capacitor (code 7, clock high), and the op bench's stack margin at tt
is 85.4 mV. The noise bench at code 7 gives a dynamic range of 98.35 dB at
ss_hot, 99.69 dB at tt, 99.95 dB at ss_cold and 100.61 dB at ff_cold with
50.9 pF, where ss_hot read 98.35 dB before. The sndr, typ, isi, edges, ramp
and mismatch benches were not run again.

3.10 Output cascode margin at fast, hot NMOS
--------------------------------------------

With the TIA devices in the op bench's margins (5.8), the output-side mirror
cascode MNC2 had 56.0 mV at ss_hot (N, code 15), 42 mV at ff_hot_lowres and
46.5 mV at ff_hot_highres. At code 0 on P (15 on N) the output NMOS MO
carries the least current, about 200 uA, and its VGS is the first stage's
output o1, which tops MNC2, the mirror MM2 and MM2's 3 kOhm degeneration.
Fast NMOS at 125 C gives the least VGS. MNC1 and MNC2 went from 40/1 to 80/1,
with their bias diode MNB from 20/1 to 40/1 at the same density, so e1 and e2
stay where they were and the cascodes' VDSAT falls. MO went from 150/1 to
100/1, which raises o1. The output pole falls with MO's gm, and the least TIA
phase margin moved from 61.6 to 59.4 degrees (ss_lowres_hot), while the least
gain margin rose from 11.5 to 13.1 dB (ss_cold). The least TIA margin is now
62.0 mV at ss_lowres_hot (MM2) and 83.6 mV at ss_hot.

The output stage is slower too. In the whole CI run after 3.9 and 3.10 the
4-code step took the virtual ground 47.9 mV off its level at ss_hot (40.1 mV
in single runs before 3.10), and the model agreement at ss_hot rose from
0.141% to 0.376%, at the first clock edge after a code step, where the
model's single pole and delay follow the transistors least well. Both rows
hold. The shares of 3.9 and 3.10 in these moves were not separated.

3.11 Input pair flicker noise
-----------------------------

The input pair, nfet_01v8 at W/L 1000/5, gave 2.20 uVrms of flicker noise at
the output at tt and 2.45 uVrms at ss_hot (both TIAs, code 7, the
whole CI run of 50fd1b4), the largest flicker part outside the array. A
single device at 53 uA with its source held, one .noise at tt, ss 125 C and
ss -40 C, gave 1.10, 1.21 and 1.04 uVrms of input-referred flicker noise as
nfet_01v8 and 0.30, 0.33 and 0.28 uVrms as nfet_01v8_lvt of the same size
(the kit's noia is 9e41 against 2.5e42). The pair moved to nfet_01v8_lvt at
the same W/L, so its gate capacitance at the virtual ground stays as it was,
and its VGS falls by about 0.1 V, which the tail gains as headroom.

The following table gives single runs of the noise, loop, op and step benches
with ``signoff sim`` (extracted array) against the whole CI run of 50fd1b4.

.. list-table::
   :header-rows: 1

   * - Figure
     - nfet_01v8
     - nfet_01v8_lvt
   * - Pair flicker noise at the output, tt / ss_hot (uVrms)
     - 2.20 / 2.45
     - 0.60 / 0.64
   * - Pair noise, flicker and white, tt / ss_hot (uVrms)
     - 2.60 / 3.14
     - 1.39 / 1.89
   * - Dynamic range, tt / ss_hot (dB)
     - 99.68 / 98.34
     - 100.57 / 99.26
   * - TIA phase margin, tt / ss_hot / ss_cold / ff_cold (deg)
     - 70.1 / 68.9 / 77.5 / 68.7
     - 70.3 / 68.9 / 77.6 / 68.6
   * - TIA phase margin, least of the eight crossings (deg)
     - 59.4 (ss_lowres_hot)
     - 59.5 (ss_lowres_hot)
   * - TIA gain margin, least of the corners and crossings (dB)
     - 13.1 (ss_cold)
     - 13.2 (ss_cold)
   * - Least TIA device margin, tt / ss_hot / ss_cold / ff_cold (mV)
     - 113.0 / 83.6 / 141.3 / 133.7
     - 114.7 / 85.1 / 143.2 / 135.6
   * - 4-code step excursion, ss_hot / ff_cold (mV)
     - 47.9 / 31.6
     - 45.2 / 32.3
   * - Full-scale step recovery to 0.1 %, ss_hot / ff_cold (ns)
     - 977 / 651
     - 1302 / 651

The crossings' margins moved by 0.1 degree or less (7.3 gives the rest). The
full-scale step, an overload that no row holds, now takes two clocks more to
recover at ss_hot. Its excursion (238 mV) drives the pair's whole tail into
one side, and the lvt pair's lower threshold holds the tail node higher
while it does so; the cause was not traced further.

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

5.3 Make-before-break barely visible to the ISI figure
------------------------------------------------------

The planted fault that removes the overlap generator's cross-coupling (both
clock phases then switch together) left isi at 0.014% at tt on the schematic
array, against 0.017% with the overlap. In the dual return-to-zero cell every
transition of a source goes between the dump path and a data path, so the
charge that a floating gap costs is nearly the same after a 1 as after a 0,
and the pattern difference cancels it. What the fault does show is the
cascode drain rising toward vdda in the gap, so a row holds that excursion
to 100 mV (5.5).

On the extracted array with two-finger sources (6.6) the last whole CI run
read 0.237% at tt with the fault, in the whole-pattern P figure alone, and
0.007% to 0.038% at the other corners. That catch was an error of the
transient, not a property of the circuit (5.7). With the settled transient
the fault reads as follows, from one ``signoff sim`` of the isi bench at each
corner on a patched copy of the tree (extracted array), beside the healthy
figures of the same setting.

.. list-table::
   :header-rows: 1

   * - Corner
     - isi with the fault (%)
     - isi without (%)
   * - tt
     - 0.0070
     - 0.0087
   * - ss_hot
     - 0.0076
     - 0.0106
   * - ss_cold
     - 0.0050
     - 0.0053
   * - ff_cold
     - 0.0044
     - 0.0054

The isi row does not catch the fault at any corner, as the cancellation
above predicts. The fault entry aimed at isi stays in signoff/javel.toml and
is listed as a miss on signoff/pending. The drain excursion row stays the
catch: 178 mV to 225 mV with the fault, against 32 mV to 57 mV without
(figures of the last whole CI run).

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

5.5 Make-before-break judged on a long bench
--------------------------------------------

The drain excursion row read the isi transient, so the planted fault that
removes make-before-break reran 44 clocks at every corner. The excursion now
has a bench of its own, edges, on four clock edges with unit 8 steering to P
for one period. It read 29.9 mV at tt on the first extraction, and 199 mV
with the overlap generator's cross-coupling removed. With two-finger sources
(6.6) it reads 46 mV at tt and at most 56 mV (ff_cold), and 178 mV to 225 mV
with the fault.

5.6 Transient benches spent their first minute in gmin stepping
---------------------------------------------------------------

The operating point that starts the isi and edges transients took about
1700 Newton iterations of dynamic gmin stepping, 70 s at tt, which was half of
the edges run. Both benches now take the same first solution as the static
benches (benches/inc/analog_guess.spice) with the clock held low, then restore
the clock and start the transient from the analog nodesets. The first try
left the clock running through the 80 us power-up transient, because
alterparam takes effect only at the next reset, and the run had not finished
after 10 minutes. A reset after each alterparam fixed it. edges now takes
53 s at tt against 163 s, and isi 126 s against 325 s.

5.7 isi transient not settled
-----------------------------

The isi figure is a difference of charges of about 1e-4 of a unit's charge,
below the default Newton tolerance (reltol 1e-3). With 10 ns steps the
faulted circuit read 0.237% at tt in one run, while the healthy one read
0.0095%, and at ss_hot the healthy figure was 0.036%. A shorter step alone
did not settle it: at 2 ns with the default tolerance the healthy figure at
tt rose to 0.018%. The bench now runs with reltol 1e-4 and 2 ns steps. Its
isi_pct agrees with that of 1 ns steps at the same tolerance within 0.0002%
at ss_hot and 0.0008% at tt, and with 0.5 ns steps and reltol 1e-5 within
0.0003% at tt. Each of the four figures agrees within 0.0015%. The following
table gives isi_pct, the largest of the four figures, for each setting
(extracted array, healthy unless marked). The 10 ns figures and the fault's
figure at the kept setting are from ``signoff sim``; the others ran the deck
that signoff wrote through ngspice with the tran line and options changed.
CPU times are for the whole run, first solution included, on a machine
shared with other runs.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt (%)
     - CPU at tt (s)
     - ss_hot (%)
     - CPU at ss_hot (s)
     - Fault at tt (%)
   * - 10 ns, reltol 1e-3
     - 0.0095
     - 78
     - 0.0358
     - 58
     - 0.2371
   * - 2 ns, reltol 1e-3
     - 0.0179
     - 78
     -
     -
     - 0.0074
   * - 2 ns, reltol 1e-4 (kept)
     - 0.0087
     - 109
     - 0.0106
     - 159
     - 0.0070
   * - 1 ns, reltol 1e-4
     - 0.0095
     - 149
     - 0.0108
     - 183
     - 0.0066
   * - 0.5 ns, reltol 1e-5
     - 0.0091
     - 289
     -
     -
     -

The healthy isi is therefore 0.009% to 0.011% at tt and ss_hot, not 0.036%,
and the row's margin to 0.2% is wide at every corner.

5.8 Stack margins beyond the array
----------------------------------

The op bench judged the array alone, at code 7. It now also judges the
devices of both TIAs and of javel_ref that must be saturated, at codes 0, 7
and 15 with the clock high and low, and prints each group's least margin and
the device and state that set it beside margin_mv, which stays the least of
all. The reference group holds the replica sources and cascodes, the vbk
half source, the vbcas sinks, the OTA's input pair, mirror output, tail and
second stage, and the TIA bias sources and cascodes. scripts/gen_probes.py
writes the checks into benches/inc/stack_margins.spice and names the devices
left out with the reason: diodes, the vbcas replica's half source MK1, which
works in triode by design, and conducting switches, which are judged in
triode as before.

The first run read -3.1 mV at tt on MO1, the always-on bias of the reference
OTA (VSD 1093 mV against a VDSAT of 1096 mV). Its gate is at vssa, so its
VDSAT is close to the whole supply less a threshold, and it works at the
edge of triode or inside it: -56.9 mV at ss_hot and +2.3 mV at ff_cold. It
sets the OTA's bias as a long resistor would, so it was left out. The OTA
tail and sink that carry its current are judged.

With MO1 left out every device holds 50 mV at the four corners and at both
crossings of signoff/javel_crossings.toml. The following table gives each
group's least margin from one ``signoff sim`` of the op bench at each corner
(extracted array, schematic reference and TIAs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Array (mV)
     - TIA (mV)
     - Reference (mV)
   * - tt
     - 85.4, source B7, code 0
     - 111.6, MM2 of P, code 0
     - 87.7, replica source
   * - ss_hot
     - 72.5, source A13, code 0
     - 56.0, MNC2 of N, code 15
     - 75.4, replica source
   * - ss_cold
     - 74.0, source B1, code 15
     - 140.1, MM2 of P, code 0
     - 76.7, replica source
   * - ff_cold
     - 101.8, source B3, code 15
     - 132.5, MM2 of P, code 0
     - 59.4, OTA tail M5
   * - ss_lowres_hot
     - 58.5, source B12, code 15
     - 59.1, MM2 of P, code 0
     - 62.5, replica source
   * - ss_lowres_cold
     - 63.9, source B10, code 15
     - 125.8, MM2 of N, code 15
     - 63.4, OTA sink M7

The least TIA margin is that of the output-side NMOS cascode MNC2 at ss_hot
with its TIA's output at 1.0 V (code 15 for the N TIA, code 0 for the P
TIA), a VDS of 190.5 mV against a VDSAT of 134.5 mV at 44.5 uA. It is 6 mV
above the row and the channel's least margin at ss_hot. At that output the
class-A stage sinks least, so the output device's gate, which is the
cascode's drain, sits lowest. MM2, the mirror under the cascode, has the
least TIA margin at the other corners. Nothing was resized.

5.9 Virtual-ground excursion at code steps
------------------------------------------

The stack budget keeps 60 mV for the virtual ground's excursion, which no
bench measured. benches/step.spice clocks the whole channel as the isi and
edges benches do and drives the sel lines through 500 Ohm as a thermometer
code: 7, then 5, 9 and 5 for four clocks each, 0 for four, 15 for twelve and
0 for twelve, 41 clocks in all. scripts/step_response.py reads each TIA
input against its mean over the clock period before a step, and the
differential output's period means against the last period of the hold. The
four-code steps, the largest of the modulator in range, are held to 60 mV
by the step_excursion row. The full-scale steps are overloads and are
printed only, with their recovery to 0.1% of full scale (1.4 mV
differential), counted in whole clock periods from the step. The following
table gives the figures of one ``signoff sim`` at each corner (extracted
array).

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 to 9 (mV)
     - 9 to 5 (mV)
     - 0 to 15 and back (mV)
     - Recovery (ns)
   * - tt
     - 30.8
     - 31.6
     - 168.8
     - 977 (6 clocks)
   * - ss_hot
     - 37.9
     - 40.1
     - 198.7
     - 1302 (8 clocks)
   * - ss_cold
     - 25.1
     - 26.0
     - 143.3
     - 1302 (8 clocks)
   * - ff_cold
     - 27.4
     - 27.2
     - 150.5
     - 814 (5 clocks)

The four-code step keeps 20 mV of the budget at ss_hot. The full-scale step
takes each input 143 mV to 199 mV off its level, more than the budget,
which is why it is an overload case. Both directions recover in the same
number of clocks at each corner. Four clocks at code 5 leave the output
7 mV short of its level at tt, while the virtual grounds are within 1 mV of
theirs, so the four-code figures are not disturbed by the hold.

5.10 Start-up reference point lost at ss_cold
---------------------------------------------

With hvt sources, the start-up bench's healthy operating point found no
solution at ss_cold by gmin or source stepping, and ngspice's transient
fallback left the array off (I_P near 10 pA). The healthy array current was
then zero and settle_us read 1000 us, although the run from zero reached the
reference within 0.07%. The same operating point had also lost the code at
every corner (every unit on P with the clock low), which no figure showed. It
now starts from the static benches' first solution (nodeset_static,
nodeset_analog and analog_guess), and the run from zero sets driver_ic to 0,
which the driver .ic lines of nodeset_static multiply. That alone did not
start every node at zero, because the analog nodesets and the pointer inputs
stayed up (5.11, 5.12). With both corrected the bench reads 13.3 us at tt and
17.1 us at ss_cold (single ``signoff sim`` runs, extracted array). Section
5.12 gives every corner.

5.11 Start-up run began at the analog guesses
---------------------------------------------

Under ``tran ... uic`` ngspice-45 starts every node that has a .nodeset at
the nodeset's value, and an .ic line, where there is one, takes precedence.
The run from zero set only driver_ic to 0, so the reference, array and TIA
nodes began at the first solution's guesses, and the start-up time was that
of a circuit already near its operating point.

The analog nodesets now carry a parameter analog_ic, and the driver nodesets
carry driver_ic as their .ic lines do. scripts/gen_probes.py and
scripts/nodesets.py write the factors, and every other bench leaves both at
1, so its nodesets are unchanged. The run from zero sets both to 0 before its
reset. It saves 26 nodes (vref, the outputs and virtual grounds, vbp and
vbcas, the reference's gate line and OTA, the TIA inner stages, unit 0's
source and cascode nodes, the dump node, and clock and latch nodes of the
drivers in both states), prints the largest first sample as start_mv, and
reads 1000 us if that is above 10 mV. With the analog nodesets left up, the
check reads start_mv = 901.7 mV and settle_us = 1000 us at tt (one
``signoff sim`` on a copy of the bench without ``alterparam analog_ic = 0``,
extracted array).

5.12 Pointer inputs high at the start of the run from zero
----------------------------------------------------------

With every nodeset at zero, start_mv still read 813.6 mV at tt, on the first
latch node ma of unit 0. The static inputs hold each selected pointer output
at vdig from t = 0 while vdda ramps from zero, and the pass gate's PMOS, with
its gate and body at the collapsed supply, conducts from sel into the latch.
The start-up bench now has its own pointer inputs. They keep the static
levels for the operating point and ramp with the supplies over 10 us in the
transient. The largest first sample is then 0.16 mV to 0.20 mV at every
corner and crossing.

The following table gives the start-up time from one ``signoff sim`` of the
startup bench at each corner (extracted array), from the nodesets and from
zero, with the CPU time of the run from zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - From the nodesets (us)
     - From zero (us)
     - start_mv (mV)
     - CPU (s)
   * - tt
     - 11.65
     - 13.34
     - 0.18
     - 46
   * - ss_hot
     - 12.96
     - 17.46
     - 0.16
     - 39
   * - ss_cold
     - 12.25
     - 17.13
     - 0.16
     - 40
   * - ff_cold
     - 10.84
     - 10.87
     - 0.20
     - 35

The slow corners take 4.5 us to 4.9 us longer from zero, where the
nodesets had started the reference and the array near their operating
point. The row of 200 us keeps a wide margin. Section 7.3 gives the
crossings.

5.13 Step row passed with no step
---------------------------------

scripts/step_response.py read the virtual grounds only, so a record with the
outputs flat at the code-7 levels gave an excursion of 0 mV and a recovery of
0 ns, and the step_excursion row passed a held clock or a stuck code. The
script now also takes each hold's settled level as the mean of its last
clock period, less that of the last period before the step, and fails
unless it moves by (old code - new code) x 1.4 V / 15, which is 373.3 mV for
the four-code steps and 1400 mV for the full-scale steps. The output falls
as the code rises, so a swapped output fails too. The moves are printed as
move_up_mv, move_down_mv, move_full_up_mv and move_full_down_mv.

Four clocks do not settle the output, so the four-code moves fall short of
their steps, most at ss_hot. The tolerance is a third of the step. It covers
the 20.5% shortfall at ss_hot and the 2% of the span row, and still fails a
half-size step. The following table gives the moves and the excursions from
one ``signoff sim`` of the step bench at each corner (extracted array), with
the shortfall against the code step. The excursions differ from those of
5.9, which were read in an earlier run, by up to 8 mV at the four-code
steps and 44 mV at the full-scale steps, and the recoveries are one or two
clocks shorter.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 to 9 (mV)
     - 9 to 5 (mV)
     - 0 to 15 (mV)
     - 15 to 0 (mV)
     - Excursion (mV)
     - Overload excursion (mV)
     - Recovery (ns)
     - CPU (s)
   * - tt
     - -356.0 (4.6%)
     - 350.4 (6.1%)
     - -1385.2 (1.1%)
     - 1399.3 (0.1%)
     - 36.6
     - 212.5
     - 814
     - 81
   * - ss_hot
     - -315.4 (15.5%)
     - 296.9 (20.5%)
     - -1352.2 (3.4%)
     - 1398.4 (0.1%)
     - 47.9
     - 242.4
     - 977
     - 79
   * - ss_cold
     - -334.8 (10.3%)
     - 322.5 (13.6%)
     - -1367.0 (2.4%)
     - 1399.0 (0.1%)
     - 30.9
     - 187.1
     - 1139
     - 86
   * - ff_cold
     - -369.8 (0.9%)
     - 368.7 (1.2%)
     - -1396.8 (0.2%)
     - 1399.6 (0.0%)
     - 31.6
     - 193.9
     - 651
     - 83

The garbled-record test used a four-line file, which the script refused as
too short whether or not it read the garble. It now garbles one value in
the middle of a full-length record that passes when repaired.

5.14 Loop bench solved each code from the previous code's guess
----------------------------------------------------------------

loop.spice set static_code by alterparam and then ran the analog guess
without a reset. alterparam acts at the next reset, so the guess for code 0
was simulated at code 7 and that of code 15 at code 0. The bench now resets
after each alterparam, as the op bench does. At tt the least phase margin
moved from 70.13 to 70.08 degrees and the least gain margin from 15.735 to
15.737 dB (one ``signoff sim`` before and after, extracted array), and the
code error stayed at 0.0031%. Code 0 on the P TIA and code 15 on the N TIA,
which mirror each other, now read the same 70.08 degrees, where they read
70.13 and 70.15 degrees. The run takes 58 s at tt.

5.15 Planted slip for the ISI row
---------------------------------

No planted fault showed the isi row catching anything (5.3). The fault
source_b_from_flop_a takes the P and N gating of every unit's source B from
flop A (qa and sa) instead of flop B (qb and sb), a slip of two label pairs in
the unit's schematic. Flop A changes at the falling clock edge, where source
B begins its half period, so source B steers the next period's data for
most of its half, and the charge of a period depends on the bit after it.
The following table gives the figures of one ``signoff sim`` of the isi bench
at each corner on a patched copy of the tree (extracted array), with the
run's CPU time.

.. list-table::
   :header-rows: 1

   * - Corner
     - isi_pct (%)
     - Period figure, P (%)
     - Whole pattern, N (%)
     - CPU (s)
   * - tt
     - 49.61
     - -49.38
     - 0.26
     - 150
   * - ss_hot
     - 49.42
     - -49.16
     - 0.31
     - 132
   * - ss_cold
     - 49.45
     - -48.95
     - 0.52
     - 151
   * - ff_cold
     - 49.71
     - -49.52
     - 0.20
     - 164

The healthy bench read 0.0094% at tt in a run of the unpatched tree. The
single-period figures carry the catch. In each double pattern the
second 1 is followed by a 0, which source B steers for most of that period's
second half, so that period carries about half the charge of the first. The
whole-pattern figures stay near 0.2% to 0.5%, because every pattern's charge
still lands inside its frame. The run completes at every corner, so the
catch is a figure and not a crash. The fault adds four isi runs, about
10 CPU-minutes, to the faults phase.

5.16 Outputs parted at wake-up by the P and N currents
-------------------------------------------------------

In the first cut of power-down, the gate line, vbp and vbcas were all
released when pd fell, so the array current and the TIA biases came up
together from vbp. While a TIA's bias is low its class-A pull-up cannot carry
the 10 kOhm load, and its output sits at its current times the load instead
of at its closed-loop level. Code 7 puts 93 uA into P and 107 uA into N, and
the difference drove outp - outn to -40.6 mV before the loops closed and then
to +58 mV (pop_exit 42.8 mV at tt, one ``signoff sim`` of the powerdown
bench). The state belongs to the low-bias range itself, so no slower release
of the bias removes it.

The array's cascode line is now held at vdda past the exit, while the
reference's own vbcas and the TIA bias mirrors come up. The TIAs wake with no
input current, both outputs go to vcm, and the array current then rises under
their feedback. javel_ref's vbcas pin became the net vbcas_array for this,
joined to the reference's vbcas by a pass device. The hold ends when ramp, a
1.9 pF capacitor charged from vbp by a 1/24 copy of a source, crosses an
inverter's threshold, so it waits for the bias at every corner. pop_exit fell
to 8.35 mV at tt.

5.17 Array current overshoot on the release of the cascode line
----------------------------------------------------------------

Released at once through a transmission gate, the array current overshot by
30% at tt and 48% at ff_cold, and pop_exit read 12.4 mV at ff_cold. While the
line is held, the sources sit in triode with their drains at vdda, so half of
their gate capacitance faces the drain. When the cascodes opened, the drains
fell from vdda to their working level and pulled vbp down by 42 mV at tt. The line now follows rampb,
which one bias-diode unit (0.67 uA from vbk) discharges into 1.9 pF, through
an lvt pass device whose body sits on the array side. It comes down at about
0.35 V/us and the overshoot is gone. pop_exit then read 3.35 mV at tt and
7.96 mV at ff_cold.

5.18 TIA wake-up from a floating o1
-----------------------------------

The rest of the pop at ff_cold came while the TIAs woke, when the outputs
parted by up to 34 mV on their way from 0 V to 1.25 V. The output stage's
gate o1 floated in power-down and settled at 50 mV in one TIA and 101 mV in
the other, so one output stage began further on. o1 is now pulled to vssa in
power-down (MSC, W/L 0.42/0.5), both TIAs start from the same state, and the
outputs stayed within 0.8 mV of each other through the wake-up at ff_cold
(one run of a copy of the powerdown bench with the TIA nodes saved).

5.19 lvt pass device at the minimum length
------------------------------------------

The first pass device for the cascode line was a pfet_01v8_lvt of
L = 0.15 um, for which the kit has no model bin, and every run stopped on the
missing model. It is drawn at 0.35 um, the length of the array's lvt
switches.

5.20 Small pop figures taken for a missing unit prefix
------------------------------------------------------

signoff read pop_entry_mv = 0.217 against the 10 mV row as a figure without
its unit's prefix and left the row unmeasured at ff_cold. The powerdown bench
lists its pop and current figures in as_printed.

5.21 Power-down rows and the rows already met
----------------------------------------------

The powerdown bench holds the clock high with the latches at code 7, as the
static benches do, and starts its transient without uic from the healthy
operating point, so no nodeset stands in for a start. It reads the supply
current from an operating point with pd held high (vdda and the pd driver)
and with pd left open (vdda), then raises pd at 2 us, lowers it at 32 us and
runs 210 us past the exit. scripts/powerdown.py takes the wake-up
time and both pops from the record. It fails a record whose array current
before the entry is not within 1% of 30 / replicas x vref / R_ref, or not
below 1% of it at the end of power-down, so a circuit that never powers down
cannot pass the pop rows by standing still. The figures of the final circuit
at each corner are in the datasheet, section 5, from one ``signoff sim`` at
each corner on the tree of ffbfb1d. The largest were 0.536 uA in power-down
(ss_hot, leakage at 125 C), 10.2 us of wake-up (ss_cold) and a pop of
0.57 mV on exit (tt).

With clk high the clock gate passes the same level in both modes, so the
bench does not move the drivers. The gate is a NOR of clk and pd in place of
the first clock inverter (MPc1 and MNc1, with MPc1g, W 3.36, in series on the
vdda side and MNc1g, W 0.42, across the output). It adds 24 ps to clkb's
rising edge (clk falling) and 1 ps to its falling edge at tt: 96.1 ps and
67.7 ps before, 119.9 ps and 68.8 ps after. At slow, 1.62 V, 125 C it adds
29 ps and 2 ps (105.4 ps to 134.8 ps, 92.4 ps to 94.6 ps), and at fast,
1.98 V, -40 C 19 ps and 4 ps (86.5 ps to 105.9 ps, 45.8 ps to 50.3 ps). The
delays come from a transient of javel_drivers alone with 30 fF on each gate
line and clk through 50 Ohm with 200 ps edges, one ngspice run of each
netlist at each condition.

The rows already met were run at tt on the final circuit and on the tree of
dfc2cd0, each by one ``signoff sim`` (extracted array). The following table
gives both, and the startup bench at every corner, whose run from zero now
waits for the cascode hold. The op bench of the crossed corners
(benches/crossings/crossings.toml) was run once on the final circuit and met
every row at all eight crossings, with a least stack margin of 58.6 mV
(ss_lowres_hot) and a code error of at most 0.0082%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - op: I(R_ref) x R_ref / vref - 1, tt (%)
     - -0.0092121
     - -0.0092121
   * - op: least stack margin, tt (mV)
     - 85.467
     - 85.467
   * - op: code error, tt (%)
     - 0.00309
     - 0.00309
   * - noise: dynamic range, tt (dB)
     - 99.684
     - 99.684
   * - noise: reference part, tt (uVrms)
     - 0.65023
     - 0.65026
   * - isi, tt (%)
     - 0.0094716
     - 0.0091939
   * - refloop: phase margin, tt (deg)
     - 72.924
     - 72.977
   * - loop: TIA phase margin, tt (deg)
     - 70.078
     - 70.078
   * - loop: TIA gain margin, tt (dB)
     - 15.740
     - 15.741
   * - startup, tt (us)
     - 13.34
     - 15.06
   * - startup, ss_hot (us)
     - 17.46
     - 18.69
   * - startup, ss_cold (us)
     - 17.13
     - 20.29
   * - startup, ff_cold (us)
     - 10.87
     - 12.83

The isi figure moved by 0.0003% of unit charge, 1/700 of its row. The clock
gate and the cascode line's pass device both changed since; no run split the
move between them. The startup figures before are those of 5.12, and the
largest first sample after was 0.20 mV (ff_cold).

5.22 Clocked wake-up
--------------------

``make wakeup`` runs one power-down cycle with the clock running at each
corner (benches/wakeup_clocked.spice through benches/wakeup/wakeup.toml, two
at a time, outside CI). The pointer outputs hold code 7 through 500 Ohm, pd
rises at 2 us and falls at 12 us, and the record ends 30 us after the exit,
about 250 clocks. The array current and the differential output are averaged
over the clock period before each point, so the switching ripple of every
edge does not count as a pop, and the wake-up is read against the row only
within those 30 us.

The first run failed every row at every corner. scripts/powerdown.py asked
for 30 us of record after the exit, and pd's falling edge crosses mid-rail
100 ps after 12 us, so every record fell short by 0.1 ns and the script
refused it. The configuration now asks for 29 us, and a second ``make
wakeup`` ended in SIGNOFF PASS with the figures of the following table, the
same as the script read from the first run's records. Each corner took 385 s
to 406 s on one thread, and the whole target 13.3 minutes of wall time and
26.5 CPU-minutes with its build.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (us)
     - Pop on entry (mV)
     - Pop on exit (mV)
   * - tt
     - 6.27
     - 0.0001
     - 0.90
   * - ss_hot
     - 8.30
     - 0.0009
     - 0.84
   * - ss_cold
     - 9.62
     - 0.00004
     - 1.42
   * - ff_cold
     - 4.51
     - 0.0003
     - 0.83

The clocked wake-up agrees with the held one of the powerdown bench within
0.6 us, and its exit pops, as period means, stay under 1.5 mV.

The figures above predate the reference of 2.11, whose 160 pF Miller
capacitor and 14 replica sources change the wake-up. ``make wakeup`` was run
once more on the tree of 4a1fa50 (the circuit of the whole CI run in 8) and
ended in SIGNOFF PASS in 812 s with the figures of the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (us)
     - Pop on entry (mV)
     - Pop on exit (mV)
   * - tt
     - 6.04
     - 0.0001
     - 0.61
   * - ss_hot
     - 7.92
     - 0.0009
     - 0.85
   * - ss_cold
     - 9.40
     - 0.00004
     - 0.77
   * - ff_cold
     - 4.38
     - 0.0003
     - 0.50

5.23 Healthy array current from one string of R_ref
----------------------------------------------------

The healthy-current fragment of the wake-up benches took I_ref from RR1,
the top of R_ref, and counted the replica devices as that current over MR0's.
When the replica grew to 14 sources, R_ref became two strings of three units
in parallel (2.11), and RR1 carried half of I_ref. The fragment then read 7
replica devices and 10.5 kOhm, whose ratio, and so the healthy value, was
still right, but the printed count and R_ref were not. It now adds the
currents of RR1 and RR4, the tops of both strings, and its ngspice test deck
carries two strings. The powerdown bench at tt then printed 14 replica
devices, R_ref 5247.6 Ohm and a healthy current of 400.18 uA.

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

The kit offers res_high_po generators only for its fixed widths (0.35, 0.69,
1.41, 2.85 and 5.73 um), and its cap_mim_m3_1 generator stops at 30 um a side.
The first drawing called the 5.73 um generator with its width limits set to
4 um, and the MIM generator with its limits set to 50 um. Both extracted as the
schematic's devices, and neither DRC deck caught it. R_dump is now drawn by
the 2.85 um generator with the same 14.76 squares (L 42.07 um), and C_dump is
one 2 x 2 generator array of 25 um MIMs. No limit is raised. Magic extracts the
resistor as res_high_po_2p85, so the schematic uses that symbol. R_dump rises
from 4.90 kOhm to 4.94 kOhm, and the dump node, which must stay within 50 mV
of the virtual grounds, moved from 21.9 mV to 13.8 mV below them at tt (op
bench on the extracted array); it is 15.2 mV below at ss_hot and 12.7 mV at
ff_cold. C_dump is 5.06 pF against 5.03 pF.

6.3 P and N coupled unequally to dump
-------------------------------------

With a one-finger dump switch beside the N switch, the extracted coupling to
dump was 20.1 fF from iop and 14.2 fF from ion, because the P drain strip
faced the previous cell's dump strip while the N drain strip faced an nc
strip. The dump switch is now two half-width fingers with nc in the middle, so
each of the P and N strips faces one dump strip at 0.72 um, and the couplings
are 20.1 fF and 20.6 fF.

6.4 Extracted devices lose their names
--------------------------------------

Magic numbers the devices of the extraction (X0 to X317), so the benches'
probes of array devices by schematic name (switch currents, source currents,
VDSAT margins) found nothing. scripts/pex_netlist.py rewrites the extraction
under the schematic's names. Each schematic device takes the fingers whose
gate, body and drain-source pair match it, with their total width, finger
count and junction areas, and every extracted capacitor is kept. Shorted
dummies are left out, as LVS leaves them out. The analog configuration of the
array signs off this netlist (the pex check matches it against the schematic
and against Magic's capacitance), and the channel configuration simulates it.

6.5 Extraction refused its own output path
------------------------------------------

With the array's configuration naming the rewritten netlist, ``signoff
extract`` stopped because that file did not exist yet. The path is an entry of
[vars], and ``make pex`` extracts with it set empty.

6.6 Full scale 2% high on the extracted array
---------------------------------------------

The first whole run on the extracted array missed the function row at
ff_cold (span error 2.12%) and nearly at tt (1.81%), against 0.06% to 0.17%
on the schematic. Every level was about 2% high, while the reference itself
was within 0.005%. The layout draws each source as two 12 um fingers, and the
kit's model gives a two-finger W/L 24/3.35 device 2.0% more current than a
one-finger one at the same bias, while the replica in javel_ref stayed one
finger. The array sources, cascodes and dump switches in the schematic, and
the replica sources and cascodes of javel_ref, are now two fingers like the
drawn sources, so the mirror ratio is again that of equal devices.

6.7 Ramp unsettled at ss_cold
-----------------------------

In the same run the ramp at ss_cold read 4.2%, because the level of code 0
was 0.627 V against 0.70 V and still moving. The operating point that starts
the transient had failed by every stepping method, and ngspice's transient
fallback left the reference unsettled when the ramp began. The ramp bench now
takes its first solution from the analog guess with the clock held, as the
isi and edges benches do.

6.8 Loop probes in the blocks still to be drawn
-----------------------------------------------

Tian's loop probe (a 0 V source and a 0 A source) sits inside javel_ref and
inside javel_tia, where the refloop and loop benches reach it. LVS refuses
ideal elements, so the probes must move out of both blocks before either is
drawn. They stay while the two blocks are schematic. The drawn array has no
probe of its own.

6.9 Resistor nodeset after the width change
-------------------------------------------

After R_dump moved to res_high_po_2p85, every static bench stopped with a
.nodeset syntax error on v(xdac.xarray.xxrd.rb). The kit's fixed-width
resistor wraps the generic one as x0, so the body node is xxrd.x0.rb.
scripts/gen_probes.py now names it so, and the bench fragments were
generated again.

6.10 Dummy cascode kept by LVS
------------------------------

The first dummy steering cells had every cascode terminal on vdda but the gate,
which the vbcas bar reached through the gate pads. LVS does not drop a device
whose gate is on another net, and found 121 lvt devices against 120. The dummy
cascode's gate pads now join its outer strip on vdda, and the vbcas bar passes
the left dummy on metal2.

6.11 End cells coupled unequally through the dummies
----------------------------------------------------

With the dump gate line under the dump drain line, the middle cells coupled
73.5 aF to iop and 72.9 aF to ion per switch, but the cell at the right end of
the bank saw its neighbour's iop strip only through the dummy. With every
dummy terminal on vdda it coupled 32 aF to iop. With the dummy pair on iop and
its gate lines on iop too, the gate lines, which face the end cell's dump gate
line on metal1, gave 331 aF. With the gate lines on vdda but the pair's gate
pads at the bottom on iop, it was 86 aF, and unit 1 spread 8.6% from the rest.
The dummy pair is now contacted at the top, so the pads that face the end cell
are gone, and unit 1 differs by 1.1%.

6.12 Dummy gate contacts against the middle n-tap row
-----------------------------------------------------

Contacting the dummy pairs at the top gave 8 licon.14 errors in Magic's full
rules: the poly contacts sat 0.12 um from the n-tap diffusion between the
switches and the cascodes. That row's diffusion now stops 1 um either side of
each dummy pair, and its li runs on.

6.13 iop and ion loaded unequally by the dummies
------------------------------------------------

With both dummy pairs on iop, iop carried 121.0 fF of wiring and ion 118.0 fF.
The left dummy pair is now on ion, which gives 119.6 fF and 119.5 fF.

6.14 MIM plates counted twice
-----------------------------

Magic counts the metal4 over the metal3 bottom plate of a MIM as wiring
capacitance (84.03 aF/um2), on top of the MIM device, although the top plate
lies between them. It was 216 fF under the 50 um MIM and is 224 fF under the
four 25 um ones. scripts/pex_netlist.py now takes 84.03 aF/um2 times each MIM's
area from the capacitance between its plates (210.07 fF), and fails if less
than that is there.

6.15 Planted fault out of date
------------------------------

The first sign-off run after the bank was rewritten could not apply
tests/faults/pair_drains_swapped.patch, because the lines it changes had moved
and lost an indent. The patch was written again against the new lines.

6.16 Supply drop on the n-tap rows
----------------------------------

Each source row drew its 200 uA along an n-tap row whose metal1 is 0.37 um
wide and runs the width of the grid, fed from the metal4 rails at its two ends
by one cut of each via. With the resistance of the drawn vdda net (section 6.17) the
array_supply bench gave, on that layout, full scale 1.46% low at tt, 1.23% at
ss_hot and 1.70% at ff_cold, and a worst unit 0.122%, 0.105% and 0.143% off
the mean shift, against limits of 0.1% and 0.05%. The network dropped 1.39 to
2.03 mV at the sources with 13.33 uA in each. Metal4 straps now stand over the
16 gaps between source columns with a via array into every tap row, and hang
from a metal4 bar over the top dummy row that joins both rails and carries the
vdda port at its centre. Full scale moves by 0.035% to 0.049% and the worst
unit by 0.010% to 0.014% (sign-off run of the array's configuration), and the
drop is 35 to 55 uV. The planted fault no_vdda_straps takes the straps out
again.

6.17 Source contacts in the resistance extraction
-------------------------------------------------

Magic's resistance extraction of the flat array puts each source finger's
terminal at the middle of the finger, 22.9 Ohm from the foot of its strip,
mostly the strip's licon row at 585 Ohm a contact in Magic's rules. With
these resistors the drawn straps still moved full scale by 0.16% to 0.22%,
although the unit spread stayed at 0.010% to 0.013%. The resistance is the
same in every source and in a replica source drawn by the same generator, so
it does not move the array against the reference, while the bench's bias
diode and replica are schematic devices without it. The network of the rows
now starts at the foot of each strip, and a second copy with the contact
resistors is simulated and printed beside it. The reference's replica sources
must be drawn with the array's generator, finger count and contacts.

6.18 Fingers shorted together in the network
--------------------------------------------

The first network joined the pieces of both fingers of a source into one node
for the merged device, which shorted the two strip feet of every source. On
the layout before the straps, where the tap rows carry the current, this put
15 ideal links along each row, and the worst unit read 0.041% to 0.053%
instead of 0.105% to 0.143%. A source whose fingers draw from different pieces
is now written as one device for each piece, with m set to its share of the
width. The bench reads the unit currents at the cascodes, which are not split.

6.19 Drop bench tolerances
--------------------------

With ngspice's default tolerances the mean shift of the units read 0.047% at
tt in a sign-off run while full scale moved by 0.042%, and a plain ngspice run
of the same deck read 0.042% for both. The shifts sought are close to what
the default reltol holds.
The bench sets reltol to 1e-7, vntol to 1e-10 and abstol to 1e-15, and the
two figures now agree to 1e-7%.

6.20 Network solve time
-----------------------

The first scripts/supply_network.py solved the network once for every source
with numpy on all cores, and took 94 s of wall time (344 CPU-seconds). It
now solves once for all sources on one thread, in under 0.5 s.

6.21 Gate coupling of A and B summed
------------------------------------

scripts/gate_coupling.py summed the couplings of sources A and B of a unit and
gave a worst spread of 1.37%. One switch of a source moves at each edge and
the gates of A and B move oppositely, so each switch must match on its own,
and the sum divided one end cell's excess by two switches. Per switch the
spreads are 2.74% (A's P gate to ion), 2.51% (B's N gate to iop) and 2.16%
(B's dump gate to iop). The script now prints each switch's couplings and
A minus B of every unit, and checks every switch's spread against 5%.

6.22 Dummy capacitance left out of the netlist
----------------------------------------------

scripts/pex_netlist.py dropped every shorted dummy, so the dummy P/N pairs on
iop and ion and the dummy dump switches on dump lost their gates and
junctions. Kept as extracted, they raised the iop capacitance at 1 MHz from
0.410 pF to 0.462 pF at tt, because Magic gives the whole diffusion of a net
(38.28 um2 on iop) to one terminal of such a dummy, and the real switches
carry their own share as well. The dummies with a terminal off their body net
are now kept, and that terminal keeps only the diffusion that the net's other
devices do not carry (3.48 um2 on iop). The iop capacitance is 0.421 pF at tt.

7. Crossed corners
==================

The four sign-off corners leave out combinations that the process, resistor,
supply and temperature ranges allow. The op, refloop, loop and startup benches
were run once at the eight crossings of the following table, all at 1.62 V,
from benches/crossings/crossings.toml (``make crossings``, outside CI), on the
schematic array before it was drawn.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Resistors and capacitors
   * - ss_lowres_cold
     - ss
     - -40 C
     - low
   * - ss_lowres_hot
     - ss
     - 125 C
     - low
   * - ff_hot_highres
     - ff
     - 125 C
     - high
   * - ff_hot_lowres
     - ff
     - 125 C
     - low
   * - sf_cold, sf_hot
     - sf
     - -40 C, 125 C
     - typical
   * - fs_cold, fs_hot
     - fs
     - -40 C, 125 C
     - typical

In the first run one row was missed, the stack margin at ss_lowres_hot (7.1).
The following table gives the figures of that run, before the fix, for the
stack margin, the first reference phase margin and the start-up time. The
reference error stayed within 0.017%, the OTA output at least 229 mV from a
rail, and every code error under 0.018%. The first run read the TIA with the
wrong sign of Ti (3.8), so the TIA columns come from later single runs of the
loop bench with the corrected formula (``signoff sim
benches/crossings/crossings.toml loop --corner NAME``), on the extracted array
with hvt sources and the TIA's first Cc of 40 pF. The second reference column
is from single refloop runs of the same kind, after the reference devices
moved to pfet_01v8_hvt (7.2). Note 3.9 gives the TIA figures with
Cc = 50.9 pF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stack margin (mV)
     - Reference PM, first (deg)
     - Reference PM, hvt (deg)
     - TIA PM, Cc 40 pF (deg)
     - TIA GM, Cc 40 pF (dB)
     - Start-up (us)
   * - ss_lowres_cold
     - 52.0
     - 72.2
     - 57.3
     - 62.3
     - 13.0
     - 44.6
   * - ss_lowres_hot
     - 47.5 (missed)
     - 66.5
     - 42.9 (missed)
     - 54.6 (missed)
     - 17.4
     - 48.0
   * - ff_hot_highres
     - 76.5
     - 87.2
     - 72.8
     - 64.6
     - 15.5
     - 46.3
   * - ff_hot_lowres
     - 62.1
     - 68.1
     - 52.8 (missed)
     - 55.4
     - 16.9
     - 39.9
   * - sf_cold
     - 56.4
     - 81.4
     - 65.4
     - 67.9
     - 11.7
     - 48.6
   * - sf_hot
     - 54.4
     - 74.0
     - 55.7
     - 60.2
     - 16.0
     - 50.2
   * - fs_cold
     - 72.7
     - 85.1
     - 67.0
     - 67.8
     - 12.3
     - 36.7
   * - fs_hot
     - 73.2
     - 76.4
     - 64.9
     - 60.2
     - 16.7
     - 45.7

The start-up figures of this table and of 7.1 come from runs that began at
the nodesets (5.11) and are kept as records of those runs. Section 7.3 gives
the start-up from zero.

The reference loop has its least phase margin with low resistors
(66.5 degrees at ss_lowres_hot and 68.1 at ff_hot_lowres, against 82.0 at
ss_hot, in the first run). After the move to hvt it missed at both
crossings (7.2), because of the OTA's second stage (2.9). Section 7.3 gives
every crossing with the final circuit.

7.1 Source margin with slow transistors and low resistors
---------------------------------------------------------

At ss_lowres_hot the least stack margin was 47.5 mV against the 50 mV row.
The device is an array source. Unit 0's source A carried 14.78 uA with a VSD
of 302.2 mV against a VDSAT of 254.6 mV, and every source has the same bias.
It stays saturated, 2.5 mV inside the guard band.
The stack itself fits in the 0.62 V: the lvt cascode had 268.5 mV across it
against a VDSAT of 144.8 mV, and a conducting switch 45 mV.

The split between source and cascode is set by the vbcas replica of
javel_ref. MK1, half a source held at 9/10 of its share of the current, works
in triode at 0.81 to 0.86 VDSAT. MK2 adds the cascode's VSG, and RM drops
vbcas further by its current times RM. The array source is then left with
the following margin::

   VSD - VDSAT = VSD(MK1) - VDSAT + I(RM) x RM - (VSG(cascode) - VSG(MK2))

RM's drop is vref times ratios of resistors and devices, 130 to 135 mV at
every corner. The array cascode needs 21 to 43 mV more VSG than MK2, mostly
body effect, because its source sits below xk. The shortfall of MK1 under VDSAT grows with
VDSAT, and low resistors raise the source current by a third over ss_hot, so
at ss_lowres_hot the shortfall grew by 10 mV and the VSG difference by 3 mV
while RM's drop stayed. The following table gives the terms, from the
operating point of the op bench at code 7 with the clock high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source current (uA)
     - Source VDSAT (mV)
     - VSD(MK1) (mV)
     - RM drop (mV)
     - VSG difference (mV)
     - Source margin (mV)
   * - ss_hot
     - 11.08
     - 223.7
     - 186.3
     - 131.5
     - 32.8
     - 61.3
   * - ss_cold
     - 12.08
     - 174.5
     - 145.9
     - 130.8
     - 39.4
     - 62.7
   * - ss_lowres_hot
     - 14.78
     - 254.6
     - 207.0
     - 131.2
     - 35.9
     - 47.6
   * - ss_lowres_cold
     - 16.12
     - 199.4
     - 162.4
     - 130.3
     - 41.1
     - 52.2
   * - sf_hot
     - 12.57
     - 237.0
     - 195.4
     - 132.5
     - 36.4
     - 54.4

RM was lengthened from 64 um to 72 um (W 1 um). At ss_lowres_hot its drop
rose from 131.2 to 146.8 mV, the VSG difference rose by 3.7 mV through the
cascode's body effect, and the source margin is 59.4 mV. The cascode gives up
the same 12 mV, and its least margin is now 100.0 mV at ff_hot_lowres
(112.6 mV before). The following table gives the least stack margin before and
after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - RM 64 um (mV)
     - RM 72 um (mV)
   * - tt
     - 73.4
     - 86.0
   * - ss_hot
     - 61.2
     - 73.3
   * - ss_cold
     - 62.5
     - 74.6
   * - ff_cold
     - 88.5
     - 101.4
   * - ss_lowres_cold
     - 52.0
     - 64.1
   * - ss_lowres_hot
     - 47.5
     - 59.4
   * - ff_hot_highres
     - 76.5
     - 88.9
   * - ff_hot_lowres
     - 62.1
     - 74.3
   * - sf_cold
     - 56.4
     - 68.6
   * - sf_hot
     - 54.4
     - 66.5
   * - fs_cold
     - 72.7
     - 85.2
   * - fs_hot
     - 73.2
     - 85.4

At the four sign-off corners the change was checked with the benches of the
channel's sign-off configuration that see vbcas. The following table gives
the worst figure of each over tt, ss_hot, ss_cold and ff_cold, before and
after. Every row still holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - RM 64 um
     - RM 72 um
     - Where
   * - Least stack margin (mV)
     - 61.2
     - 73.3
     - ss_hot
   * - Reference phase margin (deg)
     - 82.0
     - 82.1
     - ss_hot
   * - TIA phase margin, old sign of Ti (deg)
     - 81.9
     - 81.9
     - ff_cold
   * - Start-up (us)
     - 55.0
     - 55.0
     - ss_hot
   * - Dynamic range (dB)
     - 95.93
     - 95.85
     - ss_hot
   * - ISI (%)
     - 0.019
     - 0.019
     - ff_cold
   * - Cascode drain excursion (mV)
     - 52.9 (ff_cold)
     - 54.0 (ss_cold)
     -

The dynamic range fell by 0.08 to 0.12 dB at every sign-off corner because
the array's noise rose by about 1.5% (6.17 to 6.26 uVrms at tt). The devices
behind that rise were not split further. At ss_cold the cascode's smaller VSD raised
the drain excursion from 50.1 to 54.0 mV and the ISI from 0.008% to 0.013%.
The mismatch and typ benches were not run again. The TIA row was read with
the wrong sign of Ti (3.8). Read correctly, the TIA had 63.8 degrees at
ff_cold with RM at 72 um, hvt sources and Cc = 40 pF (3.9).

With RM at 72 um every row of the crossings held in one ``make crossings``
run (SIGNOFF PASS). The stack margin rose by 11.9 to 12.5 mV at every
crossing, the reference phase margin by 0.1 to 0.3 degrees, and the TIA phase
margin (old sign) and the start-up time moved by less than 0.02 degrees and
0.04 us.

Both slow, low-resistor corners stay in CI as signoff/javel_crossings.toml,
with the op bench and its stack margin, reference accuracy and code rows. On
the extracted array with two-finger sources (6.6) the least stack margin there
is 55.9 mV at ss_lowres_hot and 59.9 mV at ss_lowres_cold. The loop and
refloop benches joined that configuration with their phase margin, gain
margin and code rows, and ff_hot_lowres joined its corners, because the TIA
missed at ss_lowres_hot (3.9) and the reference loop misses at ss_lowres_hot
and ff_hot_lowres (7.2).

7.2 Reference loop at 125 C with low resistors after the move to hvt
--------------------------------------------------------------------

After the array sources, the replica and the vbk and vbcas half sources moved
to pfet_01v8_hvt, single refloop runs at the crossings (extracted array,
schematic reference) read 42.9 degrees at ss_lowres_hot and 52.8 degrees at
ff_hot_lowres, against the 55 degree row, where the first run read 66.5 and
68.1 degrees. At ss_lowres_hot the loop crossed 0 dB at 306 kHz with
-137.1 degrees. The other crossings kept 55.7 degrees (sf_hot) or more, and
the sign-off corners 66.2 degrees (ff_cold) to 69.9 degrees (ss_cold). The
cause was the OTA's second stage (2.9), which now runs at 12 times its bias
diode. Both crossings, with the TIA's, stay in signoff/javel_crossings.toml
with the loop and refloop benches.

7.3 Crossings with the final circuit
------------------------------------

After the changes of 1.3, 2.9, 3.9 and 3.10, the op, loop, refloop and
startup benches were run once more at every crossing (``signoff sim
benches/crossings/crossings.toml op loop refloop startup``, extracted array,
the same benches as ``make crossings``). Every row held. The following table
gives the figures; the stack margin is the least over the array, the TIAs and
the reference at codes 0, 7 and 15 and both clock phases (5.8). The start-up
column is from single runs of the startup bench alone after the run from
zero was corrected (5.11, 5.12), and its largest first sample was 0.16 mV at
every crossing. The earlier run of the four benches read 11.3 us to 12.7 us
from the nodesets.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stack margin (mV)
     - OTA from rail (mV)
     - Reference PM (deg)
     - TIA PM (deg)
     - TIA GM (dB)
     - Start-up (us)
   * - ss_lowres_cold
     - 63.1
     - 171.7
     - 74.0
     - 67.1
     - 14.7
     - 15.5
   * - ss_lowres_hot
     - 58.6
     - 362.5
     - 78.3
     - 59.4
     - 19.6
     - 15.6
   * - ff_hot_highres
     - 74.3
     - 450.9
     - 77.1
     - 69.7
     - 17.1
     - 15.9
   * - ff_hot_lowres
     - 63.8
     - 408.8
     - 77.2
     - 60.3
     - 19.0
     - 14.2
   * - sf_cold
     - 68.5
     - 177.0
     - 73.0
     - 73.1
     - 13.3
     - 16.9
   * - sf_hot
     - 66.2
     - 373.3
     - 80.0
     - 65.2
     - 17.9
     - 16.6
   * - fs_cold
     - 81.9
     - 254.6
     - 70.1
     - 73.1
     - 13.9
     - 14.0
   * - fs_hot
     - 73.8
     - 452.6
     - 77.2
     - 65.3
     - 18.6
     - 15.2

The reference error stayed within 0.024% and every code error under 0.009%.

8. Run cost
===========

The whole CI run of 4a1fa50 on a fresh clone (8 cores, one ngspice thread a
run) exited 0 after 50.5 minutes of wall time and 292 CPU-minutes (user and
system time of .ci/run, 289.9 and 2.4 minutes), against the aim of 30
minutes and 170 CPU-minutes. Both are missed. The phases, read from the
times of the files that each phase wrote, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Phase
     - Start (s)
     - Length (s)
   * - Packages, netlists, pointer libraries, model, layout, extraction and
       vdda network (``make all``)
     - 0
     - 55
   * - Own tests (pytest, 349 tests) and ``make couplings``
     - 55
     - 104
   * - signoff/javel.toml, rows (34 items)
     - 159
     - 2071
   * - signoff/javel.toml, seven faults
     - 2233
     - 797
   * - signoff/javel_array.toml, beside the above
     - 160
     - 73
   * - signoff/javel_crossings.toml, beside the above
     - 161
     - 337

The following table gives each bench's run folders summed over its corners
and samples, in minutes of wall time from the times of their files. The runs
overlapped, so each is longer than alone, and the sum exceeds the CPU time.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Bench
     - Runs
     - Minutes
   * - ramp (transistor ramp, block runs with both charge sequences, held
       model run, ramp model)
     - 4
     - 67.7
   * - sndr (block runs with both charge sequences, four model records)
     - 6
     - 65.6
   * - mismatch
     - 64
     - 26.2
   * - isi
     - 4
     - 22.8
   * - typ
     - 1
     - 16.4
   * - thd
     - 1
     - 9.4
   * - step
     - 4
     - 7.5
   * - powerdown
     - 4
     - 5.8
   * - loop
     - 4
     - 5.6
   * - startup
     - 4
     - 4.9
   * - noise (codes 7 and 15)
     - 4
     - 4.3
   * - op
     - 4
     - 4.2
   * - flow, edges, refloop, logic
     - 10
     - 7.1

Inside the block runs, cpu.txt gives model_charges 474 to 567 CPU-seconds a
run (514 at tt in the ramp bench) and model_blocks 92 to 109, where the run of
ee3bfb3 gave 127 to 138 and 63 to 71. The charge transient is now 13.6 us
long, both sequences of the swapped charge run (10.13, 10.15), and comes
twelve times in a CI run. The same decks also cost more CPU time in this run
than alone: the isi bench took 169 s of wall time at tt on this tree and on dfc2cd0
alike (two single ``signoff sim`` runs side by side on an otherwise idle
machine), so
the circuit changes did not slow the transient, but its CI runs took about
330 s each. The typ bench, which did not change, took 16.4 minutes against
8.8. The CPU time of a run therefore grows with the load of the machine,
and the 146 CPU-minutes of the run of 50fd1b4 are not a fixed base.

Loading a deck is a fixed cost of every run. ngspice expands each kit device
as a subcircuit, and the expansion grows with the square of the device count:
decks of 400, 800 and 1600 nfet_01v8 alone took 2.8 s, 9.7 s and 51.7 s to
load, and the channel with its bench takes 15.8 s, and as long again at each
reset. Some 135 runs and 40 resets in a CI run spend about 45 CPU-minutes
there on an idle machine.

The faults phase is set by the two isi faults, which run their four corners
one after another on the one core that each of seven faults gets. The new
fault ota_bias_on_in_powerdown runs the powerdown bench once at tt.

The aim was not met within this work. The following were not tried, each
with what it would cost: playing the swapped charge sequence only where the
unit ISI is judged (sndr and thd) and not in the ramp's block runs, which
would save about a third of the charge runs but give the ramp's model other
parameters than the sndr's; folding the thd bench into the ramp bench at
ss_hot, which saves one set of block runs but moves the model fault onto the
ramp bench; and fewer devices in the channel deck, which the driver cells
set (about 700 of the 1,000 devices).

A second whole CI run, on a fresh clone of 9e22a0b (documents, a printed
figure of the startup bench and two script refactors since 4a1fa50), exited
0 with the same verdicts and the same worst figures on the rows compared
(dynamic range, ISI, unit mismatch, TIA and reference phase margins, supply
current, SNDR, agreement, start-up, model THD, held noise, wake-up, exit pop
and the reference's code 15 noise). It took 44.7 minutes of wall time and 248
CPU-minutes (rows 1721 s, faults 830 s), which also misses the aim.

The text below describes the earlier runs.

The whole CI run of ee3bfb3 on a fresh clone (8 cores, one ngspice thread a
run) took 24.2 minutes of wall time and 132.4 CPU-minutes (user and system
time of .ci/run, 131.0 and 1.4 minutes). A clean-clone run of ab38583 had
taken 84 minutes, 49 of them in the faults, where the model fault reran the
sndr bench's six runs one after another (10.9). The phases of the run are
given in the following table, read from the times of the files that each
phase wrote. The array and crossings configurations run beside the channel's
from its start, with two cores each.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Phase
     - Start (s)
     - Length (s)
   * - Packages, netlists, pointer libraries, model, layout, extraction and
       vdda network (``make all``)
     - 0
     - 35
   * - Own tests (pytest, 279 tests) and ``make couplings``
     - 35
     - 62
   * - signoff/javel.toml, rows (26 items)
     - 97
     - 892
   * - signoff/javel.toml, six faults
     - 989
     - 464
   * - signoff/javel_array.toml, beside the above: DRC 13 s, LVS 4 s,
       extraction 4 s, rows 18 s, two faults 35 s
     - 97
     - 53
   * - signoff/javel_crossings.toml, beside the above: rows (op, loop and
       refloop at three crossings), no faults
     - 97
     - 222

The following table gives the time of each bench in the same run, summed
over its corners and samples and read from the times of the files in each
run folder. The runs overlapped, so each is longer than alone.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Bench
     - Runs
     - Minutes
   * - ramp (135 clocks, then the model's block runs and the model)
     - 4
     - 27.6
   * - sndr (block runs and four records of the model, 3 samples)
     - 6
     - 21.0
   * - mismatch (30 samples at ss_hot and ss_cold, and the nominal corners)
     - 64
     - 16.8
   * - isi (44 clocks, 2 ns and reltol 1e-4)
     - 4
     - 13.4
   * - typ (288 clocks, tt)
     - 1
     - 8.8
   * - step (41 clocks)
     - 4
     - 4.0
   * - loop (codes 0, 7 and 15)
     - 4
     - 3.7
   * - thd (block runs and one record of the model, ss_hot)
     - 1
     - 3.0
   * - startup (first solution, then 250 us from zero)
     - 4
     - 2.6
   * - op (codes 0, 7 and 15, both clock phases)
     - 4
     - 2.4
   * - flow (the pointer through OpenROAD)
     - 1
     - 2.0
   * - noise
     - 4
     - 1.6
   * - edges
     - 4
     - 1.3
   * - refloop
     - 4
     - 1.2
   * - logic (Verilator bench and Icarus reset test, with their builds)
     - 1
     - 0.2
   * - Fault source_b_from_flop_a (isi)
     - 4
     - 15.3
   * - Fault no_make_before_break_isi (isi)
     - 4
     - 14.2
   * - Fault tia_pullup_half (thd)
     - 1
     - 2.9
   * - Fault noise_without_nodesets (noise)
     - 4
     - 2.6
   * - Fault no_make_before_break (edges)
     - 4
     - 1.7
   * - Fault dwa_modulo_16 (logic)
     - 1
     - 0.2
   * - signoff/javel_crossings.toml (op, loop and refloop at three crossings)
     - 9
     - 7.0
   * - signoff/javel_array.toml (array and array_supply at three corners)
     - 6
     - 0.3

The two isi faults set the length of the faults phase (428 s and 462 s), each
running its four corners on the cores that signoff gives it. Each ramp, sndr
and thd run carries its own block runs, 63 to 71 CPU-seconds for
model_blocks and 127 to 138 for model_charges in this run (10.10). Two cores
need at least 66 minutes for the same CPU time, which stays inside CI's
120 minutes. The run was not repeated on a 2-core machine.

A second whole CI run on a fresh clone of 50fd1b4, which changed only how
three scripts open their netlists, gave the same figures in 29.5 minutes of
wall time and 145.9 CPU-minutes. Its rows took 947 s and its faults 737 s,
where the two isi faults took 694 s and 733 s against 428 s and 462 s in the
run above, each running its four corners about one at a time. The faults
phase therefore varies by some 4.5 minutes between runs, and the whole run
lies between 24 and 30 minutes on 8 cores.

Before that run, the benches changed with it were timed alone, each by one
``signoff sim`` at each corner (CPU seconds of the whole command, on a
machine shared with other runs). They are given in the following table, with
the isi bench under the fault source_b_from_flop_a on a patched copy.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - Sum (min)
   * - startup (from zero; 5.11, 5.12)
     - 46
     - 39
     - 40
     - 35
     - 2.7
   * - step (41 clocks; 5.13)
     - 81
     - 79
     - 86
     - 83
     - 5.5
   * - isi under source_b_from_flop_a (5.15)
     - 150
     - 132
     - 151
     - 164
     - 10.0
   * - array_supply (signoff/javel_array.toml; 6.16)
     - 12
     - 13
     - n/a
     - 12
     - 0.6

The powerdown bench came after that run. Its CPU seconds from one
``signoff sim`` at each corner (the whole command, schematic reference,
drivers and TIAs with the extracted array) are given in the following table.
The bench solves two operating points in power-down, the first solution of
the static benches, one healthy operating point and a transient of 242 us.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - Sum (min)
   * - powerdown (5.21)
     - 90
     - 95
     - 75
     - 98
     - 6.0

Added to the 145.9 CPU-minutes of the second whole run, it leaves the run
near 152 CPU-minutes, inside the 170 of the aim. The clocked wake-up
(``make wakeup``, 5.22) runs outside CI.

9. Pointer logic
================

The pointer (rtl/javel_dwa.sv) has a self-checking Verilator bench, an Icarus
reset test and a run through the stock OpenROAD flow. The logic and flow
benches of the channel configuration run them once, at tt only, and
``make logic`` and ``make flow`` run the same scripts into build/. Both build
from the sources of the tree they run in, so a patched copy is what gets
tested.

9.1 Self-checking bench
-----------------------

benches/sv/javel_dwa_tb.sv drives 20,760 clocks. It starts with runs of 45
clocks at codes 0, 15, 14 and 1 and a run alternating 0 and 15. It then
applies every code from every pointer position, which covers every run that
wraps past unit 14, and 20,000 codes from a fixed-seed xorshift generator.
Reset is asserted twice between clock edges, with the pointer away from
unit 0, and held for three clocks with random codes at the input. The bench
keeps its own pointer, and after every clock edge it makes the checks of the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Check
     - Failure when
   * - Unit count
     - The number of units set in sel differs from the code
   * - Run position
     - sel differs from the code's units counted from the bench's pointer, modulo 15
   * - Equal use
     - The summed codes since reset are a multiple of 15, and some unit's use count differs from the number of whole turns
   * - Reset
     - sel is not zero while reset is held

The equal-use check was reached 1,539 times, and the bench found no failure.

9.2 Reset test
--------------

benches/sv/javel_dwa_reset_tb.sv runs in Icarus. From the first assertion of
reset on, it checks sel with ``$isunknown`` at every change and every
sixteenth of a period, and checks that sel is zero while reset is held.
Reset is asserted three times. The first comes in the clock's low phase after
power-up, with sel still unknown, the second is a short pulse in the high
phase that spans no clock edge, and the third falls with a rising edge. While
reset is held the code input is X, then Z, then random, and 64 clocks of
random codes follow each release. The test took 3,350 samples and found no
unknown output.

9.3 Flow
--------

flow/javel_dwa/run_flow.sh takes the pointer through the kit's stock
OpenROAD flow on sky130hd at 6.144 MHz, on one thread, and writes only under
the folder given to it. The flow repairs and times at two corners with a 5%
early and late derate on cells and nets and a hold margin of 0.1 ns. The slow
corner is ss at 1.60 V and 100 C and the fast corner ff at 1.95 V and -40 C.
The kit's Liberty goes no further, so 1.62 V at 125 C and 1.98 V are not
timed. The port constraints are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Port
     - Constraint
     - Source
   * - clk
     - Period 162.76 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold, driven by clkbuf_4
     - Clock buffer
   * - code[3:0], rst_n
     - Arrive 0.2 ns to 65.1 ns (40% of the period) after the rising edge, driven by buf_2
     - Modulator registers and logic
   * - sel[14:0]
     - Due 2.0 ns before the falling edge, 25 fF load
     - The drivers' first flop, which takes sel on the falling edge

The figures are read from the flow's own metrics, the final report's
slacks after extraction and the detailed router's last violation count. They
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Result
     - Limit
   * - Setup slack, worst of slow and fast
     - 77.21 ns
     - >= 0
   * - Hold slack, worst of slow and fast
     - 0.297 ns
     - >= 0
   * - Routing violations
     - 0
     - 0
   * - Die
     - 71.9 um x 71.9 um
     -
   * - Cells, without taps and fill
     - 174
     -

The setup slack is that of sel, which leaves on the rising edge and is due at
the drivers half a period later. The worst hold path runs from code[0] to the
register pointer[0] at the fast corner. Besides 19 registers and 124 gates,
the flow placed 20 port buffers, 6 buffers in placement, one hold delay on
rst_n and 4 clock buffers. A separate OpenSTA session on the final
database, SDC and extracted parasitics gave the same two slacks, and 0.325 ns
of hold slack with the derate set to 1, so the derate is applied.

9.4 Planted fault
-----------------

tests/faults/dwa_modulo_16.patch makes the pointer wrap modulo 16. Run by hand
on a patched copy, the bench counted 38,248 failures and the reset test none,
and the script printed the sum with a normal exit, so the logic failures row
fails on its figure rather than on a crash. The Verilator build leaves out
``-Wall``, because this patch leaves a parameter and a bit unused, and a
build stopped by lint would not count as a catch.

10. Channel model
=================

The model (model/javel_model.sv, described in *Javel channel model*) takes
every parameter from two block runs at the corner and mismatch sample of the
bench that calls it, through scripts/model_bench.py. The following table
lists where each parameter comes from.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Run and reading
   * - Unit currents, ISI on P and N
     - benches/model_charges.spice: units 7 to 14 play the isi sequence and
       units 0 to 6 its complement, then the groups swap, each unit's switch
       currents integrated per pattern as in the isi bench, with the isi
       bench's tolerance and steps. Each unit's figures are the mean of the
       two runs
   * - Switch delay
     - The same runs' charge centroid after the clock edge
   * - TIA transfer
     - benches/model_blocks.spice: a test current drawn from each virtual
       ground, 0.55 of the corner's full-scale current either way, fitted
       over -5% to 105% of full scale
   * - Closed-loop poles and delay
     - The same run's step of one unit's current into each virtual ground,
       read one switch delay before each of the first eight clock edges after
       it. Two poles for each TIA and one delay are fitted by least squares;
       whole periods of the delay go into the latency
   * - Output noise
     - .noise at code 7, white and flicker parts integrated over 20 Hz to
       20 kHz, without the reference's share and the A sources' parts
   * - Source noise
     - .noise at code 7, clock high for the A sources and clock low for the
       B sources, each source's stack (source, cascode, conducting switch),
       over the small-signal gain of the TIA that it feeds
   * - Reference and bias noise
     - .noise at code 15, the reference's devices, as a share of the code 15
       output

10.1 Step response slower than the pole
---------------------------------------

With the switch delay alone (1 ns) and a 160 ns pole, the model missed the
transistor ramp at tt by 1.7% of full scale at the first edge after each code
step. Each TIA's closed-loop magnitude follows one pole
(145 ns at tt), but its phase lags a single pole by 53 ns at tt and 84 ns
at ss_hot, from 100 kHz up to the corner. That lag is taken as a delay, and
the agreement became 0.16% at tt, 0.14% at ss_hot and ff_cold and 0.11% at
ss_cold (last whole CI run).

10.2 TIA sweep short of full scale
----------------------------------

The first sweep assumed 200 uA of full scale. With high resistors the array
carries 166 uA (ss_hot) and with low resistors about 240 uA (ff_cold), since
only the output voltage is held by the resistor ratio. The sweep now spans
-140 uA to 140 uA about the operating point, and the fit fails unless it
covers the corner's own full-scale current.

10.3 Output saturation bent the fit
-----------------------------------

At ss_hot the N TIA's output reaches 35 mV at 229 uA, beyond the working
range. Fitted over the whole sweep, the polynomial missed by up to 206 uV
inside the range and gave -95 dB of harmonics that the circuit does not
make. The fit is now taken over -5% to 105% of the corner's full scale, with
residuals under 0.02 uV.

10.4 SNDR scatter from one record
---------------------------------

One record of 307,200 clocks gave SNDR from 88.1 dB to 89.3 dB at ss_hot over
six seeds (one mismatch sample, before the reference change of 2.8), because
half of the in-band flicker noise lies in a few bins below 630 Hz. The power
spectra of four consecutive records are averaged, which took the same six
seeds to 88.5 dB to 89.0 dB. Each sample keeps its fixed seed.

10.5 Planted fault for the model
--------------------------------

A pull-up source of a tenth of its width collapsed the TIA outputs at code 15,
so the bench could not scale the reference noise and stopped, which does not
count as a catch. The fault kept is the same source at half width
(tests/faults/tia_pullup_half.patch). The model sees it only through the TIA
sweep. In the whole CI run of 1f49fad it gave 63.3 dB to 70.2 dB of SNDR at
ss_hot. In the whole CI run of 14483a1, after the TIA's output stage had
changed (3.10), it gave 78.8 dB to 84.5 dB at ss_hot (THD -79 dB to -85 dB)
and left ss_cold unchanged, so its margin under the 88 dB row had fallen from
18 to 25 dB to 3.5 to 9 dB. Section 10.9 gives the row that it aims at now.

10.6 One pole missed the step of the closed loop
------------------------------------------------

The pole of 10.1, taken at the -3 dB frequency of each TIA's .ac response
with the phase lag beyond it as a delay (208 ns and 101 ns at ss_hot), decays
by 0.457 a clock. After a code step the transistor ramp at ss_hot decays by
0.49, 0.44, 0.41, 0.38 and 0.35 on the first five clocks, because each closed
loop has a second pole near its first. The model then missed the ramp by
0.376% of full scale at ss_hot, on the first edge after a step at mid-scale,
and by 0.115% on settled edges (0.157% and 0.043% at tt).

model_blocks.spice now steps each virtual ground by one unit's current in a
transient. The model takes two real poles for each TIA behind one delay,
fitted by least squares to that step at the first eight clock edges after it,
read one switch delay early because the array's current steps that much after
the edge. One pole and a delay fitted the same way still missed the step by
1.6% at an edge, where two poles miss it by 0.11% at ss_hot (172 ns and
110 ns on P, 158 ns and 124 ns on N, 15.1 ns of delay). Only the response at
the edges reaches the model, and there a faster second pole and a longer delay
look much alike, so the split between them is not a measured property of the
loop. The ramp now agrees within 0.234% at ss_hot and 0.063% at tt, and within
0.012% and 0.006% on settled edges. The worst edges are the first after the
steps to codes 1 and 15 (*Javel channel model*, section 7).

10.7 Code 15 started from the code 7 guess
------------------------------------------

model_blocks.spice set static_code to 15 and went on to the analog guess
without a reset. Because alterparam acts only at the next reset, the guess's
power-up transient ran at code 7. A reset now follows the alterparam. The
operating point converges to the same solution from either guess, so the code
15 output stays at -0.699695 V at tt and -0.699528 V at ss_hot, but it now
starts from its own code.

10.8 Unit ISI from a looser transient than the isi bench
--------------------------------------------------------

model_charges.spice kept reltol 1e-3 and 10 ns steps after the isi bench
moved to 1e-4 and 2 ns (5.7). Its unit ISI differed from the settled values by
up to 0.0034% at ss_hot and 0.011% at tt, about as much as the values
themselves. Both decks now include benches/inc/isi_transient.spice, which
holds the options and the .tran line and is run with run from the control
section. The isi bench at tt wrote the same isi.dat, byte for byte, before and
after the move, and reads 0.009434%.

10.9 Model fault on a six-run row
---------------------------------

The TIA pull-up fault (10.5) aimed at the sndr row, which runs three mismatch
samples at ss_hot and at ss_cold. The faults share the cores, so this fault
ran the six block runs one after another for some 40 minutes of a CI run. It
now aims at its own row, model_thd, one run of the thd bench at ss_hot
without mismatch. The bench plays the sndr bench's tone with the noise off,
so one record reads the harmonics. With signoff sim at ss_hot the model reads
-114.1 dB, and -92.7 dB with the fault applied to a copy of the tree. The row
allows at most -103 dB, about 11 dB from each. The fault's hunk was refreshed
because the size note beside it in the schematic had changed.

10.10 Cost of the block runs
----------------------------

The block runs go with every ramp, sndr and thd run. In model_blocks.spice
the two TIA sweeps took 51 s of the 75 s at tt, 57 points each at about 0.45 s
a point, many of them beyond the range that the fit reads. Each sweep now
spans 0.55 of the corner's full-scale current either way in 23 points. The
step transient that replaced the .ac runs at 2 ns steps. The following table
gives the CPU seconds of each deck, before from the earlier decks run alone at
the same corners and after from the ramp runs of section 7 of *Javel channel
model*.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Deck
     - Corner
     - Before (s)
     - After (s)
   * - model_blocks
     - tt
     - 75.1
     - 67.6
   * - model_blocks
     - ss_hot
     - 79.2
     - 66.7
   * - model_charges
     - tt
     - 76.5
     - 157.7
   * - model_charges
     - ss_hot
     - 68.2
     - 156.1

model_charges doubled with the isi tolerance and steps (10.8), and its 7.1 us
sequence cannot be shortened without dropping a pattern that the ISI fit
reads. The sparser sweep moved the TIA polynomials by at most 0.14 uV over the
range at ss_hot, and the thd figure by 0.007 dB. The 2 ns steps moved the
fitted poles by at most 0.12 ns and the delay by 0.03 ns. On the final decks
the sndr bench reads 93.79 dB and 93.98 dB at tt and 92.11 dB and 92.31 dB at
ss_hot (signoff sim with two mismatch samples at each corner). The CPU seconds
of one deck vary by up to a third between runs while other simulations share
the machine.

10.11 Clock-low operating point with every latch on P
-----------------------------------------------------

To save a reset, the clock-low .noise of model_blocks.spice first held the
clock source at 0 V with alter and kept the clock-high nodesets. At tt and
ss_hot the B sources then steered as at code 7, and their noise parts
matched those of a run with its own reset within 2e-6. At ff_cold every
unit's B source steered into P (array_p_b 240.6 uA, array_n_b 0, 53% code
error), because the latches solved from the clock-high nodesets. The deck
printed the code error but went on, and model_params.py stopped only because
a source's idle switch carried more noise than the one that should conduct.
The deck now sets clock_high to 0 and resets, as the op bench does, which
costs the 12 s of a reset, and scripts/model_bench.py stops when any static
code of the block runs misses by more than 1%, as every static bench does.
The first version of the altered deck also read the clock's level after the
code 7 .noise, when the current plot was the noise plot, so the level was
missing and the clock stayed low into the code 15 run.

10.12 Swapped charge run wrote constant currents
------------------------------------------------

The second run of model_charges.spice (units 0 to 6 on the sequence) wrote
every switch current as one constant, and the model read 100% of ISI on it.
The reset between the runs drops the saves of the switch currents, so the
let lines after the second run read each device's last value. The saves
were given again after the reset, and later both runs became one transient
with no reset between them (10.15).

10.13 Unit ISI split follows the unit, not its data
---------------------------------------------------

In the charge run units 0 to 6 play the complement of the isi sequence and
units 7 to 14 the sequence itself, and the two groups read ISI of opposite
signs although their circuits are the same. model_charges.spice now plays the
sequence a second time with the groups swapped, and each unit's current, ISI
on P and N and delay are the means of the two runs. The split did not follow
the data. In two separate runs at ss_hot (thd bench, signoff sim) units 0 to 6
read isi_p of -4.2e-5 to -5.9e-5 with the complement and -5.3e-5 to -7.0e-5
with the sequence, and units 7 to 14 read +5.0e-5 to +7.1e-5 with the sequence
and +5.2e-5 to +7.4e-5 with the complement. Within each group the figures
alternate in pairs as the extracted source-node capacitance does (13.0 fF and
16.4 fF), and units 0 to 6 carry 0.086% more current than units 7 to 14 in
both runs. The mean moves each unit's ISI by at most 0.6e-5, and the worst
unit ISI reads 0.0099% with the sequence on units 7 to 14, 0.0093% with it on
units 0 to 6 and 0.0096% as the mean.

That difference between the runs is as small as the transient can resolve.
With both runs in one transient (10.15) the first run's frame charges differ
from those of its own transient by up to 1.3e-5 of their value, from the time
steps alone, and its ISI figures by up to 0.7e-5. A unit's ISI is
therefore known to about 1e-5, while the split between the groups is 5e-5 to
1e-4. The model's THD at ss_hot reads -113.2 dB with one charge run, -111.2 dB
with the mean of two separate runs and -110.4 dB with the mean of the two runs
in one transient, all within the -103 dB row, and the TIA pull-up fault (10.9)
reads -92.5 dB on a patched copy with the same decks. The cause of the split
by unit index was not found within this work. The swapped run stays, because
it removes whatever share of the ISI the stimulus does set.

10.14 Array flicker noise counted as always on
----------------------------------------------

The model added the static .noise at code 7 as one output generator, which
counts every A source as conducting for the whole period with the sign of
code 7, while in operation each source conducts for half a period with its
unit's data. Each of the 30 sources now has its own generator, weighted for
its half period and steered by its data (*Javel channel model*, section 1),
and the output generator keeps the rest of the channel. The B sources take
their densities from a clock-low .noise in the same block run. At ss_hot,
mismatch sample 1, the sndr bench reads 93.00 dB (92.35 dB with the same
block runs and the A sources back in the output generator at full weight),
and the array's sources give 5.79 uV2 of the band's 61.6 uV2 against 17.2 uV2
of static .noise (*Javel channel model*, section 8).

The held mode gives the model the static selection, and the ramp bench
compares its in-band noise with the .noise total of the same block run. At
tt it reads 5.019 uVrms against 5.133 uVrms, 0.19 dB apart. The figure
scatters by about 0.2 dB from seed to seed with eight records, because half
of the in-band flicker power lies below 630 Hz in few independent bins. It
does not fall with the number of sources, since their sum is again one
Gaussian process. With the densities of that tt run, seeds 1 and 2 read
-0.19 dB and +0.37 dB, and sixteen records -0.00 dB and +0.24 dB. The ramp
bench runs without mismatch and keeps seed 1, so the figure moves only with
the densities. The same seed on the parameter files of thd runs at the other
corners reads 0.22 dB at ss_hot (5.843 uVrms against 5.990 uVrms), 0.18 dB at
ss_cold and 0.18 dB at ff_cold, the model lower each time (model runs on
those files outside the bench).

To pay for 32 generators, each Box-Muller draw now serves two samples, the
cosine and the sine. A tone of 320,000 edges takes 5.5 s with every generator
on, against 10.3 s with one sample a draw.

10.15 Cost of the swapped charge run and the clock-low noise
------------------------------------------------------------

Each ramp, sndr and thd run carries its own block runs, so the swapped
charge run and the clock-low .noise come eleven times in a CI run, and once
more in the model's fault. ngspice's own timers on model_blocks.spice at tt
gave the split of the deck: 25 s to expand the netlist at loading and 12 s at
every reset, 11 s for each power-up guess, 1 s for an operating point after
it, 7 s for the two TIA sweeps, 19 s for the step transient and about 2 s
for each .noise. In model_charges.spice the 7.1 us transient took three
quarters of the deck. Five points a decade in place of twenty save 0.5 s of
each .noise and move the integrated totals by less than 1e-6 (5.133067 uV
against 5.133071 uV at tt), so .noise was no lever. The clock-low run adds a
reset, an operating point and a .noise, about 15 s (10.11). The savings are
in the resets and guesses:

- the code 15 operating point starts from the code 7 guess (the same
  -0.699695 V at tt and -0.699528 V at ss_hot as from a guess of its own);
- model_charges.spice loads with the clock held, so its guess needs no reset
  before it;
- both runs of the sequence lie in one 13.6 us transient, the swapped run
  from array period 40, because the first run ends in the state that the
  second starts in. No reset or operating point comes between them, and the
  second run needs no lead-in of its own.

The following table gives the CPU seconds of each deck and model run from
cpu.txt, before from thd runs of the earlier decks and after from the runs
of the figures above, all on this machine while other simulations shared it.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Run
     - Corner
     - Before (s)
     - After (s)
   * - model_blocks
     - tt
     - 82.5
     - 76.4 (ramp, before that reset)
   * - model_blocks
     - ss_hot
     - 82.8
     - 68.2 (thd, with the clock-low reset of 10.11)
   * - model_charges
     - tt
     - 207.3
     - 370.3 (ramp)
   * - model_charges
     - ss_hot
     - 226.5
     - 357.9 (thd), 346.6 and 376.3 (sndr)
   * - Model, tone of four records
     - ss_hot
     - about 1
     - 19.9 and 20.3 (sndr)
   * - Model, held run of eight records
     - tt
     - none
     - 25.4 (ramp)

The same deck took 394.4 s in another thd run at ss_hot. With the two runs
as separate transients model_charges took 421.9 s at tt and 382.7 s to
403.5 s at ss_hot on the same machine, so the single transient's saving is
hidden in the spread between runs. model_blocks with the clock-low reset took
82.0 s at ff_cold. Scaled to the 127 s to 138 s that model_charges took in
the whole CI run of ee3bfb3, the change adds about 100 s to each of twelve
block runs, with model_blocks about as before, plus about 4 minutes of model
runs (six tones and four held runs): some 24 CPU-minutes in all, which takes
the 132 to 146 CPU-minutes of the last whole runs to about 156 to 170,
against the limit of 170. That leaves no room for the benches of power-down
and of the reference, so CI needs a further saving before they land.
