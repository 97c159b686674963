# Stock flow of the lane logic
.PHONY: flow

flow:
	flow/run.sh
