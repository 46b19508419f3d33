#!/usr/bin/env tclsh
# Types out xschem/flicker_schmitt.sch, the six-transistor Schmitt trigger,
# and its symbol.
# gaiter size then writes the sizes that sizing/schmitt.tcl chooses.

set devices {
    pull_up_outer   pfet_01v8 up   in  vdd  vdd 2    4 1
    pull_up_inner   pfet_01v8 out  in  up   vdd 2    4 1
    feedback_up     pfet_01v8 vss  out up   vdd 1    4 1
    pull_down_inner nfet_01v8 out  in  down vss 0.42 4 1
    pull_down_outer nfet_01v8 down in  vss  vss 0.42 4 1
    feedback_down   nfet_01v8 vdd  out down vss 0.42 4 1
}
set ports {in out vdd vss}

source [file join [file dirname [info script]] typing.tcl]
type_out [file join [file dirname [info script]] flicker_schmitt.sch] generate_flicker_schmitt.tcl $devices $ports
type_symbol [file join [file dirname [info script]] flicker_schmitt.sym] {in inout} {out inout vdd inout vss inout}
