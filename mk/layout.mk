# drawn cores, one Magic script each, run from build/layout
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := $(basename $(notdir $(wildcard layout/urbisk_*.tcl)))
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)

.PHONY: layouts
layouts: $(LAYOUTS)

# Each script writes CELL.gds into the current folder. Remove the old one
# first, since Magic exits cleanly when a script stops on an error.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@

# layout pictures for the documents
PICTURES := $(DRAWN:%=doc/%_layout.png)

.PHONY: pictures
pictures: $(PICTURES)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@
