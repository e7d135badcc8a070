.. ------------------------------------------------------------------------------
.. layout.rst   Floorplan and matching of the current array layout
.. ------------------------------------------------------------------------------

=======================
Javel array layout
=======================

1. Floorplan
============

The current array (javel_array) is drawn by one Magic Tcl script,
layout/javel_array.tcl, which places the kit's own device generators and wires
them. ``make layout`` runs it in under 2 s and writes
build/layout/javel_array.gds with its .mag views. Every device size is a
variable at the head of the script, and the strip, pad and pitch positions are
derived from those sizes, so a resize redraws the whole array. Every device
is drawn within its generator's own limits. The array measures 208.3 um by
85.1 um (17,735 um2).

.. figure:: javel_array_layout.png
   :width: 100%

   The array as built, drawn by scripts/layout_png.py (``make layout-png``).

The following table lists the regions from the bottom edge upwards, then the
rails and passives; the extents are rounded.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Region
     - Extent (um)
     - Contents
   * - Gate ports
     - y 0 to 1.5
     - The 90 switch gate lines end on metal1 at the bottom edge, each labelled
       with its port name
   * - Bus channel
     - y 1.5 to 8.1
     - Seven metal3 lines 0.6 um wide at 1.0 um pitch: vdda, ion, vdda, dump,
       vdda, iop, vdda
   * - Steering bank
     - y 8.1 to 29.5
     - 32 steering cells at 4.0 um pitch, each a cascode over three switches:
       one for each source and a dummy at each end
   * - Source grid
     - y 29.5 to 85.1
     - 17 columns at 8.0 um by 4 rows at 13.88 um of source-sized
       pfet_01v8_hvt devices, 30 real and 38 dummies
   * - vdda rails
     - x 1 to 3, 143.6 to 145.6
     - Metal4, joined by via stacks to every n-tap row and every shield line
   * - vdda bar and straps
     - y 28.5 to 84.8
     - Metal4: a bar 14.9 um tall over the top dummy row, joining both rails,
       and 16 straps 6 um wide between the source columns, each with a via
       array into every tap row of the grid
   * - R_dump
     - x 147.5 to 151.6
     - res_high_po_2p85, 2.85 um by 42.07 um (14.76 squares), inside its
       substrate ring, the only p-tap
   * - C_dump
     - x 153.4 to 208.3
     - Four cap_mim_m3_1 of 25 um by 25 um, one 2 x 2 generator array

2. Source grid
==============

Each source is one generator instance of two 12 um fingers (W/L 24/3.35), never
shared with another unit, so its mismatch draw stays its own. The two real rows
hold the 30 sources, and one full row of dummies lies above them and one below,
with a dummy column at each end of the real rows. A dummy has its gate, drain
and source on vdda; LVS drops it as a shorted device. An n-tap row lies under
every source row, and every source strip runs down to it on metal1, so each
source is fed through metal and not through the well.

Source a of unit i sits at column c(i) of the row given by c(i) mod 2, and
source b at column 14 - c(i) of the other row. Every unit is therefore
point-symmetric about the array centre, and a linear gradient in either
direction cancels within each unit over a whole clock period. The order
c(i) = 7, 0, 14, 1, 13, 2, 12, 3, 11, 4, 10, 5, 9, 6, 8 alternates consecutive
units between the two ends of the rows.

The pointer selects runs of consecutive units (modulo 15), and the A sources of
a run are not balanced in general. Their centre lies off the array centre by
up to 7/k column pitches along the rows for a run of k units, the offset of
one end source shared by k. The worst runs pass through unit 0, which sits at
the centre column, or wrap from unit 14 to unit 0. A run of even length from an
odd unit that stays within units 1 to 14 balances along the rows exactly. Across
the rows a run's A sources are off centre by up to half a row pitch. The B
sources of the same run lie point-symmetric to the A sources, so the offset
reverses between the two half periods and cancels in the unit's charge over a
period. The following table gives the offsets for every run length, from an
enumeration of all 15 starts over the column order of the script (geometry, no
simulation).

