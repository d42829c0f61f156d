CELLS := urbisk_pixel urbisk_ota urbisk_sink urbisk_bias urbisk_sample_hold urbisk_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists test signoff check crossings spread-sensitivity clean flow logic plots

all: netlists

include mk/sequencer.mk
include mk/layout.mk
include mk/blocks.mk
include mk/flow.mk
include mk/logic.mk
include mk/plots.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

test:
	python3 -m pytest -q tests

signoff: netlists cosim layouts
	signoff run signoff/urbisk.toml

# one configuration of kind analog for each drawn cell
CELL_CONFIGS := $(DRAWN:%=signoff/%.toml)
.PHONY: signoff-cells
signoff-cells: netlists layouts
	status=0; for config in $(CELL_CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test sequencer-timing hold-buffer bias-filter signoff signoff-cells plots

# The crossings outside the locked corners run once by hand, and their
# results are recorded in the crossings note under doc.
CROSSING_BENCHES := settle loop noise standby column column_stride
CROSSING_CORNERS := ff_1v70_70c,tt_1v70_m20c,ss_1v70_70c,ss_1v70_m20c_passives_low,ff_1v90_70c_passives_high
crossings: netlists layouts
	rm -rf build/crossings
	-signoff sim -j 8 signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings

# Each of seven pixels has one device moved by its mismatch sigma, on the
# schematic at tt. The result is recorded in the design review table.
spread-sensitivity: netlists cosim
	rm -rf build/spread_sensitivity
	signoff sim signoff/sensitivity.toml spread_sensitivity --corner tt_1v80_27c --schematic --out build/spread_sensitivity

clean:
	rm -rf build
