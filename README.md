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
| javel_ref | xschem/javel_ref.sch | Two-stage Miller OTA, replica of 7 source-sized pfet_01v8 with lvt cascodes into R_ref = 3 x 3.5 kOhm, vbcas replica, always-on OTA bias, RC filter, TIA bias outputs |
| javel_array | xschem/javel_array.sch, layout/javel_array.tcl | 30 pfet_01v8 sources W/L 24/3.35, lvt cascodes 24/0.5, 90 lvt switches 4/0.35, R_dump 4.9 kOhm with 5 pF; drawn in common centroid (see Javel array layout) |
| javel_drivers | xschem/javel_drivers.sch | Per unit a falling-edge and a rising-edge flop and NAND gating; a cross-coupled NOR overlap generator for make-before-break |
| javel_tia | xschem/javel_tia.sch | NMOS-input folded cascode (1000/5 input devices), class-A output, Miller compensation, Rf = 3.5 kOhm, Cf = 45.6 pF; used twice |
| javel_dac | spice/javel_dac.spice | The channel, with estimated wire loads |
| javel_dwa | rtl/javel_dwa.sv | Modulo-15 pointer with registered sel[14:0], reset to pointer 0 |

## 2. Results

Every figure below comes from one `signoff run signoff/javel.toml` of the
schematic netlists with estimated wire loads (no layout is drawn yet). Each is
the worst over the corners tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), unless the row names
fewer. The table lists the binding rows of the specification first.

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| Dynamic range, 20 Hz to 20 kHz, .noise estimate at code 7 | >= 92 dB | 95.9 dB (97.5 dB at ff_cold) | ss_hot | met, schematic |
| ISI, unit charge after a 1 against after a 0 | <= 0.2 % | 0.019 % | ff_cold | met, schematic |
| Unit current sigma/mean, 30 mismatch samples | <= 0.7 % | 0.38 % (0.30 % at ss_hot) | ss_cold | met, schematic |
| TIA phase margin, codes 0, 7 and 15, both TIAs | >= 55 deg | 81.9 deg | ff_cold | met, schematic |
| Supply current playing a -3 dBFS tone | <= 2.8 mA | 1.75 mA | tt | met, schematic |
| SNDR, 1 kHz at -3 dBFS, model | >= 88 dB | not built | | open |
| Model against transistors over a code ramp | <= 0.5 % | not built | | open |
| Tone amplitude error, whole channel with the pointer | <= 2 % | 0.19 % | tt | met, schematic |
| Code ramp span error | <= 2 % | 0.165 % | ss_hot | met, schematic |
| Reference loop phase margin | >= 55 deg | 82.0 deg | ss_hot | met, schematic |
| Start-up to 1 % of vref / R_ref after a 10 us ramp | <= 200 us | 55.0 us | ss_hot | met, schematic |
| Pointer bench, reset test and flow | 0 failures, slack >= 0 | not built | | open |
| Dynamic range, stretch | >= 98 dB | 95.9 dB | ss_hot | missed (stretch, gates nothing) |

The project's own rows, from the same run, are listed in the following table.

| Row | Limit | Result | Where |
|---|---|---|---|
| I(R_ref) x R_ref / vref - 1 | within 1 % | -0.005 % | ff_cold |
| Reference OTA output from the nearer rail | >= 100 mV | 270 mV | ss_cold |
| Least stack margin, sources, cascodes and switches, both clock phases | >= 50 mV | 61 mV | ss_hot |
| I_P, I_N and I_dump against the static code (op, noise, loop, mismatch) | <= 1 % | 0.014 % | ss_hot |
| Cascode drain excursion through the switching edges | <= 100 mV | 53 mV | ff_cold |

The drain excursion row was added after that run, and the static benches then
took their first solution from a power-up transient; those two figures and the
unit current sigma/mean are from `signoff sim signoff/javel.toml isi` and
`signoff sim signoff/javel.toml mismatch` on the same schematic.

The code ramp bench was also added after that run. Its figure comes from
`signoff sim signoff/javel.toml ramp` at each corner: 0.083 % at tt, 0.165 % at
ss_hot, 0.102 % at ss_cold and 0.057 % at ff_cold. Over the last clock of a
code the level moves by at most 0.032 % of the 0.7 V full scale (ss_hot), and
a run by hand with 12 clocks a code at ss_hot gave levels within 0.022 % of
full scale of the 8-clock run.

At tt the noise bench splits the 7.1 uVrms output noise into the array
(6.2 uVrms), the TIA input pairs (2.6), the folding sources and mirrors (1.5),
the feedback resistors (1.5) and the reference (1.0).

The drawn array has a configuration of its own, signoff/javel_array.toml, at
tt, ss_hot and ff_cold. Its one run gives the figures in the following table,
from the extracted layout without mismatch. The channel configuration above
still simulates the array's schematic with its estimated wire loads.

| Check | Limit | Result | Where |
|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | 0 | |
| LVS against the schematic | match | match | |
| I_P : I_N against 7 : 8 at code 7, array alone | within 1 % | 0.0018 % | ss_hot |
| iop capacitance at code 7, devices and wiring | printed | 0.447 pF | ss_hot |
| Planted fault: P/N drain strips swapped | caught | caught by LVS | |

Everything not yet met or built is listed, with its reason, in signoff/pending,
which CI prints.

## 3. Commands

```
make typ      # the whole channel at tt with the Verilator pointer playing a -3 dBFS tone
make check    # build from source, own tests, then signoff run on each configuration in signoff/
```

Other targets: `make netlist` (xschem to build/spice), `make cosim` (the d_cosim
libraries of the pointer with the bench modulator and with the ramp source),
`make layout` (the array's Magic layout in build/layout), `make pex` (its
extracted netlist under schematic device names), `make layout-png` (redraws
the committed picture doc/javel_array_layout.png), `make corners` and `make mc`
(every row at the four corners, and the 30-sample mismatch run at ss_hot and
ss_cold, each recorded in build/runs), `make test` (own tests only) and
`make generated` (rewrites the array schematic and the bench fragments in
benches/inc from their generators).

## 4. Tools

The project needs the following tools, all on PATH:

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending |
| ngspice 45 | Every bench, with XSPICE d_cosim and its vlnggen script |
| xschem | Netlists the leaf schematics |
| Verilator | Builds the pointer, the bench modulator and the ramp source for d_cosim |
| Python 3 with numpy and pytest | Measurements (scripts/) and their tests (tests/) |
| Magic 8.3 | Draws the array from the kit's device generators |
| KLayout with its Python module ($PYTHON_EXE) | Draws the layout picture |
| SKY130 kit under PDK_ROOT | Device models (libs.tech/combined), xschem symbols and Magic generators |

.ci/run installs make, g++, python3-numpy and python3-pytest from Debian's
packages and runs `make check`.
