DOWNSHIFT_RUN := build/sizing/downshift

.PHONY: downshift-sizing

downshift-sizing:
	@for corner in slow_cold fast_hot; do \
	    mkdir -p $(DOWNSHIFT_RUN)/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit sizing/downshift_sweep.sp $(DOWNSHIFT_RUN)/$$corner/; \
	    cp sizing/corner_$$corner.sp $(DOWNSHIFT_RUN)/$$corner/corner.sp; \
	    ( cd $(DOWNSHIFT_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b downshift_sweep.sp > downshift_sweep.log 2>&1 ) || { tail -n 20 $(DOWNSHIFT_RUN)/$$corner/downshift_sweep.log; exit 1; }; \
	    echo "$$corner"; grep '^trial ' $(DOWNSHIFT_RUN)/$$corner/downshift_sweep.log || exit 1; \
	done
