# The ORFS spine block and its C6 sign-off runs (the DITAP specification, §9 and §10 C6).
# Included by the top Makefile (TOP, BUILD, KIT, KITDIR, CELLS, CORNERS come from there).
#
#   make block-build    every step below, after emptying build/block/, in this order:
#     block-inputs      the cells' GDS, LEF and CDL, the DITAP Liberty files, the kit CDL
#     block-libread     OpenSTA reads the kit and the DITAP Liberty of each corner -> libread/
#     block-flow        ORFS, platform ihp-sg13g2, Verilog to merged GDS          -> flow/
#     block-sta         per corner: OpenRCX parasitics (openroad), STA (OpenSTA)  -> sta/
#     block-drc         kit DRC (run_drc.py --no_density) of the merged GDS       -> drc/
#     block-lvs         write_cdl (kit CDL, DITAP CDL sources as masters), kit LVS -> lvs/
# All under build/block/. The tools' exit codes are written to <step>.rc and are not
# verdicts: tests/t/50_block_*.sh read the reports with block/*_verdict.*.
# block-build fails only when a step could not run at all (an input missing, the flow
# failed or timed out). build/block/times.txt holds the seconds each step took.

BLOCK_DIR     := $(TOP)/block
BLOCK_RUN     := $(BUILD)/block
BLOCK_FLOW    := $(BLOCK_RUN)/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/ihp-sg13g2/ditap_spine/base
BLOCK_TOPCELL := ditap_spine
# Liberty files of the DITAP cells: the committed views (CI builds the block before it
# characterizes the cells, the DITAP specification, §13).
BLOCK_LIBDIR  ?= $(TOP)/views/lib
# Every cell built so far goes into the block (the DITAP specification, §9).
BLOCK_CELLS   := $(CELLS)
BLOCK_KITCDL  := $(KITDIR)/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
BLOCK_KT      := $(KITDIR)/libs.tech/klayout/tech
BLOCK_NCORES  := 4
BLOCK_ENV     := DITAP_TOP=$(TOP) DITAP_CELLS="$(BLOCK_CELLS)" DITAP_LIBDIR=$(BLOCK_LIBDIR) KITDIR=$(KITDIR)
BLOCK_LIBS    := $(BLOCK_LIBDIR)/ditap_typ_1p20V_25C.lib $(BLOCK_LIBDIR)/ditap_slow_1p08V_125C.lib \
                 $(BLOCK_LIBDIR)/ditap_fast_1p32V_m40C.lib
BLOCK_INPUTS  := $(foreach c,$(BLOCK_CELLS),$(BUILD)/$(c)/$(c).gds $(BUILD)/$(c)/$(c).lef \
                   $(TOP)/cells/$(c)/$(c).cdl) $(BLOCK_LIBS) $(BLOCK_KITCDL)

# $(call block_step,name,command): run a step, write its seconds and its exit code
define block_step
t0=$$(date +%s); ( $(2) ); rc=$$?; echo "$(1) $$(( $$(date +%s) - t0 ))" >> $(BLOCK_RUN)/times.txt; \
echo $$rc > $(BLOCK_RUN)/$(1).rc
endef

.PHONY: block-build block-clean block-inputs block-libread block-flow block-sta block-drc block-lvs

# Prerequisites of block-build are made one after the other, in the order written.
.NOTPARALLEL: block-build
block-build: block-clean block-sta block-drc block-lvs
	@echo "block-build $$(( $$(date +%s) - $$(cat $(BLOCK_RUN)/start) ))" >> $(BLOCK_RUN)/times.txt
	@cat $(BLOCK_RUN)/times.txt

# Empties build/block/ (but for other folders in it) and notes the start time.
block-clean: check-kit
	@mkdir -p $(BLOCK_RUN) && cd $(BLOCK_RUN) && rm -rf flow libread sta drc lvs start times.txt *.rc *.log
	@date +%s > $(BLOCK_RUN)/start

# A missing input stops the block.
block-inputs: check-kit
	@rc=0; for f in $(BLOCK_INPUTS); do \
	  [ -s $$f ] || { echo "ERROR: block input missing: $$f" >&2; rc=1; }; done; \
	[ -n "$(BLOCK_CELLS)" ] || { echo "ERROR: no DITAP cell to place in the block" >&2; rc=1; }; \
	[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "ERROR: FLOW_HOME not set or no ORFS there" >&2; rc=1; }; \
	exit $$rc

