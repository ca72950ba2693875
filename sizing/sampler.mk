SAMPLER_RUN := build/sizing/sampler

.PHONY: sampler-sizing sampler-tracking sampler-pedestal sampler-droop

sampler-sizing:
	@mkdir -p $(SAMPLER_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SAMPLER_RUN)/
	cp sizing/sampler_switch.sp sizing/mux_switch.sp $(SAMPLER_RUN)/
	cd $(SAMPLER_RUN) && for deck in sampler_switch mux_switch; do \
	    PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || { tail -n 20 $$deck.log; exit 1; }; \
	    grep -E '^(w|vin) ' $$deck.log; \
	done

sampler-tracking:
	@mkdir -p $(SAMPLER_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SAMPLER_RUN)/
	cp sizing/sampler_tracking.sp cells/bosc_follower.spice cells/bosc_bias.spice $(SAMPLER_RUN)/
	cd $(SAMPLER_RUN) && PDK=ihp-sg13g2 ngspice -b sampler_tracking.sp > sampler_tracking.log 2>&1 || { tail -n 20 sampler_tracking.log; exit 1; }; \
	    ! grep '^Error' sampler_tracking.log && grep -E '^wdriver ' sampler_tracking.log

# the deck is written at tt, the other corners are made from it
sampler-pedestal:
	@mkdir -p $(SAMPLER_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SAMPLER_RUN)/
	cp sizing/sampler_pedestal.sp cells/bosc_mux.spice cells/bosc_follower.spice cells/bosc_bias.spice $(SAMPLER_RUN)/
	cd $(SAMPLER_RUN) && \
	    sed -e 's/mos_tt/mos_ss/; s/cap_typ/cap_wcs/; s/res_typ/res_wcs/; s/^\.temp 27/.temp -20/; s/^\.param vddq=3.3/.param vddq=3.135/' \
	        sampler_pedestal.sp > sampler_pedestal_slow_cold.sp && \
	    sed -e 's/mos_tt/mos_ff/; s/cap_typ/cap_bcs/; s/res_typ/res_bcs/; s/^\.temp 27/.temp 105/; s/^\.param vddq=3.3/.param vddq=3.465/' \
	        sampler_pedestal.sp > sampler_pedestal_fast_hot.sp && \
	    for corner in tt slow_cold fast_hot; do \
	        deck=sampler_pedestal_$$corner; [ $$corner = tt ] && deck=sampler_pedestal; \
	        PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || { tail -n 20 $$deck.log; exit 1; }; \
	        grep '^Error' $$deck.log && exit 1; \
	        grep -E '^(wdummy|wopen|wswitch) ' $$deck.log | sed "s/^/$$corner /"; \
	    done

# on the extracted core, so the layout is drawn and extracted first
SAMPLER_CORNERS ?= tt slow_cold fast_hot

sampler-droop: layout
	signoff extract signoff/bosc_core.toml bosc_core
	@for corner in $(SAMPLER_CORNERS); do \
	    dir=$(SAMPLER_RUN)/droop_$$corner; mkdir -p $$dir; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit sizing/sampler_droop.sp build/extracted/bosc_core.spice $$dir/; \
	    cp cells/bosc_mux.spice cells/bosc_levelup.spice cells/bosc_follower.spice cells/bosc_bias.spice $$dir/; \
	    cp sizing/corner_$$corner.sp $$dir/corner.sp; \
	    ( cd $$dir && PDK=ihp-sg13g2 ngspice -b sampler_droop.sp > sampler_droop.log 2>&1 ) || { tail -n 20 $$dir/sampler_droop.log; exit 1; }; \
	    grep -E -q '^Error|failed' $$dir/sampler_droop.log && { grep -E '^Error|failed' $$dir/sampler_droop.log | head -n 5; exit 1; }; \
	    grep ' pedestal_mv ' $$dir/sampler_droop.log | sed "s/^/$$corner /" || exit 1; \
	done
