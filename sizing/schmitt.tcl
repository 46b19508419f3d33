source -encoding utf-8 [file join [file dirname [file normalize [info script]]] lpf.tcl]

namespace eval schmitt {
    variable schematic xschem/flicker_schmitt.sch
    variable bench benches/schmitt.sp
    variable record build/gaiter/schmitt.prediction
    variable config signoff/flicker_clock.toml
    variable scratch build/gaiter/schmitt

    # The stacks are twice as wide on the pfet side, whose mobility is
    # lower. The feedback devices barely move the thresholds at 1 V, where
    # the inner devices' thresholds set them, so they are small.
    variable widths {
        pull_up_outer 2 pull_up_inner 2 feedback_up 1
        pull_down_inner 0.42 pull_down_outer 0.42 feedback_down 0.42
    }
    variable lengths {1 2 4 8}

    # The crowbar current on the bench's slow ramps at ff_hot may take this
    # share of the trigger's budget of 100 nA.
    variable crowbar_na 5
    variable crowbar_corner ff_hot

    variable factor 1.5
}

proc schmitt::sizes {length} {
    variable widths
    set sizes [dict create]
    dict for {instance width} $widths {
        dict set sizes $instance [dict create W $width L $length nf 1]
    }
    return $sizes
}

proc schmitt::deck {datasheet title corner netlist body} {
    set vdd [dict get [lpf::corner $corner] vdd]
    set lines [list $title [lpf::header $datasheet $corner] ".param vdd=$vdd"]
    if {$netlist ne ""} {
        lappend lines ".include [file normalize $netlist]"
    }
    join [concat $lines [list $body .end]] \n
}

