VCO_RUN := build/sizing/vco
VCO_DECKS := follower_sweep vco_vtoi vco_ring

.PHONY: vco-sizing

vco-sizing:
	@for corner in tt slow_cold fast_hot; do \
	    mkdir -p $(VCO_RUN)/$$corner; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(VCO_RUN)/$$corner/; \
	    cp cells/bosc_bias.spice cells/bosc_follower.spice cells/bosc_vco.spice cells/bosc_downshift.spice $(VCO_RUN)/$$corner/; \
	    cp $(patsubst %,sizing/%.sp,$(VCO_DECKS)) $(VCO_RUN)/$$corner/; \
	    cp sizing/corner_$$corner.sp $(VCO_RUN)/$$corner/corner.sp; \
	    for deck in $(VCO_DECKS); do \
	        ( cd $(VCO_RUN)/$$corner && PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 ) || { tail -n 20 $(VCO_RUN)/$$corner/$$deck.log; exit 1; }; \
	        grep -q '^Error' $(VCO_RUN)/$$corner/$$deck.log && { grep '^Error' $(VCO_RUN)/$$corner/$$deck.log | head -n 5; exit 1; }; \
	        echo "$$corner $$deck"; grep -E '^(follower|vtoi|fixed|ring) ' $(VCO_RUN)/$$corner/$$deck.log; \
	    done; \
	done
