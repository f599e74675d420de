# sar_cal through the stock OpenROAD flow

.PHONY: flow

flow:
	flow/run.sh
