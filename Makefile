# ------------------------------------------------------------------------------
# Makefile   Javel build, simulation and sign-off targets
# ------------------------------------------------------------------------------

PYTHON    ?= /usr/bin/python3
SIGNOFF   ?= signoff
CONFIG    := signoff/javel.toml
CROSSINGS := benches/crossings/crossings.toml
XSCHEMRC  := xschem/xschemrc
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

CELLS     := javel_ref javel_array javel_drivers javel_tia
NETLISTS  := $(CELLS:%=build/spice/%.spice)
COSIM     := build/cosim/javel_cosim.so
LAYOUT    := build/layout/javel_array.gds
RAMP      := build/cosim/javel_ramp.so
MODEL     := build/model/javel_model

RUNS      := build/runs
SAMPLES   := 30
RUN       ?= build/signoff/javel

.PHONY: all netlist cosim model logic flow layout layout-png pex couplings probes nodesets generated typ corners mc crossings wakeup plots test check clean

all: netlist cosim model layout pex

# ------------------------------------------------------------------------------
# Schematics to SPICE
# ------------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder.
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sch) $(XSCHEMRC)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(abspath $(dir $@)) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Pointer logic for d_cosim
# ------------------------------------------------------------------------------
cosim: $(COSIM) $(RAMP)

# vlnggen takes its library name from a .v argument. With .sv sources only it
# writes .so and _obj_dir, so the library is renamed after the build. The "--"
# hands the Verilator options past ngspice's own option parser. Each library
# is built in a folder of its own, so that both can be made at once.
COSIM_SOURCES := benches/sv/javel_cosim.sv rtl/javel_dwa.sv benches/sv/javel_mod2.sv benches/sv/javel_ramp.sv
RAMP_cosim    := 0
RAMP_ramp     := 1

build/cosim/javel_%.so: $(COSIM_SOURCES)
	@mkdir -p build/cosim/$*
	rm -rf build/cosim/$*/_obj_dir build/cosim/$*/.so
	cd build/cosim/$* && ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- \
	  --top-module javel_cosim -GRAMP=$(RAMP_$*) $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv build/cosim/$*/.so $@
	@test -s $@

# ------------------------------------------------------------------------------
# Pointer bench, reset test and flow
# ------------------------------------------------------------------------------
# Each script builds from the sources into a folder of its own, build/logic and
# build/flow here, and prints its figures. signoff runs the same scripts into
# its run folders. The flow is not part of all.
logic:
	scripts/logic_bench.sh

flow:
	scripts/flow_bench.sh

