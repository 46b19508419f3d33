source [file join [file dirname [file normalize [info script]]] drawing.tcl]
source [file join [file dirname [file normalize [info script]]] fingers.tcl]

# columns
# Each column stands an nfet under a pfet on one gate net, so that one
# metal1 riser joins the two poly contacts. The transmission gates pair
# across for this: master_pass_n shares inverted with master_hold_p, and
# master_hold_n shares buffered with master_pass_p. The slave pairs the
# same way.
set columns {
    invert          invert_n         invert_p
    buffer          buffer_n         buffer_p
    master_inverted master_pass_n    master_hold_p
    master_buffered master_hold_n    master_pass_p
    master_forward  master_forward_n master_forward_p
    master_keep     master_keep_n    master_keep_p
    slave_buffered  slave_pass_n     slave_hold_p
    slave_inverted  slave_hold_n     slave_pass_p
    slave_forward   slave_forward_n  slave_forward_p
    slave_keep      slave_keep_n     slave_keep_p
}

proc finger {row column} {
    dict get $::placed $row $column
}

# x of the riser beside a finger's strip
proc riser_x {finger side} {
    expr {[dict get $finger x] + ($side eq "left" ? -$::riser : $::riser)}
}

proc gate_x {column} {
    dict get [finger lower $column] x
}

# wiring
# strip to a ring line
proc supply {finger side y} {
    set x [dict get $finger $side]
    rect m1 [expr {$x - 0.115}] [dict get $finger centre] [expr {$x + 0.115}] $y
}

# right strip of one finger to the left strip of the next
proc link {from to} {
    set y [dict get $from centre]
    rect m1 [dict get $from right] [expr {$y - 0.115}] [dict get $to left] [expr {$y + 0.115}]
}

# metal1 beside a strip, from the strip's centre to height y
proc riser {finger side y} {
    set x [riser_x $finger $side]
    rect m1 [expr {$x - 0.115}] [dict get $finger centre] [expr {$x + 0.115}] $y
}

# metal2 bus with a via at each x
proc bus {net y xs} {
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    foreach x $xs {
        via1 $x $y
    }
    segment m2 $low $y $high $y
    claim $net [expr {$low - 0.18}] $y [expr {$high + 0.18}]
}

# layout
set devices [netlist_devices $env(NETLIST) flicker_divider]
set names {}
foreach {column nfet pfet} $columns {
    lappend names $nfet $pfet
}
foreach name $names {
    if {![dict exists $devices $name]} {
        error "$env(NETLIST): no x$name in flicker_divider"
    }
}
foreach name [dict keys $devices] {
    if {$name ni $names} {
        error "$env(NETLIST): x$name in flicker_divider is not drawn by this layout"
    }
}

# The risers and buses run straight along both rows, so every device has
# the length of invert_n and every device of a row its width.
set length [dict get $devices invert_n l]
foreach {column nfet pfet} $columns {
    foreach name [list $nfet $pfet] row {lower upper} kind {nfet pfet} first {invert_n invert_p} {
        set size [dict get $devices $name]
        if {[dict get $size l] != $length} {
            error "x$name is [dict get $size l] um long, and the columns are spaced for $length um"
        }
        if {[dict get $size nf] != 1} {
            error "x$name has nf=[dict get $size nf], and the layout draws one finger for each device"
        }
        if {![string match $kind* [dict get $size model]]} {
            error "x$name stands in the $row row of ${kind}s, and the netlist has [dict get $size model]"
        }
        if {[dict get $size w] != [dict get $devices $first w]} {
            error "x$name is [dict get $size w] um wide, and the $row row's buses need the [dict get $devices $first w] um of x$first"
        }
    }
}

# column spacing
# The generator draws a poly contact's metal 0.02 um inside the gate's
# ends. A riser's via landing keeps 0.14 um from it, and the landings of
# neighbouring columns' risers 0.14 um from each other.
set riser [expr {$length / 2.0 + 0.25}]
set pitch [on_grid [expr {2 * ($riser + 0.13) + 0.14}]]

set top_cell flicker_divider
load flicker_divider -force
units internal
snap internal
box 0 0 0 0

# rows
# nfets stand on the vss ring with their poly contacts at the top, pfets
# under the vdd ring with theirs at the bottom, so that the contacts face
# each other across the rings' inner sides, which carry no metal.
set placed [dict create]
set index 0
foreach {column nfet pfet} $columns {
    set size [dict get $devices $nfet]
    set device [device $nfet [dict get $size model] [dict get $size w] $length topc 1 botc 0]
    set x [on_grid [expr {$index * $pitch}]]
    dict set placed lower $column [put $device $x [on_grid [expr {0.345 + [dict get $device below]}]]]
    incr index
}
set lower_top 0
dict for {column device} [dict get $placed lower] {
    set lower_top [expr {max($lower_top, [dict get $device top] + [dict get $device above] + 0.345)}]
}
set lower_top [on_grid $lower_top]

set upper_line [on_grid [expr {$lower_top + 0.55}]]
set index 0
foreach {column nfet pfet} $columns {
    set size [dict get $devices $pfet]
    set device [device $pfet [dict get $size model] [dict get $size w] $length topc 0 botc 1]
    set x [on_grid [expr {$index * $pitch}]]
    dict set placed upper $column [put $device $x [on_grid [expr {$upper_line + 0.345 + [dict get $device below]}]]]
    incr index
}
set upper_top 0
dict for {column device} [dict get $placed upper] {
    set upper_top [expr {max($upper_top, [dict get $device top] + [dict get $device above] + 0.345)}]
}
set upper_top [on_grid $upper_top]

