package require tcltest 2
namespace import ::tcltest::*

set test_dir [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest_[pid]]
file mkdir $scratch
configure -testdir $test_dir -tmpdir $scratch -singleproc 1 {*}$argv

# Every file is sourced here rather than through runAllTests, which reports a
# file that stops with an error and then exits 0. With testSingleFile off, the
# cleanupTests call at the end of each file keeps the running totals.
set ::tcltest::testSingleFile false

set file_errors {}
foreach file [lsort [glob -directory $test_dir *.test]] {
    set name [file tail $file]
    set before $::tcltest::numTests(Total)
    puts $name

    # a file that calls exit must not end the run with its own status
    rename ::exit ::tests_exit
    proc ::exit {{status 0}} {
        return -code error "exit $status called"
    }
    set status [catch {uplevel #0 [list source $file]} message]
    rename ::exit {}
    rename ::tests_exit ::exit

    if {$status ni {0 2}} {
        puts "$name: error while loading: $message"
        lappend file_errors $name
    } elseif {$::tcltest::numTests(Total) == $before} {
        puts "$name: ran no test"
        lappend file_errors $name
    }
}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + [llength $file_errors]}]
set skipped $::tcltest::numTests(Skipped)
if {[llength $file_errors] > 0} {
    puts "files with errors: [join $file_errors {, }]"
}
if {$skipped > 0} {
    puts "$skipped skipped"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
