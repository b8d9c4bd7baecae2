# DITAP energy check (the DITAP specification, §5: total energy from OpenSTA with the Liberty
# file agrees with ngspice on the extracted netlist within 10 % on a fixed-seed random
# stimulus). Included from signoff/extra.mk.
#   make e-energy     char/check/energy/run.tcl into build/e/energy/, for every
#                     characterised cell (cells/<cell>/char.tcl) at every corner of the
#                     specification §2 (each Liberty source: views/lib and build/lib) and,
#                     beside them, the kit's sg13g2_dfrbp_1 at tt and ss:
#                       <design>/<corner>/sim.vcd          the activity (Icarus Verilog)
#                       <design>/<corner>/sta_<src>.tcl .rpt  OpenSTA script and report
#                       <design>/<corner>/deck.spice spice.out  ngspice deck and output
#                       <design>/<corner>/results.txt      figures and their split
#                       sg13g2_dfrbp_1/extract/            the kit cell's Magic extraction
#                                                          (measurement only)
#                       summary.txt                        ratios and verdict lines
#                       summary.rc                         run.tcl's exit status (0 PASS)
#                       command.txt energy.log             the command, start and end date;
#                                                          its output
#                     The verdict is written, not acted on here: tests/t/40_energy.sh judges
#                     it (char/check/energy/judge.tcl). A missing tool, input netlist, Verilog
#                     view or specification stops the target (run.tcl exit 2); a missing
#                     Liberty file is a failed line of the summary.
# Inputs, not rebuilt here: build/<cell>/<cell>.pex.spice of each (make pex), the Liberty
# files views/lib/ and build/lib/ (make char-build), views/verilog/ditap.v, the kit; the
# specification from DITAP_SPEC, else beside the repository (../shared/spec).
# E_ENERGY_JOBS ngspice processes at a time (1 or 2), one thread each.
E_ENERGY_DIR  := $(BUILD)/e/energy
E_ENERGY_SPEC ?= $(or $(DITAP_SPEC),$(TOP)/../shared/spec/ditap-specification.md)
E_ENERGY_JOBS ?= 2

# The run is a file target: summary.rc, written last, stands for every output of the run,
# with the sources of the run as prerequisites (so that `make -q` tells a stale result).
E_ENERGY_LIBS := $(shell awk '!/^\#/ && NF == 5 { sub(/^sg13g2_stdcell_/, "ditap_", $$2); print $$2 ".lib" }' char/corners.txt)
E_ENERGY_CELLS := $(patsubst cells/%/char.tcl,%,$(wildcard cells/*/char.tcl))
E_ENERGY_SRC  := $(wildcard char/check/energy/*.tcl char/check/energy/*.v) char/check/energy/energy.mk char/corners.txt \
                 $(foreach c,$(E_ENERGY_CELLS),$(BUILD)/$(c)/$(c).pex.spice cells/$(c)/char.tcl) views/verilog/ditap.v \
                 $(addprefix views/lib/,$(E_ENERGY_LIBS)) $(addprefix $(BUILD)/lib/,$(E_ENERGY_LIBS)) \
                 $(wildcard $(KITDIR)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(KITDIR)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib) \
                 $(wildcard $(KITDIR)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(KITDIR)/libs.ref/sg13g2_stdcell/verilog/*.v)

.PHONY: e-energy
e-energy: $(E_ENERGY_DIR)/summary.rc

$(E_ENERGY_DIR)/summary.rc: $(E_ENERGY_SRC) | check-kit
	@rm -f $@ && mkdir -p $(E_ENERGY_DIR)
	@cmd='tclsh char/check/energy/run.tcl all -out $(E_ENERGY_DIR) -top $(TOP) -build $(BUILD) -spec $(E_ENERGY_SPEC) -jobs $(E_ENERGY_JOBS)'; \
	  echo "$$cmd"; \
	  { echo "command: $$cmd"; echo "started: $$(date '+%Y-%m-%d %H:%M:%S %Z')"; } > $(E_ENERGY_DIR)/command.txt; \
	  eval "$$cmd" > $(E_ENERGY_DIR)/energy.log 2>&1; rc=$$?; \
	  echo "ended: $$(date '+%Y-%m-%d %H:%M:%S %Z'), exit $$rc" >> $(E_ENERGY_DIR)/command.txt; \
	  cat $(E_ENERGY_DIR)/energy.log; \
	  if [ $$rc -ge 2 ]; then echo "ERROR: e-energy: run.tcl could not run (exit $$rc), log $(E_ENERGY_DIR)/energy.log" >&2; exit 1; fi; \
	  echo $$rc > $@
