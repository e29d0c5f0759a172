# sar_logic through the kit's stock OpenROAD flow to detailed routing and the final reports,
# then the routed netlist as SPICE for the power bench. Everything stays under build/flow.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/sar_logic/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/sar_logic/base
FLOW_LOGS := $(FLOW_WORK)/logs/ihp-sg13g2/sar_logic/base
FLOW_INPUTS := rtl/sar_logic.sv flow/flow.mk flow/config.mk flow/sar_logic.sdc flow/make_tracks.tcl \
  flow/fastroute.tcl flow/corner_slack.tcl

flow: $(FLOW_REPORTS)/6_corner_slack.rpt build/flow/sar_logic.spice build/flow/sar_logic_start.ic

# The stock flow tracks only its own stages, so any change of its inputs reruns it whole.
# The core count is fixed, so that every host runs the same flow.
$(FLOW_REPORTS)/6_corner_slack.rpt: $(FLOW_INPUTS)
	@test -d $(FLOW_HOME)/platforms/ihp-sg13g2 || { echo "Error: no ORFS with ihp-sg13g2 at $(FLOW_HOME)"; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	  NUM_CORES=2 finish > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -40 $(FLOW_WORK)/flow.log; echo "Error: the OpenROAD flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@test -s $@ || { echo "Error: the flow wrote no $@"; exit 1; }

build/flow/sar_logic.spice: $(FLOW_REPORTS)/6_corner_slack.rpt flow/netlist_spice.tcl
	tclsh flow/netlist_spice.tcl $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(KIT_CELLS) $@

# Flop levels at the end of the start-up hold, where the power bench starts the routed logic
build/flow/sar_logic_start.ic: build/flow/sar_logic.spice flow/start_state.tcl
	tclsh flow/start_state.tcl $< $@
