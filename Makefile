# ---------------------------------------------------------------------------
# Makefile  --  build, sign-off and tests of baikal-drive
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SETUP   := build/setup.stamp
CPU_LOG := build/cpu_time.txt

.PHONY: all setup signoff test pytest clean crossings model-corners plots thd-sweep overload thd-nyquist

all: signoff

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(SETUP)

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

# Every configuration in signoff/ is run whole. The verdict is the last line
# that signoff prints, and OPEN is accepted while signoff/pending lists what
# is not met yet. CPU time is sampled beside the runs and printed by check.
signoff: setup rtl layout extracted
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	@rm -f $(CPU_LOG)
	@$(PYTHON) tools/cpu_time.py build/signoff $(CPU_LOG) & echo $$! > build/cpu_time.pid
	@status=0; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).log; \
	    signoff run $$config 2>&1 | tee $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: sign-off of $$config failed"; status=1; }; \
	done; \
	kill $$(cat build/cpu_time.pid); \
	while kill -0 $$(cat build/cpu_time.pid) 2> /dev/null; do sleep 0.2; done; \
	echo "CPU time of the sign-off runs:"; \
	cat $(CPU_LOG) || status=1; \
	exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Model parameter files
# ---------------------------------------------------------------------------

# The parameter files in model/corners, for system studies with
# `python3 -m model --corner tt`, are copied from the model bench of a
# sign-off run.
MODEL_RUN     ?= build/signoff/baikal_drive/spec/model
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-corners:
	@for corner in $(MODEL_CORNERS); do \
	    test -f $(MODEL_RUN)/$$corner/parameters.json || { echo "make: no parameters at $$corner in $(MODEL_RUN)"; exit 1; }; \
	    cp $(MODEL_RUN)/$$corner/parameters.json model/corners/$$corner.json; \
	done

# ---------------------------------------------------------------------------
# Datasheet plots, outside CI
# ---------------------------------------------------------------------------

# The curves of doc/datasheet.rst, from the run folders of `make signoff`
# and `make thd-sweep` and the parameter files in model/corners.
plots: setup
	$(PYTHON) doc/plots/plots.py

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------

# Every bench at five crossings inside the specification's ranges. The run
# is recorded in doc/crossings.rst, failures too, so the verdict does not
# stop make.
crossings: setup rtl extracted
	signoff run crossings/crossings.toml 2>&1 | tee build/crossings.log

# ---------------------------------------------------------------------------
# Characterisation, outside CI
# ---------------------------------------------------------------------------

# The datasheet's THD against frequency (tt and ss_hot), overload recovery
# (every corner) and THD near Nyquist at ss_cold and ff_cold, each bench at
# its rows' corners, CHAR_JOBS corners at a time. The logs are kept in
# build/, and a failed run stops make.
CHARACTERIZATION := characterization/characterization.toml
CHAR_JOBS        ?= 2

thd-sweep: setup extracted
	set -o pipefail; signoff sim $(CHARACTERIZATION) thd_sweep -j $(CHAR_JOBS) --out build/thd_sweep 2>&1 | tee build/thd_sweep.log

overload: setup extracted
	set -o pipefail; signoff sim $(CHARACTERIZATION) overload -j $(CHAR_JOBS) --out build/overload 2>&1 | tee build/overload.log

thd-nyquist: setup extracted
	set -o pipefail; signoff sim $(CHARACTERIZATION) thd_nyq -j $(CHAR_JOBS) --out build/thd_nyquist 2>&1 | tee build/thd_nyquist.log
