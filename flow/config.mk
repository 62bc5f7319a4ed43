# OpenROAD-flow-scripts configuration of the routed block: every Swidri row cell beside kit cells
SWIDRI_ROOT := $(patsubst %/,%,$(dir $(abspath $(dir $(lastword $(MAKEFILE_LIST))))))
SWIDRI_ROW_CELLS := swd_inv_1 swd_inv_2 swd_inv_4 swd_inv_8 swd_mux2tg_1 swd_mux2aoi_1

export DESIGN_NAME = swd_serialiser
export DESIGN_NICKNAME = swd_serialiser
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SWIDRI_ROOT)/flow/swd_serialiser.v
export SDC_FILE = $(SWIDRI_ROOT)/flow/constraint.sdc

export ADDITIONAL_LEFS = $(SWIDRI_ROW_CELLS:%=$(SWIDRI_ROOT)/lef/%.lef)
export ADDITIONAL_LIBS = $(SWIDRI_ROOT)/build/lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib
export ADDITIONAL_GDS = $(SWIDRI_ROW_CELLS:%=$(SWIDRI_ROOT)/build/gds/%.gds)

# The ihp-sg13g2 platform builds LIB_FILES from its per-corner lists, not from ADDITIONAL_LIBS
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(SWIDRI_ROOT)/build/lib/slow_1p08V_125C/swidri_slow_1p08V_125C.lib

# Synthesis and the resizer take kit cells only. Our cells carry no footprint, so with the
# platform's MATCH_CELL_FOOTPRINT the resizer has nothing to swap them for either. set_dont_touch
# on their instances would be tighter, but the resizer then stops with RSZ-3006 where it buffers
# a net that feeds them.
export DONT_USE_CELLS += $(SWIDRI_ROW_CELLS)

export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(SWIDRI_ROOT)/flow/place_under_straps.tcl

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Fill cells only: the kit's decap cells break M1.b beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
