SIGNOFF ?= signoff

# python tools live in a project venv, which every post script of signoff finds first
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3
CONFIG := signoff/issel.toml
BENCHES := ac thd noise ota power tran stab startup fgdc prwalk reset

.PHONY: all deps check test signoff tt clean

all: deps cells logic layout model

deps:
	.ci/deps

include mk/cells.mk
include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/verif.mk
include mk/flow.mk

# typical-corner benches and their tables, one per core at a time, each in
# build/tt/BENCH; a bench that misses or fails is listed at the end and does
# not stop the others
tt: all
	@rm -f build/tt/*.failed build/tt/*.log; mkdir -p build/tt; \
	printf '%s\n' $(BENCHES) | xargs -P "$$(nproc)" -I BENCH sh -c \
		'$(SIGNOFF) sim $(CONFIG) BENCH --corner tt --samples 0 --out build/tt/BENCH > build/tt/BENCH.log 2>&1 \
			|| touch build/tt/BENCH.failed; cat build/tt/BENCH.log'; \
	failed=""; \
	for bench in $(BENCHES); do \
		if [ -e build/tt/$$bench.failed ] || [ ! -s build/tt/$$bench.log ]; then failed="$$failed $$bench"; fi; \
	done; \
	if [ -n "$$failed" ]; then \
		echo "missed or failed at tt:$$failed"; \
		exit 1; \
	fi

test: deps
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/issel_ota.toml
	$(SIGNOFF) run signoff/issel_fd.toml

# what CI runs, with the CPU time of each configuration
check: all test
	@status=0; \
	.ci/cputime "signoff run $(CONFIG)" $(SIGNOFF) run $(CONFIG) || status=1; \
	.ci/cputime "signoff run signoff/issel_ota.toml" $(SIGNOFF) run signoff/issel_ota.toml || status=1; \
	.ci/cputime "signoff run signoff/issel_fd.toml" $(SIGNOFF) run signoff/issel_fd.toml || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# records outside CI, at the typical corner
.PHONY: overload longtone longthd resetlong tran-timing crossings headroom

# 100 mV at code 11 for 1 s, then the 5 mV tone's recovery, at every corner
overload: all
	@status=0; for corner in tt slow fast; do \
		$(SIGNOFF) sim runs/long.toml overload --corner $$corner --samples 0 --out build/overload/$$corner || status=1; \
	done; exit $$status

longthd: all
	$(SIGNOFF) sim runs/long.toml longthd --corner tt --samples 0

# OUT against VCM for 30 s from a supply ramp at code 11, typical and fast
resetlong: all
	$(SIGNOFF) sim runs/long.toml resetlong --corner tt --samples 0 --out build/resetlong/tt
	$(SIGNOFF) sim runs/long.toml resetlong --corner fast --samples 0 --out build/resetlong/fast

# OUT's swing at the largest input of codes 01, 10 and 11, at 1.35 V
headroom: all
	$(SIGNOFF) sim runs/long.toml headroom --corner slow --samples 0 --out build/headroom/slow
	$(SIGNOFF) sim runs/long.toml headroom --corner fast --at vdd=1.35 --samples 0 --out build/headroom/fast

longtone: all
	$(SIGNOFF) sim runs/long.toml longtone --corner tt --samples 0

# output current of issel_gmsw at each code, every corner
.PHONY: gmsw-dc
gmsw-dc: deps cells
	@status=0; for corner in tt slow fast; do \
		$(SIGNOFF) sim runs/gmsw.toml gmsw_dc --corner $$corner --samples 0 --out build/gmsw_dc/$$corner || status=1; \
	done; exit $$status

# the same transient with the clock left running for the whole record
build/tran_clock.sp: benches/tran.sp
	@mkdir -p build
	sed 's/ 30.518u 8)$$/ 30.518u)/' $< > $@
	grep -q ' 30.518u)$$' $@

tran-timing: all build/tran_clock.sp
	/usr/bin/time -f "tran, clock held: %U s user" $(SIGNOFF) sim $(CONFIG) tran --corner tt --samples 0
	/usr/bin/time -f "tran, clock running: %U s user" $(SIGNOFF) sim runs/long.toml tran_clock --corner tt --samples 0

# the walk bench's drives for 120 s instead of 60 s, at every corner
build/walklong.sp: benches/prwalk.sp
	@mkdir -p build
	sed 's/^tran 2m 60 0 2m$$/tran 2m 120 0 2m/' $< > $@
	grep -q '^tran 2m 120 0 2m$$' $@

.PHONY: walklong
walklong: all build/walklong.sp
	@status=0; for corner in tt slow fast; do \
		$(SIGNOFF) sim runs/long.toml walklong --corner $$corner --samples 0 --out build/walklong/$$corner || status=1; \
	done; exit $$status

# 200 fixed-seed mismatch samples of the whole filter's ac bench at slow and 1.35 V
.PHONY: mismatch200
# each gain row's mean and sigma, against its window at 3.3 sigma, follow the run
mismatch200: all
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --samples 200 --out build/mismatch200 || status=$$?; \
	$(PYTHON) -m measure.steps build/mismatch200/spec/values.csv --samples 200 || status=1; \
	exit $$status

# short benches of both versions at the crossings of runs/crossings.toml and
# runs/crossings_fd.toml, each run in its own folder
CROSSINGS := slow_cold fast_hot_low_supply fast_high_passives slow_low_passives

crossings: all
	@failed=""; \
	for config in crossings crossings_fd; do \
		for corner in $(CROSSINGS); do \
			for bench in ota ac thd; do \
				$(SIGNOFF) sim runs/$$config.toml $$bench --corner $$corner --samples 0 \
					--out build/$$config/$$bench.$$corner || failed="$$failed $$config.$$bench.$$corner"; \
			done; \
		done; \
	done; \
	if [ -n "$$failed" ]; then \
		echo "failed crossings:$$failed"; \
		exit 1; \
	fi

# HD2 of both versions on ten mismatch samples at ff, 70 C, 1.35 V, side by side
.PHONY: hd2fd cmfd
hd2fd: all
	@status=0; \
	$(SIGNOFF) sim runs/fdrecords.toml thd thdfd --samples 10 --out build/hd2fd || status=$$?; \
	$(PYTHON) -m measure.fdrecords hd2 build/hd2fd/spec/values.csv --samples 10 || status=1; \
	exit $$status

# issel_fd with its input common mode moved 50 mV either way, and its
# rejection of a common-mode tone, on the same ten samples
cmfd: all
	@status=0; \
	$(SIGNOFF) sim runs/fdrecords.toml cmac --samples 10 --out build/cmfd || status=$$?; \
	$(PYTHON) -m measure.fdrecords cm build/cmfd/spec/values.csv --samples 10 || status=1; \
	exit $$status

# datasheet plots, from the runs of make tt
.PHONY: plots
plots: deps
	$(PYTHON) doc/plots.py
