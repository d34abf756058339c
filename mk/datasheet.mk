# The datasheet's plots and read-margin table, each from its own signoff sim run

PLOTS_BUILD  := build/plots
PLOTS_COMMON := doc/plots/spice_run.py mk/datasheet.mk $(wildcard cells/*.sp)
MACRO_INPUTS := $(LAYOUT_GDS) benches/seqout.sp

# signoff sim exits 1 when a row is missed, as read_advantage is at every corner, so exit 1 is
# let through. The scripts that follow check each run's deck, log and figures themselves.
SIM = signoff sim $(CONFIG)
SIM_DONE = || test $$? -eq 1

.PHONY: datasheet-plots datasheet-table

datasheet-plots: doc/butterfly.png doc/read_access.png doc/write_assist.png

# Each plot reruns its bench's deck with wrdata added, on one thread, in build/plots.
doc/butterfly.png: doc/plots/butterfly.py benches/rsnm.sp $(PLOTS_COMMON) | deps
	rm -rf $(PLOTS_BUILD)/butterfly
	$(SIM) rsnm --corner tt --samples 0 -j 1 --out $(PLOTS_BUILD)/butterfly/sim $(SIM_DONE)
	$(PYTHON) doc/plots/butterfly.py --out $(PLOTS_BUILD)/butterfly/sim \
	  --work $(PLOTS_BUILD)/butterfly/rerun $@

doc/read_access.png: doc/plots/read_access.py benches/read.sp benches/harness.sp \
		benches/seqio.sp $(SEQ_LIB) $(MACRO_INPUTS) $(PLOTS_COMMON) | deps
	rm -rf $(PLOTS_BUILD)/read_access
	$(SIM) read --corner ss --at temp=-40 --samples 0 -j 1 \
	  --out $(PLOTS_BUILD)/read_access/sim $(SIM_DONE)
	$(PYTHON) doc/plots/read_access.py --out $(PLOTS_BUILD)/read_access/sim \
	  --work $(PLOTS_BUILD)/read_access/rerun $@

doc/write_assist.png: doc/plots/write_assist.py benches/write.sp benches/row_slice.sp $(MACRO_INPUTS) \
		$(PLOTS_COMMON) | deps
	rm -rf $(PLOTS_BUILD)/write_assist
	$(SIM) write --corner ss --samples 0 -j 1 --out $(PLOTS_BUILD)/write_assist/sim $(SIM_DONE)
	$(PYTHON) doc/plots/write_assist.py --out $(PLOTS_BUILD)/write_assist/sim \
	  --work $(PLOTS_BUILD)/write_assist/rerun $@

# 30 samples at each of the five corners, two runs at a time
datasheet-table: | deps
	rm -rf $(PLOTS_BUILD)/rsnm_samples
	$(SIM) rsnm --corner tt,ss,ff,sf,fs -j 2 --out $(PLOTS_BUILD)/rsnm_samples $(SIM_DONE)
	$(PYTHON) doc/plots/rsnm_table.py $(PLOTS_BUILD)/rsnm_samples/spec/rsnm \
	  > $(PLOTS_BUILD)/rsnm_table.rst
	cat $(PLOTS_BUILD)/rsnm_table.rst
