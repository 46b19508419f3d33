source [file join [file dirname [file normalize [info script]]] drawing.tcl]
source [file join [file dirname [file normalize [info script]]] fingers.tcl]

# Devices drawn under one poly sheet, in one array or as one another's
# mirror image must agree in the properties named: model, l, width (of a
# finger) and nf.
proc same_kind {devices names properties} {
    set first [lindex $names 0]
    foreach name [lrange $names 1 end] {
        foreach property $properties {
            set values {}
            foreach device [list $first $name] {
                set size [dict get $devices $device]
                lappend values [expr {$property eq "width" ? [finger_width $size] : [dict get $size $property]}]
            }
            lassign $values ours theirs
            if {[string is double -strict $ours] && [string is double -strict $theirs]
                    ? $ours != $theirs : $ours ne $theirs} {
                error "$name and $first differ in $property, $theirs against $ours"
            }
        }
    }
}

proc finger_width {size} {
    on_grid [expr {double([dict get $size w]) / [dict get $size nf]}]
}

# A device of nf fingers becomes nf one-finger cells, NAME_0 upward.
proc finger_list {devices name} {
    set size [dict get $devices $name]
    set fingers [dict get $size nf]
    set width [finger_width $size]
    if {$fingers == 1} {
        return [list $name $width]
    }
    set list {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend list ${name}_$index $width
    }
    return $list
}

# column
# Fingers of one gate stand one over the other, 0.28 um apart, under one
# poly sheet whose contact is on the top or the bottom finger. The floor
# is the lowest edge of the poly.
proc column {x floor model length pad fingers} {
    set placed {}
    set count [expr {[llength $fingers] / 2}]
    set index 0
    foreach {name width} $fingers {
        set own ""
        if {($pad eq "bottom" && $index == 0) || ($pad eq "top" && $index == $count - 1)} {
            set own $pad
        }
        set finger [device $name $model $width $length topc [expr {$own eq "top"}] botc [expr {$own eq "bottom"}]]
        if {$index == 0} {
            set bottom [expr {$floor + [dict get $finger below]}]
        } else {
            set bottom [expr {[dict get $last top] + 0.28}]
        }
        set finger [put $finger $x [on_grid $bottom]]
        if {$index > 0} {
            rect poly [expr {$x - $length / 2.0}] [dict get $last top] \
                [expr {$x + $length / 2.0}] [dict get $finger bottom]
        }
        lappend placed $finger
        set last $finger
        incr index
    }
    return $placed
}

# A comb is a column of groups of one length, each group on its own poly
# sheet, 0.22 um of poly apart. Returns the fingers and the lines of the
# tap ring around them.
proc comb {x line model length groups} {
    set fingers {}
    set floor [expr {$line + 0.345}]
    foreach {pad list} $groups {
        set placed [column $x $floor $model $length $pad $list]
        set last [lindex $placed end]
        set floor [expr {[dict get $last top] + [dict get $last above] + 0.22}]
        lappend fingers {*}$placed
    }
    dict create fingers $fingers x $x \
        left [expr {$x - $length / 2.0 - 0.715}] right [expr {$x + $length / 2.0 + 0.715}] \
        bottom $line top [on_grid [expr {$floor - 0.22 + 0.345}]]
}

proc nwell_over {left bottom right top} {
    rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$top + 0.265}]
}

# finger wiring
# strip joined along the fingers named
proc bar {fingers side} {
    set x [dict get [lindex $fingers 0] $side]
    rect m1 [expr {$x - 0.115}] [dict get [lindex $fingers 0] bottom] \
        [expr {$x + 0.115}] [dict get [lindex $fingers end] top]
}

# strip to the ring line at x
proc tie {finger side x} {
    set strip [dict get $finger $side]
    set y [dict get $finger centre]
    set half [expr {min([dict get $finger width] / 2.0, 0.115)}]
    rect m1 [expr {$strip - 0.115}] [expr {$y - $half}] $x [expr {$y + $half}]
}

