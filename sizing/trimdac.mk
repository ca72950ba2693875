TRIMDAC_RUN := build/sizing/trimdac

.PHONY: trimdac-sizing

trimdac-sizing:
	@mkdir -p $(TRIMDAC_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(TRIMDAC_RUN)/
	cp sizing/trimdac_sweep.sp sizing/trimdac_tt.sp sizing/trimdac_slow.sp sizing/trimdac_fast.sp $(TRIMDAC_RUN)/
	cp cells/bosc_bias.spice cells/bosc_follower.spice cells/bosc_vco.spice cells/bosc_trimdac.spice $(TRIMDAC_RUN)/
	cd $(TRIMDAC_RUN) && for corner in tt slow fast; do \
	    PDK=ihp-sg13g2 ngspice -b trimdac_$$corner.sp > trimdac_$$corner.log 2>&1 || { tail -n 20 trimdac_$$corner.log; exit 1; }; \
	    ! grep -q -i -E '^ *error|no such vector' trimdac_$$corner.log || { grep -i -E '^ *error|no such vector' trimdac_$$corner.log; exit 1; }; \
	    echo "$$corner"; grep '^[a-z_0-9]* = [-0-9]' trimdac_$$corner.log || exit 1; \
	done
