MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/ota1.gds build/layout/ota1_wells.spice

# signoff reads the GDS but never builds it
test: layout

build/layout/ota1.gds: layout/ota1.tcl layout/extblock.py build/cells/ota1.spice
	@mkdir -p build/layout
	$(MAGIC) layout/ota1.tcl > build/layout/ota1.log 2>&1 || { tail -20 build/layout/ota1.log; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py
	@grep '^ota1:' build/layout/ota1.log

# the kit's Magic rules give n-wells no capacitance, so the benches add it from here
build/layout/ota1_wells.spice: build/layout/ota1.gds tools/nwell.py build/cells/ota1.spice
	python3 tools/nwell.py $< --schematic build/cells/ota1.spice --spice $@ || { rm -f $@; exit 1; }
