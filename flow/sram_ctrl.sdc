# Timing constraints of the controller (rtl/sram_ctrl.sv) on VDDD.

# User clock
# The period is the user clock of the macro and wake benches that judge the specification's rows,
# 4 us (benches/macro_gen.py; the low-voltage bench runs 12 us). The read access row allows
# 1000 ns from CLK rise, inside the 2 us high phase in which an access runs.
set period 4000.0
create_clock -name clk -period $period [get_ports clk]

# Inputs a quarter period after CLK rise
# The user's driver changes its requests there (benches/drv/drv_cosim.sv), and q_core is due by
# the same time (read access at most 1000 ns after the rise); every register samples at CLK fall.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.25 * $period}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs a quarter period before CLK rise
# The core takes its address, data, trim and sleep in the high phase after the fall that set
# them, and the user reads the flags there; the margin leaves the input latches a quarter period.
set_output_delay [expr {0.25 * $period}] -clock clk [all_outputs]

# Output load
# An estimate, not extracted: an input latch's gates on the core and the wire to them
set_load 0.02 [all_outputs]
