namespace eval lpf {
    variable schematic xschem/flicker_lpf.sch
    variable unit_schematic xschem/flicker_lpf_unit.sch
    variable netlist build/netlist/flicker_lpf.spice
    variable bench benches/lpf.sp
    variable limits signoff/flicker_clock.limits.toml
    variable record build/gaiter/lpf.prediction

    # The drop across the pseudo-resistor falls steeply with its length. At
    # 0.22 um it is under one thermal voltage at fs_hot, so leakage and not
    # the sink sets the conductance; at 0.3 um the output at sf_cold sits
    # below the sink's 4 Vt.
    variable resistor_length 0.25
    variable resistor_fingers 4
    variable minimum_gate_area 6.0
    variable minimum_drain_vt 4.0
    variable minimum_drop_vt 2.0
    variable widening 1.25
    variable widening_steps 4

    # the longest length that the pfet_01v8 model bins cover
    variable capacitor_length 20

    variable sweep_counts {1 2 5 10}
    variable factor 1.5

    # The plan's budget for the bounding box of the whole detector, which
    # no cell of it may pass.
    variable area_budget 10000
}

proc lpf::thermal_voltage {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# the W rule
proc lpf::unit_count {wanted unit_hz} {
    expr {max(1, round(double($wanted) / $unit_hz))}
}

proc lpf::predicted_cutoff {count unit_hz load_ratio} {
    expr {$count * $unit_hz / (1.0 + $count * $load_ratio)}
}

# unit cut-off, Iu / (2 pi n Vt C)
proc lpf::unit_cutoff {iu slope_factor thermal capacitance} {
    positive $iu $slope_factor $thermal $capacitance
    expr {$iu / (2 * acos(-1) * $slope_factor * $thermal * $capacitance)}
}

# capacitor width for a capacitance, rounded up to 0.01 um
proc lpf::capacitor_width {capacitance density length} {
    positive $capacitance $density $length
    format %g [expr {ceil(100 * $capacitance / ($density * $length)) / 100}]
}

proc lpf::positive {args} {
    foreach value $args {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "not a positive number: '$value'"
        }
    }
}

proc lpf::within_factor {a b factor} {
    foreach value [list $a $b] {
        if {![string is double -strict $value] || $value <= 0} {
            error "not a positive number: '$value'"
        }
    }
    expr {max(double($a) / $b, double($b) / $a) <= $factor}
}

proc lpf::corner {name} {
    variable limits
    variable corners
    if {![info exists corners]} {
        set corners [dict get [gaiter::toml::load $limits] corner]
    }
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$limits: no corner named $name"
}

proc lpf::header {datasheet corner_name} {
    global env
    set corner [corner $corner_name]
    set library [file join $env(PDK_ROOT) [dict get $datasheet PDK] libs.tech combined sky130.lib.spice]
    return [join [list \
        ".lib $library [dict get $corner process]" \
        ".option gmin=1e-15 temp=[dict get $corner temp]"] \n]
}

proc lpf::unit_text {design} {
    dict with design {
        return [join [list \
            ".subckt flicker_lpf_unit in out nbias vss" \
            "xresistor out out in in sky130_fd_pr__pfet_01v8 w=$resistor_w l=$resistor_l nf=$resistor_nf" \
            "xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=$sink_w l=$sink_l nf=$sink_nf" \
            ".ends"] \n]
    }
}

proc lpf::bias_text {design} {
    dict with design {
        return [join [list \
            "iref 0 nbias dc $iu" \
            "xreference nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=$sink_w l=$sink_l nf=$sink_nf" \
            "vin in 0 dc $vin ac 1"] \n]
    }
}

proc lpf::deck {title datasheet corner design body} {
    join [list $title [header $datasheet $corner] [unit_text $design] [bias_text $design] $body .end] \n
}

# one figure of a unit's operating point
proc lpf::operating_point {datasheet corner design figure expression} {
    set body [join [list \
        "xunit in out nbias 0 flicker_lpf_unit" \
        ".control" \
        "op" \
        "let $figure = $expression" \
        "print $figure" \
        ".endc"] \n]
    set figures [gaiter::ngspice::run [deck "lpf unit $figure at $corner" $datasheet $corner $design $body] \
        -name lpf-$figure -expect $figure]
    dict get $figures $figure
}

