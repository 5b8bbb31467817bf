# -----------------------------------------------------------------------------
# layout.mk    Drawn leaf cells, Magic scripts to GDS
# -----------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := weimod_tcap weimod_steer weimod_mirror weimod_comp
LAYOUT_DIR   := build/layout
LAYOUTS      := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_PY    ?= $(PYTHON_EXE)

.PHONY: layout layout-png antenna
all: layout
layout: $(LAYOUTS)

# Magic exits with status 0 even when its script stops on an error, and the
# device generators report theirs on stderr and go on, so the rule fails on
# any stderr output and on a missing GDS.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/weimod_common.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null \
	    >$(LAYOUT_DIR)/$*.log 2>$(LAYOUT_DIR)/$*.err
	@if [ -s $(LAYOUT_DIR)/$*.err ]; then cat $(LAYOUT_DIR)/$*.err >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "$@: no GDS written, see $(LAYOUT_DIR)/$*.log" >&2; exit 1; }

# The datasheet's layout picture, from the layouts just built.  It needs a
# Python with the klayout module, which the virtual environment lacks.
layout-png: layout
	@test -n "$(LAYOUT_PY)" || { echo "layout-png: set LAYOUT_PY to a Python with klayout" >&2; exit 1; }
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_PY) scripts/layout_png.py doc/layout.png \
	    --run "make layout at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- layout || echo ', layout scripts changed since')"

# The kit's antenna rules through Magic's antennacheck, which signoff does not
# run on these cells.  A violation is printed and kept in signoff/pending, and
# only a cell that cannot be checked fails the target.
antenna: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/antenna_check.py --gds-dir $(LAYOUT_DIR) \
	    --out build/antenna $(LAYOUT_CELLS)
