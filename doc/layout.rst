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
derived from those sizes, so a resize redraws the whole array. The array
measures 205.9 um by 85.1 um (17,524 um2).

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
     - 30 steering cells at 4.0 um pitch, each a cascode over three switches
   * - Source grid
     - y 29.5 to 85.1
     - 17 columns at 8.0 um by 4 rows at 13.88 um of source-sized pfet_01v8
       devices, 30 real and 38 dummies
   * - vdda rails
     - x 1 to 3, 143.6 to 145.6
     - Metal4, joined by via stacks to every n-tap row and every shield line
   * - R_dump
     - x 146.7 to 152.4
     - res_high_po 4 um by 59.04 um inside its substrate ring, the only p-tap
   * - C_dump
     - x 154.0 to 205.9
     - cap_mim_m3_1 of 50 um by 50 um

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
direction cancels within each unit. The order c(i) = 7, 0, 14, 1, 13, 2, 12, 3,
11, 4, 10, 5, 9, 6, 8 alternates consecutive units between the two ends of the
rows. The pointer selects consecutive units together, so the A sources active
in one half period are balanced as well, and the half-period error that the
dual return-to-zero cell averages out stays small. The following table gives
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
lower row, and runs straight down to its cascode. Upper-row tracks are longer,
so ns carries 13.0 fF of wiring above and 11.1 fF below, and every unit has one
of each.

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
Each switch gate runs straight down on metal1 to its port at the bottom edge,
under the bus channel.

Every drain line runs on metal2 across the whole channel and drops a via only
on its own bus. The following table compares the three buses of the extracted
layout, the wiring figures being every extracted capacitance on the net.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Property
     - iop
     - ion
     - dump
   * - Length across the bank (um)
     - 120
     - 120
     - 120
   * - Length beyond the bank (um)
     - 14 to the left edge
     - 14 to the left edge
     - 26 to R_dump and C_dump
   * - Switch drain vias
     - 30
     - 30
     - 30
   * - Crossing gate lines (metal1)
     - 90
     - 90
     - 90
   * - Crossing drain lines of the other buses (metal2)
     - 60
     - 60
     - 60
   * - Neighbours in the channel
     - vdda, vdda
     - vdda, vdda
     - vdda, vdda
   * - Wiring capacitance (fF)
     - 113.4
     - 114.7
     - 348.3
   * - of which to vdda, vssa (fF)
     - 40.3, 5.1
     - 39.6, 4.6
     - 42.2, 230.8
   * - of which to the other two buses (fF)
     - 15.5 ion, 20.1 dump
     - 15.5 iop, 20.6 dump
     - 20.1 iop, 20.6 ion

Most of the coupling between buses is between the parallel drain lines under
the switches, 1.28 um to 1.36 um apart. Of the dump net's share to vssa,
216 fF is what Magic extracts between the two plates of C_dump beside the
5 pF device itself.

4. Supplies, bias and ports
===========================

vdda reaches the n-well through n-tap rows under each source row, between the
switches and the cascodes, and below the switches, and the two metal4 rails
join them with the channel shields. One n-well holds the grid and the bank.
vssa taps the substrate only through the substrate ring of R_dump, which is
joined to R_dump's upper end and to the bottom plate of C_dump. The dump bus
runs on to R_dump's lower end and, through metal4, to the top plate of
C_dump.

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
     - Top of the left rail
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
Magic (X0 to X317), so no device keeps its schematic name. ``make pex``
therefore rewrites the extraction with scripts/pex_netlist.py into
build/pex/javel_array.spice, where each schematic device takes its fingers'
total width, finger count and junction areas under its own name, and every
extracted capacitor is kept. That netlist is the one that the array's
configuration signs off and the channel's benches simulate, so a bench can
probe both v(x.nsa3) and @m.x.xxmsa3. The following table lists the devices
of Magic's extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - Count
     - Size
   * - Source fingers, pfet_01v8
     - 60
     - W/L 12/3.35, two to a source
   * - Dummy fingers, pfet_01v8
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
   * - R_dump, res_high_po
     - 1
     - W/L 4/59.04
   * - C_dump, cap_mim_m3_1
     - 1
     - 50 um by 50 um

LVS merges the fingers, so each schematic device matches one group of them.
The following table gives the wiring capacitance of the other shared nets.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Net
     - Wiring (fF)
     - Largest part
   * - vbp
     - 233.0
     - 143.8 to vdda
   * - vbcas
     - 83.9
     - 23.8 to vdda
   * - ns<s><i>
     - 11.1 to 13.1
     - Lower row to upper row
   * - nc<s><i>
     - 5.9
     - Equal in every cell

The whole layout carries 2.29 pF of wiring capacitance. Wire resistance is not
extracted.

6. Sign-off
===========

The array has its own configuration of kind analog at tt, ss_hot and ff_cold.
Its bench biases the extracted array from a unit current into a source-sized
diode and a cascode replica, holds iop and ion at 1.0 V through 100 Ohm, and
sets the gates for code 7 with the clock high. It prints I_P : I_N against
7 : 8, held within 1% like the code check of the static benches, and the
capacitance at iop from the admittance at 1 MHz. The following table gives the
results of the array's configuration in one whole CI run, on the extracted
layout; mismatch was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - tt
     - ss_hot
     - ff_cold
   * - I_P : I_N against 7 : 8 (%)
     - 0.0013
     - 0.0018
     - 0.0012
   * - I_P, I_N (uA)
     - 92.6, 105.8
     - 92.3, 105.5
     - 92.9, 106.2
   * - iop capacitance with the devices (pF)
     - 0.403
     - 0.448
     - 0.386

DRC finds no error in the kit's KLayout deck or in Magic's full rules, and LVS
matches. The planted fault pair_drains_swapped takes the P/N pair's drain strips
the wrong way round in the script. LVS catches it, and the ratio row would read
about 30% as well. The sign-off run takes about 25 s and 45 s of CPU time.
