# ORFS design configuration of the DITAP spine block (the DITAP specification, §9).
# Run by block/block.mk: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>, with
# WORK_HOME under build/block/. block.mk exports DITAP_TOP, DITAP_CELLS (the cells built
# so far) and DITAP_LIBDIR (the folder of the DITAP Liberty files).
BLOCK_DIR := $(DITAP_TOP)/block

export DESIGN_NAME     = ditap_spine
export DESIGN_NICKNAME = ditap_spine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/ditap_spine.v
export SDC_FILE      = $(BLOCK_DIR)/ditap_spine.sdc

# DITAP cells: layout and abstract from build/<cell>/, Liberty per corner.
export ADDITIONAL_LEFS     = $(foreach c,$(DITAP_CELLS),$(DITAP_TOP)/build/$(c)/$(c).lef)
export ADDITIONAL_GDS      = $(foreach c,$(DITAP_CELLS),$(DITAP_TOP)/build/$(c)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(DITAP_LIBDIR)/ditap_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(DITAP_LIBDIR)/ditap_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(DITAP_LIBDIR)/ditap_fast_1p32V_m40C.lib
# The flow's own corners read the platform's copies of the kit Liberty beside these; the
# sign-off STA (block/sta.tcl) reads the kit's files under $PDK_ROOT (block/corners.tcl).
export CORNERS = typ slow fast
# The DITAP cells are placed only where the Verilog instantiates them.
export DONT_USE_CELLS += $(DITAP_CELLS)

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
