# ---------------------------------------------------------------------------
# rtl.mk   d_cosim library and synthesis check of sar_trim
# ---------------------------------------------------------------------------

# Run from the project root, directly or included by the top Makefile.

COSIM_DIR     := build/cosim
COSIM_WORK    := $(COSIM_DIR)/sar_trim_cosim_obj_dir
COSIM_LIBRARY := $(COSIM_DIR)/sar_trim_cosim.so
COSIM_LOG     := $(COSIM_DIR)/vlnggen.log
SYNTH_DIR     := build/synth
SYNTH_NETLIST := $(SYNTH_DIR)/sar_trim.json
SYNTH_LOG     := $(SYNTH_DIR)/sar_trim.log
RTL_SOURCES   := rtl/sar_trim_cosim.sv rtl/sar_trim.sv

.PHONY: cosim synth

cosim: $(COSIM_LIBRARY)

synth: $(SYNTH_NETLIST)

# ---------------------------------------------------------------------------
# Verilator model for d_cosim
# ---------------------------------------------------------------------------

# vlnggen names its work folder and library after the first argument ending
# in .v, so the wrapper is passed through a link of that name. vlnggen also
# quits with status 0 when Verilator or g++ fails, so old products are
# removed first and the library is tested for afterwards.
$(COSIM_LIBRARY): $(RTL_SOURCES)
	rm -rf $(COSIM_WORK) $(COSIM_LIBRARY) $(COSIM_DIR)/sar_trim_cosim.v
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/sar_trim_cosim.sv) $(COSIM_DIR)/sar_trim_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module sar_trim_cosim \
	    sar_trim_cosim.v $(abspath rtl/sar_trim.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_LIBRARY) || { cat $(COSIM_LOG); echo "vlnggen wrote no $(COSIM_LIBRARY)"; exit 1; }
	@! grep -q -e '-march=native' $(COSIM_LOG) || { echo "-march=native found in $(COSIM_LOG)"; rm -f $(COSIM_LIBRARY); exit 1; }

# ---------------------------------------------------------------------------
# Synthesis check
# ---------------------------------------------------------------------------

$(SYNTH_NETLIST): rtl/sar_trim.sv
	rm -f $(SYNTH_NETLIST)
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_LOG) -p 'read_slang rtl/sar_trim.sv; synth -top sar_trim; check -assert; stat; write_json $(SYNTH_NETLIST)'
