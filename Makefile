PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/issel.toml
BENCHES := ac thd noise ota power tran stab startup fgdc prdc

.PHONY: all check test signoff tt clean

all: cells logic

include mk/cells.mk
include mk/logic.mk

# typical-corner benches and their table
tt: all
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

# what CI runs
check: all test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
