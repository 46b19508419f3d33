source [file join [file dirname [file normalize [info script]]] drawing.tcl]

# netlist sizes
proc netlist_sizes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sizes [dict create fast 0 slow 0]
    set cell ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {![regexp -nocase {^x(\S+)\s} $line -> instance]} {
            continue
        }
        set instance [string tolower $instance]
        if {$cell eq "flicker_lpf" && [regexp {^(fast|slow)(\[\d+\])?$} $instance -> filter]} {
            dict incr sizes $filter
            continue
        }
        set key [dict get {
            flicker_lpf_unit,resistor resistor
            flicker_lpf_unit,sink sink
            flicker_lpf,capacitor_fast capacitor_fast
            flicker_lpf,capacitor_slow capacitor_slow
            flicker_lpf,join join
        } $cell,$instance]
        set size [line_sizes $path $instance $line]
        dict set sizes $key $size
    }

    foreach key {resistor sink capacitor_fast capacitor_slow join} {
        if {![dict exists $sizes $key]} {
            error "$path: no $key device"
        }
    }
    if {[dict get $sizes fast] < 1 || [dict get $sizes slow] < 1} {
        error "$path: the fast and slow filters need a unit each"
    }
    return $sizes
}

# device generators
# Strip and pad positions follow the generator's own rules: contact centres
# 0.145 um from the gate, poly contacts 0.32 um (pfet) or 0.275 um (nfet)
# beyond the diffusion, and fingers under 0.26 um long take their poly
# contacts alternately at the top and the bottom.
proc device {name model size args} {
    set fingers [dict get $size nf]
    set width [on_grid [expr {double([dict get $size w]) / $fingers}]]
    set length [dict get $size l]
    set options [dict merge {topc 1 botc 1} $args]
    set topc [dict get $options topc]
    set botc [dict get $options botc]
    if {$fingers > 1 && $length < 0.26 && !($topc && $botc)} {
        error "$name: fingers under 0.26 um long take poly contacts on both sides, which this wiring has no room for"
    }

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${model}_01v8 $name \
        w $width l $length nf $fingers m 1 guard 1 viagl 100 viagr 100 {*}$options
    set cell [instance list celldef $name]
    lassign [cellname list property $cell FIXED_BBOX] llx lly urx ury

    set gate_to_contact [expr {$model eq "pfet" ? 0.32 : 0.275}]
    set top_extension [expr {$topc ? $gate_to_contact + 0.165 : 0.13}]
    set bottom_extension [expr {$botc ? $gate_to_contact + 0.165 : 0.13}]
    set effective [expr {$fingers > 1 ? max($length, 0.185) : $length}]
    set pitch [expr {$effective + 0.29}]
    set strips {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strips [expr {($strip - $fingers / 2.0) * $pitch}]
    }

    dict create name $name fingers $fingers width $width \
        ring_width [expr {($urx - $llx) * 0.005}] ring_height [expr {($ury - $lly) * 0.005}] \
        offset [expr {($bottom_extension - $top_extension) / 2.0}] \
        strips $strips \
        top_pad [expr {$topc ? $width / 2.0 + $gate_to_contact : ""}] \
        bottom_pad [expr {$botc ? -$width / 2.0 - $gate_to_contact : ""}] \
        x 0 y 0
}

# Moves a device so that its ring centre lands on x y.
proc place {device x y} {
    select cell [dict get $device name]
    set dx [expr {$x - [dict get $device ring_width] / 2.0}]
    set dy [expr {$y - [dict get $device ring_height] / 2.0}]
    if {$dx >= 0} {move e [on_grid $dx]um} else {move w [on_grid [expr {-$dx}]]um}
    if {$dy >= 0} {move n [on_grid $dy]um} else {move s [on_grid [expr {-$dy}]]um}
    select clear
    dict set device x $x
    dict set device y $y
    return $device
}

# Places a device by its ring's left and top edges.
proc hang {device left top} {
    place $device [expr {$left + [dict get $device ring_width] / 2.0}] \
        [expr {$top - [dict get $device ring_height] / 2.0}]
}

# positions on a placed device
proc strip_x {device strip} {
    expr {[dict get $device x] + [lindex [dict get $device strips] $strip]}
}

proc centre_y {device} {
    expr {[dict get $device y] + [dict get $device offset]}
}

proc pad_y {device side} {
    expr {[centre_y $device] + [dict get $device ${side}_pad]}
}

proc diffusion_edge {device side} {
    set half [expr {[dict get $device width] / 2.0}]
    expr {[centre_y $device] + ($side eq "top" ? $half : -$half)}
}

proc ring_side {device side} {
    set half [expr {[dict get $device ring_width] / 2.0}]
    expr {[dict get $device x] + ($side eq "left" ? -$half : $half)}
}

proc span {device} {
    list [expr {[strip_x $device 0] - 0.115}] [expr {[strip_x $device [dict get $device fingers]] + 0.115}]
}

# m1 bar over a row of poly contacts
proc gate_bar {device side} {
    lassign [span $device] left right
    set y [pad_y $device $side]
    rect m1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}

