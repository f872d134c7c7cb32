# ---------------------------------------------------------------------------
# layout.mk   Magic layouts of dh_core and ith_dac
# ---------------------------------------------------------------------------

MAGIC          ?= magic
LAYOUT_DIR     := build/layout
LAYOUT_RC      := /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS        := dh_core ith_dac

.PHONY: layout ith-dac-lvs

layout: $(LAYOUTS:%=$(LAYOUT_DIR)/%.gds)

# Magic reads no file from HOME when its rcfile is given, and stdin is
# closed so that a failed command ends the batch run instead of waiting.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -s $@ || { cat $(LAYOUT_DIR)/$*.log; echo "magic wrote no $@" >&2; exit 1; }

# ---------------------------------------------------------------------------
# LVS netlist of ith_dac as drawn
# ---------------------------------------------------------------------------

# The layout gives every unit its own strip and internal nodes, where the
# schematic merges each group into one stack.
netlists: $(NETLIST_DIR)/ith_dac_drawn.spice

$(NETLIST_DIR)/ith_dac_drawn.spice: layout/ith_dac_drawn.py xschem/leaves.py
	@mkdir -p $(NETLIST_DIR)
	$(PYTHON) layout/ith_dac_drawn.py $@

# ---------------------------------------------------------------------------
# LVS of ith_dac on reduced netlists
# ---------------------------------------------------------------------------

# Sign-off's netgen does not finish on the flat array (doc/failures.rst,
# item 25), so this check stands in for its LVS of ith_dac: Magic's flat
# extraction and the drawn netlist, each reduced by series and parallel
# merging, compared by netgen with the kit's set-up.
LVS_DIR        := $(LAYOUT_DIR)/ith_dac_lvs

ith-dac-lvs: $(LAYOUT_DIR)/ith_dac.gds $(NETLIST_DIR)/ith_dac_drawn.spice
	@rm -rf $(LVS_DIR) && mkdir -p $(LVS_DIR)
	CELL=ith_dac FOLDER=$(LVS_DIR) $(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) layout/extract_flat.tcl \
	    < /dev/null > $(LVS_DIR)/extract.log 2>&1 || { cat $(LVS_DIR)/extract.log; exit 1; }
	$(PYTHON) layout/ith_dac_lvs.py $(LVS_DIR)/ith_dac.spice $(NETLIST_DIR)/ith_dac_drawn.spice $(LVS_DIR)

# ---------------------------------------------------------------------------
# Extracted dh_core
# ---------------------------------------------------------------------------

# Magic's extraction of the drawn core, capacitance only, in the schematic's
# port order. The benches of signoff/senseamp.toml simulate it in place of
# the schematic, and fault copies rebuild it with their netlists.
EXTRACTED_DIR  := build/extracted

netlists: $(EXTRACTED_DIR)/dh_core.spice

$(EXTRACTED_DIR)/dh_core.spice: $(LAYOUT_DIR)/dh_core.gds $(NETLIST_DIR)/dh_core.spice signoff/core.toml
	$(SIGNOFF) extract signoff/core.toml dh_core --out build/signoff/extract --to $(EXTRACTED_DIR) \
	    > $(LAYOUT_DIR)/dh_core_extract.log 2>&1 || { cat $(LAYOUT_DIR)/dh_core_extract.log; exit 1; }
	@test -s $@ || { echo "no extracted netlist $@" >&2; exit 1; }
