proc attributes {name model width length fingers} {
    join [list "name=$name" "L=$length" "W=$width" "nf=$fingers" "mult=1" \
        {ad="'int((nf+1)/2) * W/nf * 0.29'"} \
        {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'"} \
        {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        "sa=0 sb=0 sd=0" "model=$model" "spiceprefix=X"] \n
}

# Writes a schematic of devices in columns of eight, each pin on a net
# label, and the ports as pins, in the order given.
proc type_out {path generator devices ports} {
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {Typed out by xschem/$generator. make size writes the sizes.} -300 -300 0 0 0.3 0.3 {}"]
    set label 0
    set column 0
    set row 0
    foreach {name model drain gate source body width length fingers} $devices {
        set x [expr {$column * 200}]
        set y [expr {$row * 120}]
        lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {[attributes $name $model $width $length $fingers]}"

        # pins: the drain is above the gate on an nfet and below it on a pfet
        set top [expr {[string match n* $model] ? $drain : $source}]
        set bottom [expr {[string match n* $model] ? $source : $drain}]
        foreach {dx dy net flip} [list 20 -30 $top 1 20 30 $bottom 1 20 0 $body 1 -20 0 $gate 0] {
            lappend lines "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
        if {[incr row] == 8} {
            set row 0
            incr column
        }
    }
    set y -150
    set pin 0
    foreach port $ports {
        lappend lines "C {devices/iopin.sym} -300 [incr y 30] 0 0 {name=p[incr pin] lab=$port}"
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Writes a box symbol with the pins on the left and on the right, each a
# list of name and direction.
proc type_symbol {path left right} {
    set count [expr {max([llength $left], [llength $right]) / 2}]
    set top [expr {-(20 * $count + 20) / 2 - 10}]
    set bottom [expr {-$top}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -50 $top 50 $top {}" "L 4 50 $top 50 $bottom {}" \
        "L 4 50 $bottom -50 $bottom {}" "L 4 -50 $bottom -50 $top {}"]
    set boxes {}
    set texts {}
    foreach side {-1 1} pins [list $left $right] {
        set y $top
        foreach {name direction} $pins {
            incr y 20
            set end [expr {70 * $side}]
            lappend lines "L 4 [expr {50 * $side}] $y $end $y {}"
            lappend boxes "B 5 [expr {$end - 2.5}] [expr {$y - 2.5}] [expr {$end + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
            lappend texts "T {$name} [expr {45 * $side}] [expr {$y - 5}] 0 [expr {$side > 0}] 0.15 0.15 {}"
        }
    }
    lappend lines {*}$boxes {*}$texts \
        "T {@symname} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}" \
        "T {@name} 0 [expr {$top - 15}] 0 0 0.2 0.2 {hcenter=true}"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
