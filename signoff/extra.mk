# Extracted-netlist simulation (C4), kit-cell XOR (C11) and device counts (§6) of the DITAP
# specification, §10 and §6. Included from signoff/signoff.mk.
#   make e-build          all three for every cell of E_CELLS, into build/e/ (the tests read it)
#   make list-e-cells     prints E_CELLS (the tests loop over it)
#   make e-c4 CELL=c      C4 of one cell: build/e/c4/<c>/ and <c>.txt (tt and ss at once,
#                         one ngspice thread each): the cell's Verilog model (bench model),
#                         the committed library Verilog view views/verilog/ditap.v (bench
#                         view) and the regenerated one build/verilog/ditap.v (bench
#                         viewbuild) against the extracted netlist; the active clock edge
#                         from the cell's characterisation data cells/<c>/char.tcl
#   make e-c11 CELL=c     C11 of one cell: build/e/c11/<c>.txt
#   make e-devcount CELL=c   device counts of one cell: build/e/devcount/<c>.txt
# Inputs, made by cells-build: build/<c>/<c>.gds, <c>.lvs.spice, <c>.pex.spice; by
# char-build: build/verilog/ditap.v; and the sources cells/<c>/<c>.v, <c>.cdl, char.tcl and
# views/verilog/ditap.v. A missing input or tool stops the target with an error (a check
# that can't run fails). Both Verilog views are run: the committed one is the file a user
# simulates, the regenerated one is what the current sources give; both are prerequisites,
# so a C4 result older than either is out of date for make (and for the tests' "reads"
# lines), and the comparer refuses a run whose compiled text differs from the file now. A gate's verdict is written beside its output (<c>.rc, 0 on
# PASS), not acted on here: tests/t/40_*.sh judge it.
# Each <c>.txt is a file target with its sources as prerequisites (the cell's outputs and
# sources, the step's scripts, the kit files it reads), written last by its step (after <c>.rc
# and, for C4, the run folder build/e/c4/<c>/), so that it stands for all of the step's
# outputs: a step runs again only when one of them changed, and the tests name these files
# on their "reads" lines.
# Every cell: a cell without characterisation data (whose active clock edge C4 cannot know)
# or without a module in the Verilog view fails C4; it is never left out.
E_CELLS ?= $(CELLS)
E_DIR   := $(BUILD)/e
E_C4_VIEWS := views/verilog/ditap.v $(BUILD)/verilog/ditap.v
E_C4_SRC  := $(wildcard signoff/cosim/*.sh signoff/cosim/*.tcl signoff/cosim/*.v) char/corners.txt \
             $(KITDIR)/libs.tech/ngspice/models/cornerMOSlv.lib $(KITDIR)/libs.tech/ngspice/osdi/psp103.osdi \
             $(KITDIR)/libs.tech/ngspice/osdi/psp103_nqs.osdi $(KITDIR)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
E_C11_SRC := signoff/xor_kit.py $(KITDIR)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
E_DEV_SRC := signoff/devcount.tcl signoff/cosim/spicenet.tcl

# A step writes its output to <c>.txt.tmp, then its exit code to <c>.rc, then moves the output
# to <c>.txt: a step stopped half-way leaves no <c>.txt newer than its sources.
define E_RULES
.PHONY: e-inputs-$(1) e-c4-$(1) e-c11-$(1) e-devcount-$(1)
e-inputs-$(1): check-kit
	@rc=0; for f in $(BUILD)/$(1)/$(1).gds $(BUILD)/$(1)/$(1).lvs.spice $(BUILD)/$(1)/$(1).pex.spice \
	    cells/$(1)/$(1).v cells/$(1)/$(1).cdl cells/$(1)/char.tcl $(E_C4_VIEWS); do \
	  [ -f $$$$f ] || { echo "ERROR: e-build: $$$$f is missing" >&2; rc=1; }; done; \
	for t in ngspice iverilog vvp tclsh; do \
	  command -v $$$$t > /dev/null || { echo "ERROR: e-build: $$$$t not found" >&2; rc=1; }; done; \
	[ -x "$$$${PYTHON_EXE:-}" ] || { echo "ERROR: e-build: PYTHON_EXE is not a program" >&2; rc=1; }; \
	exit $$$$rc
$(E_DIR)/c4/$(1).txt: $(BUILD)/$(1)/$(1).pex.spice cells/$(1)/$(1).v cells/$(1)/$(1).cdl cells/$(1)/char.tcl \
    $(E_C4_VIEWS) $(E_C4_SRC) | e-inputs-$(1)
	@rm -f $$@ && mkdir -p $(E_DIR)/c4
	@bash signoff/cosim/c4.sh -char cells/$(1)/char.tcl -view view=views/verilog/ditap.v \
	  -view viewbuild=$(BUILD)/verilog/ditap.v $(1) $(BUILD)/$(1)/$(1).pex.spice cells/$(1)/$(1).v \
	  $(E_DIR)/c4/$(1) cells/$(1)/$(1).cdl > $$@.tmp 2>&1; \
	  echo $$$$? > $(E_DIR)/c4/$(1).rc; mv $$@.tmp $$@; cat $$@
$(E_DIR)/c11/$(1).txt: $(BUILD)/$(1)/$(1).gds $(E_C11_SRC) | e-inputs-$(1)
	@rm -f $$@ && mkdir -p $(E_DIR)/c11
	@"$$$$PYTHON_EXE" signoff/xor_kit.py $(BUILD)/$(1)/$(1).gds $(1) > $$@.tmp 2>&1; \
	  echo $$$$? > $(E_DIR)/c11/$(1).rc; mv $$@.tmp $$@; cat $$@
$(E_DIR)/devcount/$(1).txt: $(BUILD)/$(1)/$(1).lvs.spice $(E_DEV_SRC) | e-inputs-$(1)
	@rm -f $$@ && mkdir -p $(E_DIR)/devcount
	@tclsh signoff/devcount.tcl $(BUILD)/$(1)/$(1).lvs.spice $(1) > $$@.tmp 2>&1; \
	  echo $$$$? > $(E_DIR)/devcount/$(1).rc; mv $$@.tmp $$@; cat $$@
e-c4-$(1): $(E_DIR)/c4/$(1).txt
e-c11-$(1): $(E_DIR)/c11/$(1).txt
e-devcount-$(1): $(E_DIR)/devcount/$(1).txt
endef
$(foreach c,$(sort $(CELLS) $(E_CELLS)),$(eval $(call E_RULES,$(c))))

.PHONY: e-build e-c4 e-c11 e-devcount list-e-cells
list-e-cells:
	@echo $(E_CELLS)
e-build: $(foreach c,$(E_CELLS),e-devcount-$(c) e-c11-$(c) e-c4-$(c)) e-c13 e-energy
e-c4: check-cell e-c4-$(CELL)
e-c11: check-cell e-c11-$(CELL)
e-devcount: check-cell e-devcount-$(CELL)
include char/check/c13/c13.mk
include char/check/energy/energy.mk
