# ---------------------------------------------------------------------------
# xschem.mk   leaf schematics and their SPICE netlists
# ---------------------------------------------------------------------------

LEAVES         := in_mirror bias_dist ith_dac iw_dac dh_core out_stage
NETLIST_DIR    := build/netlist
NETLISTS       := $(LEAVES:%=$(NETLIST_DIR)/%.spice)

XSCHEM         ?= xschem
XSCHEM_PDK     := ihp-sg13g2
XSCHEM_ROOT    := /opt/pdk
XSCHEM_RC      := $(XSCHEM_ROOT)/$(XSCHEM_PDK)/libs.tech/xschem/xschemrc

# The kit's xschemrc builds its library path from PDK, which the shell sets
# to another kit, so PDK is overridden for every run. top_is_subckt makes the
# top a .subckt whose ports follow the pin order of the leaf's .sym.
XSCHEM_RUN      = PDK_ROOT=$(XSCHEM_ROOT) PDK=$(XSCHEM_PDK) \
                  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
                  --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: schematics netlists

# ---------------------------------------------------------------------------
# Schematics
# ---------------------------------------------------------------------------

schematics:
	python3 xschem/make_schematics.py

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME/.xschem is missing, and exits
# non-zero on a missing symbol after writing a partial netlist, so the
# folder is made first and a failed netlist is removed.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETLIST_DIR) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM_RUN) -o $(NETLIST_DIR) -N $*.spice $< || { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
