#!/usr/bin/env tclsh
# Types out xschem/flicker_comparator.sch, a regular schematic of 11 devices,
# and its symbol.
# gaiter size then writes the sizes that sizing/comparator.tcl chooses.

set devices {
    tail         pfet_01v8_lvt tail   pbias  vdd  vdd  10 20 10
    input_plus   pfet_01v8_lvt left   inp    tail tail 4  20 1
    input_minus  pfet_01v8_lvt right  inm    tail tail 4  20 1
    diode_left   nfet_01v8     left   left   vss  vss  12 3  12
    diode_right  nfet_01v8     right  right  vss  vss  12 3  12
    cross_left   nfet_01v8     left   right  vss  vss  13 3  13
    cross_right  nfet_01v8     right  left   vss  vss  13 3  13
    sense_left   nfet_01v8     out    left   vss  vss  4  3  4
    sense_right  nfet_01v8     mirror right  vss  vss  4  3  4
    mirror       pfet_01v8_lvt mirror mirror vdd  vdd  1  8  1
    mirror_out   pfet_01v8_lvt out    mirror vdd  vdd  1  8  1
}
set ports {inp inm out pbias vdd vss}

source [file join [file dirname [info script]] typing.tcl]
type_out [file join [file dirname [info script]] flicker_comparator.sch] generate_flicker_comparator.tcl $devices $ports
type_symbol [file join [file dirname [info script]] flicker_comparator.sym] \
    {inp inout inm inout} {out inout pbias inout vdd inout vss inout}
