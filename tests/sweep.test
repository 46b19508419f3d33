package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter sweep.tcl]

# errorcode and message of a call that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error: $message"
    }
    list [dict get $options -errorcode] $message
}

# the run
test sweep-1.1 {the script is measured at each value in order} -body {
    set offset 0.5
    gaiter::sweep::run count {1 2 5 10} {expr {$count * 2 + $offset}}
} -result {2.5 4.5 10.5 20.5}

test sweep-1.2 {the script sees the caller's variables and leaves the last value} -body {
    set seen {}
    gaiter::sweep::run width {3 1 2} {lappend seen $width; expr {-$width}}
    list $seen $width
} -result {{3 1 2} 2}

test sweep-1.3 {a measurement that is not a number fails} -body {
    failure {gaiter::sweep::run count {1 2} {expr {$count == 2 ? "failed" : 1.0}}}
} -result {{GAITER SWEEP} {at count = 2 the sweep measured 'failed', not a number}}

test sweep-1.4 {no values fail} -body {
    failure {gaiter::sweep::run count {} {expr {1}}}
} -result {{GAITER SWEEP} {no values of count to sweep}}

test sweep-1.5 {an error in the script keeps its own message and code} -body {
    failure {gaiter::sweep::run count {1} {error "ngspice failed" {} {GAITER NGSPICE}}}
} -result {{GAITER NGSPICE} {ngspice failed}}

test sweep-1.6 {a break in the script fails} -body {
    failure {gaiter::sweep::run count {1 2} {break}}
} -result {{GAITER SWEEP} {the script of a sweep ended with break instead of a result}}

# the reciprocal fit
proc reciprocal {xs slope ratio} {
    lmap x $xs {expr {$x * $slope / (1.0 + $x * $ratio)}}
}

test sweep-2.1 {the fit finds the slope and ratio of exact points} -body {
    set fit [gaiter::sweep::fit_reciprocal {1 2 5 10} [reciprocal {1 2 5 10} 10.0 0.01]]
    list [format %.6f [dict get $fit slope]] [format %.6f [dict get $fit ratio]] [expr {[dict get $fit error] < 1e-12}]
} -result {10.000000 0.010000 1}

# Hand calculation: 1/y against 1/x through (1, 0.1), (0.5, 0.05) and (0.2, 0.045)
# has slope 0.07194 and intercept 0.02424, so the fit has slope 13.901 and
# ratio 0.33688. It gives 10.40, 16.61 and 25.89 at x = 1, 2 and 5, so the
# worst miss is 16.95 % at x = 2, between a smaller one on either side.
test sweep-2.2 {the error is the worst relative miss at the points} -body {
    set fit [gaiter::sweep::fit_reciprocal {1 2 5} [list 10.0 20.0 [expr {1 / 0.045}]]]
    list [format %.3f [dict get $fit slope]] [format %.5f [dict get $fit ratio]] [format %.4f [dict get $fit error]]
} -result {13.901 0.33688 0.1695}

test sweep-2.3 {two points are too few} -body {
    failure {gaiter::sweep::fit_reciprocal {1 10} {10 100}}
} -result {{GAITER SWEEP} {2 points, where at least 3 are needed}}

test sweep-2.4 {points that fall with x have no fit} -body {
    failure {gaiter::sweep::fit_reciprocal {1 2 5} {30 20 10}}
} -match glob -result {{GAITER SWEEP} {y (30, 20, 10) does not rise with x (1, 2, 5)*}}

test sweep-2.5 {a garbled value fails} -body {
    failure {gaiter::sweep::fit_reciprocal {1 2 5} {10 failed 50}}
} -result {{GAITER SWEEP} {the point (2, failed) is not a pair of numbers}}

test sweep-2.6 {lists of two lengths fail} -body {
    failure {gaiter::sweep::fit_reciprocal {1 2 5} {10 20}}
} -result {{GAITER SWEEP} {3 x values and 2 y values}}

test sweep-2.7 {a zero value fails} -body {
    failure {gaiter::sweep::fit_reciprocal {1 2 5} {10 0 50}}
} -match glob -result {{GAITER SWEEP} {the point (2, 0) is not in the first quadrant*}}

test sweep-2.8 {equal x values fail} -body {
    failure {gaiter::sweep::fit_reciprocal {2 2 2} {10 11 12}}
} -result {{GAITER SWEEP} {the x values are all 2, so no line can be fitted}}

# interpolation
test sweep-3.1 {between points, at points and at both ends} -body {
    set xs {0 1 3}
    set ys {10 20 60}
    lmap at {0 0.5 1 2 3} {gaiter::sweep::interpolate $xs $ys $at}
} -result {10 15.0 20 40.0 60}

test sweep-3.2 {a falling table interpolates too} -body {
    gaiter::sweep::interpolate {1 2} {5 3} 1.25
} -result 4.5

test sweep-3.3 {whole numbers interpolate without truncation} -body {
    gaiter::sweep::interpolate {0 3} {0 1} 1
} -result 0.3333333333333333

test sweep-3.4 {just below and just above the table fail} -body {
    list [failure {gaiter::sweep::interpolate {1 2} {5 3} 0.999}] \
        [failure {gaiter::sweep::interpolate {1 2} {5 3} 2.001}]
} -result {{{GAITER SWEEP} {0.999 is outside the table, which spans 1 to 2}} {{GAITER SWEEP} {2.001 is outside the table, which spans 1 to 2}}}

