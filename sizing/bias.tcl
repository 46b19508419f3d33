source -encoding utf-8 [file join [file dirname [file normalize [info script]]] lpf.tcl]

namespace eval bias {
    variable schematic xschem/flicker_bias.sch
    variable lpf_schematic xschem/flicker_lpf.sch
    variable unit_schematic xschem/flicker_lpf_unit.sch
    variable bench benches/bias.sp
    variable start_bench benches/bias_start.sp
    variable record build/gaiter/bias.prediction
    variable scratch build/gaiter/bias

    variable minimum_margin_vt 4.0
    variable corners {tt ss_cold ff_hot sf_cold fs_hot fs_cold}

    # The start-up device is off once the reference runs and hangs on
    # pgate, so its leakage at ff_hot must stay a small share of the
    # branch current. Its length starts at 4 um and may double twice.
    variable leakage_share 0.01
    variable kick_length 4
    variable kick_doublings 2

    variable factor 1.5

    # The joined filter outputs come down from the input's level at the
    # slew rate of the boosted sinks. The boost lasts at least this many
    # times that slew time at every corner, and the timer capacitor's
    # width is rounded up to the step. The slew slows near the outputs'
    # level, where the sinks leave saturation, and the start bench found
    # sf_cold never settling below a ratio of about 1.4, hence 2.
    variable input_v 0.5
    variable boost_margin 2.0
    variable timer_step 0.5
    variable timer_passes 4
    variable release_limit_ms 25

    # drain-source voltages of the reference and mirror devices
    variable margins {
        mirror_a    {v(vdd) - v(xbias.ngate)}
        mirror_b    {v(vdd) - v(xbias.pgate)}
        mirror_c    {v(vdd) - v(xbias.cgate)}
        diode       {v(xbias.ngate)}
        pair        {v(xbias.pgate) - v(xbias.source)}
        control     {v(xbias.cgate)}
        copy        {v(vdd) - v(xbias.ndivide)}
        ndivide     {v(xbias.ndivide)}
        ndivide_out {v(xbias.pdivide)}
        pdivide     {v(vdd) - v(xbias.pdivide)}
        pdivide_out {v(vdd) - v(nbias)}
        pbias_copy  {v(pbias)}
        pbias_diode {v(vdd) - v(pbias)}
    }
}

# Iu = I / (n p k): the reference current divided in the nfet and pfet
# mirrors and shared by the k fingers of the nbias diode
proc bias::diode_fingers {reference n_ratio p_ratio wanted} {
    foreach value [list $reference $n_ratio $p_ratio $wanted] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "not a positive number: '$value'"
        }
    }
    expr {max(1, round($reference / ($n_ratio * $p_ratio * $wanted)))}
}

proc bias::predicted_iu {reference n_ratio p_ratio fingers} {
    expr {$reference / ($n_ratio * $p_ratio * $fingers)}
}

# ratio of a mirror drawn from one unit, with its fingers as the units
proc bias::mirror_ratio {sizes input output} {
    foreach name [list $input $output] {
        if {![dict exists $sizes $name]} {
            error "no instance $name in the bias schematic"
        }
        foreach key {W L nf} {
            if {![dict exists $sizes $name $key]} {
                error "instance $name has no $key"
            }
        }
    }
    set in [dict get $sizes $input]
    set out [dict get $sizes $output]
    set in_finger [expr {double([dict get $in W]) / [dict get $in nf]}]
    set out_finger [expr {double([dict get $out W]) / [dict get $out nf]}]
    if {[dict get $in L] != [dict get $out L] || abs($in_finger / $out_finger - 1) > 1e-6} {
        error "$input and $output are not drawn from one unit"
    }
    expr {double([dict get $in nf]) / [dict get $out nf]}
}

proc bias::deck {datasheet title corner netlists body} {
    set vdd [dict get [lpf::corner $corner] vdd]
    set lines [list $title [lpf::header $datasheet $corner] ".param vdd=$vdd"]
    foreach path $netlists {
        lappend lines ".include [file normalize $path]"
    }
    join [concat $lines [list $body .end]] \n
}

