# DITAP characterisation (included by the top Makefile): ngspice benches, Liberty files
# and the Verilog view.
#   make char-build [NETLIST=pex|cdl]   build/lib/ditap_<corner>.lib (each corner of the
#                                        DITAP specification, §2) and build/verilog/ditap.v
#   make lib-views                       char-build, then copies them into views/lib and
#                                        views/verilog
#   make char CELL=<cell>                the characterisation results of one cell only
# NETLIST=pex (default) characterises build/<cell>/<cell>.pex.spice (make pex); NETLIST=cdl
# the CDL source. Runs go to build/char/<NETLIST>/, at most CHAR_JOBS ngspice processes at
# a time (one thread each). The Liberty files in build/lib are from the last NETLIST made.

NETLIST   ?= pex
# ngspice processes at a time: 4, or fewer on a machine with fewer cores
CHAR_JOBS ?= $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -lt 4 ] && echo $$n || echo 4)
CHAR_DIR  := $(BUILD)/char/$(NETLIST)
# cells with characterisation data (char/cells/<cell>.tcl)
CHAR_CELLS := $(foreach c,$(CELLS),$(if $(wildcard char/cells/$(c).tcl),$(c)))
CHAR_SRC  := char/char.tcl char/lib/sim.tcl char/lib/util.tcl char/lib/kitlib.tcl char/corners.txt
LIB_SRC   := char/liberty.tcl char/lib/util.tcl char/lib/kitlib.tcl char/corners.txt
# Liberty name of a corner: the kit's sg13g2_stdcell_<x> becomes ditap_<x>
char_libname = $(shell awk '$$1=="$(1)" {sub(/^sg13g2_stdcell_/,"ditap_",$$2); print $$2}' char/corners.txt)
char_net = $(if $(filter pex,$(NETLIST)),$(BUILD)/$(1)/$(1).pex.spice,cells/$(1)/$(1).cdl)
CHAR_LIBS := $(foreach k,$(CORNERS),$(BUILD)/lib/$(call char_libname,$(k)).lib)
CHAR_TYP  := $(BUILD)/lib/$(call char_libname,tt).lib

.PHONY: char char-build lib-views check-netlist check-char FORCE

check-netlist:
	@if [ "$(NETLIST)" != "pex" ] && [ "$(NETLIST)" != "cdl" ]; then echo "ERROR: NETLIST='$(NETLIST)': use NETLIST=pex (extracted netlist) or NETLIST=cdl (CDL source)" >&2; exit 2; fi

check-char: check-cell check-netlist
	@if [ ! -f char/cells/$(CELL).tcl ]; then echo "ERROR: cell '$(CELL)' has no characterisation data (char/cells/$(CELL).tcl)" >&2; exit 2; fi
	@if [ -z "$(CHAR_CELLS)" ]; then echo "ERROR: no cell has characterisation data" >&2; exit 2; fi
	@for k in $(CORNERS); do awk -v k=$$k '$$1==k {f=1} END {exit !f}' char/corners.txt || { echo "ERROR: corner $$k is not in char/corners.txt" >&2; exit 2; }; done

# results of one cell at every corner (one char.tcl run for all corners)
define CHAR_RULES
$(foreach k,$(CORNERS),$(CHAR_DIR)/$(k)/$(1).res) &: $(call char_net,$(1)) char/cells/$(1).tcl $(CHAR_SRC) | check-char
	@mkdir -p $(CHAR_DIR)
	tclsh char/char.tcl -cell $(1) -netlist $(call char_net,$(1)) -kitdir $(KITDIR) \
	  -rundir $(CHAR_DIR) -corners "$(CORNERS)" -jobs $(CHAR_JOBS)
endef
$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_RULES,$(c))))

# which netlist the Liberty files in build/lib were made from (rewritten only on a change)
$(BUILD)/lib/netlist.kind: FORCE | check-char
	@mkdir -p $(@D)
	@echo "$(NETLIST)" | cmp -s - $@ || echo "$(NETLIST)" > $@

define LIB_RULES
$(BUILD)/lib/$(call char_libname,$(1)).lib: $(foreach c,$(CHAR_CELLS),$(CHAR_DIR)/$(1)/$(c).res $(BUILD)/$(c)/$(c).lef) $(LIB_SRC) $(foreach c,$(CHAR_CELLS),char/cells/$(c).tcl) $(BUILD)/lib/netlist.kind | check-char
	tclsh char/liberty.tcl -corner $(1) -resdir $(CHAR_DIR) -cells "$(CHAR_CELLS)" \
	  -lefdir $(BUILD) -kitdir $(KITDIR) -out $$@
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULES,$(k))))

$(BUILD)/verilog/ditap.v: $(CHAR_TYP) $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).v) char/verilog.tcl char/lib/libparse.tcl char/lib/util.tcl | check-char
	tclsh char/verilog.tcl -lib $(CHAR_TYP) -cells "$(CHAR_CELLS)" -out $@

char: check-char $(foreach k,$(CORNERS),$(CHAR_DIR)/$(k)/$(CELL).res)

char-build: check-char $(CHAR_LIBS) $(BUILD)/verilog/ditap.v

lib-views: char-build
	@mkdir -p views/lib views/verilog
	cp $(CHAR_LIBS) views/lib/
	cp $(BUILD)/verilog/ditap.v views/verilog/ditap.v