proc ring_vias {device y} {
    foreach side {left right} {
        via1 [ring_side $device $side] $y
    }
}

# unit
# The pseudo-resistor sits on the row's shared n-well with its gate, drains
# and both poly bars joined in m1; the sink above it drops its drains onto
# the pseudo-resistor's top bar.
proc draw_unit {resistor sink x} {
    set resistor [place $resistor $x 0]
    set sink_y [expr {[dict get $resistor ring_height] / 2.0 + 0.6 + [dict get $sink ring_height] / 2.0}]
    set sink [place $sink $x $sink_y]
    set buses [dict create \
        in [centre_y $resistor] \
        out [pad_y $resistor bottom] \
        vss [centre_y $sink] \
        nbias [pad_y $sink top]]

    # pseudo-resistor
    gate_bar $resistor top
    gate_bar $resistor bottom
    set fingers [dict get $resistor fingers]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [strip_x $resistor $strip]
        if {$strip % 2 == 0} {
            segment m1 $strip_x [pad_y $resistor bottom] $strip_x [pad_y $resistor top] 0.23
        } else {
            via1 $strip_x [dict get $buses in]
        }
    }
    ring_vias $resistor [dict get $buses in]
    via1 $x [dict get $buses out] horizontal

    # sink
    gate_bar $sink top
    via1 $x [dict get $buses nbias] horizontal
    set sink_bar [expr {[diffusion_edge $sink bottom] - 0.27}]
    set fingers [dict get $sink fingers]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [strip_x $sink $strip]
        if {$strip % 2 == 0} {
            segment m1 $strip_x $sink_bar $strip_x [diffusion_edge $sink bottom] 0.23
        } else {
            via1 $strip_x [dict get $buses vss]
        }
    }
    ring_vias $sink [dict get $buses vss]

    # drain link
    lassign [span $sink] sink_left sink_right
    lassign [span $resistor] resistor_left resistor_right
    rect m1 $sink_left [expr {$sink_bar - 0.13}] $sink_right [expr {$sink_bar + 0.13}]
    rect m1 [expr {max($sink_left, $resistor_left)}] [pad_y $resistor top] \
        [expr {min($sink_right, $resistor_right)}] $sink_bar

    dict create resistor $resistor sink $sink buses $buses
}

# capacitor
proc draw_capacitor {capacitor strap} {
    gate_bar $capacitor top
    for {set strip 0} {$strip <= [dict get $capacitor fingers]} {incr strip} {
        via1 [strip_x $capacitor $strip] $strap
    }
    ring_vias $capacitor $strap
}

# join switch
# Drains rise on m1 to the fast track; sources leave on m2 to the slow track.
proc draw_join {join track} {
    gate_bar $join bottom
    set bar [expr {[diffusion_edge $join top] + 0.27}]
    set source_y [centre_y $join]
    set fingers [dict get $join fingers]
    set last_drain 0
    set first_source ""
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [strip_x $join $strip]
        if {$strip % 2 == 0} {
            segment m1 $strip_x [diffusion_edge $join top] $strip_x $bar 0.23
            set last_drain $strip
        } else {
            via1 $strip_x $source_y
            if {$first_source eq ""} {
                set first_source $strip_x
            }
        }
    }
    set drain_x [strip_x $join 0]
    rect m1 [expr {$drain_x - 0.115}] [expr {$bar - 0.13}] \
        [expr {[strip_x $join $last_drain] + 0.115}] [expr {$bar + 0.13}]
    segment m1 $drain_x $bar $drain_x $track 0.23

    set riser [expr {[ring_side $join right] + 0.5}]
    segment m2 [expr {$first_source - 0.18}] $source_y [expr {$riser + 0.18}] $source_y 0.26
    segment m2 $riser [expr {$source_y - 0.18}] $riser [expr {$track + 0.18}] 0.26
    via1 $riser $track horizontal

    dict set join drain_x $drain_x
    dict set join riser $riser
    dict set join strap [expr {$source_y - 0.55}]
    return $join
}

# wiring
proc draw_buses {buses left right split vss_left} {
    segment m2 $left [dict get $buses in] $right [dict get $buses in] 0.26
    segment m2 $left [dict get $buses nbias] $right [dict get $buses nbias] 0.26
    segment m2 $vss_left [dict get $buses vss] $right [dict get $buses vss] 0.26
    segment m2 $left [dict get $buses out] [expr {$split - 0.1}] [dict get $buses out] 0.26
    segment m2 [expr {$split + 0.1}] [dict get $buses out] $right [dict get $buses out] 0.26
}

proc clamp {value low high} {
    expr {min(max($value, $low), $high)}
}

