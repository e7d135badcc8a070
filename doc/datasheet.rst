.. ------------------------------------------------------------------------------
.. datasheet.rst   Javel audio DAC back end datasheet
.. ------------------------------------------------------------------------------

==============================================
Javel current-steering audio DAC back end
==============================================

1. Description
==============

Javel is one channel of the current-steering audio DAC back end of an
automotive cabin-audio and infotainment chip, on SKY130 1.8 V devices. It
converts the 16-level output of a second-order 4-bit delta-sigma modulator,
clocked at 6.144 MHz (128 fs), into a differential voltage of 0.7 V peak at
full scale.

Each of the 15 units holds two identical PMOS current sources of 13.33 uA.
Source A is active while the clock is high and source B while it is low, and
the idle source is steered into a dump node. Every source therefore returns to
zero each period whatever the data (dual return-to-zero). A data-weighted
averaging pointer selects k of the 15 units for code k, which steer into the P
virtual ground while the other 15 - k steer into the N virtual ground. Two
transimpedance amplifiers (TIAs) with 3.5 kOhm feedback resistors give
outp - outn = -(I_P - I_N) x 3.5 kOhm. The reference sets the unit current
from vref across resistors of the same kind as the feedback resistors, so full
scale is vref times a ratio of matched resistors and device counts.

The block diagram of the channel is shown below::

    code[3:0] --> javel_dwa --sel[14:0]--> javel_drivers --90 gates--> javel_array --iop--> javel_tia --> outp
    clk ------------+---------------------------^                                   \--ion--> javel_tia --> outn
                                                                                     \--dump--> R_dump
    vref --> javel_ref --vbp, vbcas--> javel_array
                       --TIA bias----> both TIAs
    vcm  ------------------------------> both TIA inputs

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - javel_dwa
     - Modulo-15 pointer in SystemVerilog, registered sel[14:0], reset to
       pointer 0
   * - javel_drivers
     - Per unit a falling-edge and a rising-edge flop, phase gating, and
       make-before-break switch drivers
   * - javel_array
     - 30 pfet_01v8_hvt sources (W/L 24/3.35) with lvt cascodes and 90 lvt
       switches, R_dump of 4.94 kOhm with 5 pF, drawn in common centroid
   * - javel_ref
     - Two-stage Miller OTA forcing vref across R_ref = 5.25 kOhm (two strings
       of 3 x 3.5 kOhm) through a replica of 14 sources, vbcas replica, TIA
       bias outputs
   * - javel_tia
     - NMOS-input folded cascode with class-A output stage, Rf = 3.5 kOhm,
       Cf = 45.6 pF, used twice

2. Ports
========

The channel has the ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 54

   * - Port
     - Direction
     - Level
     - Description
   * - vdda, vssa
     - Supply
     - 1.62 to 1.98 V
     - Analog supply of the reference, array, drivers and TIAs
   * - vdig
     - Supply
     - 1.62 to 1.98 V
     - Supply of javel_dwa
   * - clk
     - Input
     - vdig
     - 6.144 MHz clock, 50% duty
   * - rst_n
     - Input
     - vdig
     - Active-low asynchronous reset of javel_dwa
   * - code[3:0]
     - Input
     - vdig
     - Modulator output, 0 to 15, sampled on the rising clock edge
   * - vref
     - Input
     - 0.98 V
     - Reference voltage, sets the unit current
   * - vcm
     - Input
     - 1.00 V
     - Virtual-ground level of both TIAs
   * - outp, outn
     - Output
     - 0.30 to 1.00 V
     - Differential output, 0.7 V peak at full scale, common mode 0.65 V
   * - pd
     - Input
     - vdig
     - Power-down, high for power-down. An internal pull-up holds an open pin
       high, so the channel powers down (section 5)

3. Operating conditions
=======================