# strip to the finger's own poly contact, for a diode
proc diode {finger side} {
    set x [dict get $finger $side]
    set inner [expr {$side eq "left" ? $x + 0.245 : $x - 0.245}]
    set pad [dict get $finger pad]
    rect m1 $x [expr {$pad - 0.115}] $inner [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] [dict get $finger centre]
}

# pins for route
proc strip_pin {finger side} {
    list [dict get $finger $side] [dict get $finger centre]
}

proc pad_pin {finger x} {
    list $x [dict get $finger pad] horizontal
}

# a port on a poly contact's metal, painted again in the top cell
proc pad_port {net finger} {
    set x [dict get $finger x]
    set y [dict get $finger pad]
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
    port_label $net m1 $x $y
}

# load columns
# Positions in the right half of the load, from the centre line out. An
# odd column has its source strip inward and faces the next column drain
# to drain, across a track of the net that is not their gate's. Over each
# column, beside its drain, runs a track of its own gate's net. An odd
# last column has the other track between its drain and the ring. The
# left half is the mirror image, with left and right exchanged.
proc load_columns {count length} {
    set strip [expr {$length / 2.0 + 0.145}]
    set columns {}
    set x 0.0
    for {set column 1} {$column <= $count} {incr column} {
        if {$column % 2 == 1} {
            set source $x
            set gate [expr {$x + $strip}]
            set drain [expr {$gate + $strip}]
            set own [expr {$drain - 0.4}]
            set shared [expr {$drain + 0.4}]
            set x [expr {$drain + 0.8}]
        } else {
            set drain $x
            set gate [expr {$drain + $strip}]
            set source [expr {$gate + $strip}]
            set own [expr {$drain + 0.4}]
            set shared [expr {$drain - 0.4}]
            set x $source
        }
        lappend columns [dict create gate $gate drain $drain source $source own $own shared $shared]
    }
    set last [lindex $columns end]
    if {$count % 2 == 1} {
        set edge [expr {[dict get $last shared] + 0.45}]
    } else {
        set edge [expr {[dict get $last source] + 0.57}]
    }
    dict create columns $columns edge $edge
}

# load plan
# The right half holds as many diode fingers and as many cross fingers as
# one side has, and the left half, its mirror image, the rest. Columns are
# filled from the top, the outermost one last. A checkerboard of diode
# and cross fingers puts another device beside every finger; where the
# counts leave the checkerboard, fingers of the outer columns change.
proc load_plan {count diodes crosses} {
    set cells [expr {$diodes + $crosses}]
    set rows [expr {($cells + $count - 1) / $count}]
    set last [expr {$cells - ($count - 1) * $rows}]
    if {$last < 1} {
        return {}
    }
    set heights [concat [lrepeat [expr {$count - 1}] $rows] $last]

    set parity {0 0 1 0}
    for {set column 1} {$column <= $count} {incr column} {
        set height [lindex $heights [expr {$column - 1}]]
        for {set row [expr {$rows - $height}]} {$row < $rows} {incr row} {
            dict incr parity [expr {($row + $column) % 2}]
        }
    }
    set cross_parity [expr {[dict get $parity 1] > [dict get $parity 0] == ($crosses >= $diodes)}]

    set types [dict create]
    set total [dict create diode 0 cross 0]
    for {set column $count} {$column >= 1} {incr column -1} {
        set height [lindex $heights [expr {$column - 1}]]
        for {set row [expr {$rows - $height}]} {$row < $rows} {incr row} {
            set type [expr {($row + $column) % 2 == $cross_parity ? "cross" : "diode"}]
            dict set types $column,$row $type
            dict incr total $type
        }
    }
    set surplus [expr {[dict get $total cross] - $crosses}]
    dict for {cell type} $types {
        if {$surplus > 0 && $type eq "cross"} {
            dict set types $cell diode
            incr surplus -1
        } elseif {$surplus < 0 && $type eq "diode"} {
            dict set types $cell cross
            incr surplus
        }
    }
    dict create rows $rows heights $heights types $types
}

