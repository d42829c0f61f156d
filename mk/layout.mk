# drawn cores, one Magic script each, run from build/layout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := urbisk_pixel urbisk_ota urbisk_sink
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

.PHONY: layouts
layouts: $(LAYOUTS)

# each script writes CELL.gds into the current folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@
