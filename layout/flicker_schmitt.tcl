source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# device generator
# Unlike the one-finger generator of flicker_bias and flicker_comparator,
# this one reads the poly's extent as well, on which the column stacks
# its fingers. Heights in the record are from the channel's bottom until
# place_finger places the device.
proc finger_cell {name size pad} {
    set model [dict get $size model]
    set length [dict get $size l]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [dict get $size w] l $length nf 1 m 1 guard 0 \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bottom"}]
    set cell [instance list celldef $name]
    select cell $name
    lassign [box values] parent_x parent_y
    select clear

    load $cell
    select top cell
    lassign [box values] local_x local_y
    set found [dict create]
    foreach {key layer} [list channel [dict get {nfet_01v8 nmos pfet_01v8 pmos} $model] poly poly \
        contact polycont] {
        select top cell
        select clear
        select area $layer
        dict set found $key [select bbox]
    }
    select clear
    load $::top_cell

    lassign [dict get $found channel] x1 y1 x2 y2
    set poly [dict get $found poly]
    set contact [dict get $found contact]
    dict create name $name width [dict get $size w] length $length \
        centre [expr {$parent_x - $local_x + ($x1 + $x2) / 2}] start [expr {$parent_y - $local_y + $y1}] \
        top [expr {($y2 - $y1) * 0.005}] \
        poly_low [expr {([lindex $poly 1] - $y1) * 0.005}] \
        poly_high [expr {([lindex $poly 3] - $y1) * 0.005}] \
        pad [expr {$pad eq "" ? "" : (([lindex $contact 1] + [lindex $contact 3]) / 2.0 - $y1) * 0.005}]
}

# Moves a device so that its gate centre is at x and its channel starts
# at bottom.
proc place_finger {finger x bottom} {
    set dx [expr {round($x * 200) - [dict get $finger centre]}]
    set dy [expr {round($bottom * 200) - [dict get $finger start]}]
    select cell [dict get $finger name]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
    foreach key {top poly_low poly_high pad} {
        if {[dict get $finger $key] ne ""} {
            dict set finger $key [expr {[dict get $finger $key] + $bottom}]
        }
    }
    set reach [expr {[dict get $finger length] / 2.0 + 0.145}]
    dict merge $finger [dict create x $x bottom $bottom left [expr {$x - $reach}] right [expr {$x + $reach}]]
}

# column
# A column of one-finger devices of one length, gate over gate, from the
# ring line upward. Each group shares one poly sheet and one poly contact
# at its top or bottom end. Fingers of a group are 0.28 um apart, a grid
# step over the diffusion spacing, and groups 0.22 um, a step over the
# poly spacing. Returns the devices by name and the lines of the ring.
proc column {devices line groups} {
    set placed [dict create]
    set floor [expr {$line + 0.345}]
    foreach {pad names} $groups {
        set last ""
        foreach name $names {
            set size [dict get $devices $name]
            set length [dict get $size l]
            set own_pad ""
            if {($pad eq "bottom" && $name eq [lindex $names 0]) || ($pad eq "top" && $name eq [lindex $names end])} {
                set own_pad $pad
            }
            set finger [finger_cell $name $size $own_pad]
            if {$last eq ""} {
                set finger [place_finger $finger 0 [on_grid [expr {$floor - [dict get $finger poly_low]}]]]
            } else {
                set finger [place_finger $finger 0 [on_grid [expr {[dict get $last top] + 0.28}]]]
                rect poly [expr {-$length / 2.0}] [dict get $last top] [expr {$length / 2.0}] [dict get $finger bottom]
            }
            dict set placed $name $finger
            set last $finger
        }
        set floor [expr {[dict get $last poly_high] + 0.22}]
    }
    set reach [expr {$length / 2.0 + 0.715}]
    dict create devices $placed left [expr {-$reach}] right $reach \
        bottom $line top [on_grid [expr {$floor - 0.22 + 0.345}]]
}

proc member {column name} {
    dict get [dict get $column devices] $name
}

# finger wiring
# A pin sits on a source or drain strip, clear of the poly contact's
# metal when the finger carries one.
proc pin_y {finger} {
    set pad [dict get $finger pad]
    if {$pad ne "" && $pad > [dict get $finger top]} {
        return [expr {[dict get $finger bottom] + 0.18}]
    } elseif {$pad ne ""} {
        return [expr {[dict get $finger top] - 0.18}]
    }
    expr {([dict get $finger bottom] + [dict get $finger top]) / 2.0}
}

# strips of a run of fingers joined on one side
proc bar {column side names} {
    set first [member $column [lindex $names 0]]
    set last [member $column [lindex $names end]]
    set x [dict get $first $side]
    rect m1 [expr {$x - 0.115}] [pin_y $first] [expr {$x + 0.115}] [pin_y $last]
    list $x [expr {([pin_y $first] + [pin_y $last]) / 2.0}]
}

# strip to the ring's metal
proc tie {column side name} {
    set finger [member $column $name]
    set y [pin_y $finger]
    set half [expr {min([dict get $finger width] / 2.0, 0.115)}]
    rect m1 [dict get $finger $side] [expr {$y - $half}] [dict get $column $side] [expr {$y + $half}]
}

