MISMATCH_RUN := build/sizing/vco_mismatch
MISMATCH_CELLS := bosc_bias bosc_follower bosc_vco bosc_downshift
MISMATCH_CORNERS := tt slow_cold fast_hot

.PHONY: vco-mismatch $(MISMATCH_CORNERS:%=vco-mismatch-%)

# each corner takes about 14 minutes on one core, so make -j3 runs them side by side
vco-mismatch: $(MISMATCH_CORNERS:%=vco-mismatch-%)

$(MISMATCH_CORNERS:%=vco-mismatch-%): vco-mismatch-%:
	@mkdir -p $(MISMATCH_RUN)/$*
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(MISMATCH_RUN)/$*/
	@cp $(patsubst %,cells/%.spice,$(MISMATCH_CELLS)) sizing/vco_mismatch.sp $(MISMATCH_RUN)/$*/
	@cp sizing/corner_$*.sp $(MISMATCH_RUN)/$*/corner.sp
	@log=$(MISMATCH_RUN)/$*/vco_mismatch.log; \
	( cd $(MISMATCH_RUN)/$* && PDK=ihp-sg13g2 ngspice -b vco_mismatch.sp > vco_mismatch.log 2>&1 ) || { tail -n 20 $$log; exit 1; }; \
	! grep -q -i -E '^ *error|^failed|no such vector|timestep too small|aborted' $$log || { grep -i -E '^ *error|^failed|no such vector|timestep too small|aborted' $$log | head -n 5; exit 1; }; \
	grep -q '^sigma pair' $$log || { echo "$$log has no totals"; exit 1; }; \
	{ echo "== $*"; grep -E '^(point|nominal|sigma) ' $$log; \
	  grep '^device ' $$log | awk '{ o = $$6 < 0 ? -$$6 : $$6; print o, $$0 }' | sort -g -r | cut -d' ' -f2-; } > $(MISMATCH_RUN)/$*.txt; \
	cat $(MISMATCH_RUN)/$*.txt
