# The ORFS spine block and its C6 sign-off runs (the DITAP specification, §9 and §10 C6).
# Included by the top Makefile (TOP, BUILD, KIT, KITDIR, CELLS, CORNERS come from there).
#
#   make block-build    block-inputs, then each step below whose outputs are older than its
#                       sources (or missing), in this order:
#     block-inputs      the library LEF and GDS, the cells' CDL, the DITAP Liberty files, the kit CDL
#     block-libread     OpenSTA reads the kit and the DITAP Liberty of each corner -> libread/
#     block-flow        ORFS, platform ihp-sg13g2, Verilog to merged GDS          -> flow/
#     block-sta         per corner: OpenRCX parasitics (openroad), STA (OpenSTA)  -> sta/
#     block-drc         kit DRC (run_drc.py --no_density) of the merged GDS       -> drc/
#     block-lvs         write_cdl (kit CDL, DITAP CDL sources as masters), kit LVS -> lvs/
# All under build/block/. Each step is a file target with its sources as prerequisites: the
# flow's are 6_final.gds, 6_final.v and 6_final.odb; each other step's is <step>.rc, the
# tool's exit code, written last by the step after it emptied its folder, so it stands for
# every output of the step (tests/t/50_block_*.sh name them on their "reads" lines). When
# the flow runs again, build/block/ is emptied first (but for libread/, which does not read
# the flow), so every sign-off step runs again on the new GDS. The exit codes are not
# verdicts: tests/t/50_block_*.sh read the reports with block/*_verdict.*. block-build fails
# only when a step could not run at all (an input missing, the flow failed or timed out).
# build/block/times.txt holds the seconds each step took when it last ran, and the seconds
# of the last block-build that ran a step. Not tracked: the ORFS installation ($FLOW_HOME,
# its platform files) and the tools themselves.

BLOCK_DIR     := $(TOP)/block
BLOCK_RUN     := $(BUILD)/block
BLOCK_FLOW    := $(BLOCK_RUN)/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/ihp-sg13g2/ditap_spine/base
BLOCK_TOPCELL := ditap_spine
# Liberty files of the DITAP cells: the committed views (CI builds the block before it
# characterizes the cells, the DITAP specification, §13). The flow reads the library views
# by the README's lines (block/config.mk): views/lef/ditap.lef, views/lib/*.lib and
# build/views/ditap.gds; block-inputs stops when BLOCK_LIBDIR names another folder, so the
# sign-off STA reads the files the flow read.
BLOCK_LIBDIR  ?= $(TOP)/views/lib
BLOCK_LEF     := $(TOP)/views/lef/ditap.lef
BLOCK_GDS     := $(BUILD)/views/ditap.gds
# Every cell built so far goes into the block (the DITAP specification, §9).
BLOCK_CELLS   := $(CELLS)
BLOCK_KITCDL  := $(KITDIR)/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
BLOCK_KT      := $(KITDIR)/libs.tech/klayout/tech
BLOCK_NCORES  := 4
BLOCK_ENV     := DITAP_TOP=$(TOP) DITAP_CELLS="$(BLOCK_CELLS)" DITAP_LIBDIR=$(BLOCK_LIBDIR) KITDIR=$(KITDIR)
BLOCK_LIBS    := $(BLOCK_LIBDIR)/ditap_typ_1p20V_25C.lib $(BLOCK_LIBDIR)/ditap_slow_1p08V_125C.lib \
                 $(BLOCK_LIBDIR)/ditap_fast_1p32V_m40C.lib
BLOCK_INPUTS  := $(BLOCK_LEF) $(BLOCK_GDS) $(foreach c,$(BLOCK_CELLS),$(TOP)/cells/$(c)/$(c).cdl) \
                 $(BLOCK_LIBS) $(BLOCK_KITCDL)
