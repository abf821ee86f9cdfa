# Hisens: models, Liberty and sign-off of the sky130 hd and hdll cells

PYTHON ?= python3
LIBS := hd hdll
# costliest build first, so that a pool of two workers ends together
ALL_CELLS := xor2_1 mux2_1 a21oi_2 nand3_1 buf_8 inv_8
CELLS ?= $(ALL_CELLS)
# cells whose Liberty grid is refined on every build; the others replay their committed grid
SAMPLE := inv_8 nand3_1
REPLAY ?= $(filter-out $(SAMPLE),$(filter $(ALL_CELLS),$(CELLS)))
CORNER ?= tt
TOOLS := ngspice sta yosys signoff
# One BLAS thread a process, as the hisens package sets it; a script or test
# that loads numpy before hisens would otherwise start one thread a core.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export MKL_NUM_THREADS := 1
TIME := /usr/bin/time
STEPS := build/steps
VERDICTS := build/verdicts

# Run a step under GNU time and print its core-seconds (user plus system CPU
# of the step and every process it waited for), then keep its exit status.
define timed
@mkdir -p $(STEPS)
@echo "== step $(1)"
@$(TIME) -f '%U %S %e' -o $(STEPS)/$(1).time $(2); status=$$?; \
	awk -v step=$(1) 'END { printf "== step %s: %.1f core-seconds, %.1f s wall\n", step, $$1 + $$2, $$3 }' \
		$(STEPS)/$(1).time; \
	exit $$status
endef

.PHONY: install build built test release unit signoff $(LIBS:%=build-%) $(LIBS:%=signoff-%)

install:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -e .
	@missing=""; \
	for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "install: not on PATH:$$missing" >&2; exit 1; fi
	@ngspice --version | grep -q 'ngspice-45' || { echo "install: ngspice 45 is needed" >&2; exit 1; }
	@if [ ! -x $(TIME) ]; then \
		if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
			apt-get update -qq && apt-get install -y -qq time; \
		else echo "install: GNU time ($(TIME)) is missing, install the Debian package time" >&2; exit 1; fi; \
	fi

# One pool of workers over every library and cell, one ngspice thread each
build:
	$(PYTHON) -m hisens build --lib $(LIBS) --corner $(CORNER) --cells $(CELLS) --replay $(REPLAY)

$(LIBS:%=build-%): build-%:
	$(PYTHON) -m hisens build --lib $* --corner $(CORNER) --cells $(CELLS) --replay $(REPLAY)

unit:
	$(PYTHON) -m pytest -q --ignore=tests/built

# Tests of the built models against second simulations
built:
	$(PYTHON) -m pytest -q tests/built

# A verdict other than PASS or OPEN fails, whatever the exit code says.
$(LIBS:%=signoff-%): signoff-%:
	@mkdir -p $(VERDICTS)
	@signoff run signoff/$*.toml $(SIGNOFF_FLAGS) > $(VERDICTS)/$*.txt 2>&1; status=$$?; \
	cat $(VERDICTS)/$*.txt; \
	last=$$(tail -n 1 $(VERDICTS)/$*.txt); \
	case "$$last" in \
		"SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; \
		*) echo "signoff $*: the run did not end in PASS or OPEN" >&2; exit 1 ;; \
	esac

signoff: $(LIBS:%=signoff-%)

# pytest exits 5 when it collects no test, which fails the step like any other error.
# Both sign-off runs go ahead even when the first fails, so that CI shows both
# verdicts, and the last line fails the target if either did not pass.
test:
	@rm -rf $(STEPS) $(VERDICTS)
	$(call timed,unit-tests,$(MAKE) --no-print-directory unit)
	$(call timed,build,sh -c '$(MAKE) --no-print-directory build > $(STEPS)/build.log 2>&1; status=$$?; cat $(STEPS)/build.log; exit $$status')
	$(call timed,built-tests,$(MAKE) --no-print-directory built)
	$(call timed,signoff-hd,$(MAKE) --no-print-directory signoff-hd || touch $(VERDICTS)/hd.failed)
	$(call timed,signoff-hdll,$(MAKE) --no-print-directory signoff-hdll || touch $(VERDICTS)/hdll.failed)
	@status=0; \
	for lib in $(LIBS); do \
		echo "$$lib: $$(tail -n 1 $(VERDICTS)/$$lib.txt 2>/dev/null || echo 'no verdict')"; \
		if [ -e $(VERDICTS)/$$lib.failed ] || [ ! -s $(VERDICTS)/$$lib.txt ]; then status=1; fi; \
	done; \
	exit $$status

# Outside CI: every cell at every corner of the locked limits, then the release bars.
release:
	$(MAKE) --no-print-directory unit
	@for lib in $(LIBS); do \
		corners=$$($(PYTHON) -c "from hisens import kit; print(' '.join(c.name for c in kit.corners('$$lib')))") || exit 1; \
		for corner in $$corners; do \
			$(MAKE) --no-print-directory build-$$lib CORNER=$$corner CELLS="$(ALL_CELLS)" REPLAY= || exit 1; \
		done; \
	done
	$(PYTHON) benches/playback_cost.py
	$(MAKE) --no-print-directory signoff SIGNOFF_FLAGS=--release
