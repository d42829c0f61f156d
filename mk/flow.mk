# sequencer through the stock OpenROAD flow, in build/flow
FLOW_GDS := build/flow/results/sky130hd/urbisk_sequencer/base/6_final.gds

flow:
	flow/run.sh

# routed picture for the documents, after make flow
.PHONY: flow-picture
flow-picture:
	@test -s $(FLOW_GDS) || { echo "no routed GDS, run make flow first"; exit 1; }
	klayout -zz -r flow/picture.py -rd gds=$(FLOW_GDS) -rd png=doc/urbisk_sequencer_routed.png
