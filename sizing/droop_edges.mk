DROOP_EDGES_RUN ?= build/droop_edges

.PHONY: droop-edges

# the droop bench with samp falling in 50, 100 and 300 ps, at fast_hot
droop-edges: all
	@mkdir -p $(DROOP_EDGES_RUN)
	@for variant in 50:5.05n 300:5.3n; do \
	    deck=$(DROOP_EDGES_RUN)/droop_fall$${variant%%:*}.sp; \
	    sed 's/5n {vddq} 5\.1n 0)/5n {vddq} '$${variant#*:}' 0)/' benches/droop.sp > $$deck; \
	    test $$(grep -c "5n {vddq} $${variant#*:} 0)" $$deck) -eq 2 || { echo "samp edges not found in benches/droop.sp"; exit 1; }; \
	done
	signoff sim sizing/droop_edges.toml droop_fall50 droop droop_fall300 --corner fast_hot -j 2 \
	    -D edges=$(DROOP_EDGES_RUN) --out $(DROOP_EDGES_RUN)/signoff
