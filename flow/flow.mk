# DECODER THROUGH THE STOCK OPENROAD FLOW
# Every run starts from an empty build/flow, so the target has no prerequisites to compare.
.PHONY: flow
flow:
	flow/run.sh
