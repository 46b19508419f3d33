#!/usr/bin/env tclsh
# Writes the waveforms in this folder, which tests/clock.test reads, as
# ngspice's wrdata writes them with wr_singlescale and wr_vecnames for the
# clock bench. Every waveform runs from 0 to 200 ms in steps of 0.5 ms.
# in is 0.5 V plus 50 mV of 100 Hz sine and rises through its midpoint
# of 0.5 V at 1, 11, 21 ... 191 ms, so that the full flicker periods
# start at 1, 11 ... 181 ms. vdd ramps from 0 V to 1 V over the first
# 1 ms unless the case says otherwise, and clk is a fraction of vdd.
# supply is in A, written here in nA.

set folder [file dirname [file normalize [info script]]]
source [file join [file dirname $folder] breakpoints.tcl]

# Breakpoints of clk, as fractions of vdd, for a divider that wakes at
# the given level, 0 or 1, and toggles at each of the given times in ms.
# Each toggle is a straight line over 1 ms whose middle is the row at the
# toggle's time, so a rise crosses 0.65 of vdd, and a fall 0.35 of vdd,
# 0.15 ms after that row.
proc toggles {wake times} {
    set level $wake
    set breakpoints [list [list 0 $level]]
    foreach time $times {
        lappend breakpoints [list [expr {$time - 0.5}] $level]
        set level [expr {1 - $level}]
        lappend breakpoints [list [expr {$time + 0.5}] $level]
    }
    return $breakpoints
}

# the toggles of a clean 50 Hz clock, 4 ms into each period, from the
# period that starts at first ms to the partial period from 191 ms
proc steady {first} {
    set times {}
    for {set time [expr {$first + 4}]} {$time < 200} {incr time 10} {
        lappend times $time
    }
    return $times
}

# Breakpoints of supply in nA: 2 uA at 0.5 ms as vdd ramps, then 100 nA,
# with a triangle of 1 uA more and 1 ms wide at each toggle of clk, whose
# area is 500 nA ms.
proc spikes {times} {
    set breakpoints {{0 0} {0.5 2000} {1.0 100}}
    foreach time $times {
        lappend breakpoints [list [expr {$time - 0.5}] 100] [list $time 1100] [list [expr {$time + 0.5}] 100]
    }
    lappend breakpoints {200 100}
}

# Breakpoints of supply in nA: outside nA up to the row before from ms,
# inside nA from the row at from ms to the row at to ms, and outside nA
# again from the row after it.
proc steps {outside inside from to} {
    list {0 0} [list 0.5 $outside] [list [expr {$from - 0.5}] $outside] [list $from $inside] \
        [list $to $inside] [list [expr {$to + 0.5}] $outside] [list 200 $outside]
}

