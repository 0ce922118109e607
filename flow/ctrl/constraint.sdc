# Order monitor: CK at the top of the tuning range
current_design octophase_ctrl

# 2397 MHz, band 7 at VCTRL = VDD - 0.2 V at fast_cold (pulse_top at that corner
# in the CI run of commit 0d56472, whose bias this is)
set clk_period 0.417
create_clock -name CK -period $clk_period [get_ports CK]

# LATE changes a quarter period either side of the sampling edge
set_input_delay -clock CK -max [expr {0.75 * $clk_period}] [get_ports LATE]
set_input_delay -clock CK -min [expr {0.25 * $clk_period}] [get_ports LATE]

# The tap inverters of the ring are about half as wide as inv_1, the
# smallest inverter of the kit, so inv_1 is a slightly strong stand-in.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {CK LATE EN}]
set_load 0.005 [get_ports READY]

# EN rises only while the ring is held in its preset state, and CK stays
# still for at least the enable delay after it, so reset release is not timed.
set_false_path -from [get_ports EN]

# READY goes to the receiver's own logic, which reads it as an asynchronous level
set_false_path -to [get_ports READY]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
