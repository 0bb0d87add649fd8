# camux platform for OpenROAD flow scripts

export PROCESS = ihp-sg13g2

# views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/camux.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/camux_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/camux_ss_1p08V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# rows, taps and fill
# The power grid is sized for this current on each supply, in uA per um of
# row. A row of camux_inv_1 each driving four others through a full cycle
# every nanosecond draws about 13 uA/um. The readport block draws about 1.1
# even if each of its 41 logic cells charged 15 fF every 2 ns, which is
# 0.37 mA over its 346 um of row (The readport block, Current budget).
export CAMUX_ROW_CURRENT ?= 4
export PLACE_SITE = camux8t
export TAP_CELL_NAME = camux_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= camux_fill_2 camux_fill_1
export DONT_USE_CELLS += camux_tap_1 camux_fill_1 camux_fill_2

# No tie cell, buffer or antenna diode is drawn yet, so the steps that insert
# them are skipped. camux_tie_1 and camux_buf_2 take these places once drawn.
export SKIP_REPAIR_TIE_FANOUT ?= 1
export REMOVE_ABC_BUFFERS ?= 1
export DONT_BUFFER_PORTS ?= 1
export SKIP_CTS_REPAIR_TIMING ?= 1
export SKIP_INCREMENTAL_REPAIR ?= 1
export GPL_TIMING_DRIVEN ?= 0
export SKIP_ANTENNA_REPAIR ?= 1
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_clock_tree.tcl

# The floorplan's eliminate_dead_logic keeps only one driver of a net with
# several, and with it would go every three-state driver of a shared bit line
# but one, so those drivers are dont_touch until the floorplan is written.
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/keep_three_state.tcl
export POST_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/release_three_state.tcl

# floorplan and power
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PLACE_DENSITY ?= 0.60

# routing
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export ROUTING_LAYER_ADJUSTMENT ?= 0.10

# GDS and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES ?= $(PLATFORM_DIR)/IHP_rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
