# ASHREF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DECODER := build/trimdec/ashref_trimdec.spice

.PHONY: all build sim unit generated test clean

all: build

# synthesise the trim decoder to the kit's standard cells
build: $(DECODER)

$(DECODER): rtl/ashref_trimdec.sv scripts/synth_trimdec.tcl scripts/trimdec_spice.py
	@echo "synthesising the trim decoder"
	mkdir -p build/trimdec
	$(PYTHON) scripts/trimdec_spice.py stubs build/trimdec
	TMPDIR=/tmp TERM=dumb yosys -q -l build/trimdec/yosys.log -c scripts/synth_trimdec.tcl
	$(PYTHON) scripts/trimdec_spice.py check build/trimdec

# whole circuit at typical
sim: build
	$(SIGNOFF) sim signoff/ashref.toml vref --corner typical --samples 0
	$(SIGNOFF) sim signoff/ashref.toml drift --corner typical --samples 0

# measurement code and generated files
unit:
	$(PYTHON) -m pytest -q tests

generated:
	@echo "checking that the trim ladder netlist is current"
	mkdir -p build/generated
	$(PYTHON) scripts/gen_trim.py build/generated/ashref_trim.spice
	cmp spice/ashref_trim.spice build/generated/ashref_trim.spice

# everything CI runs
test: build generated unit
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

clean:
	rm -rf build
