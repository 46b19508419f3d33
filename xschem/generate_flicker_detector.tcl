#!/usr/bin/env tclsh
# Types out xschem/flicker_detector.sch, the five cells of the detector
# joined by net labels on their symbols' pins, and its symbol.

set blocks {
    xbias       flicker_bias       {vdd vdd vss vss nbias nbias pbias pbias start start}
    xfilters    flicker_lpf        {in in fast fast slow slow nbias nbias start start vss vss}
    xcomparator flicker_comparator {inp fast inm slow out compared pbias pbias vdd vdd vss vss}
    xschmitt    flicker_schmitt    {in compared out square vdd vdd vss vss}
    xdivider    flicker_divider    {clk square q clk qb inverse vdd vdd vss vss}
}
set ports {in clk vdd vss}

set folder [file dirname [file normalize [info script]]]

# pin names and places of a symbol
proc pins {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    foreach line $lines {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $found
}

set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
    "T {Typed out by xschem/generate_flicker_detector.tcl.} -300 -300 0 0 0.3 0.3 {}"]
set label 0
set x 0
foreach {name cell nets} $blocks {
    set places [pins [file join $folder $cell.sym]]
    if {[lsort [dict keys $places]] ne [lsort [dict keys $nets]]} {
        error "$cell.sym has the pins [lsort [dict keys $places]], not [lsort [dict keys $nets]]"
    }
    lappend lines "C {$cell.sym} $x 0 0 0 {name=$name}"
    dict for {pin net} $nets {
        lassign [dict get $places $pin] dx dy
        lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] $dy 0 [expr {$dx > 0}] {name=l[incr label] sig_type=std_logic lab=$net}"
    }
    incr x 300
}
set y -150
set pin 0
foreach port $ports {
    lappend lines "C {devices/iopin.sym} -300 [incr y 30] 0 0 {name=p[incr pin] lab=$port}"
}
set channel [open [file join $folder flicker_detector.sch] w]
puts $channel [join $lines \n]
close $channel

source [file join $folder typing.tcl]
type_symbol [file join $folder flicker_detector.sym] {in inout} {clk inout vdd inout vss inout}
