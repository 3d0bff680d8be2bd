# SEQUENCER FOR D_COSIM
IVERILOG ?= iverilog

build/rtl/th_seq.vvp: rtl/th_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s th_seq -o $@ $<
