# Cell build (layout, GDS, LEF, netlists) and the cell sign-off steps C1, C2, C3, C7.
# Library views under build/views/: ditap.lef (LEF), ditap.cdl (CDL), ditap.gds (every
# cell's GDS merged, signoff/gds_lib.py; not committed: `make lib` and `make cells-build`
# write it, the ORFS lines of README.md read it from build/views/).
# Per cell, under build/<cell>/:
#   <cell>.mag, <cell>.magic.gds   Magic, from cells/<cell>/<cell>.tcl (template/build_cell.tcl)
#   <cell>.gds                     the GDS with the template's pSD band (template/psd_band.py)
#   <cell>.lef                     Magic's LEF, cleaned (signoff/lef_clean.tcl); Magic
#                                  computes its antenna gate and diffusion areas from the
#                                  layout, lef_clean.tcl writes them as the kit LEF does
#   <cell>.lvs.spice               Magic LVS extraction (M-lines)
#   <cell>.pex.spice               Magic extraction with coupling capacitance (X-lines),
#                                  written only when signoff/pex_check.sh passes it: its
#                                  nets' capacitance within a factor of 2 of an estimate
#                                  from <cell>.gds and the kit's interconnect stack
# Sign-off runs write <run>/verdict.txt and fail the make target on FAIL.

PEX_CHECK_SRC := signoff/pex_check.sh signoff/pex_estimate.py signoff/pex_verdict.py

define CELL_RULES
$(BUILD)/$(1)/$(1).mag $(BUILD)/$(1)/$(1).magic.gds &: cells/$(1)/$(1).tcl template/template.tcl template/build_cell.tcl $(BUILD)/template/kit.tcl
	@mkdir -p $(BUILD)/$(1)
	cd $(BUILD)/$(1) && DITAP_TOP=$(TOP) DITAP_CELL=$(1) DITAP_OUT=$(BUILD)/$(1) \
	  $(MAGIC) $(TOP)/template/build_cell.tcl > $(BUILD)/$(1)/build.out 2>&1 \
	  || { tail -20 $(BUILD)/$(1)/build.out; exit 1; }
	@grep -q '^MAGIC_DRC ' $(BUILD)/$(1)/build.out || { echo "ERROR: Magic build of $(1) did not finish"; tail -20 $(BUILD)/$(1)/build.out; exit 1; }
	@grep '^MAGIC_DRC ' $(BUILD)/$(1)/build.out

$(BUILD)/$(1)/$(1).gds: $(BUILD)/$(1)/$(1).magic.gds template/psd_band.py
	$(PYTHON) template/psd_band.py $(BUILD)/template/kit.tcl $$< $(1) $$@.tmp
	@mv $$@.tmp $$@

$(BUILD)/$(1)/$(1).lef: $(BUILD)/$(1)/$(1).mag signoff/magic_views.tcl signoff/lef_clean.tcl
	cd $(BUILD)/$(1) && DITAP_CELL=$(1) DITAP_OUT=$(BUILD)/$(1) DITAP_VIEW=lef \
	  $(MAGIC) $(TOP)/signoff/magic_views.tcl > $(BUILD)/$(1)/lef.out 2>&1 || { tail $(BUILD)/$(1)/lef.out; exit 1; }
	tclsh signoff/lef_clean.tcl $(1) $(BUILD)/$(1)/$(1).magic.lef $$@

$(BUILD)/$(1)/$(1).lvs.spice: $(BUILD)/$(1)/$(1).mag signoff/magic_views.tcl
	cd $(BUILD)/$(1) && DITAP_CELL=$(1) DITAP_OUT=$(BUILD)/$(1) DITAP_VIEW=lvsnet \
	  $(MAGIC) $(TOP)/signoff/magic_views.tcl > $(BUILD)/$(1)/lvsnet.out 2>&1 || { tail $(BUILD)/$(1)/lvsnet.out; exit 1; }
	@test -s $$@ || { echo "ERROR: no $$@"; exit 1; }

# The extracted netlist is judged before it takes its name: Magic writes
# <cell>.pex.unchecked.spice, signoff/pex_check.sh compares its capacitance with the estimate
# from <cell>.gds (report in <cell>/pex/verdict.txt), and only on PASS is it renamed
# <cell>.pex.spice, which the characterisation, the datasheets, C4 and the independent benches
# read. On FAIL the rule fails and there is no <cell>.pex.spice.
$(BUILD)/$(1)/$(1).pex.spice: $(BUILD)/$(1)/$(1).mag $(BUILD)/$(1)/$(1).gds signoff/magic_views.tcl $(PEX_CHECK_SRC)
	@rm -f $$@ $(BUILD)/$(1)/$(1).pex.unchecked.spice
	cd $(BUILD)/$(1) && DITAP_CELL=$(1) DITAP_OUT=$(BUILD)/$(1) DITAP_VIEW=pex \
	  $(MAGIC) $(TOP)/signoff/magic_views.tcl > $(BUILD)/$(1)/pex.out 2>&1 || { tail $(BUILD)/$(1)/pex.out; exit 1; }
	@test -s $(BUILD)/$(1)/$(1).pex.unchecked.spice || { echo "ERROR: no $(BUILD)/$(1)/$(1).pex.unchecked.spice"; exit 1; }
	@signoff/pex_check.sh $(BUILD)/$(1)/$(1).pex.unchecked.spice $(BUILD)/$(1)/$(1).gds $(1) $(BUILD)/$(1)/pex > /dev/null 2>&1; \
	  rc=$$$$?; tail -n 1 $(BUILD)/$(1)/pex/verdict.txt 2>/dev/null || echo "PEX FAIL $(1): no verdict written"; \
	  if [ $$$$rc -ne 0 ]; then grep '^  FAIL ' $(BUILD)/$(1)/pex/verdict.txt 2>/dev/null | head -n 20; \
	    echo "ERROR: the extracted netlist of $(1) is no extraction with parasitics (report: $(BUILD)/$(1)/pex/verdict.txt); $$@ not written"; exit 1; fi
	@mv $(BUILD)/$(1)/$(1).pex.unchecked.spice $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

