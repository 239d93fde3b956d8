# ---------------------------------------------------------------------------
# config.mk      ORFS configuration of scstick_block on ihp-sg13g2
# ---------------------------------------------------------------------------

export SCSTICK_ROOT   ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = scstick_block
export DESIGN_NICKNAME = scstick_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(SCSTICK_ROOT)/block/scstick_block.v
export SDC_FILE        = $(SCSTICK_ROOT)/block/constraint.sdc

# scstick cells, as built
export ADDITIONAL_LEFS      = $(SCSTICK_ROOT)/build/lef/ddff_1.lef $(SCSTICK_ROOT)/build/lef/ddff_slp_1.lef \
                              $(SCSTICK_ROOT)/build/lef/dice_ddff_1.lef
export ADDITIONAL_GDS       = $(SCSTICK_ROOT)/build/gds/ddff_1.gds $(SCSTICK_ROOT)/build/gds/ddff_slp_1.gds \
                              $(SCSTICK_ROOT)/build/gds/dice_ddff_1.gds
export ADDITIONAL_TYP_LIBS  = $(SCSTICK_ROOT)/build/lib/tt/scstick_tt.lib
export ADDITIONAL_SLOW_LIBS = $(SCSTICK_ROOT)/build/lib/ss/scstick_ss.lib
export ADDITIONAL_FAST_LIBS = $(SCSTICK_ROOT)/build/lib/ff/scstick_ff.lib
export CORNERS              = slow fast

# The platform's pdn.tcl puts its ring 16.5 um outside the core, so the core
# lies 20.16 um (x) and 22.68 um (y) inside the die, on the site and row grid.
export DIE_AREA  = 0 0 160.32 158.76
export CORE_AREA = 20.16 22.68 140.16 136.08

export MAKE_TRACKS   = $(SCSTICK_ROOT)/block/make_tracks.tcl
export PLACE_DENSITY = 0.60

# Decap cells break M1.b in the kit's DRC, so rows are filled with fill cells only.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
