# ============================================================================
# Makefile : sequencer build for ngspice d_cosim (Icarus, ivlng)
# ============================================================================

COSIM := build/cosim

.PHONY: cosim clean

cosim: $(COSIM)/begal_seq.vvp

$(COSIM)/begal_seq.vvp: rtl/begal_seq.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -s begal_seq -o $@ $<

clean:
	rm -rf $(COSIM)
