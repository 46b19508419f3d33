source -encoding utf-8 [file join [file dirname [file normalize [info script]]] bias.tcl]
source -encoding utf-8 [file join [file dirname [file dirname [file normalize [info script]]]] lib gaiter pelgrom.tcl]

namespace eval comparator {
    variable schematic xschem/flicker_comparator.sch
    variable schmitt_schematic xschem/flicker_schmitt.sch
    variable bench benches/comparator.sp
    variable config signoff/flicker_clock.toml
    variable record build/gaiter/comparator.prediction
    variable scratch build/gaiter/comparator
    variable corners {tt ss_cold ff_hot sf_cold fs_hot fs_cold}

    # The rule aims at this share of the offset budget, so that the sigma
    # of 30 samples, which scatters by about 13 %, stays under the budget.
    variable budget_share 0.8

    # The pair is as long as the models allow, and at least this wide for
    # the tail of ten units. In moderate inversion its source-gate voltage
    # lifts the tail above the load's gate voltage, which keeps the pair
    # saturated when the filter outputs sit at 0.1 V. The offset share
    # widens it further if it needs more area.
    variable pair_width 4
    variable width_step 0.05

    # the longest length that the pfet_01v8_lvt model bins cover
    variable longest_length 20

    # the Monte Carlo sweep of the pair's threshold
    variable sample_devices 300
    variable sample_lengths {2 5 20}

    # the load's unit finger and the bounds of its finger count
    variable load_finger 1
    variable least_fingers 4
    variable most_fingers 40
    variable centring_passes 4

    variable factor 1.5
}

proc comparator::positive {args} {
    foreach value $args {
        if {!([string is double -strict $value] && $value > 0 && $value < Inf)} {
            error "not a positive number: '$value'"
        }
    }
}

# sigma of the threshold of sample_devices copies in one run, each of
# which the kit's mismatch model draws on its own
proc comparator::threshold_sigma {datasheet width length} {
    variable sample_devices
    set kit [file join $::env(PDK_ROOT) [dict get $datasheet PDK]]
    set device sky130_fd_pr__pfet_01v8_lvt
    set lines [list "pfet_01v8_lvt threshold under mismatch, W = $width um, L = $length um" \
        [gaiter::bench::Models $kit tt typical typical 1] \
        ".option seed=1" "vgate gate 0 dc -0.5" "vdrain drain 0 dc -0.5"]
    for {set index 0} {$index < $sample_devices} {incr index} {
        lappend lines "xdevice$index drain gate 0 0 $device w=$width l=$length"
    }
    lappend lines .control op "let total = 0" "let squares = 0"
    for {set index 0} {$index < $sample_devices} {incr index} {
        lappend lines "let threshold = @m.xdevice$index.m$device\[vth\]" \
            "let total = total + threshold" "let squares = squares + threshold * threshold"
    }
    lappend lines "let sigma_v = sqrt((squares - total * total / $sample_devices) / ($sample_devices - 1))" \
        "print sigma_v" .endc .end
    dict get [gaiter::ngspice::run [join $lines \n] -name comparator-threshold-$length -expect sigma_v] sigma_v
}

# Pelgrom coefficient of one device, the slope of sigma against
# 1/sqrt(WL) fitted through the origin
proc comparator::coefficient {widths lengths sigmas} {
    if {[llength $sigmas] < 2 || [llength $sigmas] != [llength $lengths]
            || [llength $widths] != [llength $lengths]} {
        error "a Pelgrom fit needs two sizes or more, each with a sigma"
    }
    set numerator 0.0
    set denominator 0.0
    foreach width $widths length $lengths sigma $sigmas {
        positive $width $length
        if {!([string is double -strict $sigma] && $sigma > 0 && $sigma < Inf)} {
            error "not a positive sigma: '$sigma'"
        }
        set x [expr {1.0 / sqrt($width * $length)}]
        set numerator [expr {$numerator + $x * $sigma}]
        set denominator [expr {$denominator + $x * $x}]
    }
    expr {$numerator / $denominator}
}

