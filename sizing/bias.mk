BIAS_RUN := build/sizing/bias

.PHONY: bias-sizing

bias-sizing:
	@mkdir -p $(BIAS_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BIAS_RUN)/
	cp sizing/bias_sweep.sp sizing/bias_tt.sp sizing/bias_slow.sp sizing/bias_fast.sp $(BIAS_RUN)/
	cd $(BIAS_RUN) && for corner in tt slow fast; do \
	    PDK=ihp-sg13g2 ngspice -b bias_$$corner.sp > bias_$$corner.log 2>&1 || { tail -n 20 bias_$$corner.log; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_]* = ' bias_$$corner.log; \
	done
