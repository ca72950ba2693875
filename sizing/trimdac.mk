TRIMDAC_RUN := build/sizing/trimdac
TRIMDAC_CELLS := bosc_bias bosc_follower bosc_vco bosc_trimdac

.PHONY: trimdac-sizing trimdac-settling

trimdac-sizing: TRIMDAC_DECK := trimdac_sweep
trimdac-settling: TRIMDAC_DECK := trimdac_settling

trimdac-sizing trimdac-settling:
	@for corner in tt slow_cold fast_hot; do \
	    mkdir -p $(TRIMDAC_RUN)/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(TRIMDAC_RUN)/$$corner/; \
	    cp $(patsubst %,cells/%.spice,$(TRIMDAC_CELLS)) sizing/$(TRIMDAC_DECK).sp $(TRIMDAC_RUN)/$$corner/; \
	    cp sizing/corner_$$corner.sp $(TRIMDAC_RUN)/$$corner/corner.sp; \
	    log=$(TRIMDAC_RUN)/$$corner/$(TRIMDAC_DECK).log; \
	    ( cd $(TRIMDAC_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b $(TRIMDAC_DECK).sp > $(TRIMDAC_DECK).log 2>&1 ) || { tail -n 20 $$log; exit 1; }; \
	    ! grep -q -i -E '^ *error|no such vector|failed' $$log || { grep -i -E '^ *error|no such vector|failed' $$log | head -n 5; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_0-9 ]* = [-0-9]' $$log || exit 1; \
	done
