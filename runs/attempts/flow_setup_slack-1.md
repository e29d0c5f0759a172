# flow_setup_slack, attempt 1: a 0.1 ns clock uncertainty, and denser and sparser cores

Design: sar_logic of commit c6cda73 in the flow of commit 72846a4 (`flow/config.mk`, `flow/sar_logic.sdc`), except that the SDC still carried `set_clock_uncertainty 0.1` on clk. Setup and hold repair margins 0.1 ns, 40% core utilization. Two variants changed only ORFS variables on the command line. Every figure is from the routed layout with OpenRCX parasitics, read from `6_corner_slack.rpt`.

Commands:

    make flow
    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow-try1 NUM_CORES=1 CORE_UTILIZATION=60 SETUP_SLACK_MARGIN=0.2 finish
    make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow-try2 NUM_CORES=1 CORE_UTILIZATION=25 SETUP_SLACK_MARGIN=0.3 finish

| Run | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) | Route violations |
|---|---|---|---|---|---|
| 40%, margin 0.1 ns | **-0.0185** | 0.3594 | 0.8137 | 0.0914 | 0 |
| 60%, margin 0.2 ns | **-0.0682** | 0.3692 | 0.8032 | 0.0956 | 0 |
| 25%, margin 0.3 ns | **-0.0171** | 0.3745 | 0.8205 | 0.0953 | 0 |

The same flow without the clock uncertainty (`make flow` at commit 72846a4) gave 0.0464 ns of setup slack at slow, and that is the configuration in use.

What was learnt: the worst path of the first run, and of the layout in use, runs from a test-frame register (`testing` or `stepped`) through the DAC line decode and an output buffer to a DAC line, and it takes about 1.45 ns at the slow corner against the 1.5 ns budget. In the first run, repair stalled 0.03 ns short of its margin in clock tree synthesis, and neither a denser nor a sparser core nor a larger repair margin moved it. The row is met by leaving out the clock uncertainty, which the DAC budget does not need because it counts from the edge that launches the lines, not by a faster circuit. The decode takes 0.56 ns of the final worst path (build/flow/reports, `6_finish.rpt`), which registered DAC outputs in the RTL would take off it.
