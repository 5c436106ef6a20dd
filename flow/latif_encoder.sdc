# ============================================================================
# latif_encoder.sdc   Encoder constraints at 10 MS/s
# ============================================================================

current_design latif_encoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# clk is ckreg of latif_core, driven by an inverter of about unit size
create_clock -name clk -period 100 [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]

# ----------------------------------------------------------------------------
# Comparator outputs
# ----------------------------------------------------------------------------

set latches [get_ports {therm[*] tc[*]}]

# The comparators reset just after ckreg rises, so th and tc change soon
# after the edge that registers them. The minimum is the earliest change in
# the latch_reset bench over every corner at -40 and 85 C (1.21 ns, ff at
# 1.32 V and -40 C), because one SDC serves both Liberty corners and the
# fast Liberty corner is cold.
set_input_delay -clock clk -max 90.0 $latches
set_input_delay -clock clk -min 1.2  $latches
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $latches

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# rst_n is asynchronous to ckreg. Its path to the registers is bounded to half
# a period, and it gets no hold or removal check.
set_max_delay 50.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# ----------------------------------------------------------------------------
# Code
# ----------------------------------------------------------------------------

# code is read by host logic on the next ckreg edge, which is given half the
# period for its own wiring and setup.
set_output_delay -clock clk -max 50.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0  [get_ports {code[*]}]
set_load 0.010 [get_ports {code[*]}]
