# A stand-in for the flow scripts that stops partway, with a result of one step written
.PHONY: all
all:
	@echo "flow: NUM_CORES=$(NUM_CORES)"
	mkdir -p $(WORK_HOME)/results/camux/readport/base
	echo partial > $(WORK_HOME)/results/camux/readport/base/6_final.v
	@echo "flow: detailed routing failed"; exit 1
