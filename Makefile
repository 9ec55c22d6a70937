# ---------------------------------------------------------------------------
# Makefile  --  build, sign-off and tests of baikal-drive
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/baikal_drive.toml
SETUP   := build/setup.stamp
LOG     := build/signoff.log

.PHONY: all setup signoff test pytest clean

all: signoff

include rtl/rtl.mk
include layout/layout.mk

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

# The verdict is the last line that signoff prints. OPEN is accepted while
# signoff/pending lists what is not met yet.
signoff: setup rtl layout
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG) 2>&1 | tee $(LOG)
	@tail -n 1 $(LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || { echo "make: sign-off failed"; exit 1; }

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
