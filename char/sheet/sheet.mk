# DITAP datasheets (included by the top Makefile after char/char.mk): one page per flop
# (the DITAP specification, §5 and §7) with its plot.
#   make sheet-build    for every cell whose characterisation data is of the kind flop:
#                         build/sheet/<cell>/sheet.res   the datasheet runs (char/sheet/runs.tcl:
#                                                        the output ripple with D
#                                                        pulses, energy per clock edge and per
#                                                        data bit) on the extracted netlist
#                         build/doc/<cell>.md            the page (char/sheet/page.tcl), from
#                         build/doc/<cell>_clkq.svg      those runs, the characterisation results
#                                                        (build/char/pex), the Liberty files
#                                                        (build/lib) and the LEF
#   make doc-views      sheet-build, then copies build/doc into views/doc (`make lib` runs it)
# Runs go to build/sheet/<cell>/run/, at most SHEET_JOBS ngspice processes at a time (one
# thread each). Every output is a file target with its sources as prerequisites; the
# results file takes the time its run started, so a source edited during the run leaves it
# older than that source.

# ngspice processes at a time: 2, or 1 on a machine with one core
SHEET_JOBS  ?= $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -lt 2 ] && echo $$n || echo 2)
SHEET_DIR   := $(BUILD)/sheet
DOC_DIR     := $(BUILD)/doc
SHEET_RES   := $(BUILD)/char/pex
SHEET_LIB   := $(BUILD)/lib
# cells with a datasheet: characterisation data of the kind flop
SHEET_CELLS := $(foreach c,$(CHAR_CELLS),$(if $(shell grep -qE '^[[:space:]]*kind[[:space:]]+flop[[:space:]]*$$' cells/$(c)/char.tcl && echo y),$(c)))
SHEET_RUN_SRC  := char/sheet/runs.tcl char/sheet/benches.tcl char/sheet/reduce.tcl char/kinds/flop.tcl \
                  char/lib/sim.tcl char/lib/util.tcl char/lib/kitlib.tcl char/corners.txt
SHEET_PAGE_SRC := char/sheet/page.tcl char/sheet/reduce.tcl char/lib/util.tcl char/lib/kitlib.tcl \
                  char/lib/libparse.tcl char/corners.txt
SHEET_LIBS  := $(foreach k,$(CORNERS),$(SHEET_LIB)/$(call char_libname,$(k)).lib)
SHEET_DOCS  := $(foreach c,$(SHEET_CELLS),$(DOC_DIR)/$(c).md $(DOC_DIR)/$(c)_clkq.svg)

.PHONY: sheet-build doc-views check-sheet

check-sheet: check-kit
	@if [ "$(NETLIST)" != "pex" ]; then echo "ERROR: NETLIST=$(NETLIST): the datasheets are made from the extracted netlist (NETLIST=pex)" >&2; exit 2; fi
	@if [ -z "$(SHEET_CELLS)" ]; then echo "ERROR: no cell has characterisation data of the kind flop (cells/<cell>/char.tcl)" >&2; exit 2; fi

define SHEET_RULES
$(SHEET_DIR)/$(1)/sheet.res: $(BUILD)/$(1)/$(1).pex.spice cells/$(1)/char.tcl $(SHEET_RUN_SRC) | check-sheet
	@mkdir -p $(SHEET_DIR)/$(1) && touch $(SHEET_DIR)/$(1)/.start
	tclsh char/sheet/runs.tcl -cell $(1) -netlist $(BUILD)/$(1)/$(1).pex.spice -kitdir $(KITDIR) \
	  -rundir $(SHEET_DIR)/$(1)/run -out $$@ -jobs $(SHEET_JOBS)
	@touch -r $(SHEET_DIR)/$(1)/.start $$@

$(DOC_DIR)/$(1).md $(DOC_DIR)/$(1)_clkq.svg &: $(SHEET_DIR)/$(1)/sheet.res $(foreach k,$(CORNERS),$(SHEET_RES)/$(k)/$(1).res) \
    $(SHEET_LIBS) $(BUILD)/$(1)/$(1).lef cells/$(1)/char.tcl cells/$(1)/$(1).cdl $(SHEET_PAGE_SRC) | check-sheet
	tclsh char/sheet/page.tcl -cell $(1) -sheet $(SHEET_DIR)/$(1)/sheet.res -resdir $(SHEET_RES) \
	  -libdir $(SHEET_LIB) -lef $(BUILD)/$(1)/$(1).lef -out $(DOC_DIR)/$(1).md
endef
$(foreach c,$(SHEET_CELLS),$(eval $(call SHEET_RULES,$(c))))

sheet-build: check-sheet $(SHEET_DOCS)

doc-views: check-sheet
	$(MAKE) --no-print-directory sheet-build
	@mkdir -p views/doc
	cp $(SHEET_DOCS) views/doc/
