# The sequencer through the stock OpenROAD flow, a command bench of the sign-off

.PHONY: seq-flow
seq-flow:
	bash flow/seq_flow.sh
