# Decoder place and route

FLOW_BUILD := build/flow

.PHONY: flow

# Run the stock flow and report its figures
flow:
	flow/run_flow.sh $(FLOW_BUILD)
