# DITAP characterisation (included by the top Makefile): ngspice benches, Liberty files
# and the Verilog view.
#   make char-build [NETLIST=pex|cdl]   the Liberty files of every corner of the DITAP
#                                        specification, §2, and the Verilog view:
#                                        NETLIST=pex (default, the library's views):
#                                          build/lib/ditap_<corner>.lib, build/verilog/ditap.v
#                                        NETLIST=cdl (the CDL sources, for comparison):
#                                          build/lib-cdl/ditap_<corner>.lib
#   make lib-views                       char-build, then copies build/lib and build/verilog
#                                        into views/lib and views/verilog
#   make char CELL=<cell>                the characterisation results of one cell only
# Runs go to build/char/<NETLIST>/, at most CHAR_JOBS ngspice processes at a time (one
# thread each); char/char.tcl prints per cell and corner how many ngspice runs are done.
# The cells run one after another: their bench folders (<corner>/<bench>) are shared, so
# `make -j` on char-build mixes the runs of two cells (seen 2026-12-18); use CHAR_JOBS.
# Every output here is a file target with its sources as prerequisites, so `make -q` on
# it tells whether it is older than its sources; the results files take the time the run
# started, so a source edited during a run leaves them older than that source.

NETLIST   ?= pex
# ngspice processes at a time: 4, or fewer on a machine with fewer cores
CHAR_JOBS ?= $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -lt 4 ] && echo $$n || echo 4)
CHAR_DIR  := $(BUILD)/char/$(NETLIST)
LIB_DIR   := $(if $(filter cdl,$(NETLIST)),$(BUILD)/lib-cdl,$(BUILD)/lib)
# cells with characterisation data (cells/<cell>/char.tcl)
CHAR_CELLS := $(foreach c,$(CELLS),$(if $(wildcard cells/$(c)/char.tcl),$(c)))
CHAR_SRC  := char/char.tcl $(wildcard char/kinds/*.tcl) char/lib/sim.tcl char/lib/util.tcl char/lib/kitlib.tcl char/corners.txt
LIB_SRC   := char/liberty.tcl char/lib/util.tcl char/lib/kitlib.tcl char/corners.txt
KIT_LIBS  := $(wildcard $(KITDIR)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_*.lib)
# Liberty name of a corner: the kit's sg13g2_stdcell_<x> becomes ditap_<x>
char_libname = $(shell awk '$$1=="$(1)" {sub(/^sg13g2_stdcell_/,"ditap_",$$2); print $$2}' char/corners.txt)
char_net = $(if $(filter pex,$(NETLIST)),$(BUILD)/$(1)/$(1).pex.spice,cells/$(1)/$(1).cdl)
CHAR_LIBS := $(foreach k,$(CORNERS),$(LIB_DIR)/$(call char_libname,$(k)).lib)
CHAR_TYP  := $(LIB_DIR)/$(call char_libname,tt).lib

.PHONY: char char-build lib-views check-netlist check-char

check-netlist:
	@if [ "$(NETLIST)" != "pex" ] && [ "$(NETLIST)" != "cdl" ]; then echo "ERROR: NETLIST='$(NETLIST)': use NETLIST=pex (extracted netlist) or NETLIST=cdl (CDL source)" >&2; exit 2; fi

check-char: check-cell check-netlist
	@if [ ! -f cells/$(CELL)/char.tcl ]; then echo "ERROR: cell '$(CELL)' has no characterisation data (cells/$(CELL)/char.tcl)" >&2; exit 2; fi
	@if [ -z "$(CHAR_CELLS)" ]; then echo "ERROR: no cell has characterisation data" >&2; exit 2; fi
	@for k in $(CORNERS); do awk -v k=$$k '$$1==k {f=1} END {exit !f}' char/corners.txt || { echo "ERROR: corner $$k is not in char/corners.txt" >&2; exit 2; }; done

# results of one cell at every corner (one char.tcl run for all corners)
define CHAR_RULES
$(foreach k,$(CORNERS),$(CHAR_DIR)/$(k)/$(1).res) &: $(call char_net,$(1)) cells/$(1)/char.tcl $(CHAR_SRC) $(KIT_LIBS) | check-char
	@mkdir -p $(CHAR_DIR) && touch $(CHAR_DIR)/.start-$(1)
	tclsh char/char.tcl -cell $(1) -netlist $(call char_net,$(1)) -kitdir $(KITDIR) \
	  -rundir $(CHAR_DIR) -corners "$(CORNERS)" -jobs $(CHAR_JOBS)
	@touch -r $(CHAR_DIR)/.start-$(1) $(foreach k,$(CORNERS),$(CHAR_DIR)/$(k)/$(1).res)
endef
$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_RULES,$(c))))

define LIB_RULES
$(LIB_DIR)/$(call char_libname,$(1)).lib: $(foreach c,$(CHAR_CELLS),$(CHAR_DIR)/$(1)/$(c).res $(BUILD)/$(c)/$(c).lef cells/$(c)/char.tcl) $(LIB_SRC) $(KIT_LIBS) | check-char
	tclsh char/liberty.tcl -corner $(1) -resdir $(CHAR_DIR) -cells "$(CHAR_CELLS)" \
	  -lefdir $(BUILD) -kitdir $(KITDIR) -out $$@
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULES,$(k))))

$(BUILD)/verilog/ditap.v: $(BUILD)/lib/$(call char_libname,tt).lib $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).v) char/verilog.tcl char/lib/libparse.tcl char/lib/util.tcl | check-char
	tclsh char/verilog.tcl -lib $< -cells "$(CHAR_CELLS)" -out $@

char: check-char $(foreach k,$(CORNERS),$(CHAR_DIR)/$(k)/$(CELL).res)

char-build: check-char $(CHAR_LIBS) $(if $(filter pex,$(NETLIST)),$(BUILD)/verilog/ditap.v)

lib-views: check-char
	@if [ "$(NETLIST)" != "pex" ]; then echo "ERROR: NETLIST=$(NETLIST): the library's views are made from the extracted netlist (NETLIST=pex)" >&2; exit 2; fi
	$(MAKE) --no-print-directory char-build
	@mkdir -p views/lib views/verilog
	cp $(CHAR_LIBS) views/lib/
	cp $(BUILD)/verilog/ditap.v views/verilog/ditap.v