The conditions under which the characteristics of section 4 hold are given in
the following table. The benches apply them through the source impedances
listed, and load each output as stated.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 40

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply vdda, vdig (V)
     - 1.62
     - 1.80
     - 1.98
     - vdig equals vdda at every corner
   * - Temperature (C)
     - -40
     - 27
     - 125
     -
   * - Clock (MHz)
     -
     - 6.144
     -
     - 50% duty, 200 ps edges through 50 Ohm
   * - vref (V)
     -
     - 0.98
     -
     - Through 10 kOhm
   * - vcm (V)
     -
     - 1.00
     -
     - Through 1 kOhm
   * - Load on outp and on outn
     -
     - 10 kOhm
     -
     - In parallel with 20 pF, to vssa

The rows of the specification are judged at the four corners of the following
table. Resistors and capacitors are at their high corner with slow
transistors and at their low corner with fast transistors.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - Typical
   * - ss_hot
     - ss
     - 1.62
     - 125
     - High
   * - ss_cold
     - ss
     - 1.62
     - -40
     - High
   * - ff_cold
     - ff
     - 1.98
     - -40
     - Low

4. Electrical characteristics
=============================

Every figure of this section comes from one whole CI run (``bash .ci/run``
on a fresh clone, which runs ``signoff run`` on every configuration in
signoff/) of commit ee3bfb3, after which only documents changed. Every transistor figure is simulated with the array
as its extracted layout (capacitance only) and the reference, drivers and TIAs
as schematic netlists with estimated wire loads. The typ and ramp benches run
javel_dwa, built by Verilator, in the loop. The SNDR comes from the
real-number model, whose parameters that run took from block simulations of
the same netlists at the same corner and mismatch sample.

The rows of the specification are given in the following table. "n/a" marks
a corner at which the specification does not judge the row. The SNDR columns
give the least and greatest of three mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 10 15

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - State
   * - Dynamic range, 20 Hz to 20 kHz, unweighted, .noise estimate at code 7
       (dB)
     - >= 92
     - 99.7
     - 98.3
     - 100.0
     - 100.6
     - Transistors
     - Met
   * - ISI, unit charge after a 1 against after a 0 (%)
     - <= 0.2
     - 0.0095
     - 0.0068
     - 0.0056
     - 0.0066
     - Transistors
     - Met
   * - Unit current sigma/mean, 30 mismatch samples (%)
     - <= 0.7
     - n/a
     - 0.37
     - 0.46
     - n/a
     - Transistors
     - Met
   * - TIA phase margin, codes 0, 7 and 15, both TIAs (deg)
     - >= 55
     - 70.1
     - 68.9
     - 77.5
     - 68.7
     - Transistors
     - Met
   * - Supply current playing a -3 dBFS tone (mA)
     - <= 2.8
     - 1.77
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - SNDR, 1 kHz at -3 dBFS, with mismatch (dB)
     - >= 88
     - n/a
     - 92.1 to 92.3
     - 94.0 to 94.2
     - n/a
     - Model
     - Met
   * - Model against transistors over the code ramp (% of 0.7 V)
     - <= 0.5
     - 0.062
     - 0.235
     - 0.041
     - 0.013
     - Model and transistors
     - Met
   * - Tone amplitude error, whole channel with the pointer (%)
     - <= 2
     - 0.15
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - Code ramp span error, whole channel with the pointer (%)
     - <= 2
     - 0.051
     - 0.122
     - 0.070
     - 0.030
     - Transistors
     - Met
   * - Reference loop phase margin (deg)
     - >= 55
     - 72.9
     - 79.3
     - 72.4
     - 65.4
     - Transistors
     - Met
   * - Start-up from zero to within 1% of vref / R_ref after a 10 us supply
       ramp (us)
     - <= 200
     - 13.4
     - 17.4
     - 17.1
     - 10.9
     - Transistors
     - Met
   * - Dynamic range, stretch (dB)
     - >= 98
     - 99.7
     - 98.3
     - 100.0
     - 100.6
     - Transistors
     - Met
   * - SNDR, stretch (dB)
     - >= 95
     - n/a
     - 92.1 to 92.3
     - 94.0 to 94.2
     - n/a
     - Model
     - Missed, gates nothing