# the bench at a corner on a netlist
proc schmitt::bench_run {datasheet netlist corner name} {
    variable bench
    set lines [split [gaiter::files::read_text $bench] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [regsub -line {^\.end\s*$} $body ""]
    gaiter::ngspice::run [deck $datasheet [lindex $lines 0] $corner $netlist $body] \
        -name $name -expect {high_v low_v window_v ramp_na static_na}
}

# Thresholds with the loop broken at the feedback gates, which are held
# at the rail for the upper threshold and at vss for the lower one. Each
# half is then a plain inverter, and the threshold is the input at which
# its output crosses half the rail.
proc schmitt::thresholds {datasheet length corner} {
    set vdd [dict get [lpf::corner $corner] vdd]
    set devices {
        pull_up_outer   pfet_01v8 up   in   vdd  vdd
        pull_up_inner   pfet_01v8 out  in   up   vdd
        feedback_up     pfet_01v8 vss  hold up   vdd
        pull_down_inner nfet_01v8 out  in   down vss
        pull_down_outer nfet_01v8 down in   vss  vss
        feedback_down   nfet_01v8 vdd  hold down vss
    }
    set sizes [sizes $length]
    set lines [list "vdd vdd 0 dc {vdd}" "vss vss 0 dc 0" "vin in 0 dc 0" "vhold hold 0 dc {vdd}"]
    foreach {instance model drain gate source body} $devices {
        set size [dict get $sizes $instance]
        lappend lines "x$instance $drain $gate $source $body sky130_fd_pr__$model w=[dict get $size W] l=[dict get $size L] nf=[dict get $size nf]"
    }
    lappend lines ".control" \
        "dc vin 0 $vdd 1m" \
        "let level = v(out) - [expr {$vdd / 2.0}]" \
        "meas dc high_v when level=0 fall=1" \
        "print high_v" \
        "alter vhold dc = 0" \
        "dc vin 0 $vdd 1m" \
        "let level = v(out) - [expr {$vdd / 2.0}]" \
        "meas dc low_v when level=0 fall=1" \
        "print low_v" ".endc"
    set figures [gaiter::ngspice::run [deck $datasheet "flicker_schmitt thresholds with the loop broken at $corner" \
        $corner "" [join $lines \n]] -name schmitt-thresholds-$corner -expect {high_v low_v}]
    dict create high_v [dict get $figures high_v] low_v [dict get $figures low_v]
}

# the cell with the sizes of a length, netlisted in the scratch folder
proc schmitt::netlist {length} {
    variable schematic
    variable scratch
    file mkdir $scratch
    set copy [file join $scratch [file tail $schematic]]
    file copy -force $schematic $copy
    gaiter::xschem::write_sizes $copy [sizes $length]
    gaiter::xschem::netlist $copy $scratch
}

proc schmitt::design {datasheet} {
    variable scratch
    variable lengths
    variable crowbar_na
    variable crowbar_corner

    set runs_before [gaiter::ngspice::count]
    file delete -force $scratch

    # the shortest length whose crowbar current stays in its share
    set crowbars {}
    set chosen ""
    foreach length $lengths {
        set netlist [netlist $length]
        set figures [bench_run $datasheet $netlist $crowbar_corner schmitt-crowbar-$length]
        lappend crowbars $length [dict get $figures ramp_na]
        if {[dict get $figures ramp_na] <= $crowbar_na} {
            set chosen $length
            break
        }
    }
    if {$chosen eq ""} {
        error [format "no length of %s um keeps the crowbar current at %s within %g nA" \
            [join $lengths ", "] $crowbar_corner $crowbar_na]
    }

    set predicted [thresholds $datasheet $chosen tt]
    dict create length $chosen crowbars $crowbars \
        high_v [dict get $predicted high_v] low_v [dict get $predicted low_v] \
        runs [expr {[gaiter::ngspice::count] - $runs_before}]
}

proc schmitt::report {result} {
    set lines {}
    foreach {length current} [dict get $result crowbars] {
        lappend lines [format "L = %g um: crowbar %.3f nA on the slow ramps at %s" $length $current $::schmitt::crowbar_corner]
    }
    lappend lines [format "length %g um" [dict get $result length]]
    lappend lines [format "predicted high_v = %.4f, low_v = %.4f at tt" [dict get $result high_v] [dict get $result low_v]]
    lappend lines "ngspice runs: [dict get $result runs]"
    join $lines \n
}

proc schmitt::predict {datasheet} {
    report [design $datasheet]
}

# The predicted window within the row, before anything is written. The
# row's limit is read from the sign-off configuration.
proc schmitt::check_window {result} {
    variable config
    set least [dict get [lpf::row $config schmitt_window] min]
    set window [expr {[dict get $result high_v] - [dict get $result low_v]}]
    if {!($window >= $least)} {
        error [format "the predicted window %.4f V is under %g V, so no size was written" $window $least]
    }
}

proc schmitt::size {datasheet} {
    variable schematic
    variable record
    set result [design $datasheet]
    check_window $result
    set sizes [sizes [dict get $result length]]
    lpf::check_area flicker_schmitt [lpf::device_area [lpf::drawn_sizes $schematic $sizes]]
    gaiter::xschem::write_sizes $schematic $sizes
    lpf::save_record $record $result
    report $result
}

proc schmitt::read_record {} {
    variable record
    lpf::load_record $record {length high_v low_v}
}

proc schmitt::compare {name predicted simulated} {
    variable factor
    set line [format "%s predicted %.4f, bench %.4f" $name $predicted $simulated]
    if {![lpf::within_factor $predicted $simulated $factor]} {
        error "$line\n$name: predicted $predicted V and bench $simulated V differ by more than $factor times"
    }
    return $line
}

proc schmitt::check {datasheet} {
    variable schematic
    set result [read_record]
    set misses [lpf::drawn_misses $schematic [sizes [dict get $result length]]]
    if {[llength $misses]} {
        error [join $misses \n]
    }

    set netlist build/netlist/flicker_schmitt.spice
    if {![file readable $netlist]} {
        error "$netlist: no netlist; run make netlist"
    }
    set figures [bench_run $datasheet $netlist tt check-schmitt]
    set lines {}
    foreach name {high_v low_v} {
        lappend lines [compare $name [dict get $result $name] [dict get $figures $name]]
    }
    join $lines \n
}