# capacitor at the output's level
proc lpf::capacitance {datasheet design} {
    dict with design {}
    set body [join [list \
        "xunit in out nbias 0 flicker_lpf_unit" \
        "vlevel level 0 dc 0 ac 1" \
        "xcapacitor 0 level 0 0 sky130_fd_pr__pfet_01v8 w=$capacitor_w l=$capacitor_l nf=1" \
        ".control" \
        "op" \
        "let level_v = v(out)" \
        "print level_v" \
        "alter vlevel dc = \$&level_v" \
        "ac lin 1 1 1" \
        "let capacitance_f = abs(imag(i(vlevel))) / (2 * pi)" \
        "print capacitance_f" \
        ".endc"] \n]
    gaiter::ngspice::run [deck "lpf capacitor at the output level" $datasheet tt $design $body] \
        -name lpf-capacitor -expect {level_v capacitance_f}
}

# cut-off of count units on one capacitor
proc lpf::cutoff {datasheet design count} {
    dict with design {}
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "xunit$index in out nbias 0 flicker_lpf_unit"
    }
    lappend lines \
        "xcapacitor 0 out 0 0 sky130_fd_pr__pfet_01v8 w=$capacitor_w l=$capacitor_l nf=1" \
        ".control" \
        "ac dec 50 0.01 100k" \
        "let gain = db(v(out) / v(out)\[0\])" \
        "meas ac cutoff_hz when gain=-3.0103" \
        ".endc"
    set figures [gaiter::ngspice::run [deck "lpf with $count units" $datasheet tt $design [join $lines \n]] \
        -name lpf-cutoff -expect cutoff_hz]
    dict get $figures cutoff_hz
}

# fit of cut-off against unit count, fc(N) = N a / (1 + N r)
proc lpf::fit {counts cutoffs} {
    try {
        set fit [gaiter::sweep::fit_reciprocal $counts $cutoffs]
    } trap {GAITER SWEEP} {message} {
        error "the count sweep has no fit: $message"
    }

    # the cut-off must follow the units
    set first [lindex $cutoffs 0]
    set last [lindex $cutoffs end]
    set span [expr {double([lindex $counts end]) / [lindex $counts 0]}]
    if {$last / $first < $span / 2} {
        error "the cut-off moved only from $first Hz to $last Hz over [lindex $counts 0] to [lindex $counts end] units, so leakage or gmin sets it"
    }
    if {[dict get $fit error] > 0.05} {
        error "the unit-count fit misses a run by [format %.1f [expr {100 * [dict get $fit error]}]] %"
    }
    dict create unit_hz [dict get $fit slope] load_ratio [dict get $fit ratio] fit_error [dict get $fit error]
}

