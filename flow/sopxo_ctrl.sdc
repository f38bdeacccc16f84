current_design sopxo_ctrl

# 39 MHz crystal clock from the level shifter
create_clock -name clk_raw -period 25.641 [get_ports clk_raw]
set_clock_uncertainty -setup 0.2 [get_clocks clk_raw]
set_clock_uncertainty -hold 0.05 [get_clocks clk_raw]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
# clk_raw and on_hold come from small inverters in the shifter and the guard, on from the guard's nor
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk_raw on_hold}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports on]
set_load 0.01 [get_ports {clk ready}]
set_load 0.02 [get_ports pd]

# asynchronous inputs
# on and on_hold change at any phase of clk_raw. The synchroniser takes the release of on, and the on_seen latch
# and pd take their changes as they come, so these paths get no hold check, only a bound well inside one phase.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {on on_hold}]
set_false_path -hold -from [get_ports {on on_hold}]

# asynchronous outputs
# ready and pd go to receivers that clk_raw does not clock (the chip and the analog power-down), so they get a
# bound only. clk is a forwarded clock with no data beside it, and its duty cycle is judged at transistor level.
set_max_delay -ignore_clock_latency 5.0 -to [get_ports {ready pd}]
set_false_path -hold -to [get_ports {ready pd}]
