# ----------------------------------------------------------------------------
# Makefile.inc
# Calibration logic synthesis to a SPICE gate netlist
# ----------------------------------------------------------------------------

SYNTH_DIR      := build/synth
HD_DIR         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIBERTY     := $(HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE       := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
PYTHON3        ?= python3
YOSYS          ?= yosys

.PHONY: synth
synth: $(SYNTH_DIR)/bias_calibration.spice

# Yosys reads the Liberty file through this link
$(SYNTH_DIR)/bias_calibration.json: rtl/bias_calibration.sv syn/bias_calibration.ys
	mkdir -p $(SYNTH_DIR)
	ln -sf $(HD_LIBERTY) $(SYNTH_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(YOSYS) -q -l $(SYNTH_DIR)/bias_calibration.log -s syn/bias_calibration.ys

$(SYNTH_DIR)/bias_calibration.spice: $(SYNTH_DIR)/bias_calibration.json syn/json_to_spice.py
	$(PYTHON3) syn/json_to_spice.py $(HD_SPICE) $< $@
