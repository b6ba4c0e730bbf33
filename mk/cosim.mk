# Sequencer co-simulation build

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/gl_sequencer.sv rtl/gl_sequencer_cosim.sv

.PHONY: cosim cosim-verilator
cosim: $(COSIM_DIR)/gl_sequencer_cosim.vvp

# Compile the wrapper alone as the root, because the Icarus shim takes the first top-level module as the design
$(COSIM_DIR)/gl_sequencer_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gl_sequencer_cosim -o $@ $(COSIM_SOURCES)

# Build the Verilator shared library with ngspice's vlnggen script
# vlnggen names its library after the first source that ends in .v, so the wrapper is linked under that name.
cosim-verilator: $(COSIM_DIR)/verilator/gl_sequencer_cosim.so

$(COSIM_DIR)/verilator/gl_sequencer_cosim.so: $(COSIM_SOURCES)
	@rm -rf $(@D) && mkdir -p $(@D)
	ln -s ../../../rtl/gl_sequencer_cosim.sv $(@D)/gl_sequencer_cosim.v
	cd $(@D) && ngspice vlnggen gl_sequencer_cosim.v ../../../rtl/gl_sequencer.sv > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen made no library, see $(@D)/vlnggen.log" >&2; exit 1; }
