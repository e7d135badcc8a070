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
     - 30 pfet_01v8 sources (W/L 24/3.35) with lvt cascodes and 90 lvt
       switches, R_dump of 4.9 kOhm with 5 pF, drawn in common centroid
   * - javel_ref
     - Two-stage Miller OTA forcing vref across R_ref = 3 x 3.5 kOhm through a
       replica of 7 sources, vbcas replica, TIA bias outputs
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

The figures come from two runs of the same tree. The CI run is one whole
``bash .ci/run`` on a fresh clone, which runs ``signoff run`` on every
configuration. It recorded the worst corner of each row and a few other
corners. The tt runs are single benches run by ``signoff sim signoff/javel.toml
BENCH --corner tt`` (noise, loop, refloop, op, startup, isi, edges and ramp).
Every transistor figure is simulated with the array as its extracted layout
(capacitance only) and the reference, drivers and TIAs as schematic netlists
with estimated wire loads. The typ and ramp benches run javel_dwa, built by
Verilator, in the loop.

The rows of the specification are given in the following table. The tt column
is from the tt runs, except the supply current and the tone amplitude error,
which are from the CI run. Every other column is from the CI run. "met" marks
a corner that the CI run judged and passed without recording its figure, and
"n/a" a corner at which the specification does not judge the row.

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
     - 96.8
     - 95.9
     - met
     - 97.4
     - Transistors
     - Met
   * - ISI, unit charge after a 1 against after a 0 (%)
     - <= 0.2
     - 0.010
     - 0.036
     - met
     - met
     - Transistors
     - Met
   * - Unit current sigma/mean, 30 mismatch samples (%)
     - <= 0.7
     - n/a
     - 0.30
     - 0.38
     - n/a
     - Transistors
     - Met
   * - TIA phase margin, codes 0, 7 and 15, both TIAs (deg)
     - >= 55
     - 84.6
     - met
     - met
     - 81.4
     - Transistors
     - Met
   * - Supply current playing a -3 dBFS tone (mA)
     - <= 2.8
     - 1.73
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - SNDR, 1 kHz at -3 dBFS, with mismatch (dB)
     - >= 88
     - n/a
     - open
     - open
     - n/a
     - Model
     - Not yet met, model not built
   * - Model against transistors over the code ramp (% of 0.7 V)
     - <= 0.5
     - open
     - open
     - open
     - open
     - Model and transistors
     - Not yet met, model not built
   * - Tone amplitude error, whole channel with the pointer (%)
     - <= 2
     - 0.17
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - Code ramp span error, whole channel with the pointer (%)
     - <= 2
     - 0.065
     - 0.141
     - met
     - met
     - Transistors
     - Met
   * - Reference loop phase margin (deg)
     - >= 55
     - 87.3
     - 82.3
     - met
     - met
     - Transistors
     - Met
   * - Start-up to within 1% of vref / R_ref after a 10 us supply ramp (us)
     - <= 200
     - 33.3
     - 54.9
     - met
     - met
     - Transistors
     - Met
   * - Pointer bench and reset test failures
     - 0
     - open
     - n/a
     - n/a
     - n/a
     - Logic
     - Not yet met, bench not built
   * - Pointer logic setup and hold slack, slow and fast with 5% derate (ns)
     - >= 0
     - open
     - n/a
     - n/a
     - n/a
     - Logic flow
     - Not yet met, flow not built
   * - Pointer logic routing violations
     - 0
     - open
     - n/a
     - n/a
     - n/a
     - Logic flow
     - Not yet met, flow not built
   * - Dynamic range, stretch (dB)
     - >= 98
     - 96.8
     - 95.9
     - not recorded
     - 97.4
     - Transistors
     - Missed, gates nothing
   * - SNDR, stretch (dB)
     - >= 95
     - n/a
     - open
     - open
     - n/a
     - Model
     - Not yet met, model not built

The dynamic range is a static .noise estimate at code 7 with the clock held
high, because ngspice has no periodic noise analysis and its devices are
silent in transient. One source of each unit then conducts all the time,
which is 3 dB pessimistic for flicker noise. At tt the 7.16 uVrms of output
noise splits into the array (6.24 uVrms), the TIA input pairs (2.60), the
folding sources and mirrors (1.53), the feedback resistors (1.52) and the
reference (1.01). The tone of the typ bench is -3 dBFS at 48 kHz, which fills
the 256 fitted clocks with two whole cycles. A 1 kHz tone is left to the
model.

