BIAS_RUN := build/sizing/bias

.PHONY: bias-sizing

bias-sizing:
	@for corner in tt slow_cold fast_hot; do \
	    mkdir -p $(BIAS_RUN)/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit cells/bosc_bias.spice sizing/bias_sweep.sp $(BIAS_RUN)/$$corner/; \
	    cp sizing/corner_$$corner.sp $(BIAS_RUN)/$$corner/corner.sp; \
	    ( cd $(BIAS_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b bias_sweep.sp > bias_sweep.log 2>&1 ) || { tail -n 20 $(BIAS_RUN)/$$corner/bias_sweep.log; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_]* = ' $(BIAS_RUN)/$$corner/bias_sweep.log || exit 1; \
	done
