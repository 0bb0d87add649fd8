# camuxgen library build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
CONFIG   := signoff/camux.toml
LIMITS   := signoff/camux.limits.toml

LOGIC_CELLS := camux_inv_1 camux_mux2_1 camux_ebufn_2
OTHER_CELLS := camux_tap_1 camux_fill_1 camux_fill_2
CELLS       := $(LOGIC_CELLS) $(OTHER_CELLS)
CORNERS     := tt_1p20V_25C ss_1p08V_125C

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/camux8t_site.lef
EXTRACTED := $(LOGIC_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY   := $(CORNERS:%=$(BUILD)/lib/camux_%.lib)
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)

GENERATOR := common/common.tcl tech/rules.tcl tech/template.tcl cells/library.tcl $(wildcard gen/*.tcl)
CHARACTERISER := common/common.tcl cells/library.tcl $(wildcard char/*.tcl) $(LIMITS)

.PHONY: all cells extract liberty verilog test signoff views compare clean

all: cells extract liberty verilog

cells: $(GDS) $(LEF)

# One Magic run draws every cell. Its stdout, with any traceback, goes to the
# log; an error reaches the terminal as one line on stderr.
$(GDS) $(LEF) &: $(GENERATOR) $(CELLS:%=cells/%.spice)
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS="$(CELLS)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) gen/generate.tcl < /dev/null > $(BUILD)/generate.log \
	    || { echo "see $(BUILD)/generate.log"; exit 1; }
	@grep '^generate:' $(BUILD)/generate.log

# one cell, drawn and extracted
cell-%:
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS=$* \
	    magic -dnull -noconsole -rcfile $(MAGICRC) gen/generate.tcl < /dev/null > $(BUILD)/generate-$*.log \
	    || { echo "see $(BUILD)/generate-$*.log"; exit 1; }
	signoff extract $(CONFIG) $*

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/lef/%.lef cells/%.spice $(CONFIG) $(LIMITS)
	signoff extract $(CONFIG) $*

liberty: $(LIBERTY)

$(BUILD)/lib/camux_tt_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner tt -cells "$(CELLS)" -out $@

$(BUILD)/lib/camux_ss_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner ss -cells "$(CELLS)" -out $@

verilog: $(VERILOG)

$(VERILOG) &: $(BUILD)/lib/camux_tt_1p20V_25C.lib common/common.tcl char/verilog.tcl char/liberty.tcl char/logic.tcl
	tclsh char/verilog.tcl -lib $< -out $(BUILD)/verilog

test:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# committed views from a fresh build
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

# committed Liberty beside the kit's
compare:
	tclsh study/kit_comparison.tcl -out doc/kit_comparison.md

clean:
	rm -rf $(BUILD)