set left [expr {-$length / 2.0 - 0.715}]
set right [expr {[gate_x slave_keep] + $length / 2.0 + 0.715}]
rings psub [list [list $left 0 $right $lower_top] {left right bottom}]
rings nsub [list [list $left $upper_line $right $upper_top] {left right top}]
rect nwell [expr {$left - 0.265}] [expr {$upper_line - 0.265}] [expr {$right + 0.265}] [expr {$upper_top + 0.265}]

# channel
# Four bus heights between the two rows' poly contacts. They are 0.45 um
# apart, since claim refuses neighbouring buses closer than 0.42 um and
# the grid can take a hair off that.
set lower_pad [dict get [finger lower invert] pad]
set upper_pad [dict get [finger upper invert] pad]
if {$upper_pad - $lower_pad < 3 * 0.45} {
    error "the channel between the poly contacts is [expr {$upper_pad - $lower_pad}] um high, short of four buses"
}
set middle [on_grid [expr {($lower_pad + $upper_pad) / 2.0}]]
set slots {}
foreach step {-1.5 -0.5 0.5 1.5} {
    lappend slots [on_grid [expr {$middle + $step * 0.45}]]
}
lassign $slots clock_low clock_high master_slot back_slot

# supplies
foreach column {invert buffer master_forward master_keep slave_forward slave_keep} {
    supply [finger lower $column] left 0
    supply [finger upper $column] left $upper_top
}

# gates
foreach {column nfet pfet} $columns {
    set x [gate_x $column]
    rect m1 [expr {$x - 0.115}] $lower_pad [expr {$x + 0.115}] $upper_pad
}

# strips
# Outputs and the transmission gates' inner nodes rise from the nfet to
# the pfet beside their right strips. Where the transmission gates of a
# latch share a node, the strips join across the column gap in each row.
foreach {from to} {master_inverted master_buffered slave_buffered slave_inverted} {
    link [finger lower $from] [finger lower $to]
    link [finger upper $from] [finger upper $to]
}
foreach column {invert buffer master_inverted master_forward master_keep slave_buffered slave_forward slave_keep} {
    riser [finger lower $column] right [dict get [finger upper $column] centre]
}

# nodes that reach their bus from one row only
foreach {column row side slot} [list master_inverted upper left $back_slot \
    master_buffered lower right $back_slot slave_buffered lower left $master_slot \
    slave_inverted upper right $master_slot] {
    riser [finger $row $column] $side $slot
}

# outputs to the next column's gate, halfway across the channel
foreach {from to} {invert buffer master_forward master_keep slave_forward slave_keep} {
    set x [riser_x [finger lower $from] right]
    rect m1 $x [expr {$middle - 0.115}] [dict get [finger lower $to] x] [expr {$middle + 0.115}]
}

# buses
bus inverted $clock_low [list [gate_x buffer] [gate_x master_inverted] [gate_x slave_inverted]]
bus buffered $clock_high [list [riser_x [finger lower buffer] right] [gate_x master_buffered] \
    [gate_x slave_buffered]]
bus master_in $master_slot [list [riser_x [finger lower master_inverted] right] [gate_x master_forward]]
bus master_out $master_slot [list [gate_x master_keep] [riser_x [finger lower slave_buffered] left] \
    [riser_x [finger lower slave_inverted] right]]
bus master_back $back_slot [list [riser_x [finger lower master_inverted] left] \
    [riser_x [finger lower master_buffered] right] [riser_x [finger lower master_keep] right]]
bus slave_in $back_slot [list [riser_x [finger lower slave_buffered] right] [gate_x slave_forward]]

# qb runs in both rows on the strips' own vias, and the slave_keep riser
# joins the two buses.
bus qb [dict get [finger lower invert] centre] [list [dict get [finger lower master_inverted] left] \
    [dict get [finger lower slave_inverted] right] [dict get [finger lower slave_keep] right]]
bus qb [dict get [finger upper invert] centre] [list [dict get [finger upper master_buffered] right] \
    [dict get [finger upper slave_buffered] left] [dict get [finger upper slave_keep] right]]

# ports
set centre_x [expr {($left + $right) / 2.0}]
port_label clk m1 [gate_x invert] $middle
port_label q m1 [riser_x [finger lower slave_forward] right] $middle
port_label qb m1 [riser_x [finger lower slave_keep] right] $middle
port_label vdd m1 $centre_x $upper_top
port_label vss m1 $centre_x 0

# internal net names
foreach {net column} {inverted invert buffered buffer master_in master_inverted master_out master_forward
        master_back master_keep slave_in slave_buffered} {
    label_at $net m1 [riser_x [finger lower $column] right] $middle
}

# write out
select top cell
lassign [box values] llx lly urx ury
set width [expr {($urx - $llx) * 0.005}]
set height [expr {($ury - $lly) * 0.005}]
puts [format "flicker_divider: %.3f x %.3f um, %.1f um2" $width $height [expr {$width * $height}]]
writeall force flicker_divider {*}[cellname list children flicker_divider]
gds write flicker_divider
quit -noprompt
