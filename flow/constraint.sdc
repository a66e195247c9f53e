# ----------------------------------------------------------------------------
# constraint.sdc  Clocks and port timing of the PLL controller
# ----------------------------------------------------------------------------
current_design pll_controller

set reference_period 6.504
set divided_period   6.0

set register_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*] locked lock_lost cal_fail}]
set macro_outputs    [get_ports {en pump_en hold band[*]}]

# ============================================================================
# Clocks
# ============================================================================
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]

# div_out is the VCO divided by 32. During the band search it follows the band
# under trial rather than the reference, so it is clocked at the highest VCO
# frequency of any corner (5.318 GHz at ss, 166 MHz after the divider) and not
# at 153.75 MHz.
create_clock -name div_out -period $divided_period [get_ports div_out]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Port drive and load
# ============================================================================
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ============================================================================
# Register port
# ============================================================================
set_input_delay  -clock clk_ref -max [expr {$reference_period - 2.0}] $register_inputs
set_input_delay  -clock clk_ref -min 0.5                               $register_inputs
set_output_delay -clock clk_ref -max [expr {$reference_period - 2.5}] $register_outputs
set_output_delay -clock clk_ref -min 0.0                               $register_outputs

# ============================================================================
# Macro side
# ============================================================================
# flag is launched by the window detector on the same clk_ref edge. It is
# given half a reference period to arrive and no hold time, because the
# macro's own clock-to-output delay is not characterised.
set_input_delay -clock clk_ref -max [expr {$reference_period / 2.0}] [get_ports flag]
set_input_delay -clock clk_ref -min 0.0                               [get_ports flag]

# en, pump_en, hold and band are levels that the analog blocks never sample.
# They are held to the status outputs' budget so that the band bits switch
# together.
set_output_delay -clock clk_ref -max [expr {$reference_period - 2.5}] $macro_outputs
set_output_delay -clock clk_ref -min 0.0                               $macro_outputs

# ============================================================================
# Reset
# ============================================================================
# rst_n is asserted asynchronously and released through the reset
# synchroniser, so only its recovery is bounded. Its removal check on the
# synchroniser is cut because a release near the edge only costs one cycle.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ============================================================================
# Crossings between clk_ref and div_out
# ============================================================================
# The two clocks are asynchronous. Every crossing ends on a synchroniser's
# first stage, on the count bus, which the edge counters hold steady from their
# done toggle until the next window opens, on the reset of the div_out flops,
# whose inputs sit at their reset values when it is released, on a reset
# synchroniser, or on the ports that the reference watchdog gates. Each
# crossing is bounded to the faster period with clock latency left out, and its
# hold check is cut.
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks clk_ref] -to [get_clocks div_out]
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks div_out] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks clk_ref]

# ---- reference watchdog ----------------------------------------------------
# The watchdog's crossings carry the same bound and cut hold checks as the
# rest, named here one by one.
set watchdog_toggle  [get_pins {watchdog.toggle$*/CLK}]
set watchdog_samples [get_pins {watchdog.toggle_rise_sync.stage*/D watchdog.toggle_fall_sync.stage*/D}]
set watchdog_lost    [get_pins {watchdog.ref_lost$*/CLK}]
set divided_resets   [get_pins {watchdog.div_reset_sync.*/RESET_B}]
set release_resets   [get_pins {watchdog.release_sync.*/RESET_B}]
set watchdog_outputs [get_ports {hold pump_en locked lock_lost}]

# reference toggle into the synchronisers on both div_out edges
set_max_delay -ignore_clock_latency $divided_period -from $watchdog_toggle -to $watchdog_samples

# release of the div_out reset synchroniser by the reference-side reset
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks clk_ref] -to $divided_resets

# ref_lost into the clk_ref release synchroniser's reset
set_max_delay -ignore_clock_latency $divided_period -from $watchdog_lost -to $release_resets

# ref_lost through gates alone to the macro and status ports
# clk_ref may be stopped when this path acts, so it is bounded from div_out,
# the output budget included, and not timed against the reference.
set_max_delay -ignore_clock_latency $divided_period -from $watchdog_lost -to $watchdog_outputs