# The kit Liberty and the OpenRCX rules of each corner, from the table of block/corners.tcl
# (block-inputs fails unless each of the three corners gave both).
BLOCK_KITLIBS := $(foreach n,$(shell awk '$$1 ~ /^(tt|ss|ff)$$/ && $$2 ~ /^\{sg13g2_stdcell_/ {print substr($$2, 2)}' $(BLOCK_DIR)/corners.tcl 2>/dev/null),$(KITDIR)/libs.ref/sg13g2_stdcell/lib/$(n).lib)
BLOCK_RCX     := $(foreach n,$(shell awk '$$1 ~ /^(tt|ss|ff)$$/ && $$4 ~ /\.rules\}$$/ {print substr($$4, 1, length($$4) - 1)}' $(BLOCK_DIR)/corners.tcl 2>/dev/null),$(KITDIR)/libs.tech/librelane/openrcx/$(n))

# The outputs of each step (the file targets) and their sources (prerequisites).
BLOCK_FLOW_OUT   := $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.odb
BLOCK_LIBREAD_RC := $(BLOCK_RUN)/libread.rc
BLOCK_STA_RC     := $(BLOCK_RUN)/sta.rc
BLOCK_DRC_RC     := $(BLOCK_RUN)/drc.rc
BLOCK_LVS_RC     := $(BLOCK_RUN)/lvs.rc
BLOCK_LIBREAD_SRC := $(BLOCK_DIR)/libread.tcl $(BLOCK_DIR)/corners.tcl $(BLOCK_LIBS) $(BLOCK_KITLIBS)
BLOCK_FLOW_SRC := $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/ditap_spine.v $(BLOCK_DIR)/ditap_spine.sdc \
                  $(BLOCK_DIR)/keep.tcl $(BLOCK_DIR)/release.tcl $(BLOCK_LIBS) $(BLOCK_LEF) $(BLOCK_GDS)
BLOCK_STA_SRC  := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.v $(BLOCK_DIR)/extract.tcl \
                  $(BLOCK_DIR)/sta.tcl $(BLOCK_DIR)/corners.tcl $(BLOCK_DIR)/ditap_spine.sdc \
                  $(BLOCK_LIBS) $(BLOCK_KITLIBS) $(BLOCK_RCX)
BLOCK_DRC_SRC  := $(BLOCK_RESULTS)/6_final.gds $(BLOCK_KT)/drc/run_drc.py $(BLOCK_KT)/drc/ihp-sg13g2.drc \
                  $(wildcard $(BLOCK_KT)/drc/rule_decks/*.drc $(BLOCK_KT)/drc/rule_decks/*.json \
                    $(BLOCK_KT)/drc/rule_decks/*/*.drc)
