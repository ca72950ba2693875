FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/bosc_ctrl/base
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: flow flow-bench

flow:
	@flow/run.sh

# Icarus warns that it ignores the kit models' ifnone edge paths, which only
# carry timing, so its output goes to the log.
flow-bench: flow
	@iverilog -g2012 -o $(FLOW_WORK)/reset_routed.vvp tests/rtl/reset_tb.sv $(FLOW_RESULTS)/6_final.v \
	    $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v > $(FLOW_WORK)/reset_routed.log 2>&1 \
	    || { echo "reset test did not compile"; tail -n 20 $(FLOW_WORK)/reset_routed.log | sed 's/^/    /'; exit 1; }
	@vvp -n $(FLOW_WORK)/reset_routed.vvp >> $(FLOW_WORK)/reset_routed.log 2>&1 \
	    || { echo "reset test stopped"; tail -n 20 $(FLOW_WORK)/reset_routed.log | sed 's/^/    /'; exit 1; }
	@failed=$$(sed -n 's/^reset_tb: [0-9]* checks, \([0-9]*\) failed$$/\1/p' $(FLOW_WORK)/reset_routed.log); \
	test -n "$$failed" || { echo "reset test gave no summary"; exit 1; }; \
	figures=$$(python3 -m flow.report $(FLOW_WORK)) || exit 1; \
	grep '^FAIL' $(FLOW_WORK)/reset_routed.log | head -n 20 | sed 's/^/    /'; \
	echo "$$figures"; \
	echo "reset_failures = $$failed"
