# ORFS configuration of lm_block: the kit's platform, plus link-muller's views.
# Run out of tree (see the Makefile's `block` target):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flows/block/config.mk LM_ROOT=$PWD LM_LIB=$PWD/build/lib ...
# A design of your own takes the same five ADDITIONAL_* lines.
LM_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LM_LIB  ?= $(LM_ROOT)/build/lib

export DESIGN_NAME     = lm_block
export DESIGN_NICKNAME = lm_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LM_ROOT)/flows/block/lm_block.v
export SDC_FILE      = $(LM_ROOT)/flows/block/constraint.sdc

# link-muller: abstract, layout, and Liberty at the three corners the platform
# times (on ihp-sg13g2 plain ADDITIONAL_LIBS is not read).
export ADDITIONAL_LEFS      = $(LM_ROOT)/library/link_muller.lef
export ADDITIONAL_GDS       = $(LM_LIB)/link_muller.gds
export ADDITIONAL_TYP_LIBS  = $(LM_ROOT)/library/link_muller_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(LM_ROOT)/library/link_muller_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(LM_ROOT)/library/link_muller_fast_1p32V_m40C.lib

# Fill cells only: sg13g2_decap_* beside some kit cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's power ring wants a core of about 100 um.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.35

export OR_SEED = 1