# The width and length of the pair for a threshold sigma of each device.
# The pair's offset is sqrt(2) times that, and it takes half the
# comparator's variance, the load the other half.
proc comparator::pair_size {coefficient device_sigma width} {
    variable width_step
    variable longest_length
    positive $coefficient $device_sigma $width
    set area [expr {(double($coefficient) / $device_sigma) ** 2}]
    set least [expr {$width_step * max(1.0, ceil($area / $longest_length / $width_step - 1e-9))}]
    list [format %g [expr {max(double($width), $least)}]] [format %g $longest_length]
}

# the comparator's share of the budget once the filters' own is taken
proc comparator::share {budget filters} {
    variable budget_share
    positive $budget
    if {!([string is double -strict $filters] && $filters >= 0 && $filters < Inf)} {
        error "not a filter sigma: '$filters'"
    }
    set aim [expr {$budget_share * $budget}]
    if {$filters >= $aim} {
        error [format "the filters' offset sigma %.3f mV leaves nothing of %.3f mV for the comparator" $filters $aim]
    }
    expr {sqrt($aim ** 2 - $filters ** 2)}
}

# Window of a cross-coupled load in weak inversion: the latch flips where
# the pair's currents stand in the ratio of the cross device to the
# diode, less the loss of the latch nodes' conductance.
proc comparator::window {fingers ratio_mv {loss 0}} {
    if {![string is digit -strict $fingers] || $fingers < 1} {
        error "not a finger count: '$fingers'"
    }
    positive $ratio_mv
    if {!([string is double -strict $loss] && $loss >= 0 && $loss < 1.0 / $fingers)} {
        error "not a loss under the load ratio's excess: '$loss'"
    }
    expr {2.0 * log(($fingers + 1.0) / $fingers - $loss) * $ratio_mv}
}

# the finger count whose window comes nearest the target
proc comparator::fingers_for {target ratio_mv {loss 0}} {
    variable least_fingers
    variable most_fingers
    positive $target $ratio_mv
    set best $least_fingers
    for {set count $least_fingers} {$count <= $most_fingers && $loss < 1.0 / $count} {incr count} {
        if {abs(log([window $count $ratio_mv $loss] / $target)) < abs(log([window $best $ratio_mv $loss] / $target))} {
            set best $count
        }
    }
    return $best
}

# The finger count whose windows over the corners keep the widest margin
# to the row, as the least of the lowest window over the least and the
# most over the highest window. Counts are tried from a dict of each
# count's windows by corner.
proc comparator::widest_margin {tried least most} {
    positive $least $most
    if {[dict size $tried] == 0} {
        error "no finger count was tried"
    }
    set best ""
    dict for {count windows} $tried {
        set values [dict values $windows]
        if {[llength $values] == 0} {
            error "no windows for $count fingers"
        }
        positive {*}$values
        set margin [expr {min(double([tcl::mathfunc::min {*}$values]) / $least, double($most) / [tcl::mathfunc::max {*}$values])}]
        if {$best eq "" || $margin > $best_margin} {
            set best $count
            set best_margin $margin
        }
    }
    return $best
}

# Filter offset sigma from the kit's Pelgrom coefficients, at the bias
# rule's Iu: each output moves with its units' thresholds.
proc comparator::filter_sigma {} {
    set top [gaiter::xschem::read_sizes $lpf::schematic]
    set unit [gaiter::xschem::read_sizes $lpf::unit_schematic]
    set resistor [dict get $unit resistor]
    set sink [dict get $unit sink]
    set current [dict get [bias::read_record] iu_a]
    set slopes [gaiter::pelgrom::slope_factors $resistor $sink $current $bias::input_v [lpf::corner tt]]
    set resistor_sigma [gaiter::pelgrom::sigma_vth pfet_01v8 [dict get $resistor W] [dict get $resistor L] [dict get $resistor nf]]
    set sink_sigma [gaiter::pelgrom::sigma_vth nfet_01v8 [dict get $sink W] [dict get $sink L] [dict get $sink nf]]
    expr {1e3 * [gaiter::pelgrom::pair_sigma $resistor_sigma $sink_sigma \
        [expr {[dict get $slopes np] / [dict get $slopes nn]}] \
        [dict get $top xfast count] [dict get $top xslow count]]}
}

