MIDLEVEL_RUN := build/sizing/midlevel

.PHONY: midlevel-sizing

# the level that both muxes settle to with cal_lo and cal_hi selected together, operating points only
midlevel-sizing:
	@for corner in tt slow_cold fast_hot; do \
	    mkdir -p $(MIDLEVEL_RUN)/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit cells/bosc_mux.spice sizing/midlevel.sp $(MIDLEVEL_RUN)/$$corner/; \
	    cp sizing/corner_$$corner.sp $(MIDLEVEL_RUN)/$$corner/corner.sp; \
	    ( cd $(MIDLEVEL_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b midlevel.sp > midlevel.log 2>&1 ) || { tail -n 20 $(MIDLEVEL_RUN)/$$corner/midlevel.log; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_]* = ' $(MIDLEVEL_RUN)/$$corner/midlevel.log || exit 1; \
	done