BLOCK_LVS_SRC  := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/cdl.tcl \
                  $(foreach c,$(BLOCK_CELLS),$(TOP)/cells/$(c)/$(c).cdl) $(BLOCK_KITCDL) \
                  $(BLOCK_KT)/lvs/run_lvs.py $(BLOCK_KT)/lvs/sg13g2.lvs $(wildcard $(BLOCK_KT)/lvs/rule_decks/*.lvs)

# $(call block_step,name,command): run a step, put its seconds in times.txt (replacing its
# line of an earlier run), then write its exit code to <name>.rc, last. The make variables
# BLOCK_RAN (the steps run by this make) and BLOCK_T0 (when the first of them started) are
# set as the recipe is expanded, just before the step runs; block-build reads them.
define block_step
$(eval BLOCK_RAN += $(1))$(if $(BLOCK_T0),,$(eval BLOCK_T0 := $(shell date +%s)))t0=$$(date +%s); ( $(2) ); rc=$$?; \
{ grep -v '^$(1) ' $(BLOCK_RUN)/times.txt 2>/dev/null; echo "$(1) $$(( $$(date +%s) - t0 ))"; } > $(BLOCK_RUN)/times.txt.new; \
mv $(BLOCK_RUN)/times.txt.new $(BLOCK_RUN)/times.txt; echo $$rc > $(BLOCK_RUN)/$(1).rc
endef

.PHONY: block-build block-clean block-inputs block-libread block-flow block-sta block-drc block-lvs

# Prerequisites of block-build are made one after the other, in the order written.
.NOTPARALLEL: block-build
block-build: block-inputs $(BLOCK_LIBREAD_RC) $(BLOCK_FLOW_OUT) $(BLOCK_STA_RC) $(BLOCK_DRC_RC) $(BLOCK_LVS_RC)
	@if [ -n "$(strip $(BLOCK_RAN))" ]; then \
	  { grep -v '^block-build ' $(BLOCK_RUN)/times.txt; echo "block-build $$(( $$(date +%s) - $(BLOCK_T0) ))"; } > $(BLOCK_RUN)/times.txt.new \
	    && mv $(BLOCK_RUN)/times.txt.new $(BLOCK_RUN)/times.txt && cat $(BLOCK_RUN)/times.txt; \
	else echo "block-build: every output under $(BLOCK_RUN) is up to date"; fi
block-libread: block-inputs $(BLOCK_LIBREAD_RC)
block-flow: block-inputs $(BLOCK_FLOW_OUT)
block-sta: block-inputs $(BLOCK_STA_RC)
block-drc: block-inputs $(BLOCK_DRC_RC)
block-lvs: block-inputs $(BLOCK_LVS_RC)

# Empties build/block/ (but for other folders in it); no step depends on it.
block-clean: check-kit
	@mkdir -p $(BLOCK_RUN) && cd $(BLOCK_RUN) && rm -rf flow libread sta drc lvs start times.txt times.txt.new *.rc *.log

# A missing input stops the block.
block-inputs: check-kit
	@rc=0; for f in $(BLOCK_INPUTS); do \
	  [ -s $$f ] || { echo "ERROR: block input missing: $$f" >&2; rc=1; }; done; \
	[ -n "$(BLOCK_CELLS)" ] || { echo "ERROR: no DITAP cell to place in the block" >&2; rc=1; }; \
	[ "$(abspath $(BLOCK_LIBDIR))" = "$(TOP)/views/lib" ] || { echo "ERROR: BLOCK_LIBDIR=$(BLOCK_LIBDIR): the flow reads the Liberty files of $(TOP)/views/lib (block/config.mk)" >&2; rc=1; }; \
	for c in $(BLOCK_CELLS); do grep -q "^MACRO $$c$$" $(BLOCK_LEF) 2>/dev/null || { echo "ERROR: $(BLOCK_LEF) has no MACRO $$c" >&2; rc=1; }; done; \
	[ $(words $(BLOCK_KITLIBS)) = 3 ] && [ $(words $(BLOCK_RCX)) = 3 ] || { echo "ERROR: $(BLOCK_DIR)/corners.tcl: 3 kit Liberty files and 3 RC rule files expected, read $(words $(BLOCK_KITLIBS)) and $(words $(BLOCK_RCX))" >&2; rc=1; }; \
	[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "ERROR: FLOW_HOME not set or no ORFS there" >&2; rc=1; }; \
	exit $$rc

$(BLOCK_LIBREAD_RC): $(BLOCK_LIBREAD_SRC) | block-inputs
	@rm -f $@ && rm -rf $(BLOCK_RUN)/libread && mkdir -p $(BLOCK_RUN)/libread
	@$(call block_step,libread,for c in $(CORNERS); do \
	  $(BLOCK_ENV) DITAP_CORNER=$$c timeout 300 sta -no_init -no_splash -exit $(BLOCK_DIR)/libread.tcl \
	    > $(BLOCK_RUN)/libread/$$c.log 2>&1 < /dev/null; echo "$$c $$?" >> $(BLOCK_RUN)/libread/rc; done)

# ORFS in a clean work folder (its own rules do not see a changed DITAP view), as a
# separate make (no flags of this one passed on). build/block/ is emptied first, but for
# libread/ and its lines. A failed flow leaves no 6_final.gds, .v or .odb behind (make
# would take them as made).
$(BLOCK_FLOW_OUT) &: $(BLOCK_FLOW_SRC) | block-inputs
	@mkdir -p $(BLOCK_RUN) && cd $(BLOCK_RUN) && rm -rf flow sta drc lvs start flow.rc sta.rc drc.rc lvs.rc *.log \
	  && { grep '^libread ' times.txt 2>/dev/null; true; } > times.txt.new && mv times.txt.new times.txt
	@mkdir -p $(BLOCK_FLOW)
	@$(call block_step,flow,cd $(BLOCK_FLOW) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(BLOCK_ENV) \
	  TMPDIR=$${TMPDIR:-/tmp} timeout 1800 make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(BLOCK_DIR)/config.mk WORK_HOME=$(BLOCK_FLOW) > $(BLOCK_RUN)/flow.log 2>&1 < /dev/null)
	@rc=$$(cat $(BLOCK_RUN)/flow.rc); if [ "$$rc" != 0 ] || [ ! -s $(BLOCK_RESULTS)/6_final.gds ]; then \
	  rm -f $(BLOCK_FLOW_OUT); \
	  tail -n 30 $(BLOCK_RUN)/flow.log; echo "ERROR: the ORFS flow failed (exit $$rc; $(BLOCK_RUN)/flow.log)" >&2; exit 1; fi

$(BLOCK_STA_RC): $(BLOCK_STA_SRC) | block-inputs
	@rm -f $@ && rm -rf $(BLOCK_RUN)/sta && mkdir -p $(BLOCK_RUN)/sta
	@$(call block_step,sta,for c in $(CORNERS); do \
	  $(BLOCK_ENV) DITAP_CORNER=$$c DITAP_ODB=$(BLOCK_RESULTS)/6_final.odb DITAP_SPEF=$(BLOCK_RUN)/sta/$$c.spef \
	    timeout 300 openroad -no_init -no_splash -exit $(BLOCK_DIR)/extract.tcl \
	    > $(BLOCK_RUN)/sta/$$c.ext.log 2>&1 < /dev/null; echo "extract $$c $$?" >> $(BLOCK_RUN)/sta/rc; \
	  $(BLOCK_ENV) DITAP_CORNER=$$c DITAP_NETLIST=$(BLOCK_RESULTS)/6_final.v DITAP_SPEF=$(BLOCK_RUN)/sta/$$c.spef \
	    timeout 300 sta -no_init -no_splash -exit $(BLOCK_DIR)/sta.tcl \
	    > $(BLOCK_RUN)/sta/$$c.rpt 2>&1 < /dev/null; echo "sta $$c $$?" >> $(BLOCK_RUN)/sta/rc; done)

# The flow's GDS carries pins on <layer>/2 and labels on <layer>/25 (read with KLayout on
# 2026-12-17), so no pin datatype is copied before the kit DRC.
$(BLOCK_DRC_RC): $(BLOCK_DRC_SRC) | block-inputs
	@rm -f $@ && rm -rf $(BLOCK_RUN)/drc && mkdir -p $(BLOCK_RUN)/drc
	@$(call block_step,drc,timeout 1800 python3 $(BLOCK_KT)/drc/run_drc.py --path=$(BLOCK_RESULTS)/6_final.gds \
	  --topcell=$(BLOCK_TOPCELL) --no_density --mp=$(BLOCK_NCORES) --run_dir=$(BLOCK_RUN)/drc \
	  > $(BLOCK_RUN)/drc.log 2>&1 < /dev/null)

$(BLOCK_LVS_RC): $(BLOCK_LVS_SRC) | block-inputs
	@rm -f $@ && rm -rf $(BLOCK_RUN)/lvs && mkdir -p $(BLOCK_RUN)/lvs
	@$(call block_step,lvs,$(BLOCK_ENV) DITAP_ODB=$(BLOCK_RESULTS)/6_final.odb DITAP_KITCDL=$(BLOCK_KITCDL) \
	  DITAP_CDL_OUT=$(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).top.cdl \
	  timeout 300 openroad -no_init -no_splash -exit $(BLOCK_DIR)/cdl.tcl > $(BLOCK_RUN)/lvs/cdl.log 2>&1 < /dev/null \
	  && cat $(BLOCK_KITCDL) $(foreach c,$(BLOCK_CELLS),$(TOP)/cells/$(c)/$(c).cdl) \
	       $(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).top.cdl > $(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).cdl \
	  && timeout 900 python3 $(BLOCK_KT)/lvs/run_lvs.py --layout=$(BLOCK_RESULTS)/6_final.gds \
	     --netlist=$(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).cdl --topcell=$(BLOCK_TOPCELL) \
	     --run_dir=$(BLOCK_RUN)/lvs/run --run_mode=deep > $(BLOCK_RUN)/lvs.log 2>&1 < /dev/null)
