SIGNOFF ?= signoff

# python tools live in a project venv, which every post script of signoff finds first
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CONFIG := signoff/issel.toml
BENCHES := ac thd noise ota power tran stab startup fgdc prdc

.PHONY: all deps check test signoff tt clean

all: deps cells logic

deps:
	.ci/deps

include mk/cells.mk
include mk/logic.mk

# typical-corner benches and their table
tt: all
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

test: deps
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

# what CI runs
check: all test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# records outside CI, at the typical corner
.PHONY: overload longtone tran-timing crossings

overload: all
	$(SIGNOFF) sim runs/long.toml overload --corner tt --samples 0

longtone: all
	$(SIGNOFF) sim runs/long.toml longtone --corner tt --samples 0

# the same transient with the clock left running for the whole record
build/tran_clock.sp: benches/tran.sp
	@mkdir -p build
	sed 's/ 30.518u 8)$$/ 30.518u)/' $< > $@
	grep -q ' 30.518u)$$' $@

tran-timing: all build/tran_clock.sp
	/usr/bin/time -f "tran, clock held: %U s user" $(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0
	/usr/bin/time -f "tran, clock running: %U s user" $(SIGNOFF) sim runs/long.toml tran_clock --corner tt --samples 0

crossings: all
	$(SIGNOFF) sim $(CONFIG) ota --corner fast --samples 0 --at vdd=1.35
	$(SIGNOFF) sim $(CONFIG) ac --corner fast --samples 0 --at vdd=1.35
	$(SIGNOFF) sim $(CONFIG) ota --corner slow --samples 0

# datasheet plots, from the runs of make tt
.PHONY: plots
plots: deps
	$(PYTHON) doc/plots.py
