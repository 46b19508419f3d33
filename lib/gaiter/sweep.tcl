source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::sweep {
    namespace export run fit_reciprocal interpolate search grid
}

proc gaiter::sweep::Fail {message} {
    return -code error -errorcode {GAITER SWEEP} $message
}

proc gaiter::sweep::IsCount {value} {
    expr {[string is integer -strict $value] && $value >= 0}
}

# Evaluates a script two levels up, so in the caller of the public proc.
# Only a normal result counts. An error keeps its own message and code,
# and a break, continue or return inside a sweep is refused.
proc gaiter::sweep::Evaluate {script} {
    set code [catch {uplevel 2 $script} result options]
    switch -- $code {
        0 {return $result}
        1 {return -options [dict incr options -level] $result}
    }
    set name [lindex {ok error return break continue} $code]
    if {$name eq ""} {
        set name "code $code"
    }
    Fail "the script of a sweep ended with $name instead of a result"
}

# x and y lists of numbers, equal in length and no shorter than fewest
proc gaiter::sweep::Points {xs ys fewest} {
    if {[catch {llength $xs} count] || [catch {llength $ys} other]} {
        Fail "the points are not lists"
    }
    if {$count != $other} {
        Fail "$count x values and $other y values"
    }
    if {$count < $fewest} {
        Fail "$count points, where at least $fewest are needed"
    }
    foreach x $xs y $ys {
        if {![gaiter::files::is_number $x] || ![gaiter::files::is_number $y]} {
            Fail "the point ($x, $y) is not a pair of numbers"
        }
    }
}

# Evaluates the script in the caller with name set to each value in turn,
# and returns the measurements, which must be numbers.
proc gaiter::sweep::run {name values script} {
    if {[catch {llength $values} count] || $count == 0} {
        Fail "no values of $name to sweep"
    }
    upvar 1 $name value
    set measurements {}
    foreach each $values {
        set value $each
        set measurement [Evaluate $script]
        if {![gaiter::files::is_number $measurement]} {
            Fail "at $name = $each the sweep measured '$measurement', not a number"
        }
        lappend measurements $measurement
    }
    return $measurements
}

# Least-squares fit of y = slope x / (1 + ratio x), which is the line
# 1/y = (1/slope) (1/x) + ratio/slope. The error is the worst relative
# miss of the fit at the points.
proc gaiter::sweep::fit_reciprocal {xs ys} {
    Points $xs $ys 3
    foreach x $xs y $ys {
        if {$x <= 0 || $y <= 0} {
            Fail "the point ($x, $y) is not in the first quadrant, where a reciprocal fit lives"
        }
    }

    # line through the reciprocals
    set points [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set u [expr {1.0 / $x}]
        set v [expr {1.0 / $y}]
        set sx [expr {$sx + $u}]; set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $u * $u}]; set sxy [expr {$sxy + $u * $v}]
    }
    set spread [expr {$points * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        Fail "the x values are all [lindex $xs 0], so no line can be fitted"
    }
    set line_slope [expr {($points * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $line_slope * $sx) / $points}]
    if {$line_slope <= 0} {
        Fail "y ([join $ys {, }]) does not rise with x ([join $xs {, }]), so it has no fit of the form slope x / (1 + ratio x)"
    }
    set slope [expr {1.0 / $line_slope}]
    set ratio [expr {$intercept / $line_slope}]

    # worst miss
    set worst 0.0
    foreach x $xs y $ys {
        set model [expr {$x * $slope / (1.0 + $x * $ratio)}]
        set worst [expr {max($worst, abs($model / $y - 1))}]
    }
    dict create slope $slope ratio $ratio error $worst
}

# Straight-line interpolation in a table whose x values rise strictly. A
# point outside the table is refused rather than extrapolated.
proc gaiter::sweep::interpolate {xs ys at} {
    Points $xs $ys 2
    if {![gaiter::files::is_number $at]} {
        Fail "'$at' is not a number to interpolate at"
    }
    set previous ""
    foreach x $xs {
        if {$previous ne "" && $x <= $previous} {
            Fail "the x values do not rise strictly: $x follows $previous"
        }
        set previous $x
    }
    if {$at < [lindex $xs 0] || $at > [lindex $xs end]} {
        Fail "$at is outside the table, which spans [lindex $xs 0] to [lindex $xs end]"
    }

    set index 0
    while {$at > [lindex $xs $index+1]} {
        incr index
    }
    lassign [lrange $xs $index $index+1] x0 x1
    lassign [lrange $ys $index $index+1] y0 y1
    if {$at == $x0} {
        return $y0
    }
    if {$at == $x1} {
        return $y1
    }
    expr {$y0 + ($y1 - $y0) * double($at - $x0) / ($x1 - $x0)}
}

# Evaluates the script in the caller with name set to start, then to each
# later value of the series start, start factor, start factor^2 and so on,
# and returns the first value for which the script is true. Steps is the
# number of times the value may be multiplied. With -places, each value is
# the last times the factor, rounded away from the last to that many
# decimal places, as drawn sizes are.
proc gaiter::sweep::search {args} {
    set places ""
    if {[lindex $args 0] eq "-places"} {
        set places [lindex $args 1]
        set args [lrange $args 2 end]
        if {![IsCount $places]} {
            Fail "-places '$places' is not a count of decimal places"
        }
    }
    if {[llength $args] != 5} {
        Fail "usage: gaiter::sweep::search ?-places N? NAME START FACTOR STEPS SCRIPT"
    }
    lassign $args name start factor steps script
    if {![gaiter::files::is_number $start] || $start <= 0} {
        Fail "the start '$start' is not a positive number"
    }
    if {![gaiter::files::is_number $factor] || $factor <= 0 || $factor == 1} {
        Fail "the factor '$factor' is not a positive number other than 1"
    }
    if {![IsCount $steps]} {
        Fail "the steps '$steps' are not a count"
    }

    upvar 1 $name value
    set value $start
    for {set step 0} {1} {incr step} {
        set met [Evaluate $script]
        if {![string is boolean -strict $met]} {
            Fail "at $name = $value the condition gave '$met', not true or false"
        }
        if {$met} {
            return $value
        }
        if {$step == $steps} {
            Fail "no $name from $start to $value in $steps steps meets the condition"
        }

        # next value of the series
        set last $value
        if {$places eq ""} {
            set next [expr {$factor * $last}]
        } else {
            set scale [expr {10 ** $places}]
            set next [expr {($factor > 1 ? ceil($scale * $factor * $last) : floor($scale * $factor * $last)) / $scale}]
        }
        set value [format %.12g $next]
        if {$value == $last || $value <= 0} {
            Fail "the series of $name stalls at $last with $places decimal places"
        }
    }
}

# Every combination of the values of a dict of name to value list, as a
# list of dicts with the first name slowest. No names give one empty
# combination.
proc gaiter::sweep::grid {axes} {
    if {[catch {llength $axes} length] || [catch {dict size $axes} size] || 2 * $size != $length} {
        Fail "'$axes' is not a dict of names, each given once, to lists of values"
    }
    set combinations [list {}]
    dict for {name values} $axes {
        if {[catch {llength $values} count] || $count == 0} {
            Fail "$name has no values"
        }
        set next {}
        foreach combination $combinations {
            foreach value $values {
                lappend next [dict replace $combination $name $value]
            }
        }
        set combinations $next
    }
    return $combinations
}