# strip to a via at x on a metal1 stub across the channel
proc stub {column side name x} {
    set finger [member $column $name]
    set y [pin_y $finger]
    rect m1 [dict get $finger $side] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    via1 $x $y horizontal vertical
    list $x $y
}

# via on a strip
proc strip_via {column side name} {
    set finger [member $column $name]
    set x [dict get $finger $side]
    set y [pin_y $finger]
    via1 $x $y vertical vertical
    list $x $y
}

# via on a poly contact
proc pad_via {column name x} {
    set y [dict get [member $column $name] pad]
    via1 $x $y horizontal vertical
    list $x $y
}

# vertical metal2 between vias
proc riser {from to} {
    lassign $from x low
    lassign $to - high
    segment m2 $x $low $x $high
}

# layout
set devices [netlist_devices $env(NETLIST) flicker_schmitt]
set length [dict get $devices pull_up_outer l]
dict for {name size} $devices {
    if {[dict get $size l] != $length} {
        error "x$name is [dict get $size l] um long, and the column's straight bars need all six at $length um"
    }
}

set top_cell flicker_schmitt
load flicker_schmitt -force
units internal
snap internal
box 0 0 0 0

# nfet column
# The pull-down stack stands on the in contact at the bottom and
# feedback_down on the out contact at the top, its vdd strip under the
# pfets' ring. The down strips line up on the right.
set nfets [column $devices 0 {
    bottom {pull_down_inner pull_down_outer}
    top feedback_down
}]
rings psub [list [ring_box $nfets] {left right bottom top}]
set down [bar $nfets right {pull_down_inner pull_down_outer feedback_down}]
tie $nfets left pull_down_outer

# pfet column
# The mirror of the nfet column: feedback_up stands on the out contact at
# the bottom, its vss strip over the nfets' ring, and the pull-up stack
# under the in contact at the top. The up strips line up on the left.
# The two ring lines are 0.55 um apart, so that the rings' metal1 keeps
# its spacing and the psub tap its 0.13 um to the n-well.
set pfet_line [on_grid [expr {[dict get $nfets top] + 0.55}]]
set pfets [column $devices $pfet_line {
    bottom feedback_up
    top {pull_up_outer pull_up_inner}
}]
rings nsub [list [ring_box $pfets] {left right bottom top}]
rect nwell [expr {[dict get $pfets left] - 0.265}] [expr {$pfet_line - 0.265}] \
    [expr {[dict get $pfets right] + 0.265}] [expr {[dict get $pfets top] + 0.265}]
set up [bar $pfets left {feedback_up pull_up_outer pull_up_inner}]
tie $pfets right pull_up_outer

# feedback drains to the other column's ring
set drain [strip_via $nfets left feedback_down]
set ring_via [list [lindex $drain 0] $pfet_line]
via1 {*}$ring_via horizontal vertical
riser $drain $ring_via
set drain [strip_via $pfets right feedback_up]
set ring_via [list [lindex $drain 0] [dict get $nfets top]]
via1 {*}$ring_via horizontal vertical
riser $ring_via $drain

# in and out
# out runs on a metal2 track over the gate centres and reaches its inner
# drains on metal1 stubs across their channels. in leaves its two poly
# contacts near their left ends and runs on metal2 over the rings' left
# sides, which keeps the gate centre free for short gates.
set out_low [stub $nfets left pull_down_inner 0]
set out_high [stub $pfets right pull_up_inner 0]
pad_via $nfets feedback_down 0
pad_via $pfets feedback_up 0
riser $out_low $out_high

set in_x [on_grid [expr {0.35 - $length / 2.0}]]
set in_track [dict get $nfets left]
set in_low [lindex [pad_via $nfets pull_down_inner $in_x] 1]
set in_high [lindex [pad_via $pfets pull_up_inner $in_x] 1]
foreach y [list $in_low $in_high] {
    segment m2 $in_track $y $in_x $y
}
segment m2 $in_track [expr {$in_low - 0.13}] $in_track [expr {$in_high + 0.13}]

# ports
port_label in m2 $in_track [expr {($in_low + $in_high) / 2.0}]
port_label out m1 [expr {[dict get [member $nfets pull_down_inner] left] / 2.0}] [lindex $out_low 1]
port_label vdd m1 [dict get $pfets right] [expr {($pfet_line + [dict get $pfets top]) / 2.0}]
port_label vss m1 [dict get $nfets left] [expr {[dict get $nfets top] / 2.0}]

# internal net names
foreach {net place} [list up $up down $down] {
    label_at $net m1 {*}$place
}

# write out
select top cell
lassign [box values] llx lly urx ury
set width [expr {($urx - $llx) * 0.005}]
set height [expr {($ury - $lly) * 0.005}]
puts [format "flicker_schmitt: %.3f x %.3f um, %.1f um2" $width $height [expr {$width * $height}]]
writeall force flicker_schmitt {*}[cellname list children flicker_schmitt]
gds write flicker_schmitt
quit -noprompt
