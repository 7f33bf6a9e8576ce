# beafil build, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist synth synth-write fdnr predistort bench review crossings test check clean

all: netlist seq

include rtl/Makefile.inc

netlist: $(NETLISTS)

# xschem writes the children of a cell too; keep only the cell itself,
# because every cell is netlisted on its own and listed to signoff.
# xschem exits 10 after a good netlist, so the netlist itself is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/tmp.$* $(HOME)/.xschem
	-xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist/tmp.$* \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  $< >build/netlist/tmp.$*/log 2>&1
	tclsh bench/own_subckt.tcl $* build/netlist/tmp.$*/$*.spice >$@
	@rm -rf build/netlist/tmp.$*

# synthesis report; synth-write regenerates the capacitor table and the
# netlists typed out from it
synth:
	tclsh synth/beafil_synth.tcl

# the two-island FDNR arm and its ladder in the charge equations
fdnr:
	tclsh synth/fdnr_report.tcl

synth-write:
	tclsh synth/beafil_synth.tcl -write
	tclsh xschem/gen_fdnr.tcl
	tclsh spice/gen_ladder.tcl

# fit both FDNR arms on transistors at tt, then predistort for what the fit
# found and type out the netlists again
predistort: netlist
	signoff sim signoff/review.toml fdnr_fit --corner tt
	tclsh bench/fdnr_fit.tcl build/signoff/review.sim.fdnr_fit/spec/fdnr_fit/tt/fdnr_fit.txt -write
	$(MAKE) synth-write
	$(MAKE) netlist

# the whole circuit at the typical corner, with its figures
bench: netlist seq
	signoff sim signoff/beafil.toml response --corner tt --samples 0

# the review's whole-circuit cases, too long for CI
review: netlist seq
	signoff sim bench/review.toml review_release --corner tt
	signoff sim bench/review.toml review_supply_a --corner tt
	signoff sim bench/review.toml review_supply_b --corner tt

# each block's shortest bench at the crossing corners, and power-good's release
# over every crossing of MOS, passive and temperature corners, outside CI;
# signoff's verdict on the blocks is left to the table, which counts a bench
# that stopped as missed
crossings: netlist
	signoff run -j 2 --out build/crossings bench/crossings.toml 2>&1 | tee build/crossings.log
	signoff run -j 2 --out build/pwrgood_grid bench/pwrgood_grid.toml 2>&1 | tee build/pwrgood_grid.log
	tclsh bench/crossings_table.tcl build/crossings/report.json bench/crossings.toml

# the project's own tests
test: netlist seq
	tclsh tests/run.tcl

# everything CI runs: own tests, then signoff on every configuration
check: netlist seq
	tclsh bench/check.tcl

clean:
	rm -rf build