block-libread: block-inputs
	@rm -rf $(BLOCK_RUN)/libread && mkdir -p $(BLOCK_RUN)/libread
	@$(call block_step,libread,for c in $(CORNERS); do \
	  $(BLOCK_ENV) DITAP_CORNER=$$c timeout 300 sta -no_init -no_splash -exit $(BLOCK_DIR)/libread.tcl \
	    > $(BLOCK_RUN)/libread/$$c.log 2>&1 < /dev/null; echo "$$c $$?" >> $(BLOCK_RUN)/libread/rc; done)

# ORFS in a clean work folder (its own rules do not see a changed DITAP view), as a
# separate make (no flags of this one passed on).
block-flow: block-libread
	@rm -rf $(BLOCK_FLOW) && mkdir -p $(BLOCK_FLOW)
	@$(call block_step,flow,cd $(BLOCK_FLOW) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(BLOCK_ENV) \
	  TMPDIR=$${TMPDIR:-/tmp} timeout 1800 make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(BLOCK_DIR)/config.mk WORK_HOME=$(BLOCK_FLOW) > $(BLOCK_RUN)/flow.log 2>&1 < /dev/null)
	@rc=$$(cat $(BLOCK_RUN)/flow.rc); if [ "$$rc" != 0 ] || [ ! -s $(BLOCK_RESULTS)/6_final.gds ]; then \
	  tail -n 30 $(BLOCK_RUN)/flow.log; echo "ERROR: the ORFS flow failed (exit $$rc; $(BLOCK_RUN)/flow.log)" >&2; exit 1; fi

block-sta: block-flow
	@rm -rf $(BLOCK_RUN)/sta && mkdir -p $(BLOCK_RUN)/sta
	@$(call block_step,sta,for c in $(CORNERS); do \
	  $(BLOCK_ENV) DITAP_CORNER=$$c DITAP_ODB=$(BLOCK_RESULTS)/6_final.odb DITAP_SPEF=$(BLOCK_RUN)/sta/$$c.spef \
	    timeout 300 openroad -no_init -no_splash -exit $(BLOCK_DIR)/extract.tcl \
	    > $(BLOCK_RUN)/sta/$$c.ext.log 2>&1 < /dev/null; echo "extract $$c $$?" >> $(BLOCK_RUN)/sta/rc; \
	  $(BLOCK_ENV) DITAP_CORNER=$$c DITAP_NETLIST=$(BLOCK_RESULTS)/6_final.v DITAP_SPEF=$(BLOCK_RUN)/sta/$$c.spef \
	    timeout 300 sta -no_init -no_splash -exit $(BLOCK_DIR)/sta.tcl \
	    > $(BLOCK_RUN)/sta/$$c.rpt 2>&1 < /dev/null; echo "sta $$c $$?" >> $(BLOCK_RUN)/sta/rc; done)

# The flow's GDS carries pins on <layer>/2 and labels on <layer>/25 (read with KLayout on
# 2026-12-17), so no pin datatype is copied before the kit DRC.
block-drc: block-flow
	@rm -rf $(BLOCK_RUN)/drc && mkdir -p $(BLOCK_RUN)/drc
	@$(call block_step,drc,timeout 1800 python3 $(BLOCK_KT)/drc/run_drc.py --path=$(BLOCK_RESULTS)/6_final.gds \
	  --topcell=$(BLOCK_TOPCELL) --no_density --mp=$(BLOCK_NCORES) --run_dir=$(BLOCK_RUN)/drc \
	  > $(BLOCK_RUN)/drc.log 2>&1 < /dev/null)

block-lvs: block-flow
	@rm -rf $(BLOCK_RUN)/lvs && mkdir -p $(BLOCK_RUN)/lvs
	@$(call block_step,lvs,$(BLOCK_ENV) DITAP_ODB=$(BLOCK_RESULTS)/6_final.odb DITAP_KITCDL=$(BLOCK_KITCDL) \
	  DITAP_CDL_OUT=$(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).top.cdl \
	  timeout 300 openroad -no_init -no_splash -exit $(BLOCK_DIR)/cdl.tcl > $(BLOCK_RUN)/lvs/cdl.log 2>&1 < /dev/null \
	  && cat $(BLOCK_KITCDL) $(foreach c,$(BLOCK_CELLS),$(TOP)/cells/$(c)/$(c).cdl) \
	       $(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).top.cdl > $(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).cdl \
	  && timeout 900 python3 $(BLOCK_KT)/lvs/run_lvs.py --layout=$(BLOCK_RESULTS)/6_final.gds \
	     --netlist=$(BLOCK_RUN)/lvs/$(BLOCK_TOPCELL).cdl --topcell=$(BLOCK_TOPCELL) \
	     --run_dir=$(BLOCK_RUN)/lvs/run --run_mode=deep > $(BLOCK_RUN)/lvs.log 2>&1 < /dev/null)
