# ----------------------------------------------------------------------------
# lock.sdc  Controller clocks in phase, as lock places them
# ----------------------------------------------------------------------------
current_design pll_controller

set reference_period 6.504

# ============================================================================
# Clocks
# ============================================================================
# In lock div_out runs at the reference period with its rising edge on
# clk_ref's rising edge at the ports. Its falling edge follows the duty cycle
# of the TSPC chain at the corner, which the timing script sets.
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name div_out -period $reference_period \
    -waveform [list 0.0 [expr {$reference_period * $::divided_duty}]] [get_ports div_out]
set_propagated_clock [all_clocks]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Between the two clocks the uncertainty is the loop's phase error in lock:
# the specification's 100 ps bound on the mean error, and 50 ps for jitter and
# for the wires from the PFD's inputs to the controller's pins.
set lock_uncertainty 0.15
set_clock_uncertainty -from [get_clocks div_out] -to [get_clocks clk_ref] $lock_uncertainty
set_clock_uncertainty -from [get_clocks clk_ref] -to [get_clocks div_out] $lock_uncertainty

# ============================================================================
# Derate, drive and load
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
