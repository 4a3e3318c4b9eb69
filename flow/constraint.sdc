current_design midca_seq

# CLOCK
set clk_period 39.0625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# hi and lo come from the comparators' output latches, NOR pairs of about
# the strength of a nor2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n speed}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports {hi lo}]

# A switch control drives the first inverter of its clkdrv (about 4 fF)
# through up to 100 um of wire.
set switch_controls [get_ports {trk rst2 smp2 fb4 c3l c3s rst1 smp1 fbc1 fbc2
  c1a_up c1a_dn c1b_up c1b_dn c2a_up c2a_dn c2b_up c2b_dn
  phi_a phi_b latch init slow}]
set chip_outputs [get_ports {track valid ovr dout[*]}]
set_load 0.015 $switch_controls
set_load 0.010 $chip_outputs

# COMPARATOR INPUTS
# hi and lo move only after latch rises, so never sooner than the latch
# register, its clkdrv and the comparator's regeneration (1 ns). They settle
# within 10 ns for a 1 mV input plus the strobe path, and are captured at the
# edge that ends the strobe.
set_input_delay -clock clk -max 15 [get_ports {hi lo}]
set_input_delay -clock clk -min 1 [get_ports {hi lo}]

# ASYNCHRONOUS INPUTS
# rst_n releases the registers through the synchroniser ahead of run, and
# every other register reloads its reset value while run is low, so the
# release needs no hold or removal check. speed has its own synchroniser.
# Both keep a short bound so that each synchroniser sees one clean edge.
set_max_delay 5 -from [get_ports {rst_n speed}]
set_false_path -hold -from [get_ports {rst_n speed}]

# OUTPUTS
# Every switch control settles within 5 ns of its clk edge, so no phase
# loses more than 5 ns of settling. The chip registers dout, valid, ovr and
# track on the next clk.
set_output_delay -clock clk -max [expr {$clk_period - 5}] $switch_controls
set_output_delay -clock clk -min 0 $switch_controls
set_output_delay -clock clk -max 10 $chip_outputs
set_output_delay -clock clk -min 0 $chip_outputs