# The circuit of the bias bench at its operating point: both cells and
# the in source, with the reference started by a node set.
proc bias::operating_text {extra} {
    join [list \
        "vdd vdd 0 dc {vdd}" \
        "vin in 0 dc $::bias::input_v" \
        "xbias vdd 0 nbias pbias start flicker_bias" \
        "xdut in fast slow nbias start 0 flicker_lpf" \
        ".nodeset v(xbias.pgate)=0.5 v(xbias.ngate)=0.45" \
        {*}$extra] \n
}

proc bias::corner_point {datasheet netlists corner kick} {
    variable margins
    set lines {".control" "op"}
    set expect {iu_pa idd_na reference_na}
    foreach {name expression} $margins {
        lappend lines "let ${name}_v = $expression"
        lappend expect ${name}_v
    }
    lappend lines \
        "let iu_pa = -i(vin) / 11 * 1e12" \
        "let idd_na = -i(vdd) * 1e9" \
        "let reference_na = abs(@m.xbias.xcopy.msky130_fd_pr__pfet_01v8_lvt\[id\]) * 1e9" \
        "print [lrange $expect 0 2]" \
        "print [lrange $expect 3 end]"
    if {$kick ne ""} {
        lappend lines "let kick_leak_pa = -i(ekick) * 1e12" "print kick_leak_pa"
        lappend expect kick_leak_pa
    }

    # level of the outputs and their capacitance, from a current into each
    lappend lines \
        "let fast_v = v(fast)" \
        "print fast_v" \
        "ac lin 1 1k 1k" \
        "let fast_f = imag(1 / v(fast)) / (2 * pi * 1k)" \
        "let slow_f = imag(1 / v(slow)) / (2 * pi * 1k)" \
        "print fast_f slow_f" \
        ".endc"
    lappend expect fast_v fast_f slow_f
    set extra [list "ifast 0 fast dc 0 ac 1" "islow 0 slow dc 0 ac 1"]
    if {$kick ne ""} {
        lassign $kick width length
        lappend extra "ekick kick_drain 0 xbias.pgate 0 1" \
            "xkick kick_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=$width l=$length"
    }
    set body [join [list [operating_text $extra] {*}$lines] \n]
    gaiter::ngspice::run [deck $datasheet "flicker_bias at $corner" $corner $netlists $body] \
        -name bias-$corner -expect $expect
}

# The start sequence of the bias cell alone after a vdd ramp. The boost
# counts from the time nbias first reaches its final level, when the
# sinks carry Iu.
proc bias::timer_point {datasheet netlist corner} {
    set body [join [list \
        "vdd vdd 0 pwl(0 0 1m {vdd})" \
        "xbias vdd 0 nbias pbias start flicker_bias" \
        ".control" \
        "tran 20u 40m uic" \
        "let start_level = v(start) - 0.5 * v(vdd)" \
        "let boost_level = v(xbias.boost_n) - 0.5 * v(vdd)" \
        "let sink_level = v(nbias) - v(nbias)\[length(time) - 1\]" \
        "meas tran sinks_s when sink_level=0 rise=1" \
        "meas tran boost_s when boost_level=0 rise=last" \
        "meas tran release_s when start_level=0 fall=last" \
        "let sinks_ms = sinks_s * 1000" \
        "let boost_ms = boost_s * 1000" \
        "let release_ms = release_s * 1000" \
        "print sinks_ms boost_ms release_ms" \
        ".endc"] \n]
    gaiter::ngspice::run [deck $datasheet "flicker_bias start sequence at $corner" $corner [list $netlist] $body] \
        -name timer-$corner -expect {sinks_ms boost_ms release_ms}
}

# Slew time of the joined outputs from the input's level down to their
# own, with every sink at the boosted current.
proc bias::slew_time {capacitance level units boost iu} {
    foreach value [list $capacitance $units $boost $iu] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "not a positive number: '$value'"
        }
    }
    if {![string is double -strict $level] || $level >= $::bias::input_v} {
        error "the outputs' level '$level' is not under the input's $::bias::input_v V"
    }
    expr {$capacitance * ($::bias::input_v - $level) / ($units * $boost * $iu)}
}

# the timer capacitor's width that makes the boost last the margin
proc bias::timer_width {width least_ratio} {
    variable boost_margin
    variable timer_step
    if {![string is double -strict $least_ratio] || !($least_ratio > 0 && $least_ratio < Inf)} {
        error "not a positive ratio: '$least_ratio'"
    }
    set steps [expr {ceil($width * $boost_margin / $least_ratio / $timer_step - 1e-9)}]
    format %g [expr {max(1, $steps) * $timer_step}]
}

