# ------------------------------------------------------------------------------
# constraint.sdc  bit clock and port budgets of trim_ctrl
# ------------------------------------------------------------------------------
current_design trim_ctrl

set clk_name      bit_clk
set clk_port_name clk
set clk_period    81.38
set io_fraction   0.2

# ---------------------------------------------------------------- clock
create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------- ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  -max [expr $clk_period * $io_fraction] -clock $clk_name $inputs
set_input_delay  -min 0.0                               -clock $clk_name $inputs
set_output_delay -max [expr $clk_period * $io_fraction] -clock $clk_name $outputs
set_output_delay -min 0.0                               -clock $clk_name $outputs

# The comparator's SR latch gives bitstream 30 ns of setup to bit_clk.
set_input_delay  -max [expr $clk_period - 30.0]         -clock $clk_name [get_ports bitstream]
