# -----------------------------------------------------------------------------
# layout.mk    Drawn leaf cells, Magic scripts to GDS
# -----------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := weimod_tcap weimod_steer weimod_mirror weimod_comp
LAYOUT_DIR   := build/layout
LAYOUTS      := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

.PHONY: layout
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
