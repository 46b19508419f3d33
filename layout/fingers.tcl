# device generator
# Each finger is its own one-finger cell with no guard ring, so that
# fingers of one gate stack into a column under a common poly sheet. The
# generator places a new cell by its bounding box, so the channel and the
# poly contact are read back from the cell itself. For a device drawn with
# its guard ring, ring holds the ring lines' offsets from the channel's
# bottom and top.
proc device {name model width length args} {
    box 0 0 0 0
    set options [dict merge {guard 0 topc 0 botc 0} $args]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $width l $length nf 1 m 1 {*}$options
    set cell [instance list celldef $name]
    set frame [cellname list property $cell FIXED_BBOX]
    select cell $name
    lassign [box values] parent_x parent_y
    select clear

    load $cell
    select top cell
    lassign [box values] local_x local_y
    select clear
    select area [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos
        pfet_01v8_lvt pmoslvt pfet_01v8_hvt pmoshvt} $model]
    set channel [select bbox]
    set contact {}
    if {[dict get $options topc] || [dict get $options botc]} {
        select clear
        select area polycont
        set contact [select bbox]
    }
    select clear
    load $::top_cell

    # instance offset and extents in um
    set dx [expr {($parent_x - $local_x) * 0.005}]
    set dy [expr {($parent_y - $local_y) * 0.005}]
    lassign $channel x1 y1 x2 y2
    set bottom [expr {$y1 * 0.005}]
    set top [expr {$y2 * 0.005}]
    set above 0.13
    set below 0.13
    set pad {}
    if {[llength $contact] == 4} {
        set contact_low [expr {[lindex $contact 1] * 0.005}]
        set contact_high [expr {[lindex $contact 3] * 0.005}]
        set pad [expr {($contact_low + $contact_high) / 2.0}]
        if {$pad > $top} {
            set above [expr {$contact_high + 0.08 - $top}]
        } else {
            set below [expr {$bottom - $contact_low + 0.08}]
        }
    }
    set ring {}
    if {[llength $frame] == 4} {
        lassign $frame ring_left ring_bottom ring_right ring_top
        set ring [list [expr {$ring_bottom * 0.005 - $bottom}] [expr {$ring_top * 0.005 - $top}]]
    }
    dict create name $name model $model width $width length $length \
        x [expr {$dx + ($x1 + $x2) * 0.0025}] bottom [expr {$dy + $bottom}] \
        top [expr {$dy + $top}] pad [expr {$pad eq "" ? "" : $dy + $pad}] \
        above $above below $below ring $ring
}

# Moves a device so that its gate centre is at x and its diffusion starts
# at bottom.
proc put {device x bottom} {
    set dx [expr {round(($x - [dict get $device x]) * 200)}]
    set dy [expr {round(($bottom - [dict get $device bottom]) * 200)}]
    select cell [dict get $device name]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
    set shift [expr {$dy * 0.005}]
    foreach key {x bottom top pad} {
        set value [dict get $device $key]
        if {$value ne ""} {
            dict set device $key [expr {$key eq "x" ? $value + $dx * 0.005 : $value + $shift}]
        }
    }
    dict set device centre [expr {([dict get $device bottom] + [dict get $device top]) / 2.0}]
    set reach [expr {[dict get $device length] / 2.0 + 0.145}]
    dict set device left [expr {[dict get $device x] - $reach}]
    dict set device right [expr {[dict get $device x] + $reach}]
    return $device
}
