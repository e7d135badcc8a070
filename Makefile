# ------------------------------------------------------------------------------
# Makefile   Javel build, simulation and sign-off targets
# ------------------------------------------------------------------------------

PYTHON    ?= /usr/bin/python3
SIGNOFF   ?= signoff
CONFIG    := signoff/javel.toml
CROSSINGS := benches/crossings/crossings.toml
XSCHEMRC  := xschem/xschemrc

CELLS     := javel_ref javel_array javel_drivers javel_tia
NETLISTS  := $(CELLS:%=build/spice/%.spice)
COSIM     := build/cosim/javel_cosim.so

.PHONY: all netlist cosim probes nodesets generated typ test check crossings clean

all: netlist cosim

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
cosim: $(COSIM)

# vlnggen takes its library name from a .v argument. With .sv sources only it
# writes .so and _obj_dir, so the library is renamed after the build. The "--"
# hands the Verilator options past ngspice's own option parser.
COSIM_SOURCES := benches/sv/javel_cosim.sv rtl/javel_dwa.sv benches/sv/javel_mod2.sv

$(COSIM): $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	rm -rf $(dir $@)_obj_dir $(dir $@).so
	cd $(dir $@) && ngspice -b /usr/local/share/ngspice/scripts/vlnggen -- \
	  --top-module javel_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv $(dir $@).so $@
	@test -s $@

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
# Simulation
# ------------------------------------------------------------------------------
typ: all
	$(SIGNOFF) sim $(CONFIG) typ --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
check: all test
	@echo "== signoff/pending"; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------
# Run once, outside CI, on two cores. The report and the table of figures at
# every crossing stay in build/crossings; the run's verdict is make's.
crossings: SHELL := /bin/bash
crossings: netlist
	@mkdir -p build/crossings
	$(SIGNOFF) run -j 2 --out build/crossings $(CROSSINGS) 2>&1 | tee build/crossings.log; \
	status=$${PIPESTATUS[0]}; \
	echo "== build/crossings/spec/table.md"; cat build/crossings/spec/table.md; \
	exit $$status

clean:
	rm -rf build spec