proc bias::design {datasheet} {
    variable schematic
    variable lpf_schematic
    variable unit_schematic
    variable scratch
    variable minimum_margin_vt
    variable corners
    variable leakage_share
    variable kick_length
    variable kick_doublings
    variable margins
    variable boost_margin
    variable timer_passes
    variable release_limit_ms

    set runs_before [gaiter::ngspice::count]
    set wanted [expr {[gaiter::datasheet::limit $datasheet bias_sink_current iu_pa typical] * 1e-12}]
    set sizes [gaiter::xschem::read_sizes $schematic]
    set sink [dict get [gaiter::xschem::read_sizes $unit_schematic] sink]
    set n_ratio [mirror_ratio $sizes ndivide ndivide_out]
    set p_ratio [mirror_ratio $sizes pdivide pdivide_out]
    if {[mirror_ratio $sizes mirror_b copy] != 1} {
        error "copy is not one unit of the reference mirror"
    }

    # the cells in a scratch folder
    file delete -force $scratch
    file mkdir $scratch
    set copy [file join $scratch [file tail $schematic]]
    file copy $schematic $copy
    set lpf_netlist [gaiter::xschem::netlist $lpf_schematic $scratch]
    set netlists [list [gaiter::xschem::netlist $copy $scratch] $lpf_netlist]

    # reference current at tt
    set body [join [list [operating_text {}] ".control" "op" \
        "let reference_na = @m.xbias.xcopy.msky130_fd_pr__pfet_01v8_lvt\[id\] * 1e9" \
        "let source_mv = v(xbias.source) * 1000" \
        "print reference_na source_mv" ".endc"] \n]
    set figures [gaiter::ngspice::run [deck $datasheet "flicker_bias reference at tt" tt $netlists $body] \
        -name bias-reference -expect {reference_na source_mv}]
    set reference [expr {abs([dict get $figures reference_na]) * 1e-9}]

    # nbias diode: fingers of the sink's size, all but one switched out
    # during the boost
    set fingers [diode_fingers $reference $n_ratio $p_ratio $wanted]
    if {$fingers < 2} {
        error "the nbias diode has $fingers finger, so the boost has nothing to switch out"
    }
    set finger_w [expr {double([dict get $sink W]) / [dict get $sink nf]}]
    set unit [dict get $sizes nbias_diode]
    if {[dict get $unit nf] != 1 || [dict get $unit W] != $finger_w || [dict get $unit L] != [dict get $sink L]} {
        error "nbias_diode is not one finger of the sink's size"
    }
    set boost [dict create W [format %g [expr {($fingers - 1) * $finger_w}]] L [dict get $sink L] nf [expr {$fingers - 1}]]

    # start-up device: the shortest length whose leakage at ff_hot is small
    # The copy of kick in the deck carries the leakage, so the cell's own
    # sizes do not matter to this step.
    set kick [dict get $sizes kick]
    try {
        gaiter::sweep::search length $kick_length 2 $kick_doublings {
            set hot [corner_point $datasheet $netlists ff_hot [list [dict get $kick W] $length]]
            set leakage [expr {[dict get $hot kick_leak_pa] * 1e-12}]
            set branch [expr {[dict get $hot reference_na] * 1e-9}]
            expr {$leakage <= $leakage_share * $branch}
        }
    } trap {GAITER SWEEP} {} {
        error "the start-up device leaks [format %.3g $leakage] A at ff_hot at L = $length um, over [expr {100 * $leakage_share}] % of the reference current"
    }
    dict set kick L $length
    set timer [dict get $sizes timer_cap]
    gaiter::xschem::write_sizes $copy [dict create nbias_boost $boost kick $kick timer_cap $timer]
    set netlists [list [gaiter::xschem::netlist $copy $scratch] $lpf_netlist]

    # saturation margins and sink current at every corner
    set points [dict create]
    set least [dict create vt 1e9 device "" corner ""]
    foreach corner $corners {
        set point [corner_point $datasheet $netlists $corner ""]
        set thermal [lpf::thermal_voltage [dict get [lpf::corner $corner] temp]]
        foreach {name expression} $margins {
            set vt [expr {[dict get $point ${name}_v] / $thermal}]
            if {$vt < [dict get $least vt]} {
                set least [dict create vt $vt device $name corner $corner]
            }
        }
        dict set points $corner [dict create iu_pa [dict get $point iu_pa] idd_na [dict get $point idd_na] \
            level_v [dict get $point fast_v] capacitance_f [expr {[dict get $point fast_f] + [dict get $point slow_f]}]]
    }
    if {[dict get $least vt] < $minimum_margin_vt} {
        error [format "%s has only %.2f Vt across it at %s, under %g Vt" \
            [dict get $least device] [dict get $least vt] [dict get $least corner] $minimum_margin_vt]
    }

    # slew time of the joined outputs at every corner
    set counts [lpf::netlist_counts $lpf_netlist]
    set units [expr {[dict get $counts fast] + [dict get $counts slow]}]
    dict for {corner point} $points {
        dict set points $corner slew_ms [expr {1e3 * [slew_time [dict get $point capacitance_f] \
            [dict get $point level_v] $units $fingers [expr {[dict get $point iu_pa] * 1e-12}]]}]
    }

    # timer capacitor: the boost lasts the margin over the slew time
    set converged 0
    for {set pass 1} {$pass <= $timer_passes} {incr pass} {
        set shortest ""
        foreach corner $corners {
            set sequence [timer_point $datasheet [lindex $netlists 0] $corner]
            dict for {name value} $sequence {
                dict set points $corner $name $value
            }
            set boost_time [expr {[dict get $sequence boost_ms] - [dict get $sequence sinks_ms]}]
            set ratio [expr {$boost_time / [dict get $points $corner slew_ms]}]
            dict set points $corner boost_ratio $ratio
            if {$shortest eq "" || $ratio < [dict get $shortest ratio]} {
                set shortest [dict create ratio $ratio corner $corner]
            }
        }
        set width [timer_width [dict get $timer W] [dict get $shortest ratio]]
        if {$width == [dict get $timer W]} {
            set converged 1
            break
        }
        dict set timer W $width
        gaiter::xschem::write_sizes $copy [dict create timer_cap $timer]
        lset netlists 0 [gaiter::xschem::netlist $copy $scratch]
    }
    if {!$converged} {
        error "the timer capacitor's width did not settle in $timer_passes passes; the last was W = [dict get $timer W] um"
    }
    dict for {corner point} $points {
        if {[dict get $point release_ms] > $release_limit_ms} {
            error [format "the join is released at %.2f ms at %s, later than %g ms" \
                [dict get $point release_ms] $corner $release_limit_ms]
        }
    }

    # PTAT voltage of the pair against weak inversion
    set pair [dict get $sizes pair]
    set diode_unit [dict get $sizes diode]
    set pair_ratio [expr {double([dict get $pair nf]) / [dict get $diode_unit nf]}]
    set weak_mv [expr {1000 * [lpf::thermal_voltage [dict get [lpf::corner tt] temp]] * log($pair_ratio)}]

    dict create \
        wanted_iu $wanted reference_a $reference \
        n_ratio $n_ratio p_ratio $p_ratio fingers $fingers \
        iu_a [predicted_iu $reference $n_ratio $p_ratio $fingers] \
        boost $boost kick $kick kick_leak_a $leakage timer_cap $timer \
        least_boost $shortest units $units \
        source_mv [dict get $figures source_mv] weak_source_mv $weak_mv \
        least_margin $least points $points \
        runs [expr {[gaiter::ngspice::count] - $runs_before}]
}

