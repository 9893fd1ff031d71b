# Detailed routing ends with status 0 and open violations

The stock flow does not stop when the detailed router leaves violations behind. To see this, the detailed routing step of a finished flow bench run was repeated on a copy of its folder with the router held to two iterations (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=... NUM_CORES=2 DETAILED_ROUTE_END_ITERATION=1 do-5_2_route`). The router stopped with 5 Metal Spacing violations on Metal2, listed them in 5_route_drc.rpt and in the metric detailedroute__route__drc_errors, and make ended with status 0. With its default iteration limit the same database had routed clean, the count falling from 66 to 5, 13 and 0 over four iterations.

The flow bench therefore never reads the routing verdict from the flow's exit status. It counts the entries of reports/ihp-sg13g2/sar_cal/base/5_route_drc.rpt and requires detailedroute__route__drc_errors in logs/ihp-sg13g2/sar_cal/base/5_2_route.json to agree. The router writes that report empty when it ends clean, so an empty report counts as zero only when the metric is present and also zero. On the shortened run the bench's reader gave route_violations = 5.

The slack figures are read the same way. The final report gives the worst path of each group with its corner but prints two decimals, so a slack just below zero prints as -0.00. The figure is therefore taken from the metrics in 6_report.json, and the bench stops if it differs from the report by more than the rounding.

Every figure in this note comes from the settings in flow/ at the commit that added the note, run by `signoff sim signoff/bertrim.toml flow --out build/sim_flow`.