proc write {name clk supply {ramp 1.0}} {
    set pi [expr {acos(-1)}]
    set lines [list " [format %-15s time] [format %-15s v(in)] [format %-15s v(clk)] [format %-15s v(vdd)] [format %-15s supply]"]
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.5}]
        set input [expr {0.5 + 0.05 * sin(2 * $pi * ($time - 1) / 10)}]
        set vdd [expr {min(1.0, $time / $ramp)}]
        set level [expr {[fraction $clk $time] * $vdd}]
        set current [expr {[fraction $supply $time] * 1e-9}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e  %.8e " [expr {$time * 1e-3}] $input $level $vdd $current]
    }
    set channel [open [file join $::folder $name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

# wakes low and toggles at 15, 25 ... 195 ms, so the first edge is a rise
# at 15.15 ms in the period from 11 ms
set clean [steady 11]
write clean [toggles 0 $clean] [spikes $clean]

# an extra toggle at 28 ms, so the period from 21 ms holds two edges and
# the clock runs in the other phase after it
set extra [lsort -real [concat $clean 28]]
write extra [toggles 0 $extra] [spikes $extra]

# no toggle at 25 ms, so the period from 21 ms holds no edge
set missed [lsearch -all -inline -not -exact $clean 25]
write missed [toggles 0 $missed] [spikes $missed]

# a bump to 0.55 of vdd at 30 ms, while clk is low, and a dip to 0.45 of
# vdd at 40 ms, while it is high
write glitch [edit [toggles 0 $clean] {} {{29.5 0} {30.0 0.55} {30.5 0} {39.5 1} {40.0 0.45} {40.5 1}}] \
    [spikes $clean]

# clk follows vdd up, falls at 2 ms, in the period from 1 ms, and stays
# low until the divider starts at 55 ms
set late_start [concat 2 [steady 51]]
write power_up [toggles 1 $late_start] [spikes $late_start]

# dividers that wake high and low and first toggle at 25 ms
set woken [steady 21]
write wake_high [toggles 1 $woken] [spikes $woken]
write wake_low [toggles 0 $woken] [spikes $woken]

# the fall due at 45.15 ms moved onto the start of its period at 41 ms,
# where clk is 0.35 of vdd
write boundary [edit [toggles 0 $clean] {44.5 45.5} {{40.5 1} {41.0 0.35} {41.5 0}}] [spikes $clean]

# the divider stops after its toggle at 145 ms, so the last full periods
# hold no edge
set stuck [lmap time $clean {expr {$time <= 145 ? $time : [continue]}}]
write stuck [toggles 0 $stuck] [spikes $stuck]

# The divider starts at 125 ms, in the period from 121 ms, which leaves
# seven full periods. supply is 1 uA up to 120.5 ms, 100 nA from 121 ms to
# 191 ms and 1 uA from 191.5 ms.
write late [toggles 0 [steady 121]] {{0 0} {0.5 1000} {120.5 1000} {121 100} {191 100} {191.5 1000} {200 1000}}

# The divider starts at 55 ms, with supply at one level from 11 ms, the
# first period start at or after 5 ms, to 171 ms, the end of the 16th period
# from there, and at another outside. The window from 5 ms and the
# period of the first edge start 40 ms apart.
set late_clean [steady 51]
write current_up [toggles 0 $late_clean] [steps 100 400 11 171]
write current_down [toggles 0 $late_clean] [steps 400 100 11 171]

# clk held at 0.05 of vdd rises with vdd at 3 ms, and the divider starts
# at 55 ms
set held_low [concat 3 $late_clean]
write power_low [edit [toggles 0 $held_low] {0 2.5} {{0 0.05} {2.5 0.05}}] [spikes $held_low]

# vdd ramps over 4 ms, and the divider toggles at 0.5 and 2 ms, with
# supply as for the clean clock
write slow_ramp [toggles 0 [concat 0.5 2 $clean]] [spikes $clean] 4.0

# a stray rise at 50 ms, half a period from the clock's phase, before the
# divider starts at 55 ms
set stray [concat 50 $late_clean]
write stray [toggles 0 $stray] [spikes $stray]

# the stray rise at 45 ms instead, at the clock's own phase
set in_phase [concat 45 $late_clean]
write stray_in_phase [toggles 0 $in_phase] [spikes $in_phase]

# the stray rise at 43 ms instead, 2 ms before the clock's phase
set near_phase [concat 43 $late_clean]
write stray_near_phase [toggles 0 $near_phase] [spikes $near_phase]

# the clean clock with an extra toggle at 62 ms and none at 75 ms
set extra_missed [lsearch -all -inline -not -exact [lsort -real [concat $clean 62]] 75]
write extra_missed [toggles 0 $extra_missed] [spikes $extra_missed]

# a divider that first toggles at 76 ms, 5 ms into the period from 71 ms
set delayed [lmap time [steady 71] {expr {$time + 1}}]
write delayed [toggles 0 $delayed] [spikes $delayed]

# the divider stops after its toggle at 35 ms
set stopped {15 25 35}
write stopped [toggles 0 $stopped] [spikes $stopped]

# the divider starts at 185 ms, in the last full period, and toggles again
# in the partial one
write final [toggles 0 {185 195}] [spikes {185 195}]
