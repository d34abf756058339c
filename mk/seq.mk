# Sequencer library for d_cosim, and the routed sequencer as kit cells

SEQ_BUILD := build/seq
SEQ_LIB   := $(SEQ_BUILD)/seq_cosim.so
SEQ_RTL   := rtl/seq_cosim.sv rtl/seq.sv
SEQ_ROUTE := $(SEQ_BUILD)/route
SEQ_NETLIST := $(SEQ_BUILD)/seq_route.sp
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq
seq: $(SEQ_LIB) $(SEQ_NETLIST)

# vlnggen names its output after a top file ending in .v only, so for SystemVerilog it writes
# ".so" and "_obj_dir" into its working directory. We run it in a scratch folder and rename the
# result. ngspice exits with 0 even when Verilator fails, so the library is checked for.
$(SEQ_LIB): $(SEQ_RTL) mk/seq.mk
	rm -rf $(SEQ_BUILD)/vlnggen
	mkdir -p $(SEQ_BUILD)/vlnggen
	cd $(SEQ_BUILD)/vlnggen && ngspice vlnggen $(abspath $(SEQ_RTL)) > vlnggen.log 2>&1 </dev/null
	@test -f $(SEQ_BUILD)/vlnggen/.so || { cat $(SEQ_BUILD)/vlnggen/vlnggen.log; false; }
	mv $(SEQ_BUILD)/vlnggen/.so $@

# The routed sequencer as kit cells, for the benches that simulate it at transistor level. The
# stock flow runs to routing in its own folder (about 45 s on one thread), apart from the
# seq_flow bench's, which starts from scratch. MAKEFLAGS is cleared so that no -j of ours
# reaches the flow.
$(SEQ_NETLIST): rtl/seq.sv $(wildcard flow/seq/*) flow/seq_netlist.py mk/seq.mk
	rm -rf $(SEQ_ROUTE)
	mkdir -p $(SEQ_ROUTE)
	cd $(SEQ_ROUTE) && MAKEFLAGS= TMPDIR=/tmp make -s -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath flow/seq/config.mk) WORK_HOME=$(abspath $(SEQ_ROUTE)) NUM_CORES=1 \
	  route > flow.log 2>&1 || { tail -n 30 flow.log; false; }
	SEQ_ODB=$(SEQ_ROUTE)/results/sky130hd/seq/base/5_route.odb SEQ_VERILOG=$(SEQ_ROUTE)/seq_route.v \
	  openroad -no_init -no_splash -threads 1 -exit flow/seq/write_netlist.tcl > $(SEQ_ROUTE)/netlist.log 2>&1 \
	  || { cat $(SEQ_ROUTE)/netlist.log; false; }
	$(PYTHON) flow/seq_netlist.py --verilog $(SEQ_ROUTE)/seq_route.v --kit $(KIT_SPICE) --out $@