.. list-table::
   :header-rows: 1

   * - Run length k
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
   * - Largest offset along the rows (column pitches)
     - 7
     - 3.5
     - 2.33
     - 1.75
     - 1.4
     - 1.17
     - 1
     - 0.88
     - 0.78
     - 0.7
     - 0.64
     - 0.58
     - 0.54
     - 0.5
   * - Largest offset across the rows (row pitches)
     - 0.5
     - 0.5
     - 0.17
     - 0.25
     - 0.3
     - 0.17
     - 0.07
     - 0.12
     - 0.17
     - 0.1
     - 0.05
     - 0.08
     - 0.12
     - 0.07
   * - Starts balanced along the rows (of 15)
     - 1
     - 7
     - 2
     - 6
     - 3
     - 5
     - 4
     - 4
     - 5
     - 3
     - 6
     - 2
     - 7
     - 1

The following table gives
the occupant of every real position, column 1 at the left.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Column
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - Upper row
     - a1
     - b4
     - a5
     - b8
     - a9
     - b12
     - a13
     - b0
     - a14
     - b11
     - a10
     - b7
     - a6
     - b3
     - a2
   * - Lower row
     - b2
     - a3
     - b6
     - a7
     - b10
     - a11
     - b14
     - a0
     - b13
     - a12
     - b9
     - a8
     - b5
     - a4
     - b1

Every drain node ns<s><i> leaves its source on its own metal3 track, at a
quarter column pitch to the left for the upper row and to the right for the
lower row, and runs straight down to its cascode. Upper-row tracks are longer
and pass under more of the metal4 straps, so ns carries 16.4 fF of wiring above
(16.5 fF for the end cell a1) and 13.0 fF below, and every unit has one of
each.

3. Steering bank and buses
==========================

The steering cell for a source sits directly under its track, so the bank
keeps the grid's point symmetry. The cascode (two 12 um fingers, W/L 24/0.5)
takes ns on its outer strips and gives nc on its middle strip, which drops on
metal1 to the switches. The P and N switches are one two-finger generator
instance sharing nc in the middle, so they are mirror images of each other. The
dump switch beside them is two 2 um fingers with nc in the middle. The P drain
strip then faces the previous cell's dump strip, and the N drain strip its own
cell's dump strip, at the same 0.72 um, so P and N see the same neighbours.
The P and N gates run straight down on metal1 to their ports at the bottom
edge, under the bus channel. The dump gate line leaves the middle of its pad
bar and runs down under the dump drain line, midway between the cell's own ion
line and the next cell's iop line (1.36 um to each), so it sees iop and ion
alike.

A dummy steering cell stands at each end of the bank, so that the end cells
have the same neighbours as every other cell. Each dummy device has every
terminal on one net, and LVS drops it: the cascode on vdda, the dump switch on
dump, and the P/N pair on iop at the right end and on ion at the left, so the
strip that faces a real cell carries the bus that a real neighbour's strip
would. The dummy pairs' gates are contacted at the top, away from the end
cells' gate pads, and the dummy gate lines run down on vdda in place of a
neighbour's gate lines.

One switch of each source moves at every clock edge, and the gates of A and B
move in opposite directions, so each switch's gate coupling must match the same
switch of the other units on its own, not only the sum of A and B. The
following table gives the coupling of each switch's gate line in aF, for the
dump gate (gd), the P gate (gp) and the N gate (gn) to iop, ion and dump. It is
printed by scripts/gate_coupling.py (``make couplings``), which also prints
A minus B of every unit, from Magic's extraction of this layout
(build/pex/javel_array.spice of ``make pex``). Every unit but unit 1 has the
values of the first column. Unit 1 holds the two end cells (a1 at the left, b1
at the right). The spread is (max - min) / mean over the 15 units, and ``make
couplings`` fails above 5% in any column.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Coupling
     - A and B, other units
     - A, unit 1
     - A spread (%)
     - B, unit 1
     - B spread (%)
   * - gd-iop
     - 73.5
     - 73.5
     - 0.00
     - 75.1
     - 2.16
   * - gd-ion
     - 72.8
     - 72.8
     - 0.00
     - 72.5
     - 0.54
   * - gp-iop
     - 449.2
     - 449.3
     - 0.02
     - 449.2
     - 0.00
   * - gn-ion
     - 448.9
     - 448.9
     - 0.00
     - 449.0
     - 0.02
   * - gp-ion
     - 54.7
     - 56.2
     - 2.74
     - 54.7
     - 0.00
   * - gn-iop
     - 54.9
     - 54.9
     - 0.00
     - 56.3
     - 2.51
   * - gd-dump
     - 533.5
     - 536.8
     - 0.61
     - 536.8
     - 0.61
   * - gp-dump
     - 24.9
     - 24.8
     - 0.36
     - 24.9
     - 0.00
   * - gn-dump
     - 24.9
     - 24.9
     - 0.00
     - 24.9
     - 0.08

