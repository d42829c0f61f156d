# bench from the root: make -f mk/sequencer.mk cosim && cd benches && ROOT=.. ngspice -b sequencer_timing.sp

IVERILOG ?= iverilog

SEQUENCER_RTL     := rtl/urbisk_sequencer.sv
SEQUENCER_WRAPPER := benches/cosim/urbisk_sequencer_cosim.v
SEQUENCER_VVP     := build/cosim/urbisk_sequencer_cosim.vvp

.PHONY: cosim
cosim: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): $(SEQUENCER_RTL) $(SEQUENCER_WRAPPER)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s urbisk_sequencer_cosim -o $@ $^