CB := $(BUILD)/$(CELL)
.PHONY: gds lef lvsnet pex drc abut abutkit lvs lvsctx signoff cells-build cells-views lef-lib cdl-lib gds-lib
gds:    check-cell $(CB)/$(CELL).gds
lef:    check-cell $(CB)/$(CELL).lef
lvsnet: check-cell $(CB)/$(CELL).lvs.spice
pex:    check-cell $(CB)/$(CELL).pex.spice

# C1: kit DRC of the cell.
drc: gds
	signoff/drc.sh $(CB)/$(CELL).gds $(CELL) $(CB)/drc
# C2: kit DRC of the abutment array (KLayout placement, kit cells around).
abut: gds
	@mkdir -p $(CB)/abut
	$(PYTHON) signoff/abut.py $(KITDIR) $(CB)/$(CELL).gds $(CELL) $(CB)/abut/abut_$(CELL).gds
	signoff/drc.sh $(CB)/abut/abut_$(CELL).gds abut_$(CELL) $(CB)/abut/drc
# C2 in the kit's own abutment arrangement (its libs.qa stdcells script): the cell between
# every 3.78 um kit cell of sg13g2_stdcell, and mirrored between them rotated in the row above.
abutkit: gds
	@mkdir -p $(CB)/abutkit
	$(PYTHON) signoff/abut_kit.py $(KITDIR) $(CB)/$(CELL).gds $(CELL) $(CB)/abutkit/abutkit_$(CELL).gds
	signoff/drc.sh $(CB)/abutkit/abutkit_$(CELL).gds abutkit_$(CELL) $(CB)/abutkit/drc flat
# C3: LVS of the cell against its CDL source, and in context (port order of the .SUBCKT line).
lvs: gds
	signoff/lvs.sh $(CB)/$(CELL).gds cells/$(CELL)/$(CELL).cdl $(CELL) $(CB)/lvs
lvsctx: gds
	@mkdir -p $(CB)/ctx
	$(PYTHON) signoff/lvs_ctx.py $(CB)/$(CELL).gds $(CELL) cells/$(CELL)/$(CELL).cdl cells/$(CELL)/$(CELL).v $(CB)/ctx
	signoff/lvs.sh $(CB)/ctx/ctx_$(CELL).gds $(CB)/ctx/ctx_$(CELL).cdl ctx_$(CELL) $(CB)/ctx/lvs
signoff: drc abut abutkit lvs lvsctx

# Everything the tests read, for every cell (no sign-off runs: the tests run those).
cells-build: check-kit $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds $(BUILD)/$(c)/$(c).lef $(BUILD)/$(c)/$(c).lvs.spice $(BUILD)/$(c)/$(c).pex.spice) lef-lib cdl-lib gds-lib

# Library LEF and CDL regenerated under build/views/; `make lib` copies them to views/.
# The library GDS stays under build/views/ (no GDS is committed).
lef-lib: $(BUILD)/views/ditap.lef
cdl-lib: $(BUILD)/views/ditap.cdl
gds-lib: $(BUILD)/views/ditap.gds
$(BUILD)/views/ditap.lef: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).lef) signoff/lef_lib.tcl
	@mkdir -p $(@D)
	tclsh signoff/lef_lib.tcl $@ $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).lef)
$(BUILD)/views/ditap.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(@D)
	{ echo "* DITAP library CDL: the cells' CDL sources (cells/<cell>/<cell>.cdl), concatenated by make."; \
	  for f in $^; do echo; cat $$f; done; } > $@

$(BUILD)/views/ditap.gds: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds) signoff/gds_lib.py
	@mkdir -p $(@D)
	$(PYTHON) signoff/gds_lib.py $@.tmp $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)
	@mv $@.tmp $@

cells-views: check-kit lef-lib cdl-lib gds-lib
	@mkdir -p views/lef views/cdl
	cp $(BUILD)/views/ditap.lef views/lef/ditap.lef
	cp $(BUILD)/views/ditap.cdl views/cdl/ditap.cdl
-include signoff/extra.mk
