# camuxgen library build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT      := $(PDK_ROOT)/ihp-sg13g2
MAGICRC  := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
CONFIG   := signoff/camux.toml
LIMITS   := signoff/camux.limits.toml
FLOW_HOME ?= /opt/orfs/flow

# Cores for the characteriser's ngspice runs and the flow's NUM_CORES; make's
# own -j does not limit them.
JOBS ?= $(shell nproc)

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

PLATFORM  := $(BUILD)/platform
BLOCK     := $(BUILD)/block
ROUTED    := $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds $(BLOCK)/6_final.v
FLOW_RUN  := $(BLOCK)/flow

.PHONY: all cells extract liberty verilog platform block test signoff views compare clean

all: cells extract liberty verilog block

cells: $(GDS) $(LEF)

# One Magic run draws every cell. Its stdout, with any traceback, goes to the
# log; an error reaches the terminal as one line on stderr. Two generator runs
# on one build folder would write the same views and log, so the second is
# refused while the first holds the lock.
GENERATE = flock -n -E 75 $(BUILD)/generate.lock \
    -c "magic -dnull -noconsole -rcfile $(MAGICRC) gen/generate.tcl < /dev/null > $(BUILD)/$(1)"
LOCK_REFUSED = { [ $$? -eq 75 ] && echo "another generator run is using $(BUILD); try again when it ends"; }

$(GDS) $(LEF) &: $(GENERATOR) $(CELLS:%=cells/%.spice)
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS="$(CELLS)" $(call GENERATE,generate.log) \
	    || { $(LOCK_REFUSED) || echo "see $(BUILD)/generate.log"; exit 1; }
	@grep '^generate:' $(BUILD)/generate.log

# one cell, drawn and extracted
cell-:
	$(error make cell-NAME needs a cell name, as in make cell-camux_mux2_1)

cell-%:
	@mkdir -p $(BUILD)
	CAMUX_BUILD=$(BUILD) CAMUX_CELLS=$* $(call GENERATE,generate-$*.log) \
	    || { $(LOCK_REFUSED) || echo "see $(BUILD)/generate-$*.log"; exit 1; }
	signoff extract $(CONFIG) $*

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/lef/%.lef cells/%.spice $(CONFIG) $(LIMITS)
	signoff extract $(CONFIG) $*

liberty: $(LIBERTY)

$(BUILD)/lib/camux_tt_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner tt -cells "$(CELLS)" -jobs $(JOBS) -out $@

$(BUILD)/lib/camux_ss_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	tclsh char/characterise.tcl -corner ss -cells "$(CELLS)" -jobs $(JOBS) -out $@

verilog: $(VERILOG)

$(VERILOG) &: $(BUILD)/lib/camux_tt_1p20V_25C.lib common/common.tcl char/verilog.tcl char/liberty.tcl char/logic.tcl
	tclsh char/verilog.tcl -lib $< -out $(BUILD)/verilog

# OpenROAD flow scripts platform: the kit's technology LEF and KLayout files,
# our views, and the scripts in blocks/platform
platform: $(PLATFORM)/config.mk

$(PLATFORM)/config.mk: $(wildcard blocks/platform/*.mk blocks/platform/*.tcl) \
        $(GDS) $(LEF) $(LIBERTY) tech/template.tcl tech/rules.tcl common/common.tcl char/liberty.tcl
	tclsh blocks/platform/assemble.tcl -build $(BUILD) -out $(PLATFORM) -cells "$(CELLS)" -lib "$(LIBERTY)"
	@touch $@

# The readport block, placed and routed from its cell netlist. The flow's own
# make lvs is not run; signoff's routed check takes DRC and LVS of the GDS.
# The flow's Makefile is not safe under -j, so its steps run one at a time,
# each on NUM_CORES threads. The previous 6_final files stay until the new
# flow run has made all three.
FLOW_TOOLS := openroad yosys klayout
FLOW_RESULTS = $(FLOW_RUN)/results/camux/readport/base

block: $(ROUTED)

$(ROUTED) &: $(PLATFORM)/config.mk $(wildcard blocks/readport/*)
	@[ -f $(FLOW_HOME)/Makefile ] || { echo "make block: no OpenROAD flow scripts in $(FLOW_HOME) (FLOW_HOME)"; exit 1; }
	@for tool in $(FLOW_TOOLS); do \
	    command -v $$tool > /dev/null || { echo "make block: $$tool is not on PATH"; exit 1; }; \
	done
	rm -rf $(FLOW_RUN)
	@mkdir -p $(FLOW_RUN)
	$(MAKE) -j1 -C $(FLOW_RUN) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/blocks/readport/config.mk \
	    PLATFORM_DIR=$(CURDIR)/$(PLATFORM) CAMUX_ROOT=$(CURDIR) \
	    WORK_HOME=$(abspath $(FLOW_RUN)) NUM_CORES=$(JOBS) \
	    > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; echo "see $(BLOCK)/flow.log"; exit 1; }
	for file in 6_final.odb 6_final.gds 6_final.v; do \
	    [ -s $(FLOW_RESULTS)/$$file ] || { echo "make block: the flow made no $$file"; exit 1; }; \
	done
	for file in 6_final.odb 6_final.gds 6_final.v; do \
	    cp $(FLOW_RESULTS)/$$file $(BLOCK)/$$file.new && mv $(BLOCK)/$$file.new $(BLOCK)/$$file || exit 1; \
	done

test: $(ROUTED) $(VERILOG)
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/camux_nofill.toml --only abutment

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
