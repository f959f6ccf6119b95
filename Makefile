export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := bias ota1 ota2 trimdac comparator clkgen switch_tg switch_n
SCHEMATICS := $(wildcard cells/*.sch cells/*.sym)
NETLISTS := $(CELLS:%=build/cells/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

.PHONY: all netlists test clean dc_sweep crossings sndr_sweep datasheet

# whole circuit at typical: ones density and power
all: netlists layout
	signoff sim signoff/modulator.toml modulator --corner typ --out build/main

# the configurations run side by side; each one's report is printed whole once all have ended
test: netlists
	python3 -m pytest -q tests
	python3 tools/kit_rules.py build/layout/ota1.gds
	python3 tools/nwell.py build/layout/ota1.gds --schematic build/cells/ota1.spice
	signoff extract signoff/ota1.toml
	python3 tools/symmetry.py build/extracted/ota1.spice --max-percent 5 --max-coupling 1
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo; echo "open rows (signoff/pending):"; cat signoff/pending; exit $$status

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(SCHEMATICS) xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/cells/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# sweeps outside CI, recorded in doc/
dc_sweep: netlists
	python3 tools/sweep.py dc --jobs $(JOBS)

crossings: netlists
	python3 tools/sweep.py crossings --jobs $(JOBS)

# SNDR against input level on the model, at typical and at the worst corner of the sndr row
SNDR_CORNERS := typ fast_hot
sndr_sweep: netlists
	@mkdir -p build/sndr_sweep
	@status=0; for corner in $(SNDR_CORNERS); do \
	signoff sim signoff/modulator.toml model_sndr --corner $$corner -j 1 --out build/sndr_sweep/$$corner \
	-D sndr_options=--levels=-80:0:2.5 > build/sndr_sweep/$$corner.log 2>&1; done; \
	python3 model/sndr_record.py --command "make sndr_sweep" $(foreach corner,$(SNDR_CORNERS),$(corner)=build/sndr_sweep/$(corner)) || status=1; \
	exit $$status

# plots of doc/datasheet.rst from a signoff run of signoff/modulator.toml and the SNDR sweep
RUN ?= build/signoff/modulator/spec
datasheet: layout
	python3 tools/datasheet_plots.py $(RUN) --sweep build/sndr_sweep --gds build/layout/ota1.gds --out doc

clean:
	rm -rf build

-include layout/layout.mk
