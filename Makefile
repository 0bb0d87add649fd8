# camuxgen: make builds the library, make test runs the unit tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
CONFIG   := signoff/camux.toml

LOGIC_CELLS := camux_inv_1 camux_mux2_1 camux_ebufn_2
OTHER_CELLS := camux_tap_1 camux_fill_1 camux_fill_2
CELLS       := $(LOGIC_CELLS) $(OTHER_CELLS)
CORNERS     := tt_1p20V_25C ss_1p08V_125C

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/camux8t_site.lef
EXTRACTED := $(LOGIC_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY   := $(CORNERS:%=$(BUILD)/lib/camux_%.lib)
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)

GENERATOR := tech/rules.tcl tech/template.tcl cells/library.tcl $(wildcard gen/*.tcl)
CHARACTERISER := cells/library.tcl $(wildcard char/*.tcl)

.PHONY: all cells extract liberty verilog test signoff views compare clean

all: cells extract liberty verilog

cells: $(GDS) $(LEF)

# one Magic run draws every cell; the GDS and LEF of each are its outputs
$(GDS) $(LEF) &: $(GENERATOR) $(CELLS:%=cells/%.spice)
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS="$(CELLS)" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) gen/generate.tcl < /dev/null > $(BUILD)/generate.log 2>&1 \
	    || { tail -20 $(BUILD)/generate.log; exit 1; }
	@grep '^generate:' $(BUILD)/generate.log

# one cell alone, drawn and extracted, for a planted fault that touches only it
cell-%:
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS=$* \
	    magic -dnull -noconsole -rcfile $(MAGICRC) gen/generate.tcl < /dev/null > $(BUILD)/generate-$*.log 2>&1 \
	    || { tail -20 $(BUILD)/generate-$*.log; exit 1; }
	signoff extract $(CONFIG) $*

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/lef/%.lef cells/%.spice $(CONFIG)
	signoff extract $(CONFIG) $*

liberty: $(LIBERTY)

$(BUILD)/lib/camux_tt_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner tt -cells "$(CELLS)" -out $@

$(BUILD)/lib/camux_ss_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner ss -cells "$(CELLS)" -out $@

verilog: $(VERILOG)

$(VERILOG) &: $(BUILD)/lib/camux_tt_1p20V_25C.lib char/verilog.tcl
	tclsh char/verilog.tcl -lib $< -out $(BUILD)/verilog

test:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# copy freshly built views over the committed ones, after a change that moves them
views: all
	cp $(BUILD)/lef/*.lef lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

# our committed Liberty beside the kit's
compare:
	tclsh study/kit_comparison.tcl -out doc/kit_comparison.md

clean:
	rm -rf $(BUILD)