proc bias::sizes {result} {
    dict create nbias_boost [dict get $result boost] kick [dict get $result kick] timer_cap [dict get $result timer_cap]
}

proc bias::report {result} {
    set lines {}
    lappend lines [format "reference current %.3f nA at tt; PTAT voltage %.1f mV against %.1f mV in weak inversion" \
        [expr {1e9 * [dict get $result reference_a]}] [dict get $result source_mv] [dict get $result weak_source_mv]]
    lappend lines [format "divider 1/%g in the nfet mirror, 1/%g in the pfet mirror; nbias diode %d fingers of W = %g um, L = %g um, %d of them switched out in the boost" \
        [dict get $result n_ratio] [dict get $result p_ratio] [dict get $result fingers] \
        [expr {double([dict get $result boost W]) / [dict get $result boost nf]}] [dict get $result boost L] \
        [dict get $result boost nf]]
    lappend lines [format "start-up device L = %g um, leakage %.3g pA at ff_hot" \
        [dict get $result kick L] [expr {1e12 * [dict get $result kick_leak_a]}]]
    lappend lines [format "least margin %.2f Vt (%s at %s)" \
        [dict get $result least_margin vt] [dict get $result least_margin device] [dict get $result least_margin corner]]
    lappend lines [format "timer capacitor W = %g um, L = %g um; least boost %.2f times the slew time (%s)" \
        [dict get $result timer_cap W] [dict get $result timer_cap L] \
        [dict get $result least_boost ratio] [dict get $result least_boost corner]]
    dict for {corner point} [dict get $result points] {
        lappend lines [format "%-8s Iu %.3f pA, %.2f nA from vdd; sinks at Iu %.2f ms, boost ends %.2f ms, release %.2f ms; slew %.2f ms" \
            $corner [dict get $point iu_pa] [dict get $point idd_na] [dict get $point sinks_ms] \
            [dict get $point boost_ms] [dict get $point release_ms] [dict get $point slew_ms]]
    }
    lappend lines [format "predicted iu_pa = %.3f (target %g)" \
        [expr {1e12 * [dict get $result iu_a]}] [expr {1e12 * [dict get $result wanted_iu]}]]
    lappend lines "ngspice runs: [dict get $result runs]"
    join $lines \n
}