proc lpf::design {datasheet} {
    variable unit_schematic
    variable resistor_length
    variable resistor_fingers
    variable minimum_gate_area
    variable minimum_drain_vt
    variable widening
    variable widening_steps
    variable minimum_drop_vt
    variable capacitor_length
    variable sweep_counts

    set runs_before [gaiter::ngspice::count]
    set sink [dict get [gaiter::xschem::read_sizes $unit_schematic] sink]
    set wanted_fast [gaiter::datasheet::limit $datasheet lpf_fast_cutoff fc_fast_hz typical]
    set wanted_slow [gaiter::datasheet::limit $datasheet lpf_slow_cutoff fc_slow_hz typical]
    set iu [gaiter::datasheet::condition $datasheet lpf_fast_cutoff iu]
    set vin [gaiter::datasheet::condition $datasheet lpf_fast_cutoff vin]
    set width [format %g [expr {ceil(100 * $minimum_gate_area / $resistor_length) / 100}]]
    set design [dict create \
        iu $iu vin $vin \
        resistor_w $width resistor_l $resistor_length resistor_nf $resistor_fingers \
        sink_w [dict get $sink W] sink_l [dict get $sink L] sink_nf [dict get $sink nf] \
        capacitor_w 20 capacitor_l $capacitor_length]

    # widen until the sink drain clears 4 Vt at sf_cold
    set cold [dict get [corner sf_cold] temp]
    set least [expr {$minimum_drain_vt * [thermal_voltage $cold]}]
    try {
        gaiter::sweep::search -places 2 width $width $widening $widening_steps {
            dict set design resistor_w $width
            set drain [operating_point $datasheet sf_cold $design drain_v v(out)]
            expr {$drain >= $least}
        }
    } trap {GAITER SWEEP} {} {
        error "the sink drain at sf_cold stays at [format %.3f $drain] V after $widening_steps widenings, under 4 Vt ([format %.3f $least] V)"
    }

    # slope factor and unit load from the count sweep
    set measured [capacitance $datasheet $design]
    set density [expr {[dict get $measured capacitance_f] / ([dict get $design capacitor_w] * $capacitor_length)}]
    set cutoffs [gaiter::sweep::run count $sweep_counts {cutoff $datasheet $design $count}]
    set fit [fit $sweep_counts $cutoffs]
    set sweep_capacitance [dict get $measured capacitance_f]
    set thermal [thermal_voltage [dict get [corner tt] temp]]
    set slope_factor [expr {$iu / (2 * acos(-1) * $thermal * $sweep_capacitance * [dict get $fit unit_hz])}]
    set unit_load [expr {[dict get $fit load_ratio] * $sweep_capacitance}]

    # capacitor for one unit at the slow target
    set wanted_capacitance [expr {$iu / (2 * acos(-1) * $slope_factor * $thermal * $wanted_slow) - $unit_load}]
    set capacitor_w [capacitor_width $wanted_capacitance $density $capacitor_length]
    dict set design capacitor_w $capacitor_w
    set capacitance [expr {$density * $capacitor_w * $capacitor_length}]
    set unit_hz [unit_cutoff $iu $slope_factor $thermal $capacitance]
    set load_ratio [expr {$unit_load / $capacitance}]

    set count_fast [unit_count $wanted_fast $unit_hz]
    set count_slow [unit_count $wanted_slow $unit_hz]

    # sink control where the pfet is fastest; at 1.35 Vt the cut-off
    # followed only 0.6 of a change in Iu
    set drops {}
    foreach name {fs_hot ff_hot} {
        set volts [operating_point $datasheet $name $design drop_v {v(in) - v(out)}]
        dict set drops $name [expr {$volts / [thermal_voltage [dict get [corner $name] temp]]}]
    }
    if {[dict get $drops fs_hot] < $minimum_drop_vt} {
        error "the pseudo-resistor drops only [format %.2f [dict get $drops fs_hot]] Vt at fs_hot, under $minimum_drop_vt Vt, so leakage and not the sink sets its conductance"
    }

    dict create \
        design $design \
        count_fast $count_fast count_slow $count_slow \
        fc_fast_hz [predicted_cutoff $count_fast $unit_hz $load_ratio] \
        fc_slow_hz [predicted_cutoff $count_slow $unit_hz $load_ratio] \
        wanted_fast_hz $wanted_fast wanted_slow_hz $wanted_slow \
        unit_hz $unit_hz slope_factor $slope_factor unit_load_f $unit_load \
        capacitor_f $capacitance level_v [dict get $measured level_v] \
        sweep_counts $sweep_counts sweep_cutoffs_hz $cutoffs fit_error [dict get $fit fit_error] \
        drain_sf_cold_v $drain drop_vt $drops \
        runs [expr {[gaiter::ngspice::count] - $runs_before}]
}

proc lpf::sizes {result} {
    set design [dict get $result design]
    set capacitor [list W [dict get $design capacitor_w] L [dict get $design capacitor_l] nf 1]
    dict create \
        unit [dict create resistor [list W [dict get $design resistor_w] L [dict get $design resistor_l] nf [dict get $design resistor_nf]]] \
        top [dict create \
            xfast [list count [dict get $result count_fast]] \
            xslow [list count [dict get $result count_slow]] \
            capacitor_fast $capacitor \
            capacitor_slow $capacitor]
}

proc lpf::report {result} {
    set design [dict get $result design]
    set lines {}
    lappend lines [format "unit pseudo-resistor W = %g um, L = %g um, nf = %d; sink W = %g um, L = %g um; Iu = %g A" \
        [dict get $design resistor_w] [dict get $design resistor_l] [dict get $design resistor_nf] \
        [dict get $design sink_w] [dict get $design sink_l] [dict get $design iu]]
    lappend lines [format "sink drain at sf_cold %.3f V; pseudo-resistor drop %.2f Vt at fs_hot and %.2f Vt at ff_hot" \
        [dict get $result drain_sf_cold_v] [dict get $result drop_vt fs_hot] [dict get $result drop_vt ff_hot]]
    lappend lines [format "count sweep %s units: %s Hz; fit within %.1f %%" \
        [join [dict get $result sweep_counts] ,] \
        [join [lmap value [dict get $result sweep_cutoffs_hz] {format %.2f $value}] ,] \
        [expr {100 * [dict get $result fit_error]}]]
    lappend lines [format "slope factor n = %.3f; unit load %.3g F; capacitor W = %g um, L = %g um, %.3g F at %.3f V" \
        [dict get $result slope_factor] [dict get $result unit_load_f] \
        [dict get $design capacitor_w] [dict get $design capacitor_l] \
        [dict get $result capacitor_f] [dict get $result level_v]]
    lappend lines [format "unit cut-off %.3f Hz; fast filter %d units, slow filter %d units" \
        [dict get $result unit_hz] [dict get $result count_fast] [dict get $result count_slow]]
    lappend lines [format "predicted fc_fast_hz = %.3f (target %g)" [dict get $result fc_fast_hz] [dict get $result wanted_fast_hz]]
    lappend lines [format "predicted fc_slow_hz = %.3f (target %g)" [dict get $result fc_slow_hz] [dict get $result wanted_slow_hz]]
    lappend lines "ngspice runs: [dict get $result runs]"
    join $lines \n
}

