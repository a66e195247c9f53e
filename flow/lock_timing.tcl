# ----------------------------------------------------------------------------
# lock_timing.tcl  Crossings timed with the clocks in phase
# ----------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

set ::divided_duty $::env(LOCK_DUTY)
read_sdc $::env(LOCK_SDC)
read_spef $::env(TIMING_SPEF)

# ---- first synchroniser stage of every crossing -----------------------------
# name, launching clock and capture pins
set crossings {
    monitor       div_out {monitor.toggle_sync_cell.stage*/D}
    rise_done     div_out {window.rise_done_sync.stage*/D}
    fall_done     div_out {window.fall_done_sync.stage*/D}
    skip_rise     div_out {window.skip_rise_cell.stage*/D}
    skip_fall     div_out {window.skip_fall_cell.stage*/D}
    watchdog_rise clk_ref {watchdog.toggle_rise_sync.stage*/D}
    watchdog_fall clk_ref {watchdog.toggle_fall_sync.stage*/D}
    window_rise   clk_ref {counter_rise.window_sync.stage*/D}
    window_fall   clk_ref {counter_fall.window_sync.stage*/D}
}

puts "==== lock"
foreach {name clock pins} $crossings {
    foreach {kind delay} {setup max hold min} {
        set found [find_timing_paths -path_delay $delay -from [get_clocks $clock] -to [get_pins $pins]]
        if {[llength $found] == 0} {
            puts "${name}_$kind none"
        } else {
            puts [format "%s_%s %.4f" $name $kind [get_property [lindex $found 0] slack]]
        }
    }
}

puts "==== lock paths"
report_checks -path_delay min_max -from [get_clocks div_out] -to [get_pins {monitor.toggle_sync_cell.stage*/D}] \
    -format full_clock_expanded -digits 3

puts "==== end"
