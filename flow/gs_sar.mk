export DESIGN_NAME = gs_sar
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# The power ring wants its core 20 um inside the die.
export CORE_UTILIZATION = 40
export CORE_MARGIN = 20
