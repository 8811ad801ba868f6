# ASHREF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DECODER := build/trimdec/ashref_trimdec.spice
BLOCKS := ashref_core ashref_buffer ashref_biasout ashref_trim
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%.spice)
# every KLayout run gets its own TMPDIR under build/tmp and fails on a reported error or a missing GDS
KLAYOUT_TMPDIR := build/tmp
KLAYOUT_BUILD := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) scripts/klayout_build.py --tmp-root $(KLAYOUT_TMPDIR)

.PHONY: all build extracted sim unit generated kit-rules layout picture test clean crossings mismatch crossings-table core-curves FORCE

all: build

# synthesise the trim decoder to the kit's standard cells, draw and extract every analog block
build: $(DECODER) $(LAYOUTS) $(EXTRACTED)

$(DECODER): rtl/ashref_trimdec.sv scripts/synth_trimdec.tcl scripts/trimdec_spice.py
	@echo "synthesising the trim decoder"
	mkdir -p build/trimdec
	$(PYTHON) scripts/trimdec_spice.py stubs build/trimdec
	TMPDIR=/tmp TERM=dumb yosys -q -l build/trimdec/yosys.log -c scripts/synth_trimdec.tcl
	$(PYTHON) scripts/trimdec_spice.py check build/trimdec

build/layout/%.gds: layout/%.py layout/parts.py scripts/klayout_build.py
	$(KLAYOUT_BUILD) layout/$*.py $@

# Extract each drawn block with signoff's own extraction, which also matches it to its
# schematic. signoff hands a command bench its one cell, and the command benches of the
# whole IP take the other drawn blocks from these netlists (benches/common/command_deck.py).
build/extracted/%.spice: build/layout/%.gds spice/%.spice
	$(SIGNOFF) extract signoff/ashref.toml $*

extracted: $(EXTRACTED)

# redraw every block whatever its date, one KLayout run after another
layout:
	@for block in $(BLOCKS); do \
	    $(KLAYOUT_BUILD) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done

# pictures of the blocks for the docs
picture:
	@for block in $(BLOCKS); do \
	    $(KLAYOUT_BUILD) layout/$$block.py build/layout/$$block.gds -rd png=doc/$$block.png || exit 1; \
	done

# the kit's latch-up and wide-metal rules, measured on every drawn block
kit-rules: $(LAYOUTS)
	@for block in $(BLOCKS); do \
	    echo "kit rules on $$block"; \
	    $(PYTHON) scripts/kit_rules.py build/layout/$$block.gds --top $$block || exit 1; \
	done

# whole circuit at typical
sim: build
	$(SIGNOFF) sim signoff/ashref.toml vref --corner typical --samples 0
	$(SIGNOFF) sim signoff/ashref.toml drift --corner typical --samples 0

# measurement code and generated files
unit:
	$(PYTHON) -m pytest -q tests

# VGN of the drawn core against the ladder length at every corner, for the ladder generator
core-curves: build
	$(PYTHON) scripts/core_curves.py -j $(JOBS)

generated:
	@echo "checking that the trim ladder netlist is current"
	mkdir -p build/generated
	$(PYTHON) scripts/gen_trim.py build/generated/ashref_trim.spice
	cmp spice/ashref_trim.spice build/generated/ashref_trim.spice

# everything CI runs
test: build generated unit kit-rules
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "pending rows (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "  none"
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log; \
	    verdict=$$(tail -n 1 build/signoff-$$name.log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) echo "$$config did not pass: $$verdict"; exit 1 ;; \
	    esac; \
	done

# crossings and mismatch, outside CI; JOBS limits the simulations running at once
CROSS_CONFIG := runs/crossings.toml
JOBS ?= 2
CASE_CORES ?= $(JOBS)
VREF_SAMPLES ?= 300
TRIM_SAMPLES ?= 40
STARTUP_SAMPLES ?= 40
SAMPLES := --samples $(VREF_SAMPLES) $(TRIM_SAMPLES) $(STARTUP_SAMPLES)
CASES = $(PYTHON) scripts/crossings.py $(SAMPLES)

# run short cases side by side, and sampled cases one at a time on JOBS cores
crossings: build
	$(MAKE) -j$(JOBS) CASE_CORES=1 $(addprefix runs/results/,$(addsuffix .txt,$(shell $(CASES) list crossings)))
	$(CASES) table

mismatch: build
	$(MAKE) -j1 CASE_CORES=$(JOBS) $(addprefix runs/results/,$(addsuffix .txt,$(shell $(CASES) list mismatch)))
	$(CASES) table

crossings-table:
	$(CASES) table

runs/results/%.txt: FORCE
	@mkdir -p runs/results build/crossings
	@command="$(SIGNOFF) sim $(CROSS_CONFIG) $$($(CASES) arguments $*) -j $(CASE_CORES) --out build/crossings/$*"; \
	echo "case $*: $$command"; \
	start=$$(date +%s); \
	$$command > build/crossings/$*.log 2>&1; status=$$?; \
	seconds=$$(( $$(date +%s) - start )); \
	$(CASES) record $* --status $$status --seconds $$seconds --command "$$command" > $@; \
	echo "case $*: exit $$status after $$seconds s"

FORCE:

clean:
	rm -rf build

# the trim decoder through the stock flow into build/flow, with its figures
.PHONY: flow
flow:
	scripts/flow.sh build/flow
	$(PYTHON) benches/flow_run.py --read build/flow

# model records over every code, temperature and supply at the three corners, outside CI
# Each corner first runs the model bench, whose block runs give the parameters.
MODEL_CORNERS ?= typical slow fast
.PHONY: model-records
model-records: build
	@for corner in $(MODEL_CORNERS); do \
	    echo "model bench at $$corner"; \
	    $(SIGNOFF) sim signoff/ashref.toml model --corner $$corner --samples 0 --out build/model-records/$$corner \
	        > build/model-records-$$corner.log 2>&1 || { tail -n 20 build/model-records-$$corner.log; exit 1; }; \
	    grep "^model $$corner" build/model-records-$$corner.log; \
	    $(PYTHON) benches/model_run.py records $$corner build/model-records/$$corner/spec/model/$$corner runs/model || exit 1; \
	done

# datasheet plots into doc/plots, from fresh signoff sim runs in build/datasheet
.PHONY: datasheet
datasheet: build
	$(PYTHON) scripts/datasheet.py -j $(JOBS)
