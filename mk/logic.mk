# Sequencer logic benches in Icarus, command benches of the sign-off

LOGIC_BUILD := build/logic
MODEL_TEST_PARAMS := tests/cases/model_params_tt.txt
MODEL_LIMITS := model/clock_limits.txt

.PHONY: seq-reset seq-bench

seq-reset:
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/seq_reset.vvp benches/seq_reset.sv rtl/seq.sv
	vvp -n build/seq/seq_reset.vvp

seq-bench:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/seq_bench.vvp benches/seq_bench.sv model/seastore.sv rtl/seq.sv
	vvp -n $(LOGIC_BUILD)/seq_bench.vvp +params=$(MODEL_TEST_PARAMS) +limits=$(MODEL_LIMITS)
