# keep the including makefile's own default goal
flow_default_goal := $(.DEFAULT_GOAL)

.PHONY: flow
flow:
	sh flow/run.sh

.DEFAULT_GOAL := $(flow_default_goal)
