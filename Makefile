# PUMGY build: netlists and layouts from design/notch.tcl, tests and sign-off

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN = design/notch.tcl
CELLS = gm_unit cgyr_bank notch_core rail_regulator notch
DRAWN = gm_unit
PACKAGE = bin/pumgy $(wildcard lib/pumgy/*.tcl)

NETLISTS = $(CELLS:%=build/cells/%.spice) build/benches/tia_model.sp
LAYOUTS = $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists layout views test pending signoff check clean design

all: design netlists layout

# The sizer's design file from the committed tables, beside the committed one
# that the netlists and layouts are drawn from; signoff compares the two
design: build/design/notch.tcl

build/design/notch.tcl: $(PACKAGE) $(wildcard tests/cases/tables/*.tsv) signoff/notch.limits.toml
	@mkdir -p build/design
	bin/pumgy size -out $@ > build/design/sizing.txt

netlists: $(NETLISTS)

build/cells/%.spice: $(DESIGN) $(PACKAGE)
	bin/pumgy netlist -design $(DESIGN) -out build/cells $*

# the TIA model that the benches load the notch with, from the equation module
build/benches/tia_model.sp: $(PACKAGE)
	bin/pumgy netlist -out build/benches tia_model

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl $(DESIGN) $(PACKAGE)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/logs
	PUMGY_DESIGN=$(DESIGN) PUMGY_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
		</dev/null >build/logs/$*.layout.log 2>&1 || { cat build/logs/$*.layout.log >&2; exit 1; }

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout-check
layout-check: layout
	$(PYTHON) layout/check_layout.py build/gds/gm_unit.gds build/gds/gm_unit.layout.json

# Device and inverter tables into tests/cases/tables, and their plots into build/plots
.PHONY: tables plots
tables:
	bin/pumgy tables

plots:
	bin/pumgy plots

# Refresh the committed design file and netlists after a change of the sizer
# or the tables
views: design
	cp build/design/notch.tcl $(DESIGN)
	$(MAKE) netlists
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp build/benches/tia_model.sp benches/

# The mismatch bench at SAMPLES seeds and every corner, outside CI; run with
# make -j for one ngspice per job
SAMPLES ?= 300
CORNERS ?= tt_27 tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85
MONTECARLO = $(foreach corner,$(CORNERS),$(foreach seed,$(shell seq 1 $(SAMPLES)),build/montecarlo/$(corner)/$(seed).txt))

.PHONY: montecarlo
montecarlo: $(MONTECARLO)
	bin/pumgy montecarlo

build/montecarlo/%.txt: $(DESIGN) $(CELLS:%=cells/%.spice)
	@mkdir -p $(@D)
	bin/pumgy notch mismatch -corner $(notdir $(*D)) -seed $(*F) -dir build/montecarlo/runs/$* > $@.part
	mv $@.part $@

test:
	tclsh tests/all.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run signoff/notch.toml

# Everything from source, then the tests and the whole sign-off. The tests
# run beside signoff, which keeps every core busy with its benches, and
# their log is printed after it; either failing fails the target.
check:
	rm -rf build/cells build/gds build/design build/benches build/test.log build/test.status
	$(MAKE) all
	$(MAKE) pending
	@( $(MAKE) test > build/test.log 2>&1; echo $$? > build/test.status ) & \
	$(MAKE) signoff; signed=$$?; wait; \
	echo "Tests (make test):"; cat build/test.log; \
	test "$$(cat build/test.status)" = 0 && test $$signed = 0

clean:
	rm -rf build
