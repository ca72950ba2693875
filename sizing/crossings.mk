CROSSINGS := ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSINGS_RUN ?= build/crossings
CROSSINGS_CORES ?= 2
CROSSINGS_DECKS := downshift_sweep levelup_sweep trimdac_sweep
CROSSINGS_CELLS := bosc_bias bosc_follower bosc_vco bosc_trimdac
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossings crossings-benches crossings-sizing

crossings: crossings-benches crossings-sizing

crossings-benches: all
	signoff sim sizing/crossings.toml tracking droop resolution -j $(CROSSINGS_CORES) \
	    --corner $(subst $(space),$(comma),$(CROSSINGS)) --out $(CROSSINGS_RUN)/benches

# Only the committed sizes are judged: trial 1 of the down-shifter sweep and trial 3 of the
# level shifter sweep. The other trials may fail to switch at a crossing, and the level
# shifter deck's idle current sums all five trials, so it is not read.
crossings-sizing:
	@for corner in $(CROSSINGS); do \
	    folder=$(CROSSINGS_RUN)/sizing/$$corner; \
	    mkdir -p $$folder; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	    cp $(patsubst %,cells/%.spice,$(CROSSINGS_CELLS)) $(patsubst %,sizing/%.sp,$(CROSSINGS_DECKS)) $$folder/; \
	    cp sizing/corner_$$corner.sp $$folder/corner.sp; \
	    for deck in $(CROSSINGS_DECKS); do \
	        case $$deck in \
	            downshift_sweep) pattern='^trial 1 rise_ns = [-0-9.e]+ fall_ns = [-0-9.e]+ duty_pct = [-0-9.e]+$$'; lines=1;; \
	            levelup_sweep) pattern='^(rise_3|fall_3|brise_3|bfall_3) +=  *[-0-9.e]+'; lines=4;; \
	            trimdac_sweep) pattern='^(itrim_v|gain_ua_per_v|unit_na|unit_target_na|step_mv|range_mv|dnl_steps|half_steps|code16_steps) = [-0-9.e]+$$'; lines=9;; \
	        esac; \
	        ( cd $$folder && PDK=ihp-sg13g2 ngspice -b $$deck.sp > $$deck.log 2>&1 ) || { tail -n 20 $$folder/$$deck.log; exit 1; }; \
	        echo "$$corner $$deck"; \
	        grep -E "$$pattern" $$folder/$$deck.log; \
	        test $$(grep -c -E "$$pattern" $$folder/$$deck.log) -eq $$lines || { echo "$$deck at $$corner gave no figures for the committed sizes"; exit 1; }; \
	    done; \
	done
