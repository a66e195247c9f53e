# ----------------------------------------------------------------------------
# timing.tcl  Routed timing at one corner
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# ---- checks ----------------------------------------------------------------
puts "==== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "==== setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3

puts "==== hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

puts "==== ports"
set inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set outputs [get_ports {reg_rdata[*] locked lock_lost cal_fail}]
foreach {name delay direction ports} [list \
        register_input_setup  max -from $inputs  \
        register_input_hold   min -from $inputs  \
        register_output_setup max -to   $outputs \
        register_output_hold  min -to   $outputs] {
    set ends [find_timing_paths -path_delay $delay $direction $ports]
    if {[llength $ends] == 0} {
        puts "$name none"
    } else {
        puts [format "%s %.4f" $name [get_property [lindex $ends 0] slack]]
    }
}

puts "==== end"
