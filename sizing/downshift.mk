DOWNSHIFT_RUN := build/sizing/downshift

.PHONY: downshift-sizing

downshift-sizing:
	@mkdir -p $(DOWNSHIFT_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DOWNSHIFT_RUN)/
	cp sizing/downshift_sweep.sp sizing/downshift_slow.sp sizing/downshift_fast.sp $(DOWNSHIFT_RUN)/
	sed -i 's#^.include sg13g2_stdcell.spice#.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice#' $(DOWNSHIFT_RUN)/downshift_sweep.sp
	cd $(DOWNSHIFT_RUN) && for corner in slow fast; do \
	    PDK=ihp-sg13g2 ngspice -b downshift_$$corner.sp > downshift_$$corner.log 2>&1 || { tail -n 20 downshift_$$corner.log; exit 1; }; \
	    echo "$$corner"; grep '^trial ' downshift_$$corner.log; \
	done
