# ---------------------------------------------------------------------------
# units.mk   block runs of the current sources
# ---------------------------------------------------------------------------

UNITS_CELLS     := bias_dist ith_dac iw_dac dh_core out_stage
UNITS_NETLISTS  := $(UNITS_CELLS:%=$(NETLIST_DIR)/%.spice)
UNITS_DRIVER    := benches/units/units.py

.PHONY: units crossings unit-mc

# ---------------------------------------------------------------------------
# Corners and crossings
# ---------------------------------------------------------------------------

units: $(UNITS_NETLISTS)
	@$(PYTHON) $(UNITS_DRIVER) units

crossings: $(UNITS_NETLISTS)
	@$(PYTHON) $(UNITS_DRIVER) crossings

# ---------------------------------------------------------------------------
# Monte Carlo of one unit stack
# ---------------------------------------------------------------------------

unit-mc: $(NETLIST_DIR)/ith_dac.spice
	@$(PYTHON) $(UNITS_DRIVER) unit-mc