# ------------------------------------------------------------------------------
# Channel model
# ------------------------------------------------------------------------------
MODEL_SOURCES := $(sort $(wildcard model/*.sv)) rtl/javel_dwa.sv benches/sv/javel_ramp.sv

model: $(MODEL)

$(MODEL): $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	rm -rf build/model/obj_dir $@
	verilator --binary -j 2 --top-module javel_model_tb -Mdir build/model/obj_dir -o javel_model \
	  $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj_dir/javel_model $@

# ------------------------------------------------------------------------------
# Array layout
# ------------------------------------------------------------------------------
# The script clears build/layout first, so a failed run leaves no GDS behind.
# Magic waits on its console after a script error; stdin is closed for that.
layout: $(LAYOUT)

$(LAYOUT): layout/javel_array.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/javel_array.tcl \
	  < /dev/null > build/layout.log 2>&1
	@test -s $@ || { tail -20 build/layout.log; exit 1; }

# the committed picture of the layout
layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT) doc/javel_array_layout.png

# ------------------------------------------------------------------------------
# Generated schematic and bench fragments (committed)
# ------------------------------------------------------------------------------
xschem/javel_array.sch: scripts/gen_array_sch.py
	$(PYTHON) scripts/gen_array_sch.py $@

probes: netlist
	$(PYTHON) scripts/gen_probes.py benches/inc build/spice

nodesets: netlist
	$(PYTHON) scripts/nodesets.py

generated: xschem/javel_array.sch probes nodesets

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# The benches probe array devices by their schematic names, which Magic's
# extraction renumbers, so the extracted netlist is rewritten under those names.
SUPPLY    := build/pex/javel_array_supply.spice

pex: build/pex/javel_array.spice $(SUPPLY)

build/extracted/javel_array.spice: $(LAYOUT) build/spice/javel_array.spice
	$(SIGNOFF) extract -D extracted= signoff/javel_array.toml javel_array
	@test -s $@

build/pex/javel_array.spice: build/extracted/javel_array.spice scripts/pex_netlist.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/pex_netlist.py javel_array build/spice/javel_array.spice $< $@

# vdda's resistance from Magic's extraction of a flattened copy of the array,
# joined to the devices of the netlist above, for the drop bench
build/supply/javel_array_flat.spice: $(LAYOUT) layout/javel_array_supply.tcl
	@mkdir -p $(dir $@)
	rm -f build/supply/*
	cd build/supply && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/javel_array_supply.tcl) \
	  < /dev/null > ../supply.log 2>&1
	@test -s $@ || { tail -20 build/supply.log; exit 1; }

$(SUPPLY): build/pex/javel_array.spice build/supply/javel_array_flat.spice scripts/supply_network.py
	$(PYTHON) scripts/supply_network.py javel_array $< build/supply/javel_array_flat.spice $@

# each switch gate's coupling to iop, ion and dump, A and B apart, within 5% over
# the units, and A minus B of every unit
couplings: build/pex/javel_array.spice
	$(PYTHON) scripts/gate_coupling.py $< --max-spread 5

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
typ: all
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

# Every row at the four corners, and the fixed-seed mismatch run. Each keeps
# its log and table in build/runs, failed runs too.
corners: all
	@mkdir -p $(RUNS)
	$(SIGNOFF) run $(CONFIG) > $(RUNS)/corners.log 2>&1; status=$$?; \
	  cp build/signoff/javel/spec/table.md $(RUNS)/corners.md; tail -n 1 $(RUNS)/corners.log; exit $$status

mc: all
	@mkdir -p $(RUNS)
	status=0; for corner in ss_hot ss_cold; do \
	  $(SIGNOFF) sim --out $(RUNS)/mc_$$corner $(CONFIG) mismatch --corner $$corner --samples $(SAMPLES) \
	    > $(RUNS)/mc_$$corner.log 2>&1 || status=1; \
	  cp $(RUNS)/mc_$$corner/spec/table.md $(RUNS)/mc_$$corner.md; tail -n 3 $(RUNS)/mc_$$corner.log; \
	done; exit $$status

test: all
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Clocked wake-up
# ------------------------------------------------------------------------------
# A power-down cycle with the clock running at code 7, once at each corner,
# outside CI on two cores. The report and table stay in build/wakeup.
wakeup: SHELL := /bin/bash
wakeup: all
	@mkdir -p build/wakeup
	$(SIGNOFF) run -j 2 --out build/wakeup benches/wakeup/wakeup.toml 2>&1 | tee build/wakeup.log; \
	status=$${PIPESTATUS[0]}; \
	echo "== build/wakeup/spec/table.md"; cat build/wakeup/spec/table.md; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Drawn into doc/ from the files that the benches of a signoff run leave in
# RUN. A curve whose files are missing stops the target; make -k draws the rest.
plots: doc/noise.png doc/loop.png doc/spectrum.png doc/ramp.png doc/wakeup.png

doc/noise.png: FORCE
	$(PYTHON) scripts/plots.py noise $(RUN)/spec/noise/tt/noise_density.dat --out $@

doc/loop.png: FORCE
	$(PYTHON) scripts/plots.py loop $(RUN)/spec/loop/tt/loop_p.dat $(RUN)/spec/loop/tt/loop_n.dat \
	  $(RUN)/spec/refloop/tt/refloop.dat --out $@

doc/spectrum.png: FORCE
	$(PYTHON) scripts/plots.py spectrum $(RUN)/spec/sndr/ss_hot_sample_1/model.dat --out $@

doc/ramp.png: FORCE
	$(PYTHON) scripts/plots.py ramp $(RUN)/spec/ramp/tt/ramp.dat $(RUN)/spec/ramp/tt/model.dat --out $@

doc/wakeup.png: FORCE
	$(PYTHON) scripts/plots.py wakeup $(RUN)/spec/powerdown/tt/powerdown.dat --out $@

FORCE:

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# The channel's configuration runs in the foreground. The small ones run beside
# it from the start, each with two cores and its log in build/check, and are
# printed after it; their runs fit in the cores that its faults leave idle.
CHECK_SIDE := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

check: all test couplings
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/check; rm -f build/check/*.status
	@for config in $(CHECK_SIDE); do \
	  ( $(SIGNOFF) run -j 2 $$config > build/check/$$(basename $$config .toml).log 2>&1; \
	    echo $$? > build/check/$$(basename $$config .toml).status ) & \
	done; \
	$(SIGNOFF) run $(CONFIG); status=$$?; wait; \
	for config in $(CHECK_SIDE); do \
	  name=$$(basename $$config .toml); echo "== $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Run once, outside CI, on two cores. The report and the table of figures at
# every crossing stay in build/crossings; the run's verdict is make's.
crossings: SHELL := /bin/bash
crossings: all
	@mkdir -p build/crossings
	$(SIGNOFF) run -j 2 --out build/crossings $(CROSSINGS) 2>&1 | tee build/crossings.log; \
	status=$${PIPESTATUS[0]}; \
	echo "== build/crossings/spec/table.md"; cat build/crossings/spec/table.md; \
	exit $$status

clean:
	rm -rf build spec
