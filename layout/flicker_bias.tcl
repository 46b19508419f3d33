source [file join [file dirname [file normalize [info script]]] drawing.tcl]
source [file join [file dirname [file normalize [info script]]] fingers.tcl]

proc stack_count {devices name} {
    set count 0
    while {[dict exists $devices ${name}_$count]} {
        incr count
    }
    if {$count == 0} {
        error "no ${name}_0 in the netlist"
    }
    return $count
}

# comb
# A comb is a column of one-finger devices of one length, gate over gate.
# Each group shares one poly sheet and one poly contact at its top or
# bottom end. Fingers of a group are 0.28 um apart, a grid step over the
# diffusion spacing, and groups 0.22 um, a step over the poly spacing, with
# 0.4 um more where the threshold implant changes. Returns the fingers by
# name and the lines of the tap ring around them.
proc comb {x line groups} {
    set fingers [dict create]
    set floor [expr {$line + 0.345}]
    set previous_model ""
    foreach group $groups {
        set model [dict get $group model]
        set length [dict get $group length]
        set pad [dict get $group pad]
        set units [dict get $group units]
        if {$previous_model ne "" && $previous_model ne $model} {
            set floor [expr {$floor + 0.4}]
        }
        set count [expr {[llength $units] / 2}]
        set index 0
        set last {}
        foreach {name width} $units {
            set options {topc 0 botc 0}
            if {$pad eq "bottom" && $index == 0} {
                set options {topc 0 botc 1}
            } elseif {$pad eq "top" && $index == $count - 1} {
                set options {topc 1 botc 0}
            }
            set finger [device $name $model $width $length {*}$options]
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
            dict set fingers $name $finger
            set last $finger
            incr index
        }
        set floor [expr {[dict get $last top] + [dict get $last above] + 0.22}]
        set previous_model $model
    }
    set length [dict get [lindex $groups 0] length]
    dict create fingers $fingers \
        left [expr {$x - $length / 2.0 - 0.715}] right [expr {$x + $length / 2.0 + 0.715}] \
        bottom $line top [on_grid [expr {$floor - 0.22 + 0.345}]]
}

proc finger {comb name} {
    dict get [dict get $comb fingers] $name
}

# finger wiring
# Pins sit on a source or drain strip, clear of the poly contact's metal
# when the finger carries one.
proc pin_y {finger} {
    set pad [dict get $finger pad]
    if {$pad eq ""} {
        return [dict get $finger centre]
    } elseif {$pad > [dict get $finger top]} {
        return [expr {[dict get $finger bottom] + 0.18}]
    }
    expr {[dict get $finger top] - 0.18}
}

# strip joined along a run of fingers
proc bar {comb side names} {
    set first [finger $comb [lindex $names 0]]
    set last [finger $comb [lindex $names end]]
    set x [dict get $first $side]
    rect m1 [expr {$x - 0.115}] [dict get $first bottom] [expr {$x + 0.115}] [dict get $last top]
}

# strips of two fingers joined across the gap between them
proc jumper {comb side lower upper} {
    set lower [finger $comb $lower]
    set upper [finger $comb $upper]
    set x [dict get $lower $side]
    rect m1 [expr {$x - 0.115}] [dict get $lower centre] [expr {$x + 0.115}] [dict get $upper centre]
}

# strip to the ring's metal
proc tie {comb side name} {
    set finger [finger $comb $name]
    set x [dict get $finger $side]
    set y [dict get $finger centre]
    set half [expr {min([dict get $finger width] / 2.0, 0.115)}]
    rect m1 [expr {$x - 0.115}] [expr {$y - $half}] [dict get $comb $side] [expr {$y + $half}]
}

# strip to the finger's own poly contact, for a diode
proc diode {comb side name} {
    set finger [finger $comb $name]
    set x [dict get $finger $side]
    set inner [expr {$side eq "left" ? $x + 0.245 : $x - 0.245}]
    rect m1 $x [expr {[dict get $finger pad] - 0.115}] $inner [expr {[dict get $finger pad] + 0.115}]
    rect m1 [expr {$x - 0.115}] [dict get $finger pad] [expr {$x + 0.115}] [dict get $finger centre]
}

# pins for route
proc pin {comb name side} {
    set finger [finger $comb $name]
    list [dict get $finger $side] [pin_y $finger]
}

proc pad_pin {comb name x} {
    list $x [dict get [finger $comb $name] pad] horizontal
}

proc strip_pin {comb name side} {
    set finger [finger $comb $name]
    list [dict get $finger $side] [dict get $finger centre]
}

# finger groups
# A device of nf fingers becomes nf one-finger cells, NAME_0 upward.
proc finger_names {devices name} {
    set fingers [dict get $devices $name nf]
    if {$fingers == 1} {
        return [list $name]
    }
    set names {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend names ${name}_$index
    }
    return $names
}

