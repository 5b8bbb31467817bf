# -----------------------------------------------------------------------------
# fake_flow.mk    Stand-in flow that copies given reports
# -----------------------------------------------------------------------------

REPORTS := $(WORK_HOME)/reports/sky130hd/weimod_ctrl/base
LOGS    := $(WORK_HOME)/logs/sky130hd/weimod_ctrl/base

finish:
	@test -z "$(FAIL)"
	mkdir -p $(REPORTS) $(LOGS)
	$(if $(SLACK),cp $(SLACK) $(REPORTS)/6_corner_slack.rpt)
	$(if $(ASYNC),cp $(ASYNC) $(REPORTS)/6_async_delay.rpt)
	$(if $(ROUTE),cp $(ROUTE) $(LOGS)/5_2_route.json)
