# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the sequencer
# ------------------------------------------------------------------------------

# --- clock --------------------------------------------------------------------

# The period is written as a number because the platform reads it from this
# line for synthesis. Registers on the falling edge hand over to those on the
# rising edge and back, so half-cycle paths of 25 us are timed as they stand.
create_clock -name clk -period 50000 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# --- derate -------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --- inputs -------------------------------------------------------------------

# The stimulator moves CATH and ANOD about 1 us after a rising CLK edge. The
# window of 0.5 to 1.5 us bounds its own timing.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {cath anod rstn}]
set_input_delay -clock clk -min  500 [get_ports {cath anod}]
set_input_delay -clock clk -max 1500 [get_ports {cath anod}]

# RSTN is asserted asynchronously, but it is released in the same window after
# a rising edge as the flags. It is not a false path, so recovery and removal
# are timed at every register, on both clock edges.
set_input_delay -clock clk -min  500 [get_ports rstn]
set_input_delay -clock clk -max 1500 [get_ports rstn]

# --- outputs ------------------------------------------------------------------

# Level shifters load each output with a few fF
set outputs [get_ports {rta rtb park rst smpd smpx az ci trf ars valid}]
set_load 0.005 $outputs
set_output_delay -clock clk -min 0.0  $outputs
set_output_delay -clock clk -max 10.0 $outputs

# --- design rules -------------------------------------------------------------

set_max_fanout 8 [current_design]
