# TRIM LOGIC THROUGH THE OPENROAD FLOW

.PHONY: flow
flow:
	SIGNOFF_DIR=build/flow bash logic/flow/trim_flow.sh
