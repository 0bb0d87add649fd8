# A stand-in for the flow scripts that ends well but writes only the netlist
.PHONY: all
all:
	mkdir -p $(WORK_HOME)/results/camux/readport/base
	echo partial > $(WORK_HOME)/results/camux/readport/base/6_final.v
