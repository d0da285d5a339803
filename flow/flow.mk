.PHONY: flow

# OPENROAD FLOW
# sol_ctrl through the kit's stock flow, then timed alone at the slow and the fast corner.
flow:
	$(PYTHON) flow/run_flow.py build/flow
