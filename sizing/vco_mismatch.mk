VCO_MISMATCH_RUN := build/sizing/vco_mismatch
MISMATCH_VCO := cells/bosc_vco.spice
MISMATCH_CELLS := bosc_bias bosc_follower bosc_downshift
VCO_CORNERS := tt slow_cold fast_hot

# every transistor and rppd of a cell as "n.PREFIX.INSTANCE.MODEL KIND", KIND p, n or r
MISMATCH_DEVICES = awk -v prefix=$(1) '$$1 ~ /^x/ { for (i = 2; i <= NF; i++) if ($$i ~ /^(sg13_hv_[np]mos|rppd)$$/) { \
	print "n." prefix "." $$1 "." ($$i == "rppd" ? "nr1" : "n" $$i), ($$i == "rppd" ? "r" : substr($$i, 9, 1)); break } }' $(2)

# run folder FOLDER with the cells, the deck DECK and the corner's header
MISMATCH_FOLDER = mkdir -p $(1) && \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(patsubst %,cells/%.spice,$(MISMATCH_CELLS)) $(2) $(1)/ && \
	cp $(MISMATCH_VCO) $(1)/bosc_vco.spice && \
	cp sizing/corner_$*.sp $(1)/corner.sp

.PHONY: vco-mismatch $(VCO_CORNERS:%=vco-mismatch-%)

# each corner takes about 14 minutes on one core, so make -j3 runs them side by side
vco-mismatch: $(VCO_CORNERS:%=vco-mismatch-%)

# The sweep covers every device of the follower and of the vco cell named by MISMATCH_VCO, so a
# trial cell in its own folder runs with MISMATCH_VCO and VCO_MISMATCH_RUN set on the command line.
$(VCO_CORNERS:%=vco-mismatch-%): vco-mismatch-%:
	@$(call MISMATCH_FOLDER,$(VCO_MISMATCH_RUN)/$*,sizing/vco_mismatch.sp)
	@{ $(call MISMATCH_DEVICES,xf,cells/bosc_follower.spice); $(call MISMATCH_DEVICES,xv,$(MISMATCH_VCO)); } | \
	  awk '{ names = names "\n+ " $$1; kinds = kinds " " $$2 } \
	    END { print ".control"; print "set devices = (" names " )"; print "set kinds = (" kinds " )"; print ".endc" }' \
	  > $(VCO_MISMATCH_RUN)/$*/devices.sp
	@log=$(VCO_MISMATCH_RUN)/$*/vco_mismatch.log; \
	( cd $(VCO_MISMATCH_RUN)/$* && PDK=ihp-sg13g2 ngspice -b vco_mismatch.sp > vco_mismatch.log 2>&1 ) || { tail -n 20 $$log; exit 1; }; \
	! grep -q -i -E '^ *error|^failed|no such vector|timestep too small|aborted' $$log || { grep -i -E '^ *error|^failed|no such vector|timestep too small|aborted' $$log | head -n 5; exit 1; }; \
	grep -q '^sigma pair' $$log || { echo "$$log has no totals"; exit 1; }; \
	{ echo "== $*"; grep -E '^(point|nominal|sigma) ' $$log; \
	  grep '^device ' $$log | awk '{ o = $$6 < 0 ? -$$6 : $$6; print o, $$0 }' | sort -g -r | cut -d' ' -f2-; } > $(VCO_MISMATCH_RUN)/$*.txt; \
	cat $(VCO_MISMATCH_RUN)/$*.txt

STARTUP_RUN := build/sizing/vco_startup

.PHONY: vco-startup $(VCO_CORNERS:%=vco-startup-%)

vco-startup: $(VCO_CORNERS:%=vco-startup-%)

$(VCO_CORNERS:%=vco-startup-%): vco-startup-%:
	@$(call MISMATCH_FOLDER,$(STARTUP_RUN)/$*,sizing/vco_startup.sp)
	@log=$(STARTUP_RUN)/$*/vco_startup.log; \
	( cd $(STARTUP_RUN)/$* && PDK=ihp-sg13g2 ngspice -b vco_startup.sp > vco_startup.log 2>&1 ) || { tail -n 20 $$log; exit 1; }; \
	! grep -q -i -E '^ *error|no such vector|timestep too small|aborted|transient op' $$log || { grep -i -E '^ *error|no such vector|timestep too small|aborted|transient op' $$log | head -n 5; exit 1; }; \
	[ $$(grep -c '^running ' $$log) -eq 2 ] || { echo "$$log has no running figures"; exit 1; }; \
	{ echo "== $*"; grep -E '^(stopped|running) ' $$log; } > $(STARTUP_RUN)/$*.txt; \
	cat $(STARTUP_RUN)/$*.txt
