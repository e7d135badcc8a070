<!-- ------------------------------------------------------------------------------
  README.md   Javel audio current-steering DAC back end
------------------------------------------------------------------------------- -->

# Javel

Javel is one channel of the current-steering audio DAC back end of an
automotive cabin-audio and infotainment chip, on SKY130 1.8 V devices for a
1.62 to 1.98 V supply over -40 to 125 C. It converts the 16-level output of a
second-order 4-bit delta-sigma modulator, clocked at 6.144 MHz (128 fs), into a
differential voltage of 0.7 V peak at full scale.

Each of its 15 units holds two identical PMOS current sources. Source A is
active while the clock is high and source B while it is low, and the idle one
is dumped, so every source returns to zero each period whatever the data
(dual return-to-zero). A data-weighted-averaging pointer chooses the units.

The datasheet, *Javel current-steering audio DAC back end*,
gives the ports, the operating conditions, every figure at every corner and
the main curves.

## 1. Block diagram

```
 code[3:0] --> javel_dwa (SV) --sel[14:0]--> javel_drivers --90 gates--> javel_array --iop--> javel_tia --> outp
 clk ------------+-----------------------------^  (2 flops a unit,       (15 units x 2 sources,   \--ion--> javel_tia --> outn
                                                   make-before-break)    lvt cascodes, switches)   \--dump--> R_dump
 vref 0.98 V --> javel_ref --vbp, vbcas--> javel_array     vcm 1.0 V --> both TIA inputs     javel_ref --ibtp, ibtn--> TIAs
```

The blocks are listed in the following table.

