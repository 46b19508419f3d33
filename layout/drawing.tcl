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

proc port_label {name layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
