# Drawn cells: one Magic script each writes build/gds/CELL.gds

LAYOUT_CELLS := rx_pair postamp1 postamp2 trim_dac cal_if bias comparator
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_GDS)

# Magic exits with 0 after a failed command, so the rule removes the old GDS
# first and checks that the script wrote a new one.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1 \
		|| { tail -n 30 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -n 30 build/gds/$*.log; echo "layout/$*.tcl wrote no $@" >&2; exit 1; }

# datasheet pictures of the drawn cells
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/layout_%.png)

.PHONY: layout-plots
layout-plots: $(LAYOUT_PNG)

doc/layout_%.png: build/gds/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

# Extracted netlists with parallel fingers merged, which signoff/kakrel.toml simulates.
# signoff extract checks each against its schematic first.
MERGED_NETLISTS := $(LAYOUT_CELLS:%=build/merged/%.spice)

.PHONY: merged
merged: $(MERGED_NETLISTS)

build/merged/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/$*.spice $@
