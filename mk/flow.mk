# ============================================================================
# flow.mk: stock OpenROAD flow of the encoder
# ============================================================================
.PHONY: flow

# Runs in build/flow, or in $SIGNOFF_DIR when set
flow:
	flow/run_encoder.sh
