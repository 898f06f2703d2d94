# jiaskdiff build: xschem netlists of the leaf blocks and the d_cosim model of the logic
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

KIT_LIB ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists cosim logic prbs test prbs-phases clean
all: netlists cosim logic prbs

netlists: $(NETLISTS)

# own subcells of a schematic, recursively: every symbol it places that has a .sym in xschem/
subcells = $(sort $(foreach cell,$(shell sed -n 's/^C {\([^}/]*\)\.sym}.*/\1/p' xschem/$(1).sch),\
  $(if $(wildcard xschem/$(cell).sym),$(cell) $(if $(wildcard xschem/$(cell).sch),$(call subcells,$(cell))))))
$(foreach cell,$(XSCHEM_CELLS),$(eval build/xschem/$(cell).spice: \
  $(foreach sub,$(call subcells,$(cell)),$(wildcard xschem/$(sub).sym xschem/$(sub).sch))))

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -q -x -s -n --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "netlist of $* has no .subckt"; exit 1; }

cosim: build/cosim/demod_cosim.so build/cosim/demod_status

# vlnggen names its library only after a .v source; with .sv sources it writes .so
build/cosim/demod_cosim.so: rtl/demod_cosim.sv rtl/demod_logic.sv
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script not found"; exit 1; }
	@rm -rf build/cosim/verilator && mkdir -p build/cosim/verilator
	cd build/cosim/verilator && ngspice -b $(VLNGGEN) $(abspath $^) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f build/cosim/verilator/.so || { cat build/cosim/verilator/vlnggen.log; echo "vlnggen made no shared library"; exit 1; }
	mv build/cosim/verilator/.so $@

build/cosim/demod_status: rtl/demod_status.sv rtl/demod_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: build/logic/demod_logic.spice

# logic in kit cells for the power bench
build/logic/demod_logic.spice: rtl/demod_logic.sv tools/verilog_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p "read_slang rtl/demod_logic.sv; synth -top demod_logic -flatten; \
	  dfflibmap -liberty $(KIT_LIB) -dont_use *lpflow*; abc -liberty $(KIT_LIB) -dont_use *lpflow*; opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; splitnets -ports; opt_clean; \
	  tee -o build/logic/stat.txt stat -liberty $(KIT_LIB); write_verilog -noattr -noexpr build/logic/demod_logic.v"
	python3 tools/verilog_to_spice.py build/logic/demod_logic.v $(KIT_SPICE) $@

# the prbs bench's pattern, carrier source and timing, committed
PRBS_FILES := benches/prbs_pattern.txt benches/prbs_bits.inc benches/prbs_timing.txt

prbs: $(PRBS_FILES)

$(PRBS_FILES) &: benches/make_prbs.py
	python3 benches/make_prbs.py

# pytest in a virtual environment of the build, so that a fresh machine needs nothing beyond python3
VENV := build/venv

$(VENV)/installed: requirements-test.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements-test.txt
	touch $@

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# whole pattern at each slot offset, 2.0 and 3.3 V at tt; not part of CI (eight runs of about ten CPU-minutes)
PRBS_OFFSETS := 0 1 2 3

prbs-phases: all
	status=0; for offset in $(PRBS_OFFSETS); do \
	  python3 benches/make_prbs.py --offset $$offset --out build/prbs_phases/offset$$offset || exit 1; \
	  signoff sim -j 2 -D prbs=build/prbs_phases/offset$$offset signoff/jiaskdiff.toml prbs --corner tt \
	    --at amp=2.0,3.3 --at index=0.1 --out build/prbs_phases/offset$$offset/signoff || status=1; \
	done; exit $$status

clean:
	rm -rf build

# offset bench: calibration logic and carrier controller in one Icarus model; the second copy ends
# after the residual search (the drawn core's configuration)
.PHONY: offset_bench
all: offset_bench layout
offset_bench: build/cosim/offset_bench build/cosim/offset_bench_residual

build/cosim/offset_bench: benches/offset_bench.sv rtl/demod_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/cosim/offset_bench_residual: benches/offset_bench.sv rtl/demod_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -P offset_bench.RawSteps=0 -o $@ $^

# drawn core: layout from the Magic Tcl script, the schematic that LVS compares it with, a picture
.PHONY: layout layout-png
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/jiaskdiff_core.gds build/layout/jiaskdiff_core.spice

build/layout/jiaskdiff_core.gds: layout/jiaskdiff_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/jiaskdiff_core.tcl > build/layout/magic.log 2>&1 || { tail -30 build/layout/magic.log; exit 1; }
	@grep -q 'wrote build/layout/jiaskdiff_core.gds' build/layout/magic.log || { tail -30 build/layout/magic.log; exit 1; }

# the core with its two leaf schematics, which carry no estimated wire loads: the extracted netlist
# carries the drawn wiring
build/layout/jiaskdiff_core.spice: spice/core.spice build/xschem/sc_diff.spice build/xschem/latch_comp.spice
	@mkdir -p $(@D)
	{ cat spice/core.spice; for f in build/xschem/sc_diff.spice build/xschem/latch_comp.spice; do \
	  grep -v '^\*\*' $$f; done; } > $@

layout-png: doc/jiaskdiff_core.png