proc other {net} {
    dict get {left right right left} $net
}

# the device of a load finger from its gate's net and its type
proc load_device {gate type} {
    dict get {left,diode diode_left right,diode diode_right left,cross cross_right right,cross cross_left} \
        $gate,$type
}

# layout
set devices [netlist_devices $env(NETLIST) flicker_comparator]

# the devices this layout draws
set names {tail input_plus input_minus diode_left diode_right cross_left cross_right
    sense_left sense_right mirror mirror_out}
foreach name $names {
    if {![dict exists $devices $name]} {
        error "$env(NETLIST): no x$name in flicker_comparator"
    }
}
foreach name [dict keys $devices] {
    if {$name ni $names} {
        error "$env(NETLIST): x$name in flicker_comparator is not drawn by this layout"
    }
}

same_kind $devices {diode_left diode_right cross_left cross_right} {model l width}
same_kind $devices {diode_left diode_right} nf
same_kind $devices {cross_left cross_right} nf
same_kind $devices {input_plus input_minus} {model l width nf}
same_kind $devices {sense_left sense_right} {model l}
same_kind $devices {mirror mirror_out} {model l}
foreach name {tail input_plus mirror} {
    if {![string match pfet* [dict get $devices $name model]]} {
        error "$name: the layout draws a pfet, the netlist has [dict get $devices $name model]"
    }
}
foreach name {diode_left sense_left} {
    if {![string match nfet* [dict get $devices $name model]]} {
        error "$name: the layout draws an nfet, the netlist has [dict get $devices $name model]"
    }
}

set load_size [dict get $devices diode_left]
set load_model [dict get $load_size model]
set load_length [dict get $load_size l]
set load_width [finger_width $load_size]
set diodes [dict get $load_size nf]
set crosses [dict get $devices cross_left nf]
set pair_size [dict get $devices input_plus]
set pair_length [dict get $pair_size l]
set sense_length [dict get $devices sense_left l]
set tail_size [dict get $devices tail]
set tail_length [dict get $tail_size l]
set mirror_size [dict get $devices mirror]
set mirror_length [dict get $mirror_size l]

# load shape
# The load takes the number of columns that gives the smallest cell,
# judged from the blocks' sizes, among those that keep every finger
# within 14 um of its ring, under the 15 um of latch-up rule LU.2.
set pair_edge [expr {$pair_length / 2.0 + 0.715}]
set sense_x [expr {$pair_edge + 0.85 + 0.715 + $sense_length / 2.0}]
set upper_edge [expr {max($tail_length, $mirror_length) / 2.0 + 0.715}]
set upper_half [expr {max($sense_x + $sense_length / 2.0 + 0.83, $upper_edge + 0.38)}]
set pair_height [expr {[dict get $pair_size w] * 2 + 0.28 * 2 * ([dict get $pair_size nf] - 1) + 0.48 + 1.66}]
set tail_height [expr {[dict get $tail_size w] + 0.28 * ([dict get $tail_size nf] - 1) + 0.7
    + 2 * [dict get $mirror_size w] + 0.28 * (2 * [dict get $mirror_size nf] - 1) + 1.6}]
set upper_height [expr {0.85 + $pair_height + 1.8 + $tail_height + 0.3}]
set pitch [expr {$load_width + 0.28}]
set best ""
for {set count 1} {$count <= $diodes + $crosses} {incr count} {
    set plan [load_plan $count $diodes $crosses]
    if {$plan eq ""} {
        continue
    }
    set half [expr {[dict get [load_columns $count $load_length] edge] + 0.2}]
    set height [expr {0.475 + [dict get $plan rows] * $pitch + 0.9}]
    if {min($half, $height / 2.0) >= 14} {
        continue
    }
    set area [expr {2 * max($half, $upper_half) * ($height + $upper_height)}]
    if {$best eq "" || $area < $best} {
        set best $area
        set columns $count
    }
}
if {$best eq ""} {
    error "no shape of the load keeps [expr {$diodes + $crosses}] fingers a half within 14 um of its ring"
}
set plan [load_plan $columns $diodes $crosses]
set layout [load_columns $columns $load_length]
set rows [dict get $plan rows]