The largest spread is 2.74%, A's P gate to ion, where unit 1's end cell a1
sees the dummy pair on ion. A minus B is zero in every unit but unit 1, where
it is at most 1.6 aF (gd-iop, -1.6 aF, and gp-ion, +1.5 aF). A table of A
and B summed halves these spreads, because it divides one end cell's excess by
the coupling of two switches. Over all 30 switches the dump gates couple
2206.9 aF to iop and 2184.8 aF to ion, 22 aF apart, about 0.04 fC into the
output at a dump edge. Before the dump gate line moved under the dump drain
line, it ran beside its own ion line and coupled 128.7 aF to ion and 69.8 aF
to iop per switch, 1.77 fF apart over the 30 switches.

Every drain line runs on metal2 across the whole channel and drops a via only
on its own bus. The following table compares the three buses, from the same
extraction. The wiring figures are every extracted capacitance on the net,
less the MIM overlap of section 5.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Property
     - iop
     - ion
     - dump
   * - Length across the bank (um)
     - 128
     - 128
     - 128
   * - Length beyond the bank (um)
     - 10 to the left edge
     - 10 to the left edge
     - 56 to R_dump and C_dump
   * - Drain vias, switches and dummies
     - 32
     - 32
     - 32
   * - Crossing gate lines (metal1)
     - 96
     - 96
     - 96
   * - Crossing drain lines of the other buses (metal2)
     - 64
     - 64
     - 64
   * - Neighbours in the channel
     - vdda, vdda
     - vdda, vdda
     - vdda, vdda
   * - Wiring capacitance (fF)
     - 119.6
     - 119.5
     - 156.2
   * - of which to vdda, vssa (fF)
     - 43.2, 5.5
     - 43.1, 5.3
     - 45.4, 33.7
   * - of which to the other two buses (fF)
     - 16.5 ion, 21.8 dump
     - 16.5 iop, 21.8 dump
     - 21.8 iop, 21.8 ion

Most of the coupling between buses is between the parallel drain lines under
the switches, 1.28 um to 1.36 um apart.

4. Supplies, bias and ports
===========================

The 30 sources draw their current from vdda on metal4. A bar 14.9 um tall
lies over the top dummy row and joins both rails, and the vdda port sits at
its centre, so the feed is symmetric about the array centre, as every unit is.
From the bar a strap 6 um wide runs down over each of the 16 gaps between
source columns, where the outer source strips of the two neighbouring sources
meet the n-tap rows. Each strap drops a via array (five via1, four via2 and
four via3 cuts, 1.8 um long) into every tap row of the grid, so a source strip
reaches metal4 within 0.4 um of where it meets its tap row. The two tap rows
that feed the real sources are drawn alike (metal1 0.37 um wide), and the
metal1 along them now carries only the current of one strip over that 0.4 um.
Section 7 gives the remaining drop.

vdda also reaches the n-well through the n-tap rows between the switches and
the cascodes and below the switches, and the two metal4 rails join them with
the channel shields. One n-well holds the grid and the bank.
vssa taps the substrate only through the substrate ring of R_dump, which is
joined to R_dump's upper end. A metal4 bar above C_dump joins that end to the
bottom-plate contacts of both MIM columns. The dump bus runs on to R_dump's
lower end and, through a metal4 feed for each column, to the top-plate tabs
from below. The generator joins the plates within each column.

The gate bars of both real source rows carry vbp and meet a metal2 line at the
left edge. A metal1 bar over the cascode gate pads carries vbcas. Every port is
a labelled port on metal in the top cell, in the schematic's order. The
following table gives their places.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Port
     - Layer
     - Place
   * - vdda
     - metal4
     - Centre of the top bar
   * - vssa
     - metal1
     - Upper end of R_dump
   * - vbp
     - metal2
     - Vertical line left of the grid
   * - vbcas
     - metal1
     - Left end of the cascode gate bar
   * - iop, ion
     - metal3
     - Left ends of their buses
   * - gpa[14:0] to gdb[14:0]
     - metal1
     - Bottom edge, under each switch

