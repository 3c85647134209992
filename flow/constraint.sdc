# ----------------------------------------------------------------------------
# constraint.sdc
# Calibration logic timing at the cal falling edge
# ----------------------------------------------------------------------------

current_design bias_calibration

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# Both registers capture on the fall of cal. Calibration is a one-shot
# event with cal high for the whole window, so the period is nominal. The
# input delays are written as a lead on the capturing fall and a hold after
# the launching fall, and the outputs have a bound from either cal edge.
create_clock -name cal -period 40 -waveform {0 20} [get_ports cal]

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {cal rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {cmp_hi cmp_lo}]

# level converter input and its wire
set_load 0.008 [get_ports {sel_fbb sel_zbb sel_rbb}]

# ----------------------------------------------------------------------------
# Comparator inputs
# ----------------------------------------------------------------------------

# The comparators decide at the rise of win and hold while it is high. The
# calibration testbench raises win 5 ns before cal falls and lowers it 15 ns
# after, and the forced calibrations of the other testbenches use 4 ns and
# 6 ns, which are taken here. With 2 ns given to the decision, the outputs
# settle 2 ns ahead of the capturing fall.
set_input_delay -max 38 -clock cal -clock_fall [get_ports {cmp_hi cmp_lo}]
set_input_delay -min 6  -clock cal -clock_fall [get_ports {cmp_hi cmp_lo}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# rst_n is asynchronous to cal, and its input delay only marks the port as
# constrained. Its release must reach both registers within 10 ns, because
# the testbenches lower cal 13 ns or more after it. Removal has no edge to
# count from, so its hold check is cut.
set_input_delay 0 -clock cal [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Bias select outputs
# ----------------------------------------------------------------------------

# The level converters are not clocked. Each select must settle within 5 ns
# of a cal edge, both from the registers and from cal itself through the
# zero-bias gating. The output delay keeps the ports clocked for the hold
# check, and the maximum delay sets the settling bound.
set_output_delay 0 -clock cal -clock_fall [get_ports {sel_fbb sel_zbb sel_rbb}]
set_max_delay 5 -to [get_ports {sel_fbb sel_zbb sel_rbb}]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
