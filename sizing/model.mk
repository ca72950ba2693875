MODEL_COUNT_RUN := build/model/count

.PHONY: model-count-check

# three 1.1 us transients side by side, about 6 minutes on three cores
model-count-check: layout
	signoff sim sizing/model_count.toml count --corner tt --out $(MODEL_COUNT_RUN)
	@grep -E '^(level|misses)' $(MODEL_COUNT_RUN)/spec/count/tt/command.log
