CELLS := urbisk_pixel urbisk_ota urbisk_sink urbisk_bias urbisk_sample_hold urbisk_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists test signoff check clean

all: netlists

include mk/sequencer.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

test:
	python3 -m pytest -q tests

signoff: netlists cosim
	signoff run signoff/urbisk.toml

check: test signoff

clean:
	rm -rf build
