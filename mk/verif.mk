# keep the including makefile's own default goal
verif_default_goal := $(.DEFAULT_GOAL)

.PHONY: logic-test
logic-test:
	sh logic/run.sh

.DEFAULT_GOAL := $(verif_default_goal)