The pointer logic is judged once, since no analog corner bears on it. Its
figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Row
     - Limit
     - Result
     - Source
   * - Self-checking Verilator bench and Icarus reset test, failures
     - 0
     - 0
     - RTL
   * - Setup slack, sky130hd slow and fast corners, 5% derate (ns)
     - >= 0
     - 77.2
     - Routed, OpenROAD
   * - Hold slack, sky130hd slow and fast corners, 5% derate (ns)
     - >= 0
     - 0.297
     - Routed, OpenROAD
   * - Routing violations
     - 0
     - 0
     - Routed, OpenROAD

The slow Liberty corner of the flow is ss at 1.60 V and 100 C and the fast one
ff at 1.95 V and -40 C, the furthest that the kit's sky130_fd_sc_hd Liberty
goes, so 1.62 V at 125 C and 1.98 V are not timed. The routed block is
71.9 um by 71.9 um with 174 cells.

The dynamic range is a static .noise estimate at code 7 with the clock held
high, because ngspice has no periodic noise analysis and its devices are
silent in transient. One source of each unit then conducts all the time,
which is 3 dB pessimistic for flicker noise. The noise bench splits the
output noise by device group, as given in the following table (uVrms, same
run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Group
     - tt
     - ss_hot
   * - Array sources
     - 3.81
     - 4.14
   * - TIA input pairs
     - 2.60
     - 3.14
   * - TIA folding sources and mirrors
     - 1.53
     - 2.12
   * - Feedback resistors
     - 1.52
     - 1.92
   * - Reference
     - 0.65
     - 0.82
   * - Other
     - 0.11
     - 0.15
   * - Total at code 7
     - 5.13
     - 5.99

The reference's noise multiplies the whole output at full signal, and at
code 15 it adds 9.8 uVrms at tt and 12.3 uVrms at ss_hot (block runs of the
ramp bench), which the model carries into the SNDR. The tone of the typ bench
is -3 dBFS at 48 kHz, which fills the 256 fitted clocks with two whole
cycles. A 1 kHz tone is left to the model.

The project holds the operating point and the loops to the rows of the
following table, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 14 16

   * - Row
     - Limit
     - tt
     - Worst
     - Where
   * - I(R_ref) x R_ref / vref - 1 (%)
     - within 1
     - -0.009
     - -0.012
     - ss_hot
   * - Reference OTA output from the nearer rail (mV)
     - >= 100
     - 469
     - 205
     - ss_cold
   * - Least stack margin of the array, TIAs and reference, codes 0, 7 and 15,
       both clock phases (mV)
     - >= 50
     - 85.5
     - 59.5
     - ff_cold
   * - I_P, I_N and I_dump against the static code (%)
     - <= 1
     - 0.003
     - 0.006
     - ss_hot
   * - TIA gain margin, codes 0, 7 and 15, both TIAs (dB)
     - >= 10
     - 15.7
     - 13.1
     - ss_cold
   * - Cascode drain excursion through the switching edges (mV)
     - <= 100
     - 39.2
     - 48.4
     - ff_cold
   * - Virtual-ground excursion at the four-code steps (mV)
     - <= 60
     - 36.6
     - 47.9
     - ss_hot
   * - Model THD at -3 dBFS, 1 kHz, harmonics 2 to 9, without noise and
       mismatch (dB)
     - <= -103
     - n/a
     - -113.2
     - ss_hot

The step row holds only when each hold's settled differential output has
moved by its code step within a third of it. At ss_hot the four-code moves
fall 15% and 20% short of their settled size, because four clocks do not
settle the output. The full-scale step, 0 to 15 and back, is an overload. It
takes a virtual ground 187 mV (ss_cold) to 242 mV (ss_hot) off its level, and
the differential output is back within 0.1% of full scale 4 clocks (ff_cold)
to 7 clocks (ss_cold) after the step.

The start-up run begins with every node at zero, the analog and driver
nodesets zeroed with the driver .ic lines, and the pointer inputs ramp with
the supplies. It reads 1000 us, a miss, if any of its 26 saved nodes starts
above 10 mV. The largest first sample was 0.20 mV (ff_cold).

The model's agreement is printed in two more ways by the ramp bench, at the
first edge after each code step and over the last four edges of each code.
They are given in the following table (% of 0.7 V, same run). No row holds
them yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - First edge after a code step
     - 0.062
     - 0.235
     - 0.038
     - 0.013
   * - Settled edges
     - 0.006
     - 0.012
     - 0.022
     - 0.004

5. Power-down
=============

While pd is high the channel draws leakage only. The reference's OTA bias is
off, its gate line and vbp are pulled to vdda, so every array source, the
replica and the TIA bias mirrors are off, and both vbcas lines are pulled to
vdda. Every TIA bias is off, and outp and outn are pulled to vssa through
small switches. The drivers' internal clock is held high, so the flops keep
their last code. The first inverter of the clock input became a NOR of clk
and pd, which adds 24 ps to the clock's falling edge and 1 ps to its rising
edge at tt, and 19 ps to 29 ps and 2 ps to 4 ps at the fast and slow corners
(javel_drivers alone, 30 fF on each gate line).

When pd falls, the reference and the TIA biases come up while the array's
cascode line stays at vdda, so the TIAs close their loops with no input
current and both outputs settle at vcm. The cascode line is then released
along a ramp of about 0.35 V/us, which begins when a capacitor charged from
vbp crosses an inverter's threshold, so the array current rises under the
TIAs' feedback. The outputs therefore move from vssa to vcm together and then
part to their code levels, without stepping outside that range.

The pin has a weak pull-up to vdda (pfet_01v8, W/L 0.42/20), so a pd left
open powers the channel down, which is the state that a user expects from a
channel that nothing has enabled yet. The pull-up conducts only while pd is
driven low, in operation, where its 0.3 uA to 1.0 uA is sunk by the pd driver
and is negligible against the channel's 1.77 mA. A pull-down would have
conducted in power-down instead, from the driver that holds pd high, against
the 1 uA budget of that mode.

The power-down figures are given in the following table, from one
``signoff sim`` of the powerdown bench at each corner on the tree of commit
ffbfb1d (reference, drivers and TIAs as schematics, array extracted). The
bench holds the clock high with the latches at code 7, as the static benches
do, starts from the operating point, raises pd at 2 us and lowers it at
32 us. The supply current is that of vdda and the pd driver
together, from an operating point with pd held high, and the open-pin current
that of vdda with pd left open. The wake-up time runs from pd's fall until
I_P + I_N + I_dump stays within 1% of 30 / 7 x vref / R_ref, with R_ref and
the replica count read in the same run. A pop is the differential output's
excursion outside the band between its settled levels before and after the
edge of pd (code 7 settles at +46.6 mV).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply current, pd high (uA)
     - <= 1 at tt
     - 0.027
     - 0.536
     - 0.001
     - 0.006
   * - Supply current, pd open (uA)
     - <= 1 at tt
     - 0.024
     - 0.536
     - 0.001
     - 0.006
   * - pd with the pin open (V)
     -
     - 1.80
     - 1.62
     - 1.62
     - 1.98
   * - Pull-up current sunk by the pd driver in operation (uA)
     -
     - 0.54
     - 0.30
     - 0.31
     - 0.96
   * - Wake-up to within 1% of the array current (us)
     - <= 200
     - 6.39
     - 8.72
     - 10.20
     - 4.55
   * - Pop on entry (mV)
     - <= 10
     - 0.0007
     - 0.0004
     - 0.0004
     - 0.0006
   * - Pop on exit (mV)
     - <= 10
     - 0.57
     - 0.34
     - 0.32
     - 0.39

The same cycle with the clock running (``make wakeup``, outside CI, pd high
from 2 us to 12 us) woke in 4.5 us (ff_cold) to 9.6 us (ss_cold), and its
pops, as means over each clock period, stayed under 1.5 mV at every corner
(*Javel design notes*, section 5.22).

The wake-up at tt is shown below, drawn by scripts/plots.py from the
powerdown run at tt of the table (``make doc/wakeup.png RUN=FOLDER``, part
of ``make plots``).

.. figure:: wakeup.png
   :width: 80%

   Array current and outputs after pd falls, powerdown bench at tt, clock
   held at code 7 (reference, drivers and TIAs as schematics, array
   extracted). The outputs first settle at vcm with the array's cascode line
   held, then part to code 7's levels as the array current rises.

6. Typical performance curves
=============================

The curves below are drawn by scripts/plots.py (``make plots RUN=FOLDER``,
which needs Debian's python3-matplotlib) from the files that the benches of
the CI run of section 4 wrote.

.. figure:: noise.png
   :width: 80%

   Differential output noise density at code 7 with the clock held high, from
   the .noise analysis of the noise bench at tt (extracted array). The total
   in the legend is the density integrated over 20 Hz to 20 kHz.

.. figure:: loop.png
   :width: 80%

   Loop gain of both TIAs at code 7, by Tian's probe with the array and the
   output loads attached, and of the reference loop with the channel at
   code 7, from the loop and refloop benches at tt (extracted array). The dots
   mark the first fall through 0 dB, and the dotted lines the phase margin
   above -180 degrees.

.. figure:: spectrum.png
   :width: 80%

   Output spectrum of the model playing 1 kHz at -3 dBFS, last of the four
   records of the sndr bench at ss_hot, mismatch sample 1 (model with
   parameters from the extracted array and schematic blocks at that corner
   and sample). The modulator's shaped quantization noise rises above 20 kHz.

.. figure:: ramp.png
   :width: 80%

   Code ramp at tt, 8 clocks a code: the transistor output of the ramp bench
   (extracted array, pointer in the loop) against the model at each clock
   edge, and their difference. The largest differences fall on the first
   edge after each code step.

7. Layout
=========

The current array (javel_array) is drawn by one Magic Tcl script from the
kit's device generators. Its vdda reaches the sources on metal4 straps over
the gaps between source columns, with via arrays into every n-tap row, from a
metal4 bar that joins both rails. The rest of the channel is not drawn yet.
The array is shown below.

.. figure:: javel_array_layout.png
   :width: 100%

   The array as drawn (``make layout-png``). The source grid is at the top,
   the steering bank and the three buses below it, R_dump and C_dump at the
   right.

The array's figures are given in the following table, from its own
configuration (signoff/javel_array.toml) at tt, ss_hot and ff_cold in the CI
run of section 4, on the extracted layout without mismatch, and from
``make couplings`` on the same extraction. The drop rows come from the array
bench run with the resistance of the drawn vdda net (Magic's resistance
extraction, from the foot of each source strip) and without it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Property
     - Value
   * - Size
     - 208.3 um by 85.1 um (17,735 um2)
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS against the schematic
     - Match
   * - I_P : I_N against 7 : 8 at code 7, array alone
     - Within 0.0016%
   * - Wiring capacitance, iop, ion, dump (fF)
     - 119.6, 119.5, 156.2
   * - Switch gate coupling, each switch's spread over the units
     - At most 2.74%
   * - Full scale moved by the drop on the drawn vdda net, code 7
     - -0.042%, -0.035%, -0.049% (tt, ss_hot, ff_cold)
   * - Worst unit's shift from that drop, against the mean shift
     - 0.012%, 0.010%, 0.014% (tt, ss_hot, ff_cold)

The floorplan, the common-centroid order of the sources and the matching of
the buses are described in *Javel array layout*, sections 1 to 3.

8. Not yet met
==============

Every binding row of the specification is met, and so is the dynamic range's
stretch row. The following table lists what is not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - State
   * - SNDR, stretch
     - Missed, 92.1 dB at ss_hot against 95 dB. It gates nothing. The
       reference noise at full signal (12.3 uVrms at code 15, ss_hot) and the
       output noise at mid-scale set it.
   * - Planted fault aimed at ISI
     - The fault that removes make-before-break reads 0.0041% to 0.0066% on
       the ISI row, so that row does not catch it; the cascode drain
       excursion row does. It is listed on signoff/pending. The fault that
       gates every source B from flop A's latch reads 49.4% to 49.7% and is
       caught by the ISI row at every corner.
   * - Reference, drivers and TIAs
     - Not drawn. They are simulated as schematics with estimated wire loads.
