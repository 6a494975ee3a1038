PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC) tcl/kilmaj.tcl
TCLSH = tclsh

CELLS = tap_1 min3_1
CONFIG = signoff/kilmaj.toml

# Empty OUT writes the committed views; CI sets OUT=build.
OUT ?=

RESULTS = build/test/results
record = if $(2); then echo "PASS $(1)" >> $(RESULTS); else echo "FAIL $(1)" >> $(RESULTS); fi

.PHONY: all views site lvs signoff test unit clean $(CELLS:%=cell-%) $(CELLS:%=lvs-%)

all: views

views: site $(CELLS:%=cell-%)

site:
	$(TCLSH) tcl/kilmaj.tcl site_lef $(OUT)

$(CELLS:%=cell-%): cell-%:
	echo "kilmaj::batch kilmaj::build $* $(OUT)" | $(MAGIC)

lvs: $(CELLS:%=lvs-%)

$(CELLS:%=lvs-%): lvs-%:
	$(TCLSH) tcl/kilmaj.tcl lvs $*

signoff:
	signoff run $(CONFIG)

unit:
	$(TCLSH) tests/all.tcl

# Every step runs even when an earlier one fails, so the tally is whole.
test:
	@rm -rf build/test && mkdir -p build/test
	@$(call record,site,$(MAKE) --no-print-directory site OUT=build)
	@for cell in $(CELLS); do \
	    $(call record,build-$$cell,$(MAKE) --no-print-directory cell-$$cell OUT=build > build/test/build-$$cell.txt 2>&1); \
	    grep '^kilmaj' build/test/build-$$cell.txt; \
	    $(call record,lvs-$$cell,$(TCLSH) tcl/kilmaj.tcl lvs $$cell); \
	done
	@$(call record,signoff,signoff run $(CONFIG))
	@$(TCLSH) tests/all.tcl -results $(RESULTS) || true
	@echo "--- signoff/pending"
	@cat signoff/pending
	@$(TCLSH) tests/tally.tcl $(RESULTS)

clean:
	rm -rf build
