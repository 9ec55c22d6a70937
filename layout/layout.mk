# ---------------------------------------------------------------------------
# layout.mk  --  Magic build of the drawn core
# ---------------------------------------------------------------------------

LAYOUT_BUILD   := build/layout
LAYOUT_SOURCES := layout/driver_core.tcl layout/draw.tcl
LAYOUT_TOP     := $(LAYOUT_BUILD)/driver_core.mag
MAGIC_RC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-clean

layout: $(LAYOUT_TOP)

# Magic writes every generated cell beside the top cell, so the build starts
# from an empty folder and runs there.
$(LAYOUT_TOP): $(LAYOUT_SOURCES) layout/layout.mk
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout/driver_core.tcl) < /dev/null > magic.log 2>&1
	@grep -q '^driver_core: ' $(LAYOUT_BUILD)/magic.log || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "layout: $@ was not built"; exit 1; }

layout-clean:
	rm -rf $(LAYOUT_BUILD)

# ---------------------------------------------------------------------------
# Picture for doc/
# ---------------------------------------------------------------------------

PYTHON_EXE     ?= python3
LAYOUT_PICTURE := doc/driver_core_layout.png

.PHONY: layout-picture

layout-picture: $(LAYOUT_TOP)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/driver_core.gds $(LAYOUT_PICTURE)

# ---------------------------------------------------------------------------
# Extracted netlist for the benches
# ---------------------------------------------------------------------------

EXTRACTED := build/extracted/driver_core_merged.spice

.PHONY: extracted

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_TOP) tools/merge_fingers.py signoff/driver_core.toml
	signoff extract signoff/driver_core.toml driver_core
	$(PYTHON) tools/merge_fingers.py build/extracted/driver_core.spice $@