proc group {devices pad names} {
    set units {}
    foreach name $names {
        set size [dict get $devices $name]
        set width [on_grid [expr {double([dict get $size w]) / [dict get $size nf]}]]
        foreach finger [finger_names $devices $name] {
            lappend units $finger $width
        }
    }
    set size [dict get $devices [lindex $names 0]]
    dict create model [dict get $size model] length [dict get $size l] pad $pad units $units
}

# layout
set devices [netlist_devices $env(NETLIST) flicker_bias]
set triodes [stack_count $devices triode]
set controls [stack_count $devices control]

set top_cell flicker_bias
load flicker_bias -force
units internal
snap internal
box 0 0 0 0

# nfet column
# The ngate group's diode sits on its poly contact at the bottom. The
# stacks run from triode_0 above the pair's sources to control_0 under
# the cgate contact at the top, and release_detect stands above them.
set stack {}
for {set index 0} {$index < $triodes} {incr index} {
    lappend stack triode_$index
}
for {set index [expr {$controls - 1}]} {$index >= 0} {incr index -1} {
    lappend stack control_$index
}
set nfets [comb 0 0 [list \
    [group $devices bottom {diode kick_sense pbias_copy pair}] \
    [group $devices top $stack] \
    [group $devices top release_detect]]]
rings psub [list [ring_box $nfets] {left right top bottom}]

set pair [finger_names $devices pair]
bar $nfets left $pair
bar $nfets right $pair
jumper $nfets left [lindex $pair end] triode_0
foreach name {diode kick_sense pbias_copy release_detect} {
    tie $nfets left $name
}
diode $nfets right diode

# Node j of the stack joins fingers j-1 and j, on the left for even j and
# on the right for odd j. Node 0 is source, the node under the last triode
# is vss and the last node is cgate.
set nodes [llength $stack]
for {set node 1} {$node < $nodes} {incr node} {
    set side [expr {$node % 2 == 0 ? "left" : "right"}]
    jumper $nfets $side [lindex $stack [expr {$node - 1}]] [lindex $stack $node]
    if {$node == $triodes} {
        tie $nfets $side [lindex $stack $node]
    }
}
set cgate_side [expr {$nodes % 2 == 0 ? "left" : "right"}]
diode $nfets $cgate_side [lindex $stack end]

# divider column
# The nbias comb and the ndivide group stand side by side under the pfets
# on a shared vss rail, drains outward. nbias_boost shares the nbias
# diode's poly, with the diode on the contact at the top. The ndivide
# group's comb also holds kick and boost_switch, each on its own poly
# contact. The gap between the columns' rings carries two metal3 tracks.
set column_gap 1.165
set nbias_x [on_grid [expr {[dict get $nfets right] + $column_gap + 0.715 + [dict get $devices nbias_diode l] / 2.0}]]
set nbias [comb $nbias_x 0 [list [group $devices top {nbias_boost nbias_diode}]]]
set divide_x [on_grid [expr {[dict get $nbias right] + 0.715 + [dict get $devices ndivide l] / 2.0}]]
set divide [comb $divide_x 0 [list \
    [group $devices bottom {ndivide ndivide_out}] \
    [group $devices top kick] \
    [group $devices top boost_switch]]]
set divider_top [expr {max([dict get $nbias top], [dict get $divide top])}]
dict set nbias top $divider_top
dict set divide top $divider_top
rings psub [list [ring_box $nbias] {left right top bottom} [ring_box $divide] {left right bottom}]

set nbias_boost [finger_names $devices nbias_boost]
bar $nbias left $nbias_boost
diode $nbias left nbias_diode
foreach name [concat $nbias_boost nbias_diode] {
    tie $nbias right $name
}
set ndivide [finger_names $devices ndivide]
bar $divide right $ndivide
diode $divide right [lindex $ndivide 0]
foreach name [concat $ndivide ndivide_out kick] {
    tie $divide left $name
}

# timer capacitor
# The device is placed and then turned a quarter clockwise about the
# origin, which takes a point x, y of its record to y, -x, so that its
# width runs along x under the pfets. Turned, its gate contact is on the
# right and its ring's metal on the top and bottom sides; the bottom side
# lies on the divider's vss line. Its own n-well is tied to vss.
set size [dict get $devices timer_cap]
set timer_cap [device timer_cap [dict get $size model] [dict get $size w] [dict get $size l] \
    guard 1 topc 1 botc 0 viagl 100 viagr 100]
set ring_below [lindex [dict get $timer_cap ring] 0]
set timer_centre [expr {[dict get $size l] / 2.0 + 0.715}]
set timer_cap [put $timer_cap [expr {-$timer_centre}] \
    [on_grid [expr {[dict get $divide right] + 0.95 - $ring_below}]]]