proc comparator::sizes {result} {
    set fingers [dict get $result fingers]
    set finger $::comparator::load_finger
    set pair [dict create W [dict get $result pair_width] L [dict get $result pair_length] nf 1]
    set diode [dict create W [expr {$fingers * $finger}] nf $fingers]
    set cross [dict create W [expr {($fingers + 1) * $finger}] nf [expr {$fingers + 1}]]
    dict create input_plus $pair input_minus $pair \
        diode_left $diode diode_right $diode cross_left $cross cross_right $cross
}

# the cells of the comparator bench, with the comparator from a copy
proc comparator::netlists {copy} {
    variable scratch
    variable schmitt_schematic
    list [gaiter::xschem::netlist $bias::schematic $scratch] \
        [gaiter::xschem::netlist $lpf::schematic $scratch] \
        [gaiter::xschem::netlist $copy $scratch] \
        [gaiter::xschem::netlist $schmitt_schematic $scratch]
}

# The operating point at tt with the filters' outputs on the inputs: the
# current of one input device over its transconductance.
#
# Both inputs are on fast, so that the latch sits balanced in its unstable
# state. The conductances on each latch node,
# the drain conductance of the pair, the diode and the cross-coupled
# device, take from the cross-coupled device's transconductance. Over
# the diode's transconductance that is the loss, which the window's load
# ratio gives up.
proc comparator::pair_ratio {datasheet netlists} {
    set pair @m.xcomparator.xinput_plus.msky130_fd_pr__pfet_01v8_lvt
    set diode @m.xcomparator.xdiode_left.msky130_fd_pr__nfet_01v8
    set cross @m.xcomparator.xcross_left.msky130_fd_pr__nfet_01v8
    set body [join [list [bias::operating_text {}] \
        "xcomparator fast fast out pbias vdd 0 flicker_comparator" \
        ".control" "op" \
        "let ratio_mv = abs($pair\[id\]) / $pair\[gm\] * 1000" \
        "let pair_na = abs($pair\[id\]) * 1e9" \
        "let headroom_v = v(vdd) - v(xcomparator.tail)" \
        "let loss = ($pair\[gds\] + $diode\[gds\] + $cross\[gds\]) / $diode\[gm\]" \
        "let balance_mv = (v(xcomparator.left) - v(xcomparator.right)) * 1000" \
        "print ratio_mv pair_na headroom_v loss balance_mv" ".endc"] \n]
    set figures [gaiter::ngspice::run [bias::deck $datasheet "flicker_comparator pair at tt" tt $netlists $body] \
        -name comparator-pair -expect {ratio_mv pair_na headroom_v loss balance_mv}]
    if {abs([dict get $figures balance_mv]) > 1} {
        error [format "the latch is not balanced at its operating point: left less right %.3f mV" [dict get $figures balance_mv]]
    }
    return $figures
}

# Trip points at a corner on the filters' levels: fast rises by 10 mV
# over 20 ms and falls back, and the window is read at the inputs. A
# ramp three times as fast read the window 1.7 mV wider at tt, since
# the latch is slow to turn near its trip points.
proc comparator::trip {datasheet netlists corner} {
    set body [join [list [bias::operating_text {}] \
        "vshift inp fast pwl(0 -0.01 20m 0.01 40m -0.01)" \
        "xcomparator inp slow out pbias vdd 0 flicker_comparator" \
        ".control" "tran 10u 40m" \
        "let level = v(out) - 0.5 * v(vdd)" \
        "let difference_mv = (v(inp) - v(slow)) * 1000" \
        "meas tran rise_s when level=0 rise=1" \
        "meas tran fall_s when level=0 fall=1" \
        "meas tran rise_mv find difference_mv at=rise_s" \
        "meas tran fall_mv find difference_mv at=fall_s" \
        "let hysteresis_mv = rise_mv - fall_mv" \
        "print hysteresis_mv" ".endc"] \n]
    set text [string map {".option gmin=1e-15" ".option gmin=1e-15 method=gear"} \
        [bias::deck $datasheet "flicker_comparator trip points at $corner" $corner $netlists $body]]
    dict get [gaiter::ngspice::run $text -name comparator-trip-$corner -expect hysteresis_mv] hysteresis_mv
}

