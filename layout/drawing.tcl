# W, L and nf of one device line of a netlist
proc line_sizes {path instance line} {
    set size [dict create]
    foreach token [lrange $line 1 end] {
        if {[regexp -nocase {^(w|l|nf)=([0-9.eE+-]+)u?$} $token -> name value]} {
            dict set size [string tolower $name] $value
        }
    }
    foreach name {w l nf} {
        if {![dict exists $size $name]} {
            error "$path: no $name on x$instance"
        }
    }
    return $size
}

# Magic has its own grid and wire commands, hence on_grid and segment.
proc on_grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A via1 cut needs 0.085 um of metal on one pair of sides, so each metal
# is stretched along the wire that it joins.
proc via1 {x y {lower vertical} {upper horizontal}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} direction [list $lower $upper] {
        if {$direction eq "vertical"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}

proc segment {layer x1 y1 x2 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

proc label_at {net layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c $layer
}

proc port_label {name layer x y} {
    label_at $name $layer $x $y
    port make
}

# netlist sizes
# Returns a dict from instance name to a dict of model, w, l and nf of
# each device in the subcircuit cell.
proc netlist_devices {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x(\S+)\s} $line -> instance]} {
            continue
        }
        if {![regexp {sky130_fd_pr__(\S+)} $line -> model]} {
            error "$path: no kit model on x$instance"
        }
        if {[regexp -nocase {\sm=(\S+)} $line -> multiplier] && $multiplier != 1} {
            error "$path: x$instance has m=$multiplier, and the layout draws one device for each line"
        }
        set size [dict merge [dict create model $model] [line_sizes $path $instance $line]]
        dict set devices [string tolower $instance] $size
    }
    return $devices
}

# via2 with its metal2 stretched along a horizontal wire
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc ring_box {block} {
    list [dict get $block left] [dict get $block bottom] [dict get $block right] [dict get $block top]
}

# tap rings
# Bars of 0.17 um tap, contact and local interconnect on the ring lines
# of each box, as the kit's guard rings are drawn, with metal1 on the
# sides named. Rings that share a side are painted together, all tap
# first, since tap painted over a contact would erase it.
proc rings {tap specs} {
    foreach phase {tap contact} {
        foreach {box metal} $specs {
            lassign $box left bottom right top
            set bars [dict create \
                left [list $left $bottom $left $top] right [list $right $bottom $right $top] \
                bottom [list $left $bottom $right $bottom] top [list $left $top $right $top]]
            dict for {side bar} $bars {
                lassign $bar x1 y1 x2 y2
                if {$phase eq "tap"} {
                    rect ${tap}diff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
                    rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
                    continue
                }
                if {$x1 == $x2} {
                    set contact [list [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]]
                } else {
                    set contact [list [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]]
                }
                rect ${tap}diffcont {*}$contact
                if {$side in $metal} {
                    rect viali {*}$contact
                    rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
                }
            }
        }
    }
}

# routing
# Nets between blocks run on vertical metal3 tracks, each pin reaching
# its track on a horizontal metal2 stub from a via1 on the pin, or on the
# metal2 of a bus that passes under the track. Stubs and buses are
# recorded so that clashes stop the script.
set stubs {}

proc claim {net left y right} {
    global stubs
    foreach stub $stubs {
        lassign $stub other other_left other_y other_right
        if {$other ne $net && abs($other_y - $y) < 0.42 && $left < $other_right + 0.14 && $other_left < $right + 0.14} {
            error "$net at $y clashes with $other at $other_y"
        }
    }
    lappend stubs [list $net $left $y $right]
}

proc route {net track pins} {
    set low ""
    set high ""
    foreach pin $pins {
        lassign $pin x y lower
        set y [on_grid $y]
        if {$lower ne "bus"} {
            via1 $x $y [expr {$lower eq "" ? "vertical" : $lower}]
            segment m2 $x $y $track $y
            claim $net [expr {min($x, $track) - 0.185}] $y [expr {max($x, $track) + 0.185}]
        }
        via2 $track $y
        set low [expr {$low eq "" ? $y : min($low, $y)}]
        set high [expr {$high eq "" ? $y : max($high, $y)}]
    }
    if {$high - $low < 0.8} {
        set high [expr {$low + 0.8}]
    }
    segment m3 $track [expr {$low - 0.17}] $track [expr {$high + 0.17}] 0.34
}
