# Sequencer co-simulation build

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/gl_sequencer.sv rtl/gl_sequencer_cosim.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/gl_sequencer_cosim.vvp

# Compile the wrapper alone as the root, because the Icarus shim takes the first top-level module as the design
$(COSIM_DIR)/gl_sequencer_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gl_sequencer_cosim -o $@ $(COSIM_SOURCES)
