BIAS_RUN := build/sizing/bias

.PHONY: bias-sizing

bias-sizing:
	$(call sizing_corners,bias_sweep,bosc_bias,$(BIAS_RUN))