set top_cell flicker_comparator
load flicker_comparator -force
units internal
snap internal
box 0 0 0 0

# load
# Every column is one gate under one poly sheet with its contact at the
# top. Short columns hang from the top row, so that all contacts stand in
# one line under the gate buses.
set row_bottom 0.475
set buses [dict create]
set drawn [dict create]
set counters [dict create]
set load_fingers {}
foreach side {right left} sign {1 -1} {
    set index 0
    foreach geometry [dict get $layout columns] height [dict get $plan heights] {
        incr index
        set double [expr {($index + 1) / 2}]
        set gate [expr {$double % 2 == 1 ? "right" : "left"}]
        if {$side eq "left"} {
            set gate [other $gate]
        }
        set list {}
        set nets {}
        for {set row [expr {$rows - $height}]} {$row < $rows} {incr row} {
            set type [dict get $plan types $index,$row]
            set device [load_device $gate $type]
            dict incr counters $device 0
            lappend list ${device}_[dict get $counters $device] $load_width
            dict incr counters $device
            lappend nets [expr {$type eq "diode" ? $gate : [other $gate]}]
        }
        set floor [expr {$row_bottom + ($rows - $height) * $pitch - 0.13}]
        set x [expr {$sign * [dict get $geometry gate]}]
        set fingers [column $x $floor $load_model $load_length top $list]
        dict set drawn $side,$index [dict create gate $gate fingers $fingers nets $nets]
        lappend load_fingers {*}$fingers
    }
}
foreach device {diode_left diode_right cross_left cross_right} size [list $diodes $diodes $crosses $crosses] {
    if {[dict get $counters $device] != $size} {
        error "the load plan drew [dict get $counters $device] fingers of $device for $size"
    }
}
set top_finger [lindex $load_fingers end]
set bar_y [dict get $top_finger pad]
set load_top [on_grid [expr {$bar_y + 0.9}]]

# The ring and the buses reach out under the sense devices, which stand
# on the ring's top side, when the load is the narrower.
set edge [expr {max([dict get $layout edge], $sense_x + $sense_length / 2.0 + 0.715)}]
dict set buses left [on_grid $bar_y]
dict set buses right [on_grid [expr {$bar_y + 0.45}]]
foreach net {left right} {
    set y [dict get $buses $net]
    segment m2 [expr {-$edge}] $y $edge $y
    claim $net [expr {-$edge}] $y $edge
}