select cell timer_cap
clockwise 90 -origin
select clear
set timer_left [expr {[dict get $timer_cap bottom] + $ring_below}]
set timer_top [expr {2 * $timer_centre}]
set timer_pad [dict get $timer_cap pad]
set timer_middle [dict get $timer_cap centre]
foreach side {left right} ring_y [list $timer_top 0] {
    set y [expr {-[dict get $timer_cap $side]}]
    rect m1 [expr {$timer_middle - 0.115}] $y [expr {$timer_middle + 0.115}] $ring_y
}
segment m1 [dict get $divide right] 0 $timer_middle 0 0.23

# pfet column
# Drains face the nfet column and the sources tie to the vdd ring on the
# far side. pdivide's contact is at the bottom, under its own drains;
# pdivide_out and the three loads of the start sequence share its gate.
set pfet_line [on_grid [expr {max($divider_top + 0.85, $timer_top + 1.8)}]]
set pfet_x [on_grid [expr {[dict get $nbias left] + 0.715 + [dict get $devices mirror_a l] / 2.0}]]
set pdivide [finger_names $devices pdivide]
set outputs {pdivide_out timer_source boost_load release_load}
set mirrors {mirror_a mirror_c copy mirror_b}
set pfets [comb $pfet_x $pfet_line [list \
    [group $devices bottom [concat pdivide $outputs]] \
    [group $devices bottom pbias_diode] \
    [group $devices top $mirrors]]]

bar $pfets left $pdivide
diode $pfets left [lindex $pdivide 0]
diode $pfets left pbias_diode
diode $pfets left mirror_b
foreach name [concat $pdivide $outputs pbias_diode $mirrors] {
    tie $pfets right $name
}

# kick capacitor
# Its own n-well sits right of the pfets, above the timer capacitor, with
# 1.27 um between wells, and its gate rises on metal1 to the vdd ring of
# invert_p above it.
set size [dict get $devices kick_cap]
set kick_cap [device kick_cap [dict get $size model] [dict get $size w] [dict get $size l] \
    guard 1 topc 1 botc 0 viagl 100 viagr 100]
lassign [dict get $kick_cap ring] ring_below ring_above
set kick_x [on_grid [expr {[dict get $pfets right] + 1.8 + 0.715 + [dict get $size l] / 2.0}]]
set kick_cap [put $kick_cap $kick_x [on_grid [expr {$timer_top + 1.8 - $ring_below}]]]
foreach side {left right} {
    set x [dict get $kick_cap $side]
    set ring_x [expr {$side eq "left" ? $x - 0.57 : $x + 0.57}]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $kick_cap centre] - 0.115}] $ring_x [expr {[dict get $kick_cap centre] + 0.115}]
}
set kick_top [expr {[dict get $kick_cap top] + $ring_above}]

# inverter pfet
# invert_p's comb shares the pfets' right ring and n-well.
set inverter_line [on_grid [expr {$kick_top + 1.8}]]
set inverter_x [on_grid [expr {[dict get $pfets right] + 0.715 + [dict get $devices invert_p l] / 2.0}]]
set inverter [comb $inverter_x $inverter_line [list [group $devices top invert_p]]]
rings nsub [list [ring_box $pfets] {left right top bottom} [ring_box $inverter] {left right top bottom}]
rect nwell [expr {[dict get $pfets left] - 0.265}] [expr {$pfet_line - 0.265}] \
    [expr {[dict get $pfets right] + 0.265}] [expr {[dict get $pfets top] + 0.265}]
rect nwell [dict get $pfets right] [expr {$inverter_line - 0.265}] \
    [expr {[dict get $inverter right] + 0.265}] [expr {[dict get $inverter top] + 0.265}]
tie $inverter left invert_p
segment m1 $kick_x [dict get $kick_cap pad] $kick_x $inverter_line 0.3

# detector nfets
# boost_detect and invert_n stand in their own ring above invert_p, its
# diffusion 0.3 um from the n-wells.
set detector_line [on_grid [expr {[dict get $inverter top] + 0.65}]]
set detector_x [on_grid [expr {[dict get $pfets right] + 0.65 + 0.715 + [dict get $devices boost_detect l] / 2.0}]]
set detector [comb $detector_x $detector_line [list \
    [group $devices bottom boost_detect] \
    [group $devices top invert_n]]]
rings psub [list [ring_box $detector] {left right top bottom}]
foreach name {boost_detect invert_n} {
    tie $detector left $name
}

# vss between the columns' rings
segment m1 [dict get $nfets right] 0 [dict get $nbias left] 0 0.23

