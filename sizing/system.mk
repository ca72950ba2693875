RTL_LOGIC := rtl/bosc_counter.sv rtl/bosc_seq.sv rtl/bosc_ctrl.sv
RTL_BUILD := build/rtl
SYSTEM_RUN := build/system

.PHONY: rtl-build rtl-bench levelup-sizing

rtl-build: $(RTL_BUILD)/bosc_ctrl_cosim.vvp

$(RTL_BUILD)/bosc_ctrl_cosim.vvp: $(RTL_LOGIC) rtl/bosc_ctrl_cosim.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

$(RTL_BUILD)/seq_tb.vvp: $(RTL_LOGIC) tests/rtl/seq_tb.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

$(RTL_BUILD)/reset_tb.vvp: $(RTL_LOGIC) tests/rtl/reset_tb.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

# Each bench ends with "NAME: N checks, M failed". A missing line means the
# bench did not finish, which must fail the target rather than count as zero.
rtl-bench: rtl-build $(RTL_BUILD)/seq_tb.vvp $(RTL_BUILD)/reset_tb.vvp
	@total=0; \
	for bench in seq_tb reset_tb; do \
	    vvp -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log 2>&1 || { tail -n 20 $(RTL_BUILD)/$$bench.log; exit 1; }; \
	    failed=$$(sed -n "s/^$$bench: [0-9]* checks, \([0-9]*\) failed$$/\1/p" $(RTL_BUILD)/$$bench.log); \
	    test -n "$$failed" || { echo "$$bench gave no summary"; exit 1; }; \
	    grep '^FAIL' $(RTL_BUILD)/$$bench.log | head -n 20; \
	    total=$$((total + failed)); \
	done; \
	echo "failures = $$total"

levelup-sizing:
	@for corner in slow_cold fast_hot; do \
	    mkdir -p $(SYSTEM_RUN)/levelup/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit sizing/levelup_sweep.sp $(SYSTEM_RUN)/levelup/$$corner/; \
	    cp sizing/corner_$$corner.sp $(SYSTEM_RUN)/levelup/$$corner/corner.sp; \
	    ( cd $(SYSTEM_RUN)/levelup/$$corner && PDK=ihp-sg13g2 ngspice -b levelup_sweep.sp > levelup_sweep.log 2>&1 ) || { tail -n 20 $(SYSTEM_RUN)/levelup/$$corner/levelup_sweep.log; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_0-9]* *= ' $(SYSTEM_RUN)/levelup/$$corner/levelup_sweep.log || exit 1; \
	done
