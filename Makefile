# jiaskdiff build: xschem netlists of the leaf blocks and the d_cosim model of the logic
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

KIT_LIB ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists cosim logic test clean
all: netlists cosim logic

netlists: $(NETLISTS)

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

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
