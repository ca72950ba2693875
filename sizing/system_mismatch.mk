MISMATCH_RUN ?= build/system_mismatch
MISMATCH_SAMPLES ?= 3
MISMATCH_CORNERS ?= tt,slow_cold,fast_hot
MISMATCH_CORES ?= 2

.PHONY: system-mismatch

# the table is printed even when a row is missed, and the target keeps signoff's status
system-mismatch: all
	@status=0; \
	signoff sim sizing/system_mismatch.toml system offset --samples $(MISMATCH_SAMPLES) \
	    --corner $(MISMATCH_CORNERS) -j $(MISMATCH_CORES) --out $(MISMATCH_RUN) || status=$$?; \
	echo "== trim code per sample: whole circuit against the offset bench"; \
	grep -E '^(system|offset)_trim_code,' $(MISMATCH_RUN)/spec/values.csv | sort -t, -k2,2 -k1,1r || status=1; \
	exit $$status