# load wiring
# Drains reach their net on metal1 stubs to the tracks; sources run down
# to the ring's bottom side, which carries vss.
foreach side {right left} sign {1 -1} {
    set index 0
    foreach geometry [dict get $layout columns] {
        incr index
        set column [dict get $drawn $side,$index]
        set gate [dict get $column gate]
        set fingers [dict get $column fingers]
        set drain [expr {$sign * [dict get $geometry drain]}]
        set own [expr {$sign * [dict get $geometry own]}]
        set shared [expr {$sign * [dict get $geometry shared]}]
        set source [expr {$sign * [dict get $geometry source]}]
        set lowest [expr {[dict get [lindex $fingers 0] centre] - 0.115}]

        foreach finger $fingers net [dict get $column nets] {
            set track [expr {$net eq $gate ? $own : $shared}]
            set y [dict get $finger centre]
            rect m1 $drain [expr {$y - 0.115}] $track [expr {$y + 0.115}]
        }
        segment m1 $own $lowest $own $bar_y 0.23
        segment m1 $source 0 $source [dict get [lindex $fingers end] top] 0.23

        # gate to its bus
        set x [expr {$sign * [dict get $geometry gate]}]
        set bus [dict get $buses $gate]
        if {$bus == [on_grid $bar_y]} {
            via1 $x $bus horizontal
        } else {
            segment m1 $x $bar_y $x [expr {$bus + 0.18}] 0.26
            via1 $x $bus
        }

        # The track between two columns, or beside the last, carries the
        # net other than their gate's.
        if {$index % 2 == 1} {
            set bus [dict get $buses [other $gate]]
            if {$index < $columns} {
                set next [lindex [dict get [dict get $drawn $side,[expr {$index + 1}]] fingers] 0]
                set lowest [expr {min($lowest, [dict get $next centre] - 0.115)}]
            }
            segment m1 $shared $lowest $shared [expr {$bus + 0.18}] 0.23
            via1 $shared $bus
        }
    }
}
rings psub [list [list [expr {-$edge}] 0 $edge $load_top] {left right bottom top}]

# pair
# The two inputs lie one over the other in their own well, sources on the
# left and drains on the right, with their gate contacts outward.
set pair_line [on_grid [expr {$load_top + 0.85}]]
set pair [comb 0 $pair_line [dict get $pair_size model] $pair_length [list \
    bottom [finger_list $devices input_plus] top [finger_list $devices input_minus]]]
set pair_fingers [dict get $pair fingers]
set plus_count [dict get $devices input_plus nf]
set plus [lrange $pair_fingers 0 [expr {$plus_count - 1}]]
set minus [lrange $pair_fingers $plus_count end]
rings nsub [list [ring_box $pair] {left top}]
nwell_over {*}[ring_box $pair]
foreach finger $pair_fingers {
    tie $finger left [dict get $pair left]
}
bar $plus right
bar $minus right

# sense devices
# Each stands beside the pair on the load's ring, its source strip outward
# and its gate contact at the bottom.
set sense [dict create]
foreach side {right left} sign {1 -1} {
    set comb [comb [expr {$sign * $sense_x}] $load_top [dict get $devices sense_$side model] $sense_length \
        [list bottom [finger_list $devices sense_$side]]]
    dict set sense $side $comb
}
set sense_top [expr {max([dict get $sense right top], [dict get $sense left top])}]
rings psub [list [ring_box [dict get $sense left]] {left right top bottom} \
    [ring_box [dict get $sense right]] {left right top bottom}]
foreach side {right left} outer {right left} inner {left right} {
    set comb [dict get $sense $side]
    set fingers [dict get $comb fingers]
    foreach finger $fingers {
        tie $finger $outer [dict get $comb $outer]
    }
    bar $fingers $inner
}

# tail and mirrors
# The tail stands over the pair in a vdd well, and the mirror and
# mirror_out devices over the tail on one gate, in the same ring, 0.4 um
# further where the threshold implant changes. Sources tie to the ring on
# the left. The tail's drains drop on metal1 to the pair's ring, which is
# the tail net, so the tail's gate contact is at its top.
set upper_line [on_grid [expr {max([dict get $pair top] + 1.8, $sense_top + 0.85)}]]
set tail_comb [comb 0 $upper_line [dict get $tail_size model] $tail_length [list top [finger_list $devices tail]]]
set tail_fingers [dict get $tail_comb fingers]
set last [lindex $tail_fingers end]
set mirror_model [dict get $mirror_size model]
set floor [expr {[dict get $last top] + [dict get $last above] + 0.22}]
if {$mirror_model ne [dict get $tail_size model]} {
    set floor [expr {$floor + 0.4}]
}
set mirror_list [concat [finger_list $devices mirror_out] [finger_list $devices mirror]]
set mirror_fingers [column 0 [on_grid $floor] $mirror_model $mirror_length top $mirror_list]
set mirror_out_count [dict get $devices mirror_out nf]
set mirror_out_fingers [lrange $mirror_fingers 0 [expr {$mirror_out_count - 1}]]
set mirror_fingers [lrange $mirror_fingers $mirror_out_count end]
set last [lindex $mirror_fingers end]
dict set tail_comb top [on_grid [expr {[dict get $last top] + [dict get $last above] + 0.345}]]
dict set tail_comb left [expr {-$upper_edge}]
dict set tail_comb right $upper_edge
rings nsub [list [ring_box $tail_comb] {left right top}]
nwell_over {*}[ring_box $tail_comb]