The project holds the operating point to the rows of the following table. The
tt column is from the tt runs, and the worst corner from the CI run.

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
     - -0.004
     - -0.005
     - ff_cold
   * - Reference OTA output from the nearer rail (mV)
     - >= 100
     - 534
     - 272
     - ss_cold
   * - Least stack margin, sources, cascodes and switches, both clock phases
       (mV)
     - >= 50
     - 81.7
     - 69.5
     - ss_hot
   * - I_P, I_N and I_dump against the static code (%)
     - <= 1
     - 0.006
     - 0.010
     - ss_hot
   * - Cascode drain excursion through the switching edges (mV)
     - <= 100
     - 46.0
     - 56.4
     - ff_cold

5. Typical performance curves
=============================

The curves below are drawn by scripts/plots.py from the files that the benches
write, with ``make plots RUN=FOLDER``, where FOLDER holds a ``signoff`` run.
The script needs matplotlib (Debian's python3-matplotlib).
Both were drawn from one ``signoff sim`` run of the noise, loop and refloop
benches at tt, on the extracted array.

.. figure:: noise.png
   :width: 80%

   Differential output noise density at code 7 with the clock held high, from
   the .noise analysis of the noise bench (``signoff sim`` at tt, extracted
   array). The total in the legend is the density integrated over 20 Hz to
   20 kHz.

.. figure:: loop.png
   :width: 80%

   Loop gain of both TIAs at code 7, by Tian's probe with the array and the
   output loads attached, and of the reference loop with the channel at
   code 7, from the loop and refloop benches (``signoff sim`` at tt, extracted
   array). The dots mark the first fall through 0 dB, and the dotted lines the
   phase margin above -180 degrees.

The output spectrum of the model's 1 kHz tone and the code ramp on the
transistors against the model are not drawn, because the model is not built.
``make plots`` draws them from model.dat of the sndr bench at ss_hot and of
the ramp bench at tt once those benches write it.

6. Layout
=========

The current array (javel_array) is drawn by one Magic Tcl script from the
kit's device generators. The rest of the channel is not drawn yet. The array
is shown below.

.. figure:: javel_array_layout.png
   :width: 100%

   The array as drawn (``make layout-png``). The source grid is at the top,
   the steering bank and the three buses below it, R_dump and C_dump at the
   right.

The array's figures are given in the following table, from the CI run of its
own configuration at tt, ss_hot and ff_cold, on the extracted layout without
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Property
     - Value
   * - Size
     - 205.9 um by 85.1 um (17,524 um2)
   * - DRC, the kit's KLayout deck and Magic's full rules
     - 0 errors
   * - LVS against the schematic
     - Match
   * - I_P : I_N against 7 : 8 at code 7, array alone
     - Within 0.0018%
   * - Wiring capacitance, iop, ion, dump (fF)
     - 113.4, 114.7, 348.3

The floorplan, the common-centroid order of the sources and the matching of
the buses are described in *Javel array layout*, sections 1 to 3.

7. Not yet met
==============

The following table lists what is not yet met or not yet built. Each item
stands in the project's pending list, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - State
   * - SNDR, 1 kHz at -3 dBFS, and its stretch row
     - Open. The SystemVerilog real-number model and the sndr bench are not
       built.
   * - Model against transistors over the code ramp
     - Open. The ramp bench prints no agreement figure until the model exists.
   * - Pointer bench, reset test, setup and hold slack, routing violations
     - Open. The self-checking Verilator bench, the Icarus reset test and the
       OpenROAD flow of javel_dwa are not built.
   * - Planted faults in the model and in javel_dwa
     - Not built.
   * - Dynamic range, stretch
     - Missed, 95.9 dB at ss_hot against 98 dB. It gates nothing.
   * - Output spectrum and code ramp curves
     - Not drawn, waiting for the model.
   * - Reference, drivers and TIAs
     - Not drawn. They are simulated as schematics with estimated wire loads.
