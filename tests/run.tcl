package require tcltest

set tests [file dirname [file normalize [info script]]]

# listed misses
set misses [dict create]
set channel [open [file join $tests misses] r]
fconfigure $channel -encoding utf-8
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set misses $name $reason
}
close $channel

# a scratch folder for the files the tests make
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) gaiter-tests-[pid]]
} else {
    set scratch [file join /tmp gaiter-tests-[pid]]
}
file mkdir $scratch
tcltest::configure -testdir $tests -tmpdir $scratch

# tcltest 2.5 writes a made file in the system encoding, which is
# iso8859-1 when no locale is set, so the file is written again as UTF-8
rename tcltest::makeFile tcltest::MakeFileInSystemEncoding
proc tcltest::makeFile {contents name args} {
    set path [MakeFileInSystemEncoding "" $name {*}$args]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    if {[string index $contents end] eq "\n"} {
        puts -nonewline $channel $contents
    } else {
        puts $channel $contents
    }
    close $channel
    return $path
}

# record the outcome of every test
set results {}
rename tcltest::test tcltest::Test
proc tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    set passed $numTests(Passed)
    uplevel 1 [list tcltest::Test $name {*}$args]
    if {$numTests(Failed) > $failed} {
        lappend ::results $name failed
    } elseif {$numTests(Passed) > $passed} {
        lappend ::results $name passed
    } else {
        lappend ::results $name skipped
    }
}

# run every test file
set errors {}
foreach file [lsort [glob -directory $tests *.test]] {
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        lappend errors "error in [file tail $file]: $message"
    }
}
file delete -force $scratch

# report
set passed 0
set failed [llength $errors]
set missed 0
set seen [dict create]
foreach line $errors {
    puts $line
}
foreach {name outcome} $results {
    dict set seen $name 1
    set listed [dict exists $misses $name]
    if {$outcome eq "passed"} {
        incr passed
        if {$listed} {
            puts "listed miss passed $name: [dict get $misses $name]"
        }
    } elseif {$listed} {
        incr missed
        puts "miss $name: [dict get $misses $name]"
    } else {
        # a skipped test did not run, which is no pass
        incr failed
        puts "$outcome $name"
    }
}
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss not run $name: $reason"
    }
}
if {$missed == 1} {
    puts "1 listed miss"
} elseif {$missed > 1} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
