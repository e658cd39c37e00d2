# Sequencer flow

.PHONY: flow

# Place and route the sequencer
flow:
	SEQUENCER_N_READY=$(SEQUENCER_N_READY) flow/run.sh
