# ---------------------------------------------------------------------------
# layout.mk   Magic layout of dh_core
# ---------------------------------------------------------------------------

MAGIC          ?= magic
LAYOUT_DIR     := build/layout
LAYOUT_RC      := /opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(LAYOUT_DIR)/dh_core.gds

# Magic reads no file from HOME when its rcfile is given, and stdin is
# closed so that a failed command ends the batch run instead of waiting.
$(LAYOUT_DIR)/dh_core.gds: layout/dh_core.tcl
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) layout/dh_core.tcl < /dev/null > $(LAYOUT_DIR)/dh_core.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/dh_core.log; exit 1; }
	@test -s $@ || { cat $(LAYOUT_DIR)/dh_core.log; echo "magic wrote no $@" >&2; exit 1; }
