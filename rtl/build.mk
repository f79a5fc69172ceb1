# ==============================================================================
# build.mk   sequencer library for d_cosim and its testbench
# ==============================================================================

NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp

SEQ_RTL   := rtl/wake_sequencer.sv
SEQ_TB    := tb/wake_sequencer_tb.sv
SEQ_BUILD := build/sequencer

.PHONY: sequencer seq-tb

# ------------------------------------------------------------------------------
# Verilator library
# ------------------------------------------------------------------------------

sequencer: $(SEQ_BUILD)/wake_sequencer.so

# vlnggen names its library after the first source that ends in .v, so the
# SystemVerilog source is linked in under that name. It builds in the current
# folder and exits with status 0 even when Verilator fails, so the library
# is removed first and tested for afterwards.
$(SEQ_BUILD)/wake_sequencer.so: $(SEQ_RTL)
	rm -rf $@ $(SEQ_BUILD)/wake_sequencer_obj_dir
	mkdir -p $(SEQ_BUILD)
	ln -sf $(abspath $(SEQ_RTL)) $(SEQ_BUILD)/wake_sequencer.v
	cd $(SEQ_BUILD) && $(NGSPICE) vlnggen -- -Wall --top-module wake_sequencer \
	    wake_sequencer.v > vlnggen.log 2>&1; status=$$?; \
	    test $$status -eq 0 -a -f wake_sequencer.so || { cat vlnggen.log; exit 1; }

# ------------------------------------------------------------------------------
# Icarus testbench
# ------------------------------------------------------------------------------

$(SEQ_BUILD)/wake_sequencer_tb.vvp: $(SEQ_RTL) $(SEQ_TB)
	mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -s wake_sequencer_tb -o $@ $(SEQ_RTL) $(SEQ_TB)

# The limits are judged on the printed figures, so a bench that ran fails
# here only when its log holds no figure line.
seq-tb: $(SEQ_BUILD)/wake_sequencer_tb.vvp
	$(VVP) -n $< > $(SEQ_BUILD)/wake_sequencer_tb.log; status=$$?; \
	    cat $(SEQ_BUILD)/wake_sequencer_tb.log; test $$status -eq 0
	@for figure in failures reset_unknowns; do \
	    grep -Eq "^$$figure = [0-9]+$$" $(SEQ_BUILD)/wake_sequencer_tb.log || \
	        { echo "seq-tb: the log holds no $$figure line" >&2; exit 1; }; \
	done
