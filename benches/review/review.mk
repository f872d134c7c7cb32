# ---------------------------------------------------------------------------
# review.mk   design-review runs outside sign-off
# ---------------------------------------------------------------------------

REVIEW_DIR       := build/review
REVIEW_CORNERS   := tt fast_hot
REVIEW_NETLISTS  := build/netlist/bias_dist.spice build/netlist/ith_dac.spice
REVIEW_DAC       := $(REVIEW_CORNERS:%=$(REVIEW_DIR)/ith_dac_codes_%.txt)

.PHONY: review-dac

# ---------------------------------------------------------------------------
# ith_dac against code
# ---------------------------------------------------------------------------

review-dac: $(REVIEW_DAC)

# The driver removes its report when ngspice fails or its output cannot be
# read, so the test below only guards against a driver that exits 0 early.
$(REVIEW_DIR)/ith_dac_codes_%.txt: benches/review/ith_dac_codes.py $(REVIEW_NETLISTS)
	python3 benches/review/ith_dac_codes.py --corner $* --out $@ > /dev/null
	@test -s $@ || { echo "review-dac: $@ not written" >&2; exit 1; }