test sweep-3.5 {x values out of order fail} -body {
    failure {gaiter::sweep::interpolate {1 3 2} {5 3 4} 1.5}
} -result {{GAITER SWEEP} {the x values do not rise strictly: 2 follows 3}}

test sweep-3.6 {a repeated x value fails} -body {
    failure {gaiter::sweep::interpolate {1 2 2} {5 3 4} 1.5}
} -result {{GAITER SWEEP} {the x values do not rise strictly: 2 follows 2}}

test sweep-3.7 {a garbled point fails} -body {
    list [failure {gaiter::sweep::interpolate {1 2} {5 x} 1.5}] [failure {gaiter::sweep::interpolate {1 2} {5 3} nan}]
} -result {{{GAITER SWEEP} {the point (2, x) is not a pair of numbers}} {{GAITER SWEEP} {'nan' is not a number to interpolate at}}}

# the search
test sweep-4.1 {the first value of the series that meets the condition} -body {
    set tried {}
    set found [gaiter::sweep::search width 4 2 5 {lappend tried $width; expr {$width >= 10}}]
    list $found $tried $width
} -result {16 {4 8 16} 16}

test sweep-4.2 {a start that meets the condition is kept} -body {
    gaiter::sweep::search width 24 1.25 4 {expr {1}}
} -result 24

# Hand calculation: 24 times 1.25 is 30, then 37.5, then 46.875 up to 46.88, then
# 58.6 exactly.
test sweep-4.3 {with places each value is rounded up from the last} -body {
    set tried {}
    gaiter::sweep::search -places 2 width 24 1.25 4 {lappend tried $width; expr {$width > 50}}
    set tried
} -result {24 30 37.5 46.88 58.6}

test sweep-4.4 {a falling series rounds down} -body {
    set tried {}
    gaiter::sweep::search -places 1 width 10 0.75 3 {lappend tried $width; expr {$width < 5}}
    set tried
} -result {10 7.5 5.6 4.2}

test sweep-4.5 {a condition met only one step past the limit fails} -body {
    set tried {}
    list [failure {gaiter::sweep::search width 4 2 2 {lappend tried $width; expr {$width >= 32}}}] $tried
} -result {{{GAITER SWEEP} {no width from 4 to 16 in 2 steps meets the condition}} {4 8 16}}

test sweep-4.6 {the same condition met at the limit passes} -body {
    gaiter::sweep::search width 4 2 3 {expr {$width >= 32}}
} -result 32

test sweep-4.7 {a condition that is not true or false fails} -body {
    failure {gaiter::sweep::search width 4 2 2 {string cat garbled}}
} -result {{GAITER SWEEP} {at width = 4 the condition gave 'garbled', not true or false}}

test sweep-4.8 {garbled arguments fail} -body {
    list [failure {gaiter::sweep::search width x 2 2 {expr 1}}] \
        [failure {gaiter::sweep::search width 4 1 2 {expr 1}}] \
        [failure {gaiter::sweep::search width 4 2 -1 {expr 1}}] \
        [failure {gaiter::sweep::search -places two width 4 2 2 {expr 1}}]
} -result {{{GAITER SWEEP} {the start 'x' is not a positive number}} {{GAITER SWEEP} {the factor '1' is not a positive number other than 1}} {{GAITER SWEEP} {the steps '-1' are not a count}} {{GAITER SWEEP} {-places 'two' is not a count of decimal places}}}

test sweep-4.9 {a series that rounding holds still fails} -body {
    failure {gaiter::sweep::search -places 0 width 1 0.75 3 {expr 0}}
} -result {{GAITER SWEEP} {the series of width stalls at 1 with 0 decimal places}}

# the grid
test sweep-5.1 {every combination, the first name slowest} -body {
    gaiter::sweep::grid {corner {tt ss} vdd {0.9 1.0 1.1}}
} -result {{corner tt vdd 0.9} {corner tt vdd 1.0} {corner tt vdd 1.1} {corner ss vdd 0.9} {corner ss vdd 1.0} {corner ss vdd 1.1}}

test sweep-5.2 {the order of the names sets the order of the combinations} -body {
    gaiter::sweep::grid {vdd {0.9 1.1} corner {tt ss}}
} -result {{vdd 0.9 corner tt} {vdd 0.9 corner ss} {vdd 1.1 corner tt} {vdd 1.1 corner ss}}

test sweep-5.3 {one name gives one combination a value} -body {
    gaiter::sweep::grid {phase {0 45 90}}
} -result {{phase 0} {phase 45} {phase 90}}

test sweep-5.4 {no names give one empty combination} -body {
    llength [gaiter::sweep::grid {}]
} -result 1

test sweep-5.5 {a name without values fails} -body {
    failure {gaiter::sweep::grid {corner {tt ss} vdd {}}}
} -result {{GAITER SWEEP} {vdd has no values}}

test sweep-5.6 {a garbled dict fails} -body {
    list [failure {gaiter::sweep::grid {corner {tt ss} vdd}}] [failure {gaiter::sweep::grid "corner \{tt"}] \
        [failure {gaiter::sweep::grid {vdd 0.9 vdd 1.1}}]
} -match glob -result {{{GAITER SWEEP} {'corner {tt ss} vdd' is not a dict*}} {{GAITER SWEEP} *} {{GAITER SWEEP} {'vdd 0.9 vdd 1.1' is not a dict*}}}

cleanupTests
