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
signoff/) of commit 4a1fa50. After it documents changed, the startup bench
prints its end-of-run array error (no row holds it) with 14 replica sources,
and inband_noise.py takes one helper from sndr.py (its tests pass). Every
transistor figure is simulated with the array as its extracted layout
(capacitance only) and the reference, drivers and TIAs as schematic netlists
with estimated wire loads. The typ and ramp benches run javel_dwa, built by
Verilator, in the loop. The SNDR comes from the real-number model, whose
parameters that run took from block simulations of the same netlists at the
same corner and mismatch sample, with the noise of each of the 30 array
sources carried through its own half period and its unit's data.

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
     - 100.6
     - 99.3
     - 100.8
     - 101.6
     - Transistors
     - Met
   * - ISI, unit charge after a 1 against after a 0 (%)
     - <= 0.2
     - 0.0092
     - 0.0083
     - 0.0051
     - 0.0077
     - Transistors
     - Met
   * - Unit current sigma/mean, 30 mismatch samples (%)
     - <= 0.7
     - n/a
     - 0.32
     - 0.41
     - n/a
     - Transistors
     - Met
   * - TIA phase margin, codes 0, 7 and 15, both TIAs (deg)
     - >= 55
     - 70.3
     - 68.9
     - 77.5
     - 68.6
     - Transistors
     - Met
   * - Supply current playing a -3 dBFS tone (mA)
     - <= 2.8
     - 1.90
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - SNDR, 1 kHz at -3 dBFS, with mismatch (dB)
     - >= 88
     - n/a
     - 95.4 to 95.6
     - 97.9 to 98.2
     - n/a
     - Model
     - Met
   * - Model against transistors over the code ramp (% of 0.7 V)
     - <= 0.5
     - 0.060
     - 0.222
     - 0.042
     - 0.013
     - Model and transistors
     - Met
   * - Tone amplitude error, whole channel with the pointer (%)
     - <= 2
     - 0.16
     - n/a
     - n/a
     - n/a
     - Transistors
     - Met
   * - Code ramp span error, whole channel with the pointer (%)
     - <= 2
     - 0.059
     - 0.133
     - 0.079
     - 0.035
     - Transistors
     - Met
   * - Reference loop phase margin (deg)
     - >= 55
     - 77.7
     - 91.2
     - 75.2
     - 57.5
     - Transistors
     - Met
   * - Start-up from zero to within 1% of vref / R_ref after a 10 us supply
       ramp (us)
     - <= 200
     - 17.1
     - 23.3
     - 24.9
     - 13.5
     - Transistors
     - Met
   * - Dynamic range, stretch (dB)
     - >= 98
     - 100.6
     - 99.3
     - 100.8
     - 101.6
     - Transistors
     - Met
   * - SNDR, stretch (dB)
     - >= 95
     - n/a
     - 95.4 to 95.6
     - 97.9 to 98.2
     - n/a
     - Model
     - Met, gates nothing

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
output noise by device group at code 7 and, in a second .noise of the same
run, at code 15, where every unit steers into P and the reference's noise
scales the whole full-scale output. The split is given in the following
table (uVrms over 20 Hz to 20 kHz, same run; the code 15 column is
noise_split.py with the code 7 groups applied to that run's code 15 listing).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Group
     - Code 7, tt
     - Code 7, ss_hot
     - Code 15, tt
     - Code 15, ss_hot
   * - Array sources, cascodes and switches
     - 3.81
     - 4.14
     - 3.81
     - 4.14
   * - Reference and bias
     - 0.41
     - 0.54
     - 6.13
     - 8.12
   * - TIA input pairs (nfet_01v8_lvt)
     - 1.39
     - 1.89
     - 1.39
     - 1.89
   * - TIA folding sources and mirrors
     - 1.51
     - 1.98
     - 1.51
     - 1.98
   * - Feedback resistors
     - 1.52
     - 1.92
     - 1.52
     - 1.92
   * - Other (TIA bias, the bench's 10 kOhm vref source at code 15)
     - 0.12
     - 0.15
     - 1.31
     - 1.51
   * - Total
     - 4.61
     - 5.35
     - 7.77
     - 9.82

The reference's part at code 15 is split by device in the following table
(uVrms, same run). It stands at 8.12 uVrms at ss_hot against the 5 uVrms
aimed at, which is listed in section 8. The replica (14 hvt sources) and the
filter resistor between the gate line and vbp (875 Ohm) lie outside the
OTA's loop, so the loop cannot suppress them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device group of javel_ref
     - tt
     - ss_hot
   * - OTA input pair (nfet_01v8_lvt 64/16)
     - 2.92
     - 4.35
   * - Replica sources
     - 3.95
     - 4.29
   * - Filter resistor
     - 2.98
     - 3.48
   * - OTA tail, second stage, bias and nulling resistor
     - 1.54
     - 3.45
   * - OTA loads
     - 1.09
     - 1.67
   * - R_ref
     - 0.94
     - 1.19
   * - vbcas chain, replica cascodes, TIA bias mirrors
     - 0.38
     - 0.63
   * - Reference at code 15
     - 6.13
     - 8.12

The SNDR figures come from the model, which carries each array source's
noise through its own half period and its unit's data, the rest of the
static .noise at code 7 as one output generator, and the reference's noise
as a factor on the array current. Its in-band parts for the sndr bench's
tone at ss_hot, mismatch sample 1, are given in the following table. Each
part is the model run again on that run's parameter file and seed with only
that part's generators on, less the run without noise.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part of the model
     - Power (uV2)
     - SNDR alone (dB)
   * - Quantization and distortion, no noise
     - 1.37
     - 109.6
   * - Array sources, each through its half period and data sign
     - 5.80
     - 102.4
   * - Output generator (TIAs, dump, dummies, idle switches)
     - 10.83
     - 100.0
   * - Reference and bias, times the output
     - 16.73
     - 98.3
   * - Whole model
     - 34.53
     - 95.5

The tone of the typ bench is -3 dBFS at 48 kHz, which fills the 256 fitted
clocks with two whole cycles. A 1 kHz tone is left to the model.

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
     - -0.016
     - -0.023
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
     - 72.6
     - ss_hot
   * - I_P, I_N and I_dump against the static code (%)
     - <= 1
     - 0.003
     - 0.006
     - ss_hot
   * - TIA gain margin, codes 0, 7 and 15, both TIAs (dB)
     - >= 10
     - 15.8
     - 13.2
     - ss_cold
   * - Cascode drain excursion through the switching edges (mV)
     - <= 100
     - 36.9
     - 47.4
     - ff_cold
   * - Virtual-ground excursion at the four-code steps (mV)
     - <= 60
     - 36.3
     - 45.2
     - ss_hot
   * - Model THD at -3 dBFS, 1 kHz, harmonics 2 to 9, without noise and
       mismatch (dB)
     - <= -103
     - n/a
     - -110.7
     - ss_hot
   * - Reference and bias noise at code 15 (uVrms)
     - <= 5 at ss_hot
     - 6.13
     - 8.12
     - ss_hot, missed
   * - Model with code 7 held against the block run's .noise, in-band noise
       (dB)
     - <= 0.5
     - 0.17
     - 0.18
     - ss_hot
   * - Model against transistors over the settled edges of the ramp (% of
       0.7 V)
     - <= 0.05
     - 0.005
     - 0.022
     - ss_cold

The step row holds only when each hold's settled differential output has
moved by its code step within a third of it. At ss_hot the four-code moves
fall 15% and 20% short of their settled size, because four clocks do not
settle the output. The full-scale step, 0 to 15 and back, is an overload. It
takes a virtual ground 188 mV (ss_cold) to 238 mV (ss_hot) off its level, and
the differential output is back within 0.1% of full scale 4 clocks (ff_cold)
to 8 clocks (ss_hot) after the step.

The start-up run begins with every node at zero, the analog and driver
nodesets zeroed with the driver .ic lines, and the pointer inputs ramp with
the supplies. It reads 1000 us, a miss, if any of its 26 saved nodes starts
above 10 mV. The largest first sample was 0.20 mV (ff_cold).

The model's agreement is printed in two more ways by the ramp bench, at the
first edge after each code step and over the last four edges of each code,
whose own row is in the table above. Both are given in the following table
(% of 0.7 V, same run). The ramp bench also holds the model's noise with
the static bench's selection against the block run's .noise total.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - First edge after a code step
     - 0.060
     - 0.222
     - 0.042
     - 0.013
   * - Settled edges
     - 0.005
     - 0.010
     - 0.022
     - 0.005
   * - Held model noise against .noise (dB)
     - 0.17
     - 0.18
     - 0.17
     - 0.16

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
and is negligible against the channel's 1.90 mA. A pull-down would have
conducted in power-down instead, from the driver that holds pd high, against
the 1 uA budget of that mode.

The power-down figures are given in the following table, from the CI run of
section 4 (reference, drivers and TIAs as schematics, array extracted). The
powerdown bench holds the clock high with the latches at code 7, as the
static benches do, starts from the operating point, raises pd at 2 us and
lowers it at 32 us. The supply current is that of vdda and the pd driver
together, from an operating point with pd held high, and the open-pin current
that of vdda with pd left open. The wake-up time runs from pd's fall until
I_P + I_N + I_dump stays within 1% of 30 / 14 x vref / R_ref, with R_ref and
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
     - 0.475
     - 0.001
     - 0.006
   * - Supply current, pd open (uA)
     - <= 1 at tt
     - 0.027
     - 0.475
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
     - 6.51
     - 8.90
     - 11.07
     - 4.52
   * - Pop on entry (mV)
     - <= 10
     - 0.0008
     - 0.0005
     - 0.0004
     - 0.0008
   * - Pop on exit (mV)
     - <= 10
     - 0.17
     - 0.48
     - 0.45
     - 0.27

The same cycle with the clock running (``make wakeup``, outside CI, pd high
from 2 us to 12 us, run once on the circuit of the CI run) woke in 4.4 us
(ff_cold) to 9.4 us (ss_cold), and its pops, as means over each clock
period, stayed under 0.9 mV at every corner (*Javel design notes*, section
5.22).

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

Every binding row of the specification is met, and so are both stretch rows.
The following table lists what is not met or not built.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - State
   * - Reference noise at code 15
     - Missed, 8.12 uVrms at ss_hot against the 5 uVrms aimed at, after
       three recorded sizings (*Javel design notes*, section 2.16). The
       replica and the filter resistor, outside the OTA's loop, leave more
       than 5 uVrms between them. It is listed on signoff/pending.
   * - Planted fault aimed at ISI
     - The fault that removes make-before-break reads 0.0054% to 0.0068% on
       the ISI row, so that row does not catch it; the cascode drain
       excursion row does. It is listed on signoff/pending. The fault that
       gates every source B from flop A's latch reads 49.4% to 49.7% and is
       caught by the ISI row at every corner.
   * - Reference, drivers and TIAs
     - Not drawn. They are simulated as schematics with estimated wire loads.
   * - Second channel and line driver
     - Not built.
