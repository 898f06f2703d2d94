# jiaskdiff build: xschem netlists of the leaf blocks and the d_cosim model of the logic
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
VLNGGEN ?= $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
RTL := rtl/demod_cosim.sv rtl/demod_logic.sv

.PHONY: all netlists cosim test clean
all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -q -x -s -n --tcl 'set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "netlist of $* has no .subckt"; exit 1; }

cosim: build/cosim/demod_cosim.so

build/cosim/demod_cosim.so: $(RTL)
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script not found"; exit 1; }
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) $(abspath $(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@# vlnggen names its library after a .v source only; with .sv sources it writes .so
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen made no shared library"; exit 1; }
	mv build/cosim/.so $@

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
