# -----------------------------------------------------------------------------
# flow.mk    Controller place and route through ORFS
# -----------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
FLOW_RUN  := FLOW_HOME='$(FLOW_HOME)' PDK_ROOT='$(PDK_ROOT)' $(PYTHON) flow/run_flow.py --out build/flow

.PHONY: flow flow-cdl
flow:
	$(FLOW_RUN)

# The routed design as a CDL netlist on the kit's SPICE masters
flow-cdl:
	$(FLOW_RUN) --cdl
