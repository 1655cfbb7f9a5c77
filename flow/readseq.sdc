# --------------------------------------------------------------- readseq.sdc
# Read sequencer constraints at 50 MHz
# ---------------------------------------------------------------------------

current_design readseq

# --------------------------------------------------------------------- clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# -------------------------------------------------------------- port loading
# Inputs come from the IP through kit buffers, outputs drive kit buffers
# and OR gates of at most 3.5 fF, plus wire.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.010 [all_outputs]

# -------------------------------------------------------------------- inputs
# VALID and ADDR come from the clockless arbiter, rst_n is released
# asynchronously and SETTLE is static, so no input has an edge to hold
# against. ADDR is latched two cycles after the synchronizer takes VALID and
# has been still for a cycle by then, so one period bounds it safely. The
# first cycle after reset moves only RST, CLR and the synchronizer, so a
# release near an edge costs a cycle at most. SETTLE gets the same bound so
# that no input goes untimed.
set_input_delay 0 -clock clk $inputs
set_max_delay $clk_period -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# ------------------------------------------------------------------- outputs
# CONNECT, PRE, SAMPLE and CLR switch the analog path a cycle apart. Half a
# cycle is left to the buffers and the analog block, so the skew between
# outputs stays under half a cycle.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