proc comparator::design {datasheet} {
    variable schematic
    variable scratch
    variable corners
    variable pair_width
    variable sample_lengths
    variable centring_passes
    variable config

    set runs_before [gaiter::ngspice::count]
    set budget [dict get [lpf::row $config chain_offset] max]
    set hysteresis [lpf::row $config comparator_hysteresis]
    set least [dict get $hysteresis min]
    set most [dict get $hysteresis max]
    set target [expr {sqrt($least * $most)}]

    # Pelgrom coefficient from the Monte Carlo sweep
    set sample_width $pair_width
    set widths [lrepeat [llength $sample_lengths] $sample_width]
    set sigmas {}
    foreach length $sample_lengths {
        lappend sigmas [expr {1e3 * [threshold_sigma $datasheet $sample_width $length]}]
    }
    set coefficient [coefficient $widths $sample_lengths $sigmas]

    # the pair's area from its share of the budget
    set filters [filter_sigma]
    set comparator [share $budget $filters]
    set device_sigma [expr {$comparator / 2.0}]
    lassign [pair_size $coefficient $device_sigma $pair_width] pair_width pair_length

    # the cells in a scratch folder
    file delete -force $scratch
    file mkdir $scratch
    set copy [file join $scratch [file tail $schematic]]
    file copy $schematic $copy
    set result [dict create pair_width $pair_width pair_length $pair_length fingers 12]
    gaiter::xschem::write_sizes $copy [sizes $result]

    # fingers of the load from the window at tt
    set point [pair_ratio $datasheet [netlists $copy]]
    set fingers [fingers_for $target [dict get $point ratio_mv] [dict get $point loss]]

    # Centre the window over the corners. The window grows with the
    # logarithm of the load ratio, though not in proportion, so each pass
    # scales that logarithm by the target over the corners' centre, and the
    # count with the widest margin to the row's limits is kept.
    set tried [dict create]
    for {set pass 0} {$pass < $centring_passes && ![dict exists $tried $fingers]} {incr pass} {
        dict set result fingers $fingers
        gaiter::xschem::write_sizes $copy [sizes $result]
        set netlists [netlists $copy]
        set windows [dict create]
        foreach corner $corners {
            dict set windows $corner [trip $datasheet $netlists $corner]
        }
        dict set tried $fingers $windows
        set values [dict values $windows]
        set centre [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
        set logarithm [expr {log(($fingers + 1.0) / $fingers) * $target / $centre}]
        set fingers [expr {min($::comparator::most_fingers,
            max($::comparator::least_fingers, round(1.0 / (exp($logarithm) - 1.0))))}]
    }
    set fingers [widest_margin $tried $least $most]
    set windows [dict get $tried $fingers]
    dict set result fingers $fingers
    gaiter::xschem::write_sizes $copy [sizes $result]
    set point [pair_ratio $datasheet [netlists $copy]]
    set ratio [dict get $point ratio_mv]
    set loss [dict get $point loss]

    dict create pair_width $pair_width pair_length $pair_length fingers $fingers \
        coefficient $coefficient sample_width $sample_width sample_lengths $sample_lengths sample_sigmas $sigmas \
        kit_coefficient [expr {1e3 * [gaiter::pelgrom::sigma_vth pfet_01v8_lvt 1 1 1]}] \
        budget $budget filters $filters comparator $comparator device_sigma $device_sigma \
        ratio_mv $ratio pair_na [dict get $point pair_na] headroom_v [dict get $point headroom_v] \
        loss $loss target_mv $target window_mv [window $fingers $ratio $loss] windows $windows \
        runs [expr {[gaiter::ngspice::count] - $runs_before}]
}

proc comparator::report {result} {
    set lines {}
    lappend lines [format "pfet_01v8_lvt threshold sigma at W = %g um: %s; Pelgrom coefficient %.3f mV um (kit %.3f mV um)" \
        [dict get $result sample_width] \
        [join [lmap length [dict get $result sample_lengths] sigma [dict get $result sample_sigmas] {
            format "L = %g um %.3f mV" $length $sigma}] ", "] \
        [dict get $result coefficient] [dict get $result kit_coefficient]]
    lappend lines [format "offset budget %.2f mV sigma; filters %.3f mV, comparator %.3f mV, each input device %.3f mV" \
        [dict get $result budget] [dict get $result filters] [dict get $result comparator] [dict get $result device_sigma]]
    lappend lines [format "input pair W = %g um, L = %g um; %.2f nA each at tt, tail headroom %.3f V, current over gm %.2f mV" \
        [dict get $result pair_width] [dict get $result pair_length] [dict get $result pair_na] \
        [dict get $result headroom_v] [dict get $result ratio_mv]]
    lappend lines [format "load %d diode fingers against %d cross-coupled fingers, loss of the latch nodes %.4f" \
        [dict get $result fingers] [expr {[dict get $result fingers] + 1}] [dict get $result loss]]
    dict for {corner window} [dict get $result windows] {
        lappend lines [format "%-8s window %.3f mV" $corner $window]
    }
    lappend lines [format "predicted hysteresis_mv = %.3f (target %.3f)" [dict get $result window_mv] [dict get $result target_mv]]
    lappend lines "ngspice runs: [dict get $result runs]"
    join $lines \n
}

proc comparator::predict {datasheet} {
    report [design $datasheet]
}

proc comparator::size {datasheet} {
    variable schematic
    variable record

    set result [design $datasheet]
    check_prediction $result
    lpf::check_area flicker_comparator [lpf::device_area [lpf::drawn_sizes $schematic [sizes $result]]]
    gaiter::xschem::write_sizes $schematic [sizes $result]
    lpf::save_record $record $result
    report $result
}

# every corner's window within the row, before anything is written
proc comparator::check_prediction {result} {
    variable corners
    variable config
    set hysteresis [lpf::row $config comparator_hysteresis]
    set windows [dict get $result windows]
    set misses {}
    foreach corner $corners {
        if {![dict exists $windows $corner]} {
            lappend misses "$corner: no window"
            continue
        }
        set window [dict get $windows $corner]
        if {![string is double -strict $window]} {
            lappend misses "$corner: window '$window'"
        } elseif {!($window >= [dict get $hysteresis min]) || !($window <= [dict get $hysteresis max])} {
            lappend misses [format "%s: window %.3f mV" $corner $window]
        }
    }
    if {[llength $misses]} {
        error "the window leaves [dict get $hysteresis min] mV to [dict get $hysteresis max] mV, so no size was written\n[join $misses \n]"
    }
}

proc comparator::read_record {} {
    variable record
    lpf::load_record $record {pair_width pair_length fingers window_mv}
}

proc comparator::compare_window {predicted simulated} {
    variable factor
    set line [format "hysteresis_mv predicted %.3f, bench %.3f" $predicted $simulated]
    if {![lpf::within_factor $predicted $simulated $factor]} {
        error "$line\nhysteresis_mv: predicted $predicted mV and bench $simulated mV differ by more than $factor times"
    }
    return $line
}

proc comparator::bench_text {datasheet bench} {
    set includes {}
    foreach cell {flicker_bias flicker_lpf flicker_comparator flicker_schmitt} {
        set path [file join build netlist $cell.spice]
        if {![file readable $path]} {
            error "$path: no netlist; run make netlist"
        }
        lappend includes ".include [file normalize $path]"
    }
    set corner [lpf::corner tt]
    set values [dict merge [dict get $corner params] [dict create vdd [dict get $corner vdd]]]
    set parameter_lines [lmap {name value} $values {string cat ".param $name=$value"}]
    set lines [split [gaiter::files::read_text $bench] \n]
    join [list [lindex $lines 0] [lpf::header $datasheet tt] {*}$parameter_lines \
        {*}$includes {*}[lrange $lines 1 end]] \n
}

proc comparator::check {datasheet} {
    variable schematic
    variable bench

    set result [read_record]
    set misses [lpf::drawn_misses $schematic [sizes $result]]
    if {[llength $misses]} {
        error [join $misses \n]
    }

    set figures [gaiter::ngspice::run [bench_text $datasheet $bench] -name check-comparator -expect hysteresis_mv]
    compare_window [dict get $result window_mv] [dict get $figures hysteresis_mv]
}