proc lpf::predict {datasheet} {
    report [design $datasheet]
}

proc lpf::size {datasheet} {
    variable schematic
    variable unit_schematic
    variable record

    set result [design $datasheet]
    check_prediction $result
    check_area flicker_lpf [cell_area $result]
    set sizes [sizes $result]
    gaiter::xschem::write_sizes $unit_schematic [dict get $sizes unit]
    gaiter::xschem::write_sizes $schematic [dict get $sizes top]
    save_record $record $result
    report $result
}

# Each prediction within the factor of its datasheet target, before
# anything is written.
proc lpf::check_prediction {result} {
    variable factor
    set misses {}
    foreach filter {fast slow} {
        set predicted [dict get $result fc_${filter}_hz]
        set target [dict get $result wanted_${filter}_hz]
        if {![within_factor $predicted $target $factor]} {
            lappend misses [format "fc_%s_hz: predicted %.3f Hz and target %g Hz differ by more than %g times" \
                $filter $predicted $target $factor]
        }
    }
    if {[llength $misses]} {
        error [join [list "the prediction misses the datasheet, so no size was written" {*}$misses] \n]
    }
}

# The schematic's sizes with the rule's in their place.
proc lpf::drawn_sizes {path sizes} {
    set drawn [gaiter::xschem::read_sizes $path]
    dict for {instance values} $sizes {
        if {![dict exists $drawn $instance]} {
            error "$path: no instance $instance"
        }
        dict for {key value} $values {
            dict set drawn $instance $key $value
        }
    }
    return $drawn
}

# the limits of a design row of the sign-off configuration
proc lpf::row {config name} {
    foreach spec [dict get [gaiter::toml::load $config] spec] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "$config: no row $name"
}

# Where the schematic's sizes differ from the rule's, one line each.
proc lpf::drawn_misses {path sizes} {
    set drawn [gaiter::xschem::read_sizes $path]
    set misses {}
    dict for {instance values} $sizes {
        dict for {key value} $values {
            set have [dict get $drawn $instance $key]
            if {$have != $value} {
                lappend misses "$path: $instance $key is $have, the sizing chose $value"
            }
        }
    }
    return $misses
}

# Gate area of the devices, W L for every copy, in um2. MOS capacitors
# count with their gates, and an instance with neither W nor L is a
# subcell, which the caller adds.
proc lpf::device_area {sizes} {
    set area 0.0
    dict for {instance values} $sizes {
        if {![dict exists $values W] && ![dict exists $values L]} {
            continue
        }
        foreach key {W L count} {
            if {![dict exists $values $key]} {
                error "instance $instance has no $key"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "instance $instance: $key '$value' is not a positive number"
            }
        }
        set area [expr {$area + [dict get $values W] * [dict get $values L] * [dict get $values count]}]
    }
    return $area
}

# The gate area of every unit, capacitor and switch is a lower bound on
# the cell's area that is known before layout. The drawn cell adds
# diffusion, wells, spacing and wiring.
proc lpf::cell_area {result} {
    variable schematic
    variable unit_schematic
    set sizes [sizes $result]
    set unit [device_area [drawn_sizes $unit_schematic [dict get $sizes unit]]]
    set top [device_area [drawn_sizes $schematic [dict get $sizes top]]]
    expr {$top + ([dict get $result count_fast] + [dict get $result count_slow]) * $unit}
}

proc lpf::check_area {cell area} {
    variable area_budget
    positive $area
    if {$area > $area_budget} {
        error [format "%s: the gate area of its devices is %.1f um2, over the budget of %g um2, which the drawn cell can only exceed further, so no size was written" \
            $cell $area $area_budget]
    }
}

