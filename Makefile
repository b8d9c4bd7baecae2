# DITAP top Makefile. Each area keeps its rules in its own .mk file.
SHELL    := /bin/bash
TOP      := $(abspath .)
KIT      ?= ihp-sg13g2
CELL     ?= dfpt_tspc_1
CELLS    := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl)))))
BUILD    := $(TOP)/build
KITDIR   := $(PDK_ROOT)/$(KIT)
CORNERS  := tt ss ff
export KIT PDK_ROOT

.PHONY: all lib test check-kit check-cell help list-cells
all: lib

# The library build: every cell from its sources, then the committed views (views/lef,
# views/cdl from signoff/signoff.mk; views/lib, views/verilog from char/char.mk; views/doc
# from char/sheet/sheet.mk).
lib: check-kit
	$(MAKE) cells-views
	$(MAKE) lib-views
	$(MAKE) doc-views

help:
	@echo "make lib                  build every cell and write views/"
	@echo "make gds|lef|lvsnet|pex CELL=<cell>"
	@echo "make drc|abut|abutkit|lvs|lvsctx|signoff CELL=<cell>   the cell sign-off steps"
	@echo "make test                 rebuild under build/ and run the tests"

list-cells:
	@echo $(CELLS)

# Bad input stops the build before anything is written.
check-kit:
	@if [ "$(KIT)" != "ihp-sg13g2" ]; then echo "ERROR: kit '$(KIT)' is not supported: DITAP is built for ihp-sg13g2 only" >&2; exit 2; fi
	@if [ -z "$(PDK_ROOT)" ] || [ ! -d "$(KITDIR)/libs.ref/sg13g2_stdcell" ]; then echo "ERROR: kit ihp-sg13g2 not found under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; fi

check-cell: check-kit
	@if [ -z "$(filter $(CELL),$(CELLS))" ]; then echo "ERROR: unknown cell '$(CELL)'; cells are: $(CELLS)" >&2; exit 2; fi

include template/template.mk
include signoff/signoff.mk
-include char/char.mk
-include char/sheet/sheet.mk
-include block/block.mk
-include tests/tests.mk
