# eggtwin_bist timing: 20 MHz, every register on CLK fall (rtl/eggtwin_bist.sv).
# Read by the stock OpenROAD flow at its slow (ss_100C_1v60) and fast
# (ff_n40C_1v95) corners; the derate below applies at both.
current_design eggtwin_bist

set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# 5 % derate: late paths 5 % slower, early paths 5 % faster, data and clock.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# The macro's read data: valid at most 20 ns after CLK rise (the access
# limit at slow, 1.14 V), held at least until the next CLK rise.
set_input_delay -max 20.0 -clock clk [get_ports {Q[*]}]
set_input_delay -min 0.0  -clock clk [get_ports {Q[*]}]

# The system's pins for the macro (CE, WE, A, D, passed through with TM low)
# and the tester's mode pins (TM, CL): launched on CLK fall like the
# controller's own (design review DR3), at most a fifth of the period later.
set fall_inputs [get_ports {CE WE A[*] D[*] TM CL}]
set_input_delay -max [expr {0.2 * $period}] -clock clk -clock_fall $fall_inputs
set_input_delay -min 0.0 -clock clk -clock_fall $fall_inputs
# The tester's reset RSTB: launched at CLK rise, at most a fifth of the period
# later; its rise reaches the registers through two CLK-fall stages.
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports RSTB]
set_input_delay -min 0.0 -clock clk [get_ports RSTB]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [delete_from_list [all_inputs] [get_ports CLK]]

# To the macro's input registers, which capture at CLK rise: a setup budget of
# 5 ns and a hold budget of 2 ns for the macro's flip-flops on its own rail.
set macro_inputs [get_ports {MCE MWE MA[*] MD[*]}]
set_output_delay -max 5.0  -clock clk $macro_inputs
set_output_delay -min -2.0 -clock clk $macro_inputs

# To the tester, taken at CLK rise: a fifth of the period.
set tester_outputs [get_ports {DONE PASS FAIL FADDR[*]}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $tester_outputs
set_output_delay -min 0.0 -clock clk $tester_outputs

# Loads: the macro's input registers with their wire, or a tester pad driver.
set_load 0.02 [all_outputs]
