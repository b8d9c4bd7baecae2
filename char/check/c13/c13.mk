# DITAP check C13 (the DITAP specification, §10 C13): the characteriser run on the kit's
# sg13g2_dfrbp_1 (the kit's CDL, RESET_B tied high) against the kit's published Liberty
# files at tt and ss. Included from signoff/extra.mk.
#   make e-c13        characterise (char/char.tcl), write the Liberty files
#                     (char/liberty.tcl), compare each corner (compare.tcl), into build/e/c13/:
#                       char/<corner>/sg13g2_dfrbp_1.res, char.log   the ngspice runs
#                       lib/c13_<corner>.lib                        the project's Liberty files
#                       <corner>.txt, <corner>.rc, <corner>.md      comparer output, exit
#                                                                   status, report table
#                       verdict.txt, verdict.rc                     both corners (verdict.sh)
#                       run/char.txt, run/lib_<corner>.txt,         each step's command,
#                       run/compare_<corner>.txt                    start and end date (and
#                                                                   the make command)
#                       points.txt                                  the points run (C13_POINTS)
#                     The verdict is written, not acted on here: tests/t/40_c13_kit.sh
#                     judges it. A missing input or tool, or a failed run, stops the target.
#   make c13-report   reports/char-vs-kit.md from the results in build/e/c13 (report.sh):
#                     the section of the run found there (by its points); the section of a
#                     run of the other points setting is kept as it was written. It does
#                     not run the characterisation.
# C13_POINTS: the kit index points characterised and compared, by position in the kit's
#   templates (char/char.tcl -points, a Tcl dict of the keys slews loads cslews mslews
#   pslews). The default is a fixed subset (the first, middle and last of each 7-point
#   axis, the first and last of each 4-point axis), which CI runs, to stay within the CI
#   time of the DITAP specification, §10 C12; C13_POINTS=all runs every kit index point
#   (about 25 minutes with 2 jobs), into the same folder. points.txt holds the setting and is rewritten only when it
#   changes; it is a prerequisite of every step, so a change of C13_POINTS runs them again
#   (and the comparer checks that each table holds the points the setting selects).
# The results files of a run are dated at the run's start (run/char.start), so that a
# source edited while the run was going makes them stale.
# CHAR_JOBS (char/char.mk) ngspice processes at a time, one thread each.
C13_CELL    := sg13g2_dfrbp_1
C13_CORNERS := tt ss
C13_DIR     := $(BUILD)/e/c13
C13_HERE    := char/check/c13
C13_CFG     := $(C13_HERE)/$(C13_CELL).tcl
C13_KITREF   = $(KITDIR)/libs.ref/sg13g2_stdcell
C13_CDL      = $(C13_KITREF)/cdl/sg13g2_stdcell.cdl
C13_LEF      = $(C13_KITREF)/lef/sg13g2_stdcell.lef
C13_JOBS     = $(or $(CHAR_JOBS),2)
C13_POINTS_CI := slews {1 4 7} loads {1 4 7} cslews {1 4} mslews {1 4} pslews {1 4 7}
C13_POINTS  ?= $(C13_POINTS_CI)
C13_PSTAMP  := $(C13_DIR)/points.txt
# the characteriser's option: none for every point
C13_PTS_OPT  = $(if $(filter all,$(strip $(C13_POINTS))),,-points "$(strip $(C13_POINTS))")
# the make command of the run, for the report (C13_POINTS named unless it is the CI subset)
C13_MAKECMD  = make e-c13 CHAR_JOBS=$(C13_JOBS)$(if $(subst $(strip $(C13_POINTS_CI)),,$(strip $(C13_POINTS))), C13_POINTS=$(if $(filter all,$(strip $(C13_POINTS))),all,'$(strip $(C13_POINTS))'))
# the kit Liberty of a corner (char/corners.txt)
c13_kitlib   = $(C13_KITREF)/lib/$(shell awk '$$1=="$(1)" {print $$2}' char/corners.txt).lib
C13_CHAR_SRC := char/char.tcl $(wildcard char/lib/*.tcl) $(wildcard char/kinds/*.tcl) char/corners.txt $(C13_CFG)
C13_LIB_SRC  := char/liberty.tcl $(wildcard char/lib/*.tcl) char/corners.txt $(C13_CFG)
C13_CMP_SRC  := $(C13_HERE)/compare.tcl char/check/libflat.awk char/corners.txt $(C13_CFG)

.PHONY: e-c13 c13-inputs c13-report c13-points-force

# the points setting: rewritten only when it differs from C13_POINTS (read here when the
# makefile is read; the file then dates the last change of the setting, and `make -q` of a
# result made with the same setting stays true)
c13-points-force:
ifneq ($(strip $(shell cat $(C13_PSTAMP) 2>/dev/null)),$(strip $(C13_POINTS)))
$(C13_PSTAMP): c13-points-force
endif
$(C13_PSTAMP):
	@mkdir -p $(C13_DIR); printf '%s\n' '$(strip $(C13_POINTS))' > $@.tmp; mv $@.tmp $@; \
	  echo "e-c13: points $(strip $(C13_POINTS))"

c13-inputs: check-kit
	@rc=0; for f in $(C13_CDL) $(C13_LEF) $(foreach k,$(C13_CORNERS),$(call c13_kitlib,$(k))) $(C13_CFG); do \
	  [ -f $$f ] || { echo "ERROR: e-c13: $$f is missing" >&2; rc=1; }; done; \
	for t in ngspice tclsh awk; do \
	  command -v $$t > /dev/null || { echo "ERROR: e-c13: $$t not found" >&2; rc=1; }; done; \
	exit $$rc

$(foreach k,$(C13_CORNERS),$(C13_DIR)/char/$(k)/$(C13_CELL).res) &: $(C13_CHAR_SRC) $(C13_PSTAMP) | c13-inputs
	@mkdir -p $(C13_DIR)/char $(C13_DIR)/run
	@cmd='tclsh char/char.tcl -cell $(C13_CELL) -cfg $(C13_CFG) -netlist $(C13_CDL) -kitdir $(KITDIR) -rundir $(C13_DIR)/char -corners "$(C13_CORNERS)" -jobs $(C13_JOBS) $(C13_PTS_OPT)'; \
	  echo "$$cmd"; \
	  { echo "make: $(C13_MAKECMD)"; echo "command: $$cmd"; echo "started: $$(date '+%Y-%m-%d %H:%M:%S %Z')"; } > $(C13_DIR)/run/char.txt; \
	  touch $(C13_DIR)/run/char.start; \
	  eval "$$cmd" > $(C13_DIR)/char.log 2>&1; rc=$$?; \
	  echo "ended: $$(date '+%Y-%m-%d %H:%M:%S %Z'), exit $$rc" >> $(C13_DIR)/run/char.txt; \
	  if [ $$rc -ne 0 ]; then tail -n 20 $(C13_DIR)/char.log >&2; echo "ERROR: e-c13: char.tcl failed (exit $$rc), log $(C13_DIR)/char.log" >&2; exit 1; fi; \
	  touch -r $(C13_DIR)/run/char.start $(foreach k,$(C13_CORNERS),$(C13_DIR)/char/$(k)/$(C13_CELL).res)

define C13_RULES
$(C13_DIR)/lib/c13_$(1).lib: $(C13_DIR)/char/$(1)/$(C13_CELL).res $(C13_LIB_SRC) | c13-inputs
	@mkdir -p $(C13_DIR)/lib $(C13_DIR)/run
	@cmd='tclsh char/liberty.tcl -corner $(1) -resdir $(C13_DIR)/char -cells $(C13_CELL) -cfg $(C13_CFG) -lef $(C13_LEF) -kitdir $(KITDIR) -out $$@'; \
	  echo "$$$$cmd"; \
	  { echo "command: $$$$cmd"; echo "started: $$$$(date '+%Y-%m-%d %H:%M:%S %Z')"; } > $(C13_DIR)/run/lib_$(1).txt; \
	  eval "$$$$cmd" || { rm -f $$@; echo "ERROR: e-c13: liberty.tcl failed at $(1)" >&2; exit 1; }
$(C13_DIR)/$(1).txt: $(C13_DIR)/lib/c13_$(1).lib $(C13_CMP_SRC) $(C13_PSTAMP) | c13-inputs
	@mkdir -p $(C13_DIR)/run
	@cmd='tclsh $(C13_HERE)/compare.tcl -cfg $(C13_CFG) -points "$(strip $(C13_POINTS))" -md $(C13_DIR)/$(1).md $(C13_DIR)/lib/c13_$(1).lib $(call c13_kitlib,$(1)) $(C13_CELL) $(1)'; \
	  { echo "command: $$$$cmd"; echo "started: $$$$(date '+%Y-%m-%d %H:%M:%S %Z')"; } > $(C13_DIR)/run/compare_$(1).txt; \
	  eval "$$$$cmd" > $$@.tmp 2>&1; echo $$$$? > $(C13_DIR)/$(1).rc; mv $$@.tmp $$@; \
	  grep -E '^C13 (PASS|FAIL) ' $$@ || tail -n 3 $$@
endef
$(foreach k,$(C13_CORNERS),$(eval $(call C13_RULES,$(k))))

e-c13: $(foreach k,$(C13_CORNERS),$(C13_DIR)/$(k).txt) $(C13_PSTAMP)
	@bash $(C13_HERE)/verdict.sh $(C13_DIR) "$(C13_CORNERS)" > $(C13_DIR)/verdict.txt; \
	  echo $$? > $(C13_DIR)/verdict.rc; cat $(C13_DIR)/verdict.txt

c13-report:
	bash $(C13_HERE)/report.sh $(C13_DIR) "$(C13_CORNERS)" reports/char-vs-kit.md
