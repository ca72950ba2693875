MIDLEVEL_RUN := build/sizing/midlevel

.PHONY: midlevel-sizing

# the level that both muxes settle to with cal_lo and cal_hi selected together, operating points only
midlevel-sizing:
	$(call sizing_corners,midlevel,bosc_mux,$(MIDLEVEL_RUN))