| Block | Source | Contents |
|---|---|---|
| javel_ref | xschem/javel_ref.sch | Two-stage Miller OTA (nfet_01v8_lvt pair, 8.7 uA tail at tt, 160 pF Miller capacitor), replica of 14 source-sized pfet_01v8_hvt with lvt cascodes into R_ref = two strings of 3 x 3.5 kOhm, vbcas replica, OTA bias on while pd is low, RC filter (875 Ohm, 20 pF), TIA bias outputs, power-down switches and the array's cascode hold on wake-up |
| javel_array | xschem/javel_array.sch, layout/javel_array.tcl | 30 pfet_01v8_hvt sources W/L 24/3.35 and lvt cascodes 24/0.5, each in two fingers, 90 lvt switches 4/0.35, R_dump 4.94 kOhm with 5 pF; drawn in common centroid, vdda on metal4 straps over every source column (see Javel array layout) |
| javel_drivers | xschem/javel_drivers.sch | Per unit a falling-edge and a rising-edge flop and NAND gating; a cross-coupled NOR overlap generator for make-before-break |
| javel_tia | xschem/javel_tia.sch | NMOS-input folded cascode (nfet_01v8_lvt 1000/5 input devices), class-A output, Miller compensation (50.9 pF), Rf = 3.5 kOhm, Cf = 45.6 pF; used twice |
| javel_dac | spice/javel_dac.spice | The channel, with estimated wire loads |
| javel_dwa | rtl/javel_dwa.sv | Modulo-15 pointer with registered sel[14:0], reset to pointer 0 |
| Channel model | model/*.sv | Real-number SystemVerilog model of the channel, with parameters from block runs at the corner (see Javel channel model) |

## 2. Results

Every figure below comes from one whole CI run (`bash .ci/run` on a fresh
clone, which runs `signoff run` on each configuration in signoff/), on the
tree of commit 4a1fa50. After it documents changed, the startup bench prints
its end-of-run array error with 14 replica sources (a printed figure that no
row holds), and inband_noise.py takes one helper from sndr.py (its tests
pass). The run exited 0. It took 50.5 minutes of wall time on
8 cores and 292 CPU-minutes, faults included, which misses the aim of 30
minutes and 170 CPU-minutes; the design notes, section 8, give each phase,
each bench's share and the reasons. A second run, of 9e22a0b, gave the same
verdicts and worst figures on the rows compared (design notes 8) in 44.7
minutes and 248 CPU-minutes. The array is its extracted layout
(capacitance only, from `make pex`), and the reference, drivers and TIAs are
schematic netlists with estimated wire loads on the routes between blocks.
Each figure is the worst over the corners tt (1.8 V, 27 C), ss_hot (1.62 V,
125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), unless the row
names fewer. signoff labels these rows "on the schematic", after the blocks
that stay schematic; the array in them is the extracted one. The table lists
the rows of the specification.

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| Dynamic range, 20 Hz to 20 kHz, .noise estimate at code 7 | >= 92 dB | 99.3 dB (101.6 dB at ff_cold) | ss_hot | met, extracted array |
| ISI, unit charge after a 1 against after a 0 | <= 0.2 % | 0.0092 % | tt | met, extracted array |
| Unit current sigma/mean, 30 mismatch samples | <= 0.7 % | 0.41 % (0.32 % at ss_hot) | ss_cold | met, extracted array |
| TIA phase margin, codes 0, 7 and 15, both TIAs | >= 55 deg | 68.6 deg | ff_cold | met, extracted array |
| Supply current playing a -3 dBFS tone | <= 2.8 mA | 1.90 mA | tt | met, extracted array |
| SNDR, 1 kHz at -3 dBFS, 3 mismatch samples | >= 88 dB | 95.4 dB (97.9 dB at ss_cold) | ss_hot | met, model with parameters from the extracted array |
| Model against transistors over the code ramp | <= 0.5 % | 0.222 % | ss_hot | met, model and extracted array |
| Tone amplitude error, whole channel with the pointer | <= 2 % | 0.16 % | tt | met, extracted array |
| Code ramp span error, whole channel with the pointer | <= 2 % | 0.133 % | ss_hot | met, extracted array |
| Reference loop phase margin | >= 55 deg | 57.5 deg | ff_cold | met, extracted array |
| Start-up from zero to 1 % of vref / R_ref after a 10 us ramp | <= 200 us | 24.9 us | ss_cold | met, extracted array |
| Pointer bench and Icarus reset test failures | 0 | 0 | | met, RTL |
| Pointer setup and hold slack, sky130hd slow and fast, 5 % derate | >= 0 ns | 77.2 ns setup, 0.297 ns hold | | met, routed |
| Pointer routing violations | 0 | 0 | | met, routed |
| Dynamic range, stretch | >= 98 dB | 99.3 dB | ss_hot | met (stretch) |
| SNDR, stretch | >= 95 dB | 95.4 dB | ss_hot | met (stretch, gates nothing) |

The function tone of the typ bench is -3 dBFS at 48 kHz, the 6.144 MHz clock
over 128. Two whole cycles then fill the 256 fitted clocks, so the fit is
coherent. The 1 kHz tone of the SNDR row needs 6144 clocks a cycle, which
only the model can play: the sndr bench simulates the blocks at the corner
and sample, derives the model's parameters from them and plays four records
of 307,200 clocks (20 Hz bins). Each of the 30 array sources carries its own
noise, from .noise of its own stack at that corner and sample, through its
half period and its unit's data, and the reference's noise multiplies the
array current. Each TIA's closed loop enters the model as two real poles
behind one delay, fitted to a one-unit step of the transistor circuit at the
clock edges. The ramp bench holds the agreement over the last four edges of
each code with its own row (0.022 % worst, ss_cold) beside the locked
figure, whose worst edge is the first after the step to code 15.

The project's own rows are listed in the following table, from the same run.

| Row | Limit | Result | Where |
|---|---|---|---|
| I(R_ref) x R_ref / vref - 1 | within 1 % | -0.023 % | ss_hot |
| Reference OTA output from the nearer rail | >= 100 mV | 205 mV | ss_cold |
| Least stack margin of the array, TIAs and reference, codes 0, 7 and 15, both clock phases | >= 50 mV | 72.6 mV | ss_hot |
| I_P, I_N and I_dump against the static code (op, noise, loop, mismatch) | <= 1 % | 0.0063 % | ss_hot |
| TIA gain margin, codes 0, 7 and 15, both TIAs | >= 10 dB | 13.2 dB | ss_cold |
| Cascode drain excursion through the switching edges (edges bench) | <= 100 mV | 47.4 mV | ff_cold |
| Virtual-ground excursion at the four-code steps 5 to 9 and back (step bench) | <= 60 mV | 45.2 mV | ss_hot |
| Model THD at -3 dBFS, 1 kHz, without noise and mismatch (thd bench) | <= -103 dB | -110.7 dB | ss_hot |
| Model agreement over the settled edges of the ramp | <= 0.05 % | 0.022 % | ss_cold |
| Model noise with code 7 held against the block run's .noise | <= 0.5 dB | 0.18 dB | ss_hot |
| Reference and bias noise at code 15 | <= 5 uV at ss_hot | 8.12 uV | ss_hot, missed, on signoff/pending |
| Supply current in power-down, pd high (vdda and the pd driver) | <= 1 uA at tt | 0.027 uA (0.475 uA at ss_hot) | tt |
| Supply current with pd left open | <= 1 uA at tt | 0.027 uA | tt |
| Wake-up, I_P + I_N + I_dump within 1 % of 30 / 14 x vref / R_ref | <= 200 us | 11.1 us | ss_cold |
| Pop on entering power-down, outside the band of the settled levels | <= 10 mV | 0.0008 mV | tt |
| Pop on leaving power-down | <= 10 mV | 0.48 mV | ss_hot |

The step row also requires each hold's settled output to move by its code
step within a third of it, so a held clock or a stuck code fails it. The
full-scale step, 0 to 15 and back, is an overload: it takes a virtual ground
up to 238 mV off its level at ss_hot, and the output is back within 0.1 % of
full scale after 4 to 8 clocks (651 ns at ff_cold to 1302 ns at ss_hot).
The start-up run begins with every node at zero and fails if any of its 26
saved nodes starts above 10 mV; the largest first sample was 0.20 mV. The
crossed corners that once missed a row have a configuration of their own,
signoff/javel_crossings.toml (slow transistors with low resistors at -40 C
and 125 C, fast transistors with low resistors at 125 C, all at 1.62 V),
whose figures from the same run are in the following table.

| Row | Limit | Result | Where |
|---|---|---|---|
| Least stack margin, codes 0, 7 and 15, both clock phases | >= 50 mV | 58.6 mV | ss_lowres_hot |
| I(R_ref) x R_ref / vref - 1 | within 1 % | -0.033 % | ff_hot_lowres |
| TIA phase margin | >= 55 deg | 59.4 deg | ss_lowres_hot |
| TIA gain margin | >= 10 dB | 14.8 dB | ss_lowres_cold |
| Reference loop phase margin | >= 55 deg | 66.6 deg | ss_lowres_hot |
| I_P, I_N and I_dump against the static code | <= 1 % | 0.0083 % | ss_lowres_hot |

The noise bench splits the output noise by device group at code 7 and at
code 15, where the reference's noise scales the whole output. The following
table gives the split in uVrms from the same run (code 15 by noise_split.py
with the code 7 groups applied to that run's code 15 listing). The
datasheet, section 4, splits the reference's part by device.

| Group | Code 7, tt | Code 7, ss_hot | Code 15, tt | Code 15, ss_hot |
|---|---|---|---|---|
| Array sources, cascodes and switches | 3.81 | 4.14 | 3.81 | 4.14 |
| Reference and bias | 0.41 | 0.54 | 6.13 | 8.12 |
| TIA input pairs (nfet_01v8_lvt) | 1.39 | 1.89 | 1.39 | 1.89 |
| TIA folding sources and mirrors | 1.51 | 1.98 | 1.51 | 1.98 |
| Feedback resistors | 1.52 | 1.92 | 1.52 | 1.92 |
| Other (the bench's 10 kOhm vref source at code 15) | 0.12 | 0.15 | 1.31 | 1.51 |
| Total | 4.61 | 5.35 | 7.77 | 9.82 |

The drawn array has a configuration of its own, signoff/javel_array.toml, at
tt, ss_hot and ff_cold. The same CI run gives the figures in the following
table, from the extracted layout without mismatch.

| Check | Limit | Result | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 | |
| LVS against the schematic | match | match | |
| I_P : I_N against 7 : 8 at code 7, array alone | within 1 % | 0.0016 % | ss_hot |
| Full scale moved by the drop on the drawn vdda net (array_supply bench) | within 0.1 % | -0.049 % | ff_cold |
| Worst unit's shift from that drop, against the mean shift | <= 0.05 % | 0.014 % | ff_cold |
| Switch gate coupling to iop, ion and dump, each switch's spread over the units (`make couplings`) | within 5 % | 2.74 % | |
| Planted fault: P/N drain strips swapped | caught | caught by LVS | |
| Planted fault: metal4 vdda straps removed | caught | unit spread 0.19 % to 0.25 % | |

The vdda net's resistance comes from Magic's resistance extraction of a flat
copy of the array (`make pex`), taken from the foot of each source strip.
Magic also puts 22.9 Ohm of contact resistance behind each source finger,
which a replica source drawn by the same generator shares, so it is printed
beside the rows and not judged (design notes 6.17).

The planted faults of the channel configuration are listed in the following
table with the figures of the same run.

| Fault | Row aimed at | Figure with the fault | State |
|---|---|---|---|
| Static benches without their driver nodesets | noise code check (1 %) | 53.3 % to 100 % | caught |
| Make-before-break removed from the drivers | cascode drain excursion (100 mV) | 175.5 mV to 228.2 mV | caught |
| The same, aimed at ISI | isi (0.2 %) | 0.0054 % to 0.0068 % | not caught, listed on signoff/pending (design note 5.3) |
| Source B of every unit gated from flop A's latch | isi (0.2 %) | 49.4 % to 49.7 % | caught |
| TIA output pull-up at half width | model THD at ss_hot (-103 dB) | -93.3 dB | caught |
| OTA bias left on in power-down (MO1's gate at vssa) | power-down supply current at tt (1 uA) | 8.18 uA | caught |
| Pointer wrapping modulo 16 | pointer bench failures (0) | 38,248 failures | caught |

signoff/pending, which CI prints, lists what is not met or not built with its
reason. It holds two rows: the ISI-aimed make-before-break fault, which the
settled isi transient does not catch (design note 5.3), and the reference's
noise at code 15, 8.12 uVrms against the 5 uVrms aimed at, after three
recorded attempts (design note 2.16).

## 3. Commands

```
make typ      # the whole channel at tt with the Verilator pointer playing a -3 dBFS tone
make check    # build from source, own tests, then signoff run on each configuration in signoff/
```

Other targets: `make netlist` (xschem to build/spice), `make cosim` (the d_cosim
libraries of the pointer with the bench modulator and with the ramp source),
`make model` (the real-number channel model, build/model/javel_model, described
in Javel channel model),
`make layout` (the array's Magic layout in build/layout), `make pex` (its
extracted netlist under schematic device names, and the resistance network of
its vdda net), `make couplings` (each switch gate's couplings, A and B apart,
each within 5% over the units), `make layout-png` (redraws
the committed picture doc/javel_array_layout.png), `make corners` and `make mc`
(every row at the four corners, and the 30-sample mismatch run at ss_hot and
ss_cold, each recorded in build/runs), `make crossings` (op, refloop, loop
and startup once at the eight crossed corners of the ranges, outside CI),
`make wakeup` (a power-down cycle with the clock running at code 7, once at
each corner, outside CI, recorded in the design notes),
`make test` (own tests only),
`make logic` and `make flow` (the pointer's bench and reset test, and its
OpenROAD flow, into build/logic and build/flow), `make plots RUN=FOLDER`
(redraws the datasheet curves from a signoff run; needs matplotlib) and
`make generated` (rewrites the array schematic and the bench fragments in
benches/inc from their generators).

## 4. Tools

The project needs the following tools, all on PATH:

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending |
| ngspice 45 | Every bench, with XSPICE d_cosim and its vlnggen script |
| xschem | Netlists the leaf schematics |
| Verilator | Builds the pointer, the bench modulator and the ramp source for d_cosim, the channel model and the pointer's self-checking bench |
| Icarus Verilog | The pointer's reset test |
| OpenROAD flow scripts ($FLOW_HOME) with Yosys | The pointer's flow on sky130hd |
| Python 3 with numpy and pytest | Measurements (scripts/) and their tests (tests/) |
| Magic 8.3 | Draws the array from the kit's device generators |
| KLayout with its Python module ($PYTHON_EXE) | Draws the layout picture |
| matplotlib (Debian's python3-matplotlib) | Draws the datasheet curves (`make plots` only, not CI) |
| SKY130 kit under PDK_ROOT | Device models (libs.tech/combined), xschem symbols and Magic generators |

.ci/run installs make, g++, python3-numpy and python3-pytest from Debian's
packages and runs `make check`.
