# Test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/verdict.tcl

# Run every test file and both sign-off configurations, or only the named test files
set tests [lsort [glob -nocomplain tests/test_*.tcl]]
set configurations {signoff/primitives.toml signoff/pixel.toml}
if {[llength $tests] == 0} {
    puts "no test files in tests/"
    puts "0 passed, 1 failed"
    exit 1
}
if {[llength $argv]} {
    set tests $argv
    set configurations {}
}

set passed 0
set failed 0
set misses {}
foreach test $tests {
    puts "== $test"
    set log [file join build tests [file rootname [file tail $test]].log]
    file mkdir [file dirname $log]
    set status [catch {exec tclsh $test >& $log} message]
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel

    # count result lines and refuse a script that crashed or said nothing
    set results 0
    foreach line $lines {
        if {[regexp {^(pass|fail|miss) (\S+)(.*)$} $line -> verdict name rest]} {
            incr results
            puts "   $verdict $name$rest"
            switch $verdict {
                pass {incr passed}
                fail {incr failed}
                miss {incr passed; lappend misses "$name$rest"}
            }
        } elseif {[regexp {^(note|step) } $line]} {
            puts "   $line"
        }
    }
    if {$status} {
        incr failed
        puts "   fail $test: the script stopped with an error, see $log"
    } elseif {$results == 0} {
        incr failed
        puts "   fail $test: the script reported no result"
    }
}

# Run each sign-off configuration whole
foreach configuration $configurations {
    puts "== signoff run $configuration"
    set name [file rootname [file tail $configuration]]
    set log [file join build tests signoff_$name.log]
    set start [clock seconds]
    catch {exec signoff run $configuration >& $log}
    set seconds [expr {[clock seconds] - $start}]
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    foreach line $lines {
        puts "   $line"
    }
    set verdict [lindex $lines end]
    if {[verdict_lets_run_go_on $verdict]} {
        incr passed
        puts "   pass signoff_$name: [lindex $verdict 1] in $seconds s"
    } else {
        incr failed
        puts "   fail signoff_$name: the last line is '$verdict'"
    }
}

if {[llength $misses]} {
    puts "listed misses, which do not fail the run:"
    foreach miss $misses {
        puts "   $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
