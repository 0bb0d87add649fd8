# readport on the camux platform

export DESIGN_NAME = readport
export PLATFORM = camux

# The netlist skips Yosys, whose check refuses the shared three-state bit lines.
export SYNTH_NETLIST_FILES = $(CAMUX_ROOT)/blocks/readport/readport.v
export SDC_FILE = $(CAMUX_ROOT)/blocks/readport/readport.sdc

# Die and core corners are whole sites and rows from the origin, so the
# platform's tracks meet the cells' pin tracks.
export DIE_AREA = 0 0 44.16 47.04
export CORE_AREA = 4.80 6.72 39.36 40.32

export OR_SEED = 1
