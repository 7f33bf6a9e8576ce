# SEQUENCER
# The cosimulation image is loaded by d_cosim at run time, and ngspice lowers
# the case of the sim_args path, so an upper-case letter in the project's
# path is refused here instead of failing inside ngspice.

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_BUILD := $(SEQ_ROOT)/build/seq

.PHONY: seq seq-test

seq: $(SEQ_BUILD)/beafil_seq.vvp $(SEQ_BUILD)/beafil_seq_cosim.inc

$(SEQ_BUILD)/beafil_seq.vvp: $(SEQ_ROOT)/rtl/beafil_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s beafil_seq $<

$(SEQ_BUILD)/beafil_seq_cosim.inc: $(SEQ_BUILD)/beafil_seq.vvp
	@case '$<' in *[A-Z]*) echo "$<: ngspice would lower the case of this path" >&2; exit 1;; esac
	echo '.model beafil_seq_vlog d_cosim simulation="ivlng" sim_args=["$<"]' >$@

# TESTS
seq-test:
	@mkdir -p $(SEQ_BUILD)
	tclsh $(SEQ_ROOT)/bench/seq_reset.tcl | tee $(SEQ_BUILD)/seq_reset.out
	grep -qx 'unknown_outputs = 0' $(SEQ_BUILD)/seq_reset.out
	iverilog -g2012 -Wall -o $(SEQ_BUILD)/seq_tb.vvp -s seq_tb \
	  $(SEQ_ROOT)/rtl/beafil_seq.sv $(SEQ_ROOT)/tests/seq/seq_tb.sv
	cd $(SEQ_BUILD) && vvp -n seq_tb.vvp | grep -v '\$$finish' | tee seq_tb.out
	grep -qx 'failures = 0' $(SEQ_BUILD)/seq_tb.out
