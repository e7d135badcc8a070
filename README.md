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
| javel_ref | xschem/javel_ref.sch | Two-stage Miller OTA (3.6 uA tail), replica of 7 source-sized pfet_01v8 with lvt cascodes into R_ref = 3 x 3.5 kOhm, vbcas replica, always-on OTA bias, RC filter (875 Ohm, 20 pF), TIA bias outputs |
| javel_array | xschem/javel_array.sch, layout/javel_array.tcl | 30 pfet_01v8_hvt sources W/L 24/3.35 and lvt cascodes 24/0.5, each in two fingers, 90 lvt switches 4/0.35, R_dump 4.94 kOhm with 5 pF; drawn in common centroid (see Javel array layout) |
| javel_drivers | xschem/javel_drivers.sch | Per unit a falling-edge and a rising-edge flop and NAND gating; a cross-coupled NOR overlap generator for make-before-break |
| javel_tia | xschem/javel_tia.sch | NMOS-input folded cascode (1000/5 input devices), class-A output, Miller compensation, Rf = 3.5 kOhm, Cf = 45.6 pF; used twice |
| javel_dac | spice/javel_dac.spice | The channel, with estimated wire loads |
| javel_dwa | rtl/javel_dwa.sv | Modulo-15 pointer with registered sel[14:0], reset to pointer 0 |
| Channel model | model/*.sv | Real-number SystemVerilog model of the channel, with parameters from block runs at the corner (see Javel channel model) |

## 2. Results

Every figure below comes from one whole CI run (`bash .ci/run` on a fresh
clone, which runs `signoff run` on each configuration in signoff/). It took
43 minutes on 8 cores and 129 CPU-minutes; the design notes give each
bench's share. Two later whole runs, the last on the final tree, gave the same
figures, the last in 40 minutes and 118 CPU-minutes. The array is its extracted layout (capacitance only, from
`make pex`), and the reference, drivers and TIAs are schematic netlists with
estimated wire loads on the routes between blocks. Each figure is the worst
over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C), unless the row names fewer. The table
lists the rows of the specification.

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| Dynamic range, 20 Hz to 20 kHz, .noise estimate at code 7 | >= 92 dB | 95.9 dB (97.4 dB at ff_cold) | ss_hot | met, extracted array |
| ISI, unit charge after a 1 against after a 0 | <= 0.2 % | 0.036 % | ss_hot | met, extracted array |
| Unit current sigma/mean, 30 mismatch samples | <= 0.7 % | 0.38 % (0.30 % at ss_hot) | ss_cold | met, extracted array |
| TIA phase margin, codes 0, 7 and 15, both TIAs | >= 55 deg | 81.3 deg | ff_cold | met, extracted array |
| Supply current playing a -3 dBFS tone | <= 2.8 mA | 1.73 mA | tt | met, extracted array |
| SNDR, 1 kHz at -3 dBFS, 3 mismatch samples | >= 88 dB | 90.2 dB (91.3 dB at ss_cold) | ss_hot | met, model with parameters from the extracted array |
| Model against transistors over the code ramp | <= 0.5 % | 0.157 % | tt | met, model and extracted array |
| Tone amplitude error, whole channel with the pointer | <= 2 % | 0.27 % | tt | met, extracted array |
| Code ramp span error, whole channel with the pointer | <= 2 % | 0.263 % | ss_hot | met, extracted array |
| Reference loop phase margin | >= 55 deg | 65.6 deg | ff_cold | met, extracted array |
| Start-up to 1 % of vref / R_ref after a 10 us ramp | <= 200 us | 20.9 us | ss_hot | met, extracted array |
| Pointer bench and Icarus reset test failures | 0 | 0 | | met, RTL |
| Pointer setup and hold slack, sky130hd slow and fast, 5 % derate | >= 0 ns | 77.2 ns setup, 0.297 ns hold | | met, routed |
| Pointer routing violations | 0 | 0 | | met, routed |
| Dynamic range, stretch | >= 98 dB | 95.9 dB | ss_hot | missed (stretch, gates nothing) |
| SNDR, stretch | >= 95 dB | 90.2 dB | ss_hot | missed (stretch, gates nothing) |

The function tone of the typ bench is -3 dBFS at 48 kHz, the 6.144 MHz clock
over 128. Two whole cycles then fill the 256 fitted clocks, so the fit is
coherent and the run stays near 20 CPU-minutes. The 1 kHz tone of the SNDR
row needs 6144 clocks a cycle, which only the model can play: the sndr bench
simulates the blocks at the corner and sample, derives the model's parameters
from them and plays four records of 307,200 clocks (20 Hz bins).

The project's own rows are listed in the following table, from the same run
except the stack margins and the step excursion, which are from one
single-bench run a corner made after it on the same tree with the margins of
the TIAs and the reference added and the step bench new (design notes 5.8
and 5.9).

| Row | Limit | Result | Where |
|---|---|---|---|
| I(R_ref) x R_ref / vref - 1 | within 1 % | -0.12 % | ss_hot |
| Reference OTA output from the nearer rail | >= 100 mV | 272 mV | ss_cold |
| Least stack margin of the array, TIAs and reference, codes 0, 7 and 15, both clock phases | >= 50 mV | 56.0 mV (TIA cascode) | ss_hot |
| The same at 1.62 V, slow transistors, low resistors (signoff/javel_crossings.toml) | >= 50 mV | 58.5 mV (array source) | ss_lowres_hot |
| I_P, I_N and I_dump against the static code (op, noise, loop, mismatch) | <= 1 % | 0.010 % | ss_hot |
| Cascode drain excursion through the switching edges (edges bench) | <= 100 mV | 57.3 mV | ff_cold |
| Virtual-ground excursion at the four-code steps 5 to 9 and back (step bench) | <= 60 mV | 40.1 mV | ss_hot |

At tt the noise bench splits the 7.1 uVrms output noise at code 7 into the
array (6.2 uVrms), the TIA input pairs (2.6), the folding sources and mirrors
(1.5), the feedback resistors (1.5) and the reference (0.8). At code 15 the
reference adds 14.3 uVrms at ss_hot, which the model carries into the SNDR
because it multiplies the whole output at full signal.

The drawn array has a configuration of its own, signoff/javel_array.toml, at
tt, ss_hot and ff_cold. The same CI run gives the figures in the following
table, from the extracted layout without mismatch.

| Check | Limit | Result | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 | |
| LVS against the schematic | match | match | |
| I_P : I_N against 7 : 8 at code 7, array alone | within 1 % | 0.0018 % | ss_hot |
| Planted fault: P/N drain strips swapped | caught | caught by LVS | |

The planted faults of the channel configuration are listed in the following
table with the figures of the same run.

| Fault | Row aimed at | Figure with the fault | State |
|---|---|---|---|
| Static benches without their driver nodesets | noise code check (1 %) | 46.7 % to 53.3 % | caught |
| Make-before-break removed from the drivers | cascode drain excursion (100 mV) | 178 mV to 225 mV | caught |
| The same, aimed at ISI | isi (0.2 %) | 0.0044 % to 0.0076 % with the settled isi transient (one run a corner, after this CI run) | not caught, listed on signoff/pending (design note 5.3) |
| TIA output pull-up at half width | SNDR (88 dB) | 63.3 dB to 70.2 dB at ss_hot (THD -63 dB to -70 dB); ss_cold unchanged | caught |
| Pointer wrapping modulo 16 | pointer bench failures (0) | 38,248 failures | caught |

Every row of the specification and every part of it is built, and every
binding row is met. signoff/pending, which CI prints and which lists anything
not yet met or built with its reason, holds one row: the planted fault aimed
at ISI, which the isi row does not catch once its transient is settled. The
two stretch rows are missed and gate nothing.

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
extracted netlist under schematic device names), `make couplings` (its switch
gate couplings per unit, each within 5% over the units), `make layout-png` (redraws
the committed picture doc/javel_array_layout.png), `make corners` and `make mc`
(every row at the four corners, and the 30-sample mismatch run at ss_hot and
ss_cold, each recorded in build/runs), `make crossings` (op, refloop, loop
and startup once at the eight crossed corners of the ranges, outside CI),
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
