# ORFS configuration of the dual-rail adders (flows/adder/lm_adder.v), built
# two ways from the same RTL:
#   LM_VARIANT=ours  the C-elements are link-muller's lm_c2_1
#   LM_VARIANT=kit   the shipped library alone: lm_c2_kit.v defines lm_c2_1 as
#                    the behavioural loop that Yosys maps to kit gates
# and two sizes, LM_ADDER=lm_adder8 (default) or lm_adder32.
# Same die, core, placement density, SDC and corner for both variants.
LM_ROOT    ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LM_LIB     ?= $(LM_ROOT)/build/lib
LM_VARIANT ?= ours
LM_ADDER   ?= lm_adder8

export DESIGN_NAME     = $(LM_ADDER)
export DESIGN_NICKNAME = $(LM_ADDER)
export PLATFORM        = ihp-sg13g2
export SDC_FILE        = $(LM_ROOT)/flows/adder/constraint.sdc

ifeq ($(LM_VARIANT),ours)
export VERILOG_FILES        = $(LM_ROOT)/flows/adder/lm_adder.v
export ADDITIONAL_LEFS      = $(LM_ROOT)/library/link_muller.lef
export ADDITIONAL_GDS       = $(LM_LIB)/link_muller.gds
export ADDITIONAL_TYP_LIBS  = $(LM_ROOT)/library/link_muller_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(LM_ROOT)/library/link_muller_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(LM_ROOT)/library/link_muller_fast_1p32V_m40C.lib
else ifeq ($(LM_VARIANT),kit)
export VERILOG_FILES = $(LM_ROOT)/flows/adder/lm_adder.v $(LM_ROOT)/flows/adder/lm_c2_kit.v
else
$(error LM_VARIANT must be ours or kit, not $(LM_VARIANT))
endif

# Fill cells only: sg13g2_decap_* beside some kit cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's power ring wants a core of about 100 um.
ifeq ($(LM_ADDER),lm_adder8)
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
else ifeq ($(LM_ADDER),lm_adder32)
export DIE_AREA  = 0 0 250 250
export CORE_AREA = 25 25 225 225
else
$(error LM_ADDER must be lm_adder8 or lm_adder32, not $(LM_ADDER))
endif
export PLACE_DENSITY = 0.35

export OR_SEED = 1
