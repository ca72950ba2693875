SAMPLER_RUN := build/sizing/sampler

.PHONY: sampler-sizing

sampler-sizing:
	@mkdir -p $(SAMPLER_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(SAMPLER_RUN)/
	cp sizing/sampler_switch.sp sizing/mux_switch.sp $(SAMPLER_RUN)/
	cd $(SAMPLER_RUN) && for deck in sampler_switch mux_switch; do \
	    PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 || { tail -n 20 $$deck.log; exit 1; }; \
	    grep -E '^(w|vin) ' $$deck.log; \
	done
