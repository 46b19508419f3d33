#!/usr/bin/env tclsh
# Writes the waveforms in this folder, which tests/edges.test reads, as
# ngspice's wrdata writes them with wr_singlescale and wr_vecnames. Every
# waveform runs to 140 ms in steps of 0.5 ms, and in rises through its
# midpoint of 0.5 V at 1, 11, 21 ... 131 ms.

set folder [file dirname [file normalize [info script]]]
source [file join [file dirname $folder] breakpoints.tcl]

# Breakpoints of out, as fractions of vdd, for the periods that start at
# first, first + 10 ... last ms. out rises from 2.5 to 3.5 ms into each
# period and falls from 7.5 to 8.5 ms, so it crosses 0.65 of vdd 3.15 ms
# in and 0.35 of vdd 8.15 ms in.
proc square {first last} {
    set breakpoints {}
    for {set start $first} {$start <= $last} {incr start 10} {
        lappend breakpoints [list [expr {$start + 2.5}] 0] [list [expr {$start + 3.5}] 1] \
            [list [expr {$start + 7.5}] 1] [list [expr {$start + 8.5}] 0]
    }
    return $breakpoints
}

proc write {name breakpoints {ramp 0}} {
    set pi [expr {acos(-1)}]
    set lines [list " [format %-15s time] [format %-15s v(in)] [format %-15s v(out)] [format %-15s v(vdd)]"]
    for {set index 0} {$index <= 280} {incr index} {
        set time [expr {$index * 0.5}]
        set input [expr {0.5 + 0.05 * sin(2 * $pi * ($time - 1) / 10)}]
        set vdd [expr {$ramp > 0 ? min(1.0, $time / $ramp) : 1.0}]
        set out [expr {[fraction $breakpoints $time] * $vdd}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " [expr {$time * 1e-3}] $input $out $vdd]
    }
    set channel [open [file join $::folder $name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

set clean [square 1 131]

write clean $clean

# a full-swing glitch in the high half of the period from 61 ms
write glitch [edit $clean {} {{65.0 1} {65.5 0} {66.0 1}}]

# an extra rise after the fall in the period from 81 ms, with out high
# through the rise due at 94.15 ms up to the fall at 99.15 ms
write extra [edit $clean {93.5 94.5} {{89.5 0} {90.5 1}}]

# no rise in the period from 71 ms, so out stays low through it
write missed [edit $clean {73.5 74.5 77.5 78.5} {}]

# a bump to 0.55 of vdd in the low half of the period from 71 ms and a
# dip to 0.45 of vdd in the high half of the period from 81 ms
write bumps [edit $clean {} {{80.5 0.55} {81.0 0} {85.5 1} {86.0 0.45} {86.5 1}}]

# the rise of the period from 101 ms moved onto its start, where out is
# 0.65 of vdd
write boundary [edit $clean {103.5 104.5} {{100.5 0} {101.0 0.65} {101.5 1}}]

# vdd ramps from 0 V to 1 V over the first 1 ms, and out follows it up
# before it falls to the state of the first period
write ramp [concat {{0 1} {1.5 1} {2.0 0}} $clean] 1.0
