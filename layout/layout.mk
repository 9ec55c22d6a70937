# ---------------------------------------------------------------------------
# layout.mk  --  Magic build of the drawn blocks and the macro
# ---------------------------------------------------------------------------

LAYOUT_BUILD := build/layout
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MACRO        := baikal_drive

# Every script in layout/ but the drawing procedures draws one cell of the
# same name. The leaves are the blocks; the macro places them.
LAYOUT_CELLS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LEAVES       := $(filter-out $(MACRO),$(LAYOUT_CELLS))
LAYOUT_TOPS  := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.mag)

.PHONY: layout layout-clean

layout: $(LAYOUT_TOPS)

# Magic writes every generated cell beside the top cell. The cells of one
# block carry its name as a prefix (draw::device), so each build first
# removes its own cells and leaves those of the other blocks. The script
# prints "CELL: box" when it has written the cell, and TOP.ports lists its
# ports on the north edge for the macro.
$(LAYOUT_BUILD)/%.mag: layout/%.tcl layout/draw.tcl layout/layout.mk
	mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/$*.mag $(LAYOUT_BUILD)/$*_*.mag $(LAYOUT_BUILD)/$*.gds $(LAYOUT_BUILD)/$*.ports
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout/$*.tcl) < /dev/null > $*.log 2>&1
	@grep -q '^$*: ' $(LAYOUT_BUILD)/$*.log || { tail -20 $(LAYOUT_BUILD)/$*.log; echo "layout: $@ was not built"; exit 1; }

# The macro reads its leaves' cells and port lists.
$(LAYOUT_BUILD)/$(MACRO).mag: $(LEAVES:%=$(LAYOUT_BUILD)/%.mag)

layout-clean:
	rm -rf $(LAYOUT_BUILD)

# ---------------------------------------------------------------------------
# Pictures for doc/
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3

.PHONY: layout-picture

layout-picture: $(LAYOUT_TOPS)
	for cell in $(LAYOUT_CELLS); do \
	    $(PYTHON_EXE) layout/picture.py $(LAYOUT_BUILD)/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# ---------------------------------------------------------------------------
# Extracted netlists for the benches
# ---------------------------------------------------------------------------

# Each drawn leaf with a configuration of its own is extracted by signoff,
# and its parallel MOS fingers are merged into one device of nf fingers.
# Resistor units stay as drawn, because each unit's end resistance sets the
# window comparator's thresholds.
EXTRACTED_CELLS := $(filter $(LEAVES),$(basename $(notdir $(wildcard signoff/*.toml))))
EXTRACTED       := $(EXTRACTED_CELLS:%=build/extracted/%_merged.spice)

.PHONY: extracted

extracted: $(EXTRACTED)

build/extracted/%_merged.spice: $(LAYOUT_BUILD)/%.mag tools/merge_fingers.py signoff/%.toml
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@
