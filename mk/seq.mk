# Sequencer library for d_cosim

SEQ_BUILD := build/seq
SEQ_LIB   := $(SEQ_BUILD)/seq_cosim.so
SEQ_RTL   := rtl/seq_cosim.sv rtl/seq.sv

.PHONY: seq
seq: $(SEQ_LIB)

# vlnggen names its output after a top file ending in .v only, so for SystemVerilog it writes
# ".so" and "_obj_dir" into its working directory. We run it in a scratch folder and rename the
# result. ngspice exits with 0 even when Verilator fails, so the library is checked for.
$(SEQ_LIB): $(SEQ_RTL) mk/seq.mk
	rm -rf $(SEQ_BUILD)/vlnggen
	mkdir -p $(SEQ_BUILD)/vlnggen
	cd $(SEQ_BUILD)/vlnggen && ngspice vlnggen $(abspath $(SEQ_RTL)) > vlnggen.log 2>&1 </dev/null
	@test -f $(SEQ_BUILD)/vlnggen/.so || { cat $(SEQ_BUILD)/vlnggen/vlnggen.log; false; }
	mv $(SEQ_BUILD)/vlnggen/.so $@