# nets between the combs
# Tracks run in the gap between the columns and over the columns. A pin
# on a joined strip is taken where no other stub passes.
set gap_left [expr {[dict get $nfets right] + 0.135}]
set gap_right [expr {[dict get $pfets left] - 0.235}]
set pair_top [lindex $pair end]
route ngate $gap_left [list [pin $nfets diode right] [pin $pfets mirror_a left]]

# mirror_c's pin sits at the foot of its strip, so that its stub keeps
# metal2 spacing from the stub of the cgate contact on the same track.
set finger [finger $pfets mirror_c]
route cgate $gap_left [list [pad_pin $nfets [lindex $stack end] [expr {[dict get $nfets right] - 1.2}]] \
    [list [dict get $finger left] [expr {[dict get $finger bottom] + 0.18}]]]
route pgate $gap_right [list [strip_pin $nfets $pair_top right] [pin $pfets mirror_b left] \
    [pin $divide kick right]]
route pbias [expr {[dict get $nfets right] - 0.8}] [list [pin $nfets pbias_copy right] \
    [pin $pfets pbias_diode left]]
route nbias [expr {[dict get $pfets left] + 1.3}] [list [pin $nbias nbias_diode left] \
    [pin $divide boost_switch left] [pin $pfets pdivide_out left]]
route ndivide [expr {[dict get $pfets left] + 2.1}] [list \
    [strip_pin $divide [lindex $ndivide [expr {[llength $ndivide] / 2 - 1}]] right] \
    [pin $pfets copy left]]
route pdivide [expr {[dict get $pfets left] + 2.8}] [list [pin $divide ndivide_out right] \
    [strip_pin $pfets [lindex $pdivide 0] left]]
set boost_right [dict get [finger $divide boost_switch] right]
route boost_drain $boost_right [list [pin $divide boost_switch right] \
    [strip_pin $nbias [lindex $nbias_boost [expr {[llength $nbias_boost] / 2}]] left]]
route kick [expr {([dict get $divide right] + $timer_left) / 2.0}] [list \
    [pin $nfets kick_sense right] [pad_pin $divide kick [expr {$divide_x + 1.5}]] \
    [list [dict get $kick_cap left] [dict get $kick_cap centre]]]

# The timer net takes two tracks that meet at timer_source's pin, since
# one stub from release_detect would cross the mirrors' stubs.
route timer $timer_pad [list [list $timer_pad [expr {$timer_top - 1.5}]] \
    [pin $pfets timer_source left] [pad_pin $detector boost_detect [expr {$detector_x + 1.5}]]]
route timer [expr {[dict get $nfets right] - 5.2}] [list [pin $pfets timer_source left] \
    [pad_pin $nfets release_detect 2.0]]
route boost_sense [expr {[dict get $pfets right] - 0.3}] [list [pin $pfets boost_load left] \
    [pad_pin $inverter invert_p [expr {$inverter_x - 1.0}]] [pin $detector boost_detect right] \
    [pad_pin $detector invert_n [expr {$detector_x - 1.0}]]]
route boost_n [expr {[dict get $pfets right] - 1.0}] [list \
    [pad_pin $divide boost_switch [expr {$divide_x + 1.5}]] [pin $inverter invert_p right] \
    [pin $detector invert_n right]]
route start [expr {[dict get $nfets right] - 3.7}] [list [pin $pfets release_load left] \
    [pin $nfets release_detect right]]

# The detector's ring has no other metal path to vss than this one to the
# timer capacitor's ring.
set vss_x [expr {[dict get $detector left] + 0.5}]
route vss $vss_x [list [list $vss_x $timer_top horizontal] \
    [list $vss_x $detector_line horizontal]]

# ports
set finger [finger $nfets pbias_copy]
port_label pbias m1 [dict get $finger right] [dict get $finger centre]
port_label nbias m1 $nbias_x [dict get [finger $nbias nbias_diode] pad]
set finger [finger $nfets release_detect]
port_label start m1 [dict get $finger right] [pin_y $finger]
port_label vdd m1 [dict get $pfets right] [expr {($pfet_line + [dict get $pfets top]) / 2.0}]
port_label vss m1 [dict get $nfets left] [expr {[dict get $nfets top] / 2.0}]

# internal net names
foreach {net comb name side} [list timer $pfets timer_source left \
    boost_sense $pfets boost_load left boost_n $inverter invert_p right] {
    label_at $net m1 {*}[pin $comb $name $side]
}

# write out
select top cell
lassign [box values] llx lly urx ury
puts [format "flicker_bias: %d triode and %d control units, %.3f x %.3f um" $triodes $controls \
    [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
writeall force flicker_bias {*}[cellname list children flicker_bias]
gds write flicker_bias
quit -noprompt
