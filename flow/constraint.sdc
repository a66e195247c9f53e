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
# done toggle until the next window opens, or on the reset of the div_out
# flops, whose inputs sit at their reset values when it is released. Each
# crossing is bounded to the faster period with clock latency left out, and its
# hold check is cut.
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks clk_ref] -to [get_clocks div_out]
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks div_out] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks clk_ref]