# Each filter node drops on m1 from its first unit to its capacitor's gate
# bar; the slow node jogs on the upper channel track, and the join meets
# both on the lower track.
proc draw_outputs {fast_unit slow_unit fast slow join upper lower} {
    set fast_x [dict get [dict get $fast_unit resistor] x]
    set slow_x [dict get [dict get $slow_unit resistor] x]
    set from [pad_y [dict get $fast_unit resistor] bottom]

    lassign [span $fast] left right
    set fast_cap_x [clamp $fast_x [expr {$left + 0.3}] [expr {$right - 0.3}]]
    segment m1 $fast_x $from $fast_x $lower 0.3
    segment m1 [expr {min($fast_x, $fast_cap_x) - 0.15}] $lower [expr {[dict get $join drain_x] + 0.115}] $lower
    segment m1 $fast_cap_x $lower $fast_cap_x [pad_y $fast top] 0.3

    lassign [span $slow] left right
    set slow_cap_x [clamp $slow_x [expr {$left + 0.3}] [expr {$right - 0.3}]]
    segment m1 $slow_x $from $slow_x $upper 0.3
    segment m1 [expr {min($slow_x, $slow_cap_x) - 0.15}] $upper [expr {max($slow_x, $slow_cap_x) + 0.15}] $upper
    segment m1 $slow_cap_x $upper $slow_cap_x [pad_y $slow top] 0.3
    segment m1 [expr {[dict get $join riser] - 0.18}] $lower [expr {$slow_cap_x + 0.15}] $lower
}

# Rings of the wider device overlap on their sides; the narrower rings then
# need at least 0.5 um between them for tap and metal spacing.
proc column_pitch {resistor sink} {
    set wide [expr {max($resistor, $sink)}]
    set gap [expr {$wide - min($resistor, $sink)}]
    if {$gap > 0 && $gap < 0.5} {
        set wide [expr {$wide + 0.5}]
    }
    on_grid $wide
}

# layout
set sizes [netlist_sizes $env(NETLIST)]
set fast_count [dict get $sizes fast]
set slow_count [dict get $sizes slow]
set units [expr {$fast_count + $slow_count}]

load flicker_lpf -force
units internal
snap internal
box 0 0 0 0

# unit row
set placed {}
for {set index 0} {$index < $units} {incr index} {
    set resistor [device unit${index}_resistor pfet [dict get $sizes resistor]]
    set sink [device unit${index}_sink nfet [dict get $sizes sink] topc 1 botc 0]
    if {$index == 0} {
        set column [column_pitch [dict get $resistor ring_width] [dict get $sink ring_width]]
    }
    lappend placed [draw_unit $resistor $sink [expr {($index + 0.5) * $column}]]
}
set buses [dict get [lindex $placed 0] buses]
set row_right [expr {$units * $column}]
set row_bottom [expr {-[dict get $resistor ring_height] / 2.0}]

# shared in-well
set well_edge [expr {($column - [dict get $resistor ring_width]) / 2.0 - 0.265}]
rect nwell $well_edge [expr {$row_bottom - 0.265}] [expr {$row_right - $well_edge}] [expr {-$row_bottom + 0.265}]

# capacitor band
# The in-well and the capacitor wells are apart by the 1.27 um well
# spacing, which leaves room for two m1 tracks between them.
set upper_track [expr {$row_bottom - 0.35}]
set lower_track [expr {$row_bottom - 0.85}]
set band_top [expr {$row_bottom - 1.9}]

set fast [hang [device capacitor_fast pfet [dict get $sizes capacitor_fast] topc 1 botc 0] 0 $band_top]
set join [device join nfet [dict get $sizes join] topc 0 botc 1]
set join [hang $join [expr {[ring_side $fast right] + 0.6}] $band_top]
set slow [device capacitor_slow pfet [dict get $sizes capacitor_slow] topc 1 botc 0]
set slow [hang $slow [expr {[ring_side $join right] + 1.0}] $band_top]

set join [draw_join $join $lower_track]
set strap [dict get $join strap]
ring_vias $join $strap
draw_capacitor $fast $strap
draw_capacitor $slow $strap

# buses and outputs
set vss_x -0.6
draw_buses $buses 0 $row_right [expr {$fast_count * $column}] [expr {$vss_x - 0.15}]
segment m2 $vss_x [expr {$strap - 0.18}] $vss_x [expr {[dict get $buses vss] + 0.18}] 0.3
segment m2 [expr {$vss_x - 0.15}] $strap [expr {[ring_side $slow right] + 0.18}] $strap 0.26
draw_outputs [lindex $placed 0] [lindex $placed $fast_count] $fast $slow $join $upper_track $lower_track

# ports
port_label in m2 0.4 [dict get $buses in]
port_label fast m2 0.4 [dict get $buses out]
port_label slow m2 [expr {$row_right - 0.4}] [dict get $buses out]
port_label nbias m2 0.4 [dict get $buses nbias]
port_label start m1 [dict get $join x] [pad_y $join bottom]
port_label vss m2 [expr {$vss_x - 0.05}] [dict get $buses vss]

# write out
select top cell
lassign [box values] llx lly urx ury
puts [format "flicker_lpf: %d fast and %d slow units, %.3f x %.3f um" $fast_count $slow_count \
    [expr {($urx - $llx) * 0.005}] [expr {($ury - $lly) * 0.005}]]
writeall force flicker_lpf {*}[cellname list children flicker_lpf]
gds write flicker_lpf
quit -noprompt
