source [file join [file dirname [info script]] slicer_cal.tcl]

if {[catch {slicer_cal::characterize $env(SIGNOFF_DIR)} result]} {
    puts stderr $result
    exit 1
}

set tables [dict get $result sweep]
lassign [slicer_cal::reach $tables] low high

puts [format "raw_mv = %.3f" [expr {1e3 * [slicer_cal::worst_magnitude [dict get $result raw]]}]]
puts [format "residual_mv = %.3f" [expr {1e3 * [slicer_cal::worst_magnitude [dict get $result residual]]}]]
puts [format "range_lo_mv = %.3f" [expr {1e3 * $low}]]
puts [format "range_hi_mv = %.3f" [expr {1e3 * $high}]]
puts [format "lsb_mv = %.3f" [expr {1e3 * [slicer_cal::largest_step $tables]}]]
foreach code [dict get $result codes] index {0 1 2 3} {
    puts "code$index = $code"
}