doc/jiaskdiff_core.png: build/layout/jiaskdiff_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
.PHONY: crossings crossings-blocks crossings-prbs
CROSSINGS_CONFIG := crossings/jiaskdiff.toml
CROSSINGS_CORNERS ?= ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSINGS_BENCHES ?= envelope phase_gen offset
CROSSINGS_JOBS ?= 1

crossings: crossings-blocks crossings-prbs

# the log of each run sits beside its folder, since signoff empties the folder first; no mismatch
crossings-blocks: netlists layout
	@mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS_CORNERS); do for bench in $(CROSSINGS_BENCHES); do \
	  signoff sim -j $(CROSSINGS_JOBS) $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

crossings-prbs: all layout
	@mkdir -p build/crossings
	signoff sim -j $(CROSSINGS_JOBS) $(CROSSINGS_CONFIG) prbs --corner tt --at amp=3.3 --at index=0.1 \
	  --out build/crossings/prbs.tt > build/crossings/prbs.tt.log 2>&1; status=$$?; \
	  cat build/crossings/prbs.tt.log; exit $$status

# real-number model of the demodulator and its bench, in Verilator
.PHONY: model
all: model
model: build/model/model_tb

MODEL_SOURCES := rtl/model/jiaskdiff_model_pkg.sv rtl/demod_logic.sv rtl/model/jiaskdiff_model.sv benches/model_tb.sv
VERILATOR_FLAGS := -j 4 --binary --timing -O3 --timescale 1ns/1ps -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  -Wno-UNUSEDPARAM -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-UNDRIVEN

build/model/model_tb: $(MODEL_SOURCES) $(wildcard rtl/model/*.svh)
	@rm -rf build/model/obj_dir && mkdir -p build/model
	cd build/model && verilator $(VERILATOR_FLAGS) --top-module model_tb -I$(abspath rtl/model) \
	  $(abspath $(MODEL_SOURCES)) -o model_tb > verilator.log 2>&1 || { cat verilator.log; exit 1; }
	cp build/model/obj_dir/model_tb $@

# a cell's own symbol sets the pin order of its .subckt line
$(foreach cell,$(XSCHEM_CELLS),$(eval build/xschem/$(cell).spice: $(wildcard xschem/$(cell).sym)))

# pictures of the wired leaf schematics, outside all: picture size in pixels (one per xschem unit),
# then the sheet area shown. Pin names are hidden and pin markers stripped to keep latch_comp small.
.PHONY: schematics
SCHEMATIC_VIEW_env_det := 3450 1000 -1200 -950 2250 50
SCHEMATIC_VIEW_sc_diff := 2750 950 -350 -850 2400 100
SCHEMATIC_VIEW_latch_comp := 4400 2400 -100 -950 4300 1450
SCHEMATIC_LAYERS := set enable_layer(7) 0; xschem enable_layers;

schematics: doc/env_det.svg doc/sc_diff.svg doc/latch_comp.svg

doc/%.svg: xschem/%.sch xschem/xschemrc
	@mkdir -p build/schematics $(HOME)/.xschem
	@rm -f build/schematics/$*.svg
	xschem --rcfile xschem/xschemrc -q -x --tcl 'set dark_colorscheme 0' \
	  --command '$(SCHEMATIC_LAYERS) xschem print svg $(abspath build/schematics/$*.svg) $(SCHEMATIC_VIEW_$*)' \
	  $< > build/schematics/$*.log 2>&1
	@grep -q '^<svg' build/schematics/$*.svg || { cat build/schematics/$*.log; echo "xschem made no picture of $*"; exit 1; }
	sed '/<path class="l5" d="[^"]*z"\/>/d' build/schematics/$*.svg > $@

# sweeps of the model outside CI: the model bench at one corner, then its parameters swept
MODEL_SWEEP_CORNER ?= tt
MODEL_SWEEP_BITS ?= 200000
MODEL_SWEEP_RUN = build/model_sweeps/bench.$(MODEL_SWEEP_CORNER)/spec/model/$(MODEL_SWEEP_CORNER)_amp_2.0_index_0.1_snr_db_24

.PHONY: model-sweeps plots
model-sweeps: all layout
	@mkdir -p build/model_sweeps
	signoff sim signoff/jiaskdiff.toml model --corner $(MODEL_SWEEP_CORNER) --out build/model_sweeps/bench.$(MODEL_SWEEP_CORNER) \
	  > build/model_sweeps/bench.$(MODEL_SWEEP_CORNER).log 2>&1 || true
	python3 benches/model_sweep.py $(MODEL_SWEEP_RUN) build/model_sweeps/$(MODEL_SWEEP_CORNER) --bits $(MODEL_SWEEP_BITS) \
	  | tee build/model_sweeps/$(MODEL_SWEEP_CORNER).log

# datasheet curves from the sweep's bench run and results, in a virtual environment with matplotlib
PLOT_VENV := build/plotvenv

$(PLOT_VENV)/installed: requirements-plots.txt
	rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements-plots.txt
	touch $@

plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python tools/datasheet_plots.py $(MODEL_SWEEP_RUN) build/model_sweeps/$(MODEL_SWEEP_CORNER) doc
