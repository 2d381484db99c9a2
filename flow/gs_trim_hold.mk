export DESIGN_NAME = gs_trim_hold
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# The power ring wants a core of 100 um or more, 20 um inside the die: far more room than the
# few cells need.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