# A sizing record is the rule's result dict, written whole so that a
# crash never leaves half of one.
proc lpf::save_record {path result} {
    gaiter::files::write_text $path $result\n
}

proc lpf::load_record {path keys} {
    if {![file readable $path]} {
        error "$path: no sizing record; run gaiter size first"
    }
    set result [string trim [gaiter::files::read_text $path]]
    if {[catch {dict size $result}]} {
        error "$path: not a sizing record"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path: no $key"
        }
    }
    return $result
}

proc lpf::read_record {} {
    variable record
    load_record $record {count_fast count_slow fc_fast_hz fc_slow_hz wanted_fast_hz wanted_slow_hz design}
}

proc lpf::netlist_counts {path} {
    if {![file readable $path]} {
        error "$path: no netlist; run make netlist"
    }
    set text [gaiter::files::read_text $path]
    if {![regexp -line -indices {^\.subckt flicker_lpf } $text start]} {
        error "$path: no .subckt flicker_lpf"
    }
    set body [string range $text [lindex $start 0] end]
    set body [string range $body 0 [string first "\n.ends" $body]]
    set counts [dict create fast 0 slow 0]
    foreach line [split $body \n] {
        if {[regexp {^x(fast|slow)\[\d+\] } $line -> filter]} {
            dict incr counts $filter
        }
    }
    return $counts
}

# The bench runs the filters on flicker_bias with no ideal source, so
# that the cut-off follows the bias that the detector makes.
proc lpf::bench_bias {path} {
    set text [gaiter::files::read_text $path]
    if {![regexp -line {^x\S+\s.*\sflicker_bias\s*$} $text]} {
        error "$path: no instance of flicker_bias"
    }
    if {[regexp -line -nocase {^[ig]\S*\s.*$} $text line]} {
        error "$path: an ideal current source: [string trim $line]"
    }
}

proc lpf::check {datasheet} {
    variable schematic
    variable unit_schematic
    variable netlist
    variable bench

    set result [read_record]
    set misses {}

    # the rule's sizes are the ones drawn
    set counts [netlist_counts $netlist]
    foreach filter {fast slow} {
        if {[dict get $counts $filter] != [dict get $result count_$filter]} {
            lappend misses "$netlist has [dict get $counts $filter] $filter units, the W rule chose [dict get $result count_$filter]"
        }
    }
    set wanted [sizes $result]
    foreach {path part} [list $unit_schematic unit $schematic top] {
        lappend misses {*}[drawn_misses $path [dict get $wanted $part]]
    }

    if {[llength $misses]} {
        error [join $misses \n]
    }
    bench_bias $bench

    # fresh .ac run of the bench
    set figures [gaiter::ngspice::run [bench_text $datasheet $bench] -name check-cutoff -expect {fc_fast_hz fc_slow_hz}]
    compare_cutoffs $result $figures
}

# A bench at tt on the schematic netlists of the filter and its bias.
proc lpf::bench_text {datasheet bench {parameters {}}} {
    variable netlist
    set includes {}
    foreach path [list $netlist [file join [file dirname $netlist] flicker_bias.spice]] {
        if {![file readable $path]} {
            error "$path: no netlist; run make netlist"
        }
        lappend includes ".include [file normalize $path]"
    }
    set lines [split [gaiter::files::read_text $bench] \n]
    set values [dict merge [dict get [corner tt] params] $parameters [dict create vdd [dict get [corner tt] vdd]]]
    set parameter_lines [lmap {name value} $values {string cat ".param $name=$value"}]
    join [list [lindex $lines 0] [header $datasheet tt] {*}$parameter_lines \
        {*}$includes {*}[lrange $lines 1 end]] \n
}

proc lpf::compare_cutoffs {result figures} {
    variable factor
    set table {}
    set misses {}
    foreach filter {fast slow} {
        set predicted [dict get $result fc_${filter}_hz]
        set simulated [dict get $figures fc_${filter}_hz]
        set target [dict get $result wanted_${filter}_hz]
        lappend table [format "fc_%s_hz predicted %.3f, .ac %.3f, target %g" $filter $predicted $simulated $target]
        if {![within_factor $predicted $simulated $factor]} {
            lappend misses "fc_${filter}_hz: predicted $predicted Hz and .ac $simulated Hz differ by more than $factor times"
        }
        if {![within_factor $predicted $target $factor]} {
            lappend misses "fc_${filter}_hz: predicted $predicted Hz and target $target Hz differ by more than $factor times"
        }
    }
    if {[llength $misses]} {
        error [join [concat $table $misses] \n]
    }
    join $table \n
}
