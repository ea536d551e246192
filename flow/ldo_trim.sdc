# ==============================================================================
# ldo_trim.sdc             serial port timing of the trim logic
# ==============================================================================

current_design ldo_trim

set period 100.0

# ---------------------------------------------------------------- clock

create_clock -name SCK -period $period [get_ports SCK]
set_clock_uncertainty -setup 0.2  [get_clocks SCK]
set_clock_uncertainty -hold  0.05 [get_clocks SCK]

# ---------------------------------------------------------------- ports
# SDI, LOAD and RST_N come from the readout domain on the same SCK, so they
# are timed against the clock at the SCK pin. RST_N is released with SCK
# idle, and its recovery and removal are held to the same budget.

set inputs  [get_ports {SDI LOAD RST_N}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {SCK SDI LOAD RST_N}]
set_load 0.05 $outputs

set_input_delay  -clock SCK -max [expr {0.4 * $period}] $inputs
set_input_delay  -clock SCK -min 0.0                    $inputs
set_output_delay -clock SCK -max [expr {0.2 * $period}] $outputs
set_output_delay -clock SCK -min 0.0                    $outputs

# ---------------------------------------------------------------- derates

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