proc bias::predict {datasheet} {
    report [design $datasheet]
}

proc bias::size {datasheet} {
    variable schematic
    variable record

    set result [design $datasheet]
    check_prediction $result
    lpf::check_area flicker_bias [cell_area $result]
    gaiter::xschem::write_sizes $schematic [sizes $result]
    lpf::save_record $record $result
    report $result
}

# The predicted Iu within the factor of its datasheet target, before
# anything is written.
proc bias::check_prediction {result} {
    variable factor
    set predicted [dict get $result iu_a]
    set target [dict get $result wanted_iu]
    if {![lpf::within_factor $predicted $target $factor]} {
        error [format "the prediction misses the datasheet, so no size was written\niu_pa: predicted %.3f pA and target %g pA differ by more than %g times" \
            [expr {1e12 * $predicted}] [expr {1e12 * $target}] $factor]
    }
}

# a lower bound on the cell's area, as for the filter cell
proc bias::cell_area {result} {
    variable schematic
    lpf::device_area [lpf::drawn_sizes $schematic [sizes $result]]
}

proc bias::read_record {} {
    variable record
    lpf::load_record $record {iu_a boost kick timer_cap points}
}

proc bias::compare_iu {predicted simulated} {
    variable factor
    set line [format "iu_pa predicted %.3f, bench %.3f" [expr {1e12 * $predicted}] [expr {1e12 * $simulated}]]
    if {![lpf::within_factor $predicted $simulated $factor]} {
        error "$line\niu_pa: predicted [expr {1e12 * $predicted}] pA and bench [expr {1e12 * $simulated}] pA differ by more than $factor times"
    }
    return $line
}

proc bias::compare_release {predicted simulated} {
    variable factor
    set line [format "release_ms at tt predicted %.3f, start bench %.3f" $predicted $simulated]
    if {![lpf::within_factor $predicted $simulated $factor]} {
        error "$line\nrelease_ms: predicted $predicted ms and start bench $simulated ms differ by more than $factor times"
    }
    return $line
}

proc bias::check {datasheet} {
    variable schematic
    variable bench
    variable start_bench

    set result [read_record]

    # the rule's sizes are the ones drawn
    set misses [lpf::drawn_misses $schematic [sizes $result]]
    if {[llength $misses]} {
        error [join $misses \n]
    }

    # fresh runs of the bias bench and the start bench
    set figures [gaiter::ngspice::run [lpf::bench_text $datasheet $bench] -name check-bias -expect iu_pa]
    set lines [list [compare_iu [dict get $result iu_a] [expr {[dict get $figures iu_pa] * 1e-12}]]]
    set figures [gaiter::ngspice::run [lpf::bench_text $datasheet $start_bench {phase 0}] \
        -name check-start -expect release_ms]
    lappend lines [compare_release [dict get $result points tt release_ms] [dict get $figures release_ms]]
    join $lines \n
}
