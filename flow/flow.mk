# Logic through the stock OpenROAD flow, under build/flow

FLOW_WORK ?= $(CURDIR)/build/flow
FLOW_CORES ?= 2
FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow

flow: $(FLOW_WORK)/results/ihp-sg13g2/ascycle_logic/base/6_final.odb

$(FLOW_WORK)/results/ihp-sg13g2/ascycle_logic/base/6_final.odb: flow/config.mk flow/constraint.sdc \
		flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl $(LOGIC_RTL)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
		FLOW_VARIANT=base NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	@test -s $@