5. Extracted netlist
====================

The extracted netlist is flat, with the schematic's port order. The internal
nets ns<s><i>, nc<s><i> and dump are labelled in the top cell and keep their
names, and no net is left with a generated name. Devices are numbered by
Magic (X0 to X332), so no device keeps its schematic name. ``make pex``
therefore rewrites the extraction with scripts/pex_netlist.py into
build/pex/javel_array.spice, where each schematic device takes its fingers'
total width, finger count and junction areas under its own name, and every
extracted capacitor is kept except the MIM overlap below. The dummies whose
terminals are all on vdda are left out. The dummies of the end steering cells
(the P/N pairs on iop and ion, and the dump switches on dump) are kept under
the names XDUMMY0 to XDUMMY7, since their gates and junctions load those nets
(about 11 fF at iop). Magic gives the whole diffusion of a net to one terminal
of such a dummy, so that terminal keeps only what the net's other devices do
not already carry (3.48 um2 on iop, which are the dummy pair's three strips).
That netlist is the one that the array's
configuration signs off and the channel's benches simulate, so a bench can
probe both v(x.nsa3) and @m.x.xxmsa3. The following table lists the devices
of Magic's extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - Count
     - Size
   * - Source fingers, pfet_01v8_hvt
     - 60
     - W/L 12/3.35, two to a source
   * - Dummy fingers, pfet_01v8_hvt
     - 76
     - W/L 12/3.35, every terminal on vdda
   * - Cascode fingers, pfet_01v8_lvt
     - 60
     - W/L 12/0.5, two to a cascode
   * - P and N switches, pfet_01v8_lvt
     - 60
     - W/L 4/0.35
   * - Dump switch fingers, pfet_01v8_lvt
     - 60
     - W/L 2/0.35, two to a switch
   * - Dummy steering cell fingers, pfet_01v8_lvt
     - 12
     - As in a steering cell, every terminal of a device on one net
   * - R_dump, res_high_po_2p85
     - 1
     - L 42.07 um at the kit's 2.85 um width
   * - C_dump, cap_mim_m3_1
     - 4
     - 25 um by 25 um each

LVS merges the fingers and the four MIMs, so each schematic device matches one
group of them. The following table gives the wiring capacitance of the other
shared nets, from the same extraction as section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring (fF)
     - Largest part
   * - vbp
     - 268.9
     - 179.7 to vdda
   * - vbcas
     - 85.9
     - 25.8 to vdda
   * - ns<s><i>
     - 13.0 to 16.5
     - Lower row to upper row
   * - nc<s><i>
     - 5.9
     - Equal in every cell

Magic extracts 2413.6 fF of wiring capacitance. Under each MIM it also counts
the overlap of the metal4 on the top plate over the metal3 bottom plate
(84.03 aF/um2 in Magic's sky130A rules), although the top plate lies between
the two and the device model already holds that capacitance. scripts/pex_netlist.py
takes 84.03 aF/um2 times each MIM's area from the capacitance between its
plates, 210.07 fF for the four 25 um MIMs, so the simulated netlist carries
2203.5 fF. The dump net keeps 33.7 fF to vssa, of which about 14 fF is Magic's
fringe at the plates' edges and the rest the feeds, the bus and R_dump. Wire
resistance is extracted for vdda alone, for the drop check of section 7. The
metal4 straps added 95.6 fF of wiring, most of it from vbp (35.9 fF) and the
ns tracks to vdda.

R_dump and C_dump are drawn at sizes that the kit's generators offer. R_dump
keeps the 14.76 squares that it had at 4 um, and its value rises from 4.90 kOhm
to 4.94 kOhm (the model's head resistance and width offset weigh more at
2.85 um). At 200 uA this lifts the dump node by about 8 mV, towards the
virtual grounds. C_dump is 5.06 pF from the model (four 25 um MIMs) against
5.03 pF for the one 50 um MIM it replaces.

6. Sign-off
===========

The array has its own configuration of kind analog at tt, ss_hot and ff_cold.
Its array bench biases the extracted array from a unit current into a
source-sized diode and a cascode replica, holds iop and ion at 1.0 V through
100 Ohm, and sets the gates for code 7 with the clock high. It prints
I_P : I_N against 7 : 8, held within 1% like the code check of the static
benches, and the capacitance at iop from the admittance at 1 MHz. The
array_supply bench of section 7 holds the drop on vdda. The following table
gives the results of one run of the array's configuration (``signoff run
signoff/javel_array.toml``, SIGNOFF PASS) on the extracted layout of this
tree. Mismatch was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - tt
     - ss_hot
     - ff_cold
   * - I_P : I_N against 7 : 8 (%)
     - 0.0012
     - 0.0016
     - 0.0011
   * - I_P, I_N (uA)
     - 92.2, 105.3
     - 91.9, 105.0
     - 92.4, 105.6
   * - iop capacitance with the devices (pF)
     - 0.421
     - 0.466
     - 0.403
   * - Full scale moved by the vdda drop (%), limit 0.1
     - -0.042
     - -0.035
     - -0.049
   * - Worst unit against the mean shift (%), limit 0.05
     - 0.012
     - 0.010
     - 0.014

The iop capacitance rose by 11 fF at tt (0.410 pF before) when the dummy
pairs were kept in the netlist. DRC finds no error in the kit's KLayout deck or
in Magic's full rules, and LVS matches. Two planted faults are run. The fault
pair_drains_swapped takes the P/N pair's drain strips the wrong way round in
the script. LVS catches it, and the ratio row would read about 30% as well.
The fault no_vdda_straps leaves the metal4 straps out, and the unit spread
row catches it at every corner (0.189% to 0.252%). The sign-off run takes
about 40 s of wall time and 70 CPU-seconds, of which the drop bench takes
about 12 CPU-seconds a corner.

7. Supply drop
==============

The drop check simulates the extracted array with the resistance of its vdda
net. ``make pex`` flattens a copy of the layout in Magic, extracts the
resistance of every net (layout/javel_array_supply.tcl, about 1 s), and
scripts/supply_network.py joins the resistors of vdda to the devices of
build/pex/javel_array.spice (build/pex/javel_array_supply.spice). In the flat
extraction each device terminal is a piece of its own. A source whose two
fingers draw from different pieces is written as two devices with m = 0.5,
one on each piece, so the network is not shorted between them. All other nets
stay ideal.

Magic puts each finger's source terminal at the middle of the finger, behind
22.9 Ohm to the foot of its strip. Most of it is the licon row of the strip
(585 Ohm a contact in Magic's rules). That resistance belongs to the device as
drawn by the generator and is the same in every source and in a replica drawn
the same way, so it does not move the array against its reference. The
network therefore starts at the foot of each strip (javel_array_supply). A
second copy keeps the 22.9 Ohm resistors (javel_array_contacts) and is
printed alongside.

The array_supply bench places three copies of the array on one bias at
code 7 with the clock high: on an ideal vdda, with the network, and with the
network and contacts. It prints full scale (I_P + I_N + I_dump) and each
unit's current (sources a and b, read at the cascodes) in every copy. A unit's
shift is taken against the mean shift of all units, so the row measures the
spread that the drop adds. The following table gives the figures of the
sign-off run of section 6 for this layout, and of the same bench and network
on the layout before the straps (one ``signoff sim`` run a corner on a copy of
this tree with that layout script). Both come from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Full scale shift (%), limit 0.1
     - -0.042
     - -0.035
     - -0.049
   * - Worst unit against the mean (%), limit 0.05
     - 0.012
     - 0.010
     - 0.014
   * - With the contacts: full scale, worst unit (%)
     - -0.187, 0.012
     - -0.157, 0.010
     - -0.218, 0.013
   * - Before the straps: full scale, worst unit (%)
     - -1.464, 0.122
     - -1.231, 0.105
     - -1.701, 0.143
   * - Before the straps, with the contacts (%)
     - -1.604, 0.122
     - -1.350, 0.105
     - -1.863, 0.142

The worst unit is unit 0, whose sources both sit in the centre column nearest
the port, 0.012% above the mean at tt. Solved at DC with 13.33 uA in every
source (``make pex`` prints it), the network drops 35 to 55 uV at the foot of
the source strips, 48 uV on average, against 1.39 to 2.03 mV before the
straps. The resistance from the port to a source, with the others open, is
1.02 to 1.61 Ohm.

The contacts move full scale by a further 0.12% to 0.17% but spread no unit.
They cancel against the reference only if its replica sources are drawn with
the same generator, finger count and contacts as the array's.
