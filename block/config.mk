# ORFS design configuration of the DITAP spine block (the DITAP specification, §9).
# Run by block/block.mk: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>, with
# WORK_HOME under build/block/. block.mk exports DITAP_TOP (the repository folder; the
# Liberty folder and cells it also exports are for its sign-off scripts).
BLOCK_DIR := $(DITAP_TOP)/block

export DESIGN_NAME     = ditap_spine
export DESIGN_NICKNAME = ditap_spine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/ditap_spine.v
export SDC_FILE      = $(BLOCK_DIR)/ditap_spine.sdc

# DITAP cells: the library views, by the lines that README.md gives a user ("Using the
# library in OpenROAD-flow-scripts"); tests/t/00_readme_orfs.sh fails when they differ.
# The library LEF and Liberty files are the committed views/, the GDS is the library GDS
# that `make lib` (and `make cells-build`) writes under build/views/.
DITAP_HOME := $(DITAP_TOP)
export ADDITIONAL_LEFS      += $(DITAP_HOME)/views/lef/ditap.lef
export ADDITIONAL_TYP_LIBS  += $(DITAP_HOME)/views/lib/ditap_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(DITAP_HOME)/views/lib/ditap_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(DITAP_HOME)/views/lib/ditap_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       += $(DITAP_HOME)/build/views/ditap.gds
export DONT_USE_CELLS       += $(shell sed -n 's/^MACRO //p' $(DITAP_HOME)/views/lef/ditap.lef)
# The flow's own corners read the platform's copies of the kit Liberty beside these; the
# sign-off STA (block/sta.tcl) reads the kit's files under $PDK_ROOT (block/corners.tcl).
export CORNERS = typ slow fast

# A core of 60 um by 60 um: the platform's power grid needs a core of about 54 um or more
# (the toolchain notes).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Fill cells only (the platform's default list also holds the kit's decap cells).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep the delay line: set_dont_touch before floorplan, released for the power hook-up,
# set again after it (block/keep.tcl, block/release.tcl).
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)/release.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)/keep.tcl

# Fixed seed of the detailed router (the flow's only seed); 4 of the machine's cores.
export OR_SEED   = 42
export NUM_CORES = 4