foreach finger [concat $tail_fingers $mirror_out_fingers $mirror_fingers] {
    tie $finger left [dict get $tail_comb left]
}
bar $tail_fingers right
set tail_drain [dict get [lindex $tail_fingers 0] right]
set landing [expr {min($tail_drain, [dict get $pair right] - 0.3)}]
set jog [on_grid [expr {([dict get $pair top] + $upper_line) / 2.0}]]
segment m1 $tail_drain $jog $tail_drain [dict get [lindex $tail_fingers 0] top] 0.23
segment m1 [expr {$landing - 0.115}] $jog [expr {$tail_drain + 0.115}] $jog 0.23
segment m1 $landing [dict get $pair top] $landing $jog 0.23
bar $mirror_out_fingers right
bar $mirror_fingers right
diode [lindex $mirror_fingers end] right

# nets between blocks
# The pair's drains drop to the gate buses on tracks over the pair, and
# the sense gates from their contacts. The sense drains rise beside the
# pair to the mirror devices.
set pair_drain [dict get [lindex $plus 0] right]
route left [expr {$pair_drain - 0.7}] [list [strip_pin [lindex $plus end] right] \
    [list [expr {$pair_drain - 0.7}] [dict get $buses left] bus]]
route right [expr {$pair_drain - 1.4}] [list [strip_pin [lindex $minus 0] right] \
    [list [expr {$pair_drain - 1.4}] [dict get $buses right] bus]]
foreach side {left right} {
    set finger [lindex [dict get $sense $side fingers] 0]
    set x [dict get $finger x]
    route $side $x [list [pad_pin $finger $x] [list $x [dict get $buses $side] bus]]
}
set sense_right [lindex [dict get $sense right fingers] 0]
set sense_left [lindex [dict get $sense left fingers] 0]
set side_track [expr {[dict get $sense_right left] - 0.5}]
route mirror $side_track [list [strip_pin $sense_right left] [strip_pin [lindex $mirror_fingers 0] right]]
route out [expr {-$side_track}] [list [strip_pin $sense_left right] [strip_pin [lindex $mirror_out_fingers 0] right]]

# ports
pad_port inp [lindex $plus 0]
pad_port inm [lindex $minus end]
pad_port pbias [lindex $tail_fingers end]
port_label out m1 [dict get $sense_left right] [dict get $sense_left top]
port_label vdd m1 0 [dict get $tail_comb top]
port_label vss m1 0 0

# internal net names
label_at tail m1 $tail_drain [dict get [lindex $tail_fingers 0] centre]
label_at left m2 0 [dict get $buses left]
label_at right m2 0 [dict get $buses right]
label_at mirror m1 [dict get [lindex $mirror_fingers end] right] [dict get [lindex $mirror_fingers end] top]

# write out
select top cell
lassign [box values] llx lly urx ury
set width [expr {($urx - $llx) * 0.005}]
set height [expr {($ury - $lly) * 0.005}]
puts [format "flicker_comparator: load of %d diode and %d cross fingers a side in %d columns of %d rows a half, %.3f x %.3f um, %.1f um2" \
    $diodes $crosses $columns $rows $width $height [expr {$width * $height}]]
writeall force flicker_comparator {*}[cellname list children flicker_comparator]
gds write flicker_comparator
quit -noprompt
