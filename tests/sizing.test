package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem sweep} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}
source -encoding utf-8 [file join $project sizing lpf.tcl]
set lpf::limits [file join $project signoff flicker_clock.limits.toml]
set datasheet [gaiter::datasheet::load [file join $project cace flicker_detector.yaml]]

# the project's files in a scratch folder, with a record of the sizes drawn
proc workspace {} {
    set folder [makeDirectory sizing-[incr ::workspaces]]
    foreach name {flicker_lpf.sch flicker_lpf_unit.sch} {
        file copy -force [file join $::project xschem $name] $folder
    }
    file copy -force [file join $::project benches lpf.sp] $folder
    file copy -force [file join $::tests cases sizing flicker_lpf.spice] $folder
    set lpf::schematic [file join $folder flicker_lpf.sch]
    set lpf::unit_schematic [file join $folder flicker_lpf_unit.sch]
    set lpf::bench [file join $folder lpf.sp]
    set lpf::netlist [file join $folder flicker_lpf.spice]
    set lpf::record [file join $folder lpf.prediction]

    set top [gaiter::xschem::read_sizes $lpf::schematic]
    set resistor [dict get [gaiter::xschem::read_sizes $lpf::unit_schematic] resistor]
    set design [dict create \
        resistor_w [dict get $resistor W] resistor_l [dict get $resistor L] resistor_nf [dict get $resistor nf] \
        capacitor_w [dict get $top capacitor_fast W] capacitor_l [dict get $top capacitor_fast L]]
    set record [dict create design $design \
        count_fast [dict get $top xfast count] count_slow [dict get $top xslow count] \
        fc_fast_hz 92 fc_slow_hz 10 wanted_fast_hz 100 wanted_slow_hz 10]
    write $lpf::record $record
    return $folder
}
set workspaces 0

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
}

proc edit {path from to} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    write $path [string map [list $from $to] $text]
}

proc record_with {key value} {
    set channel [open $lpf::record]
    fconfigure $channel -encoding utf-8
    set record [read $channel]
    close $channel
    dict set record {*}$key $value
    write $lpf::record $record
}

# the factor of check-cutoff
test sizing-1.1 {1.49 times is within 1.5} -body {
    list [lpf::within_factor 149 100 1.5] [lpf::within_factor 100 149 1.5]
} -result {1 1}

test sizing-1.2 {1.51 times is not within 1.5} -body {
    list [lpf::within_factor 151 100 1.5] [lpf::within_factor 100 151 1.5]
} -result {0 0}

test sizing-1.3 {a zero cut-off is refused} -body {
    lpf::within_factor 0 100 1.5
} -returnCodes error -result {not a positive number: '0'}

test sizing-1.4 {a garbled cut-off is refused} -body {
    lpf::within_factor 100 failed 1.5
} -returnCodes error -result {not a positive number: 'failed'}

# the W rule
test sizing-2.1 {the count is the wanted over the unit cut-off} -body {
    list [lpf::unit_count 100 10.09] [lpf::unit_count 10 10.09] [lpf::unit_count 100 7.2]
} -result {10 1 14}

test sizing-2.2 {the count is never less than one} -body {
    list [lpf::unit_count 4 10] [lpf::unit_count 1 10]
} -result {1 1}

# the unit-count fit
proc model {counts unit_hz load_ratio} {
    lmap count $counts {lpf::predicted_cutoff $count $unit_hz $load_ratio}
}

test sizing-3.2 {a cut-off that gmin holds still fails} -body {
    lpf::fit {1 2 5 10} {0.28 0.28 0.29 0.28}
} -returnCodes error -match glob -result {the cut-off *}

test sizing-3.3 {a run off the fit by more than 5 % fails} -body {
    set cutoffs [model {1 2 5 10} 10.0 0.01]
    lset cutoffs 2 [expr {1.08 * [lindex $cutoffs 2]}]
    lpf::fit {1 2 5 10} $cutoffs
} -returnCodes error -match glob -result {the unit-count fit misses a run by *}

test sizing-3.5 {the unit cut-off and load ratio are the slope and ratio of the fit} -body {
    set fit [lpf::fit {1 2 5 10} [model {1 2 5 10} 7.2 0.02]]
    list [format %.4f [dict get $fit unit_hz]] [format %.4f [dict get $fit load_ratio]]
} -result {7.2000 0.0200}

test sizing-3.6 {a sweep that falls with the count fails} -body {
    lpf::fit {1 2 5 10} {0.28 0.27 0.26 0.25}
} -returnCodes error -match glob -result {the count sweep has no fit: * does not rise with *}

# the cut-off comparison, each way past the factor
proc result {fast slow} {
    dict create fc_fast_hz $fast fc_slow_hz $slow wanted_fast_hz 100 wanted_slow_hz 10
}

test sizing-4.1 {prediction and .ac agree at 1.49 times either way} -body {
    lpf::compare_cutoffs [result 100 10] [dict create fc_fast_hz 149 fc_slow_hz [expr {10 / 1.49}]]
} -match glob -result {fc_fast_hz predicted 100.000, .ac 149.000, target 100*}

test sizing-4.2 {prediction over .ac by 1.51 times fails} -body {
    lpf::compare_cutoffs [result 100 10] [dict create fc_fast_hz [expr {100 / 1.51}] fc_slow_hz 10]
} -returnCodes error -match glob -result {*fc_fast_hz: predicted 100 Hz and .ac 66.2* Hz differ by more than 1.5 times}

test sizing-4.3 {.ac over the prediction by 1.51 times fails} -body {
    lpf::compare_cutoffs [result 100 10] [dict create fc_fast_hz 100 fc_slow_hz 15.1]
} -returnCodes error -match glob -result {*fc_slow_hz: predicted 10 Hz and .ac 15.1 Hz differ by more than 1.5 times}

test sizing-4.4 {a prediction 1.51 times under the target fails} -body {
    set fast [expr {100 / 1.51}]
    lpf::compare_cutoffs [result $fast 10] [dict create fc_fast_hz $fast fc_slow_hz 10]
} -returnCodes error -match glob -result {*and target 100 Hz differ by more than 1.5 times}

test sizing-4.5 {a prediction 1.51 times over the target fails} -body {
    lpf::compare_cutoffs [result 100 15.1] [dict create fc_fast_hz 100 fc_slow_hz 15.1]
} -returnCodes error -match glob -result {*and target 10 Hz differ by more than 1.5 times}

test sizing-4.6 {a prediction 1.49 times from the target passes} -body {
    lpf::compare_cutoffs [result 149 [expr {10 / 1.49}]] [dict create fc_fast_hz 149 fc_slow_hz [expr {10 / 1.49}]]
} -match glob -result {fc_fast_hz predicted 149.000*}

# what check-cutoff holds before it simulates
test sizing-5.1 {the netlist's unit count differs from the rule's} -body {
    workspace
    record_with count_fast 7
    lpf::check $datasheet
} -returnCodes error -match glob -result {*has 10 fast units, the W rule chose 7*}

test sizing-5.2 {a netlist with fewer units than the schematic fails} -body {
    workspace
    edit $lpf::netlist "xfast\[9\] in fast nbias vss flicker_lpf_unit\n" ""
    lpf::check $datasheet
} -returnCodes error -match glob -result {*has 9 fast units, the W rule chose 10*}

test sizing-5.3 {a schematic size other than the rule's fails} -body {
    workspace
    record_with {design capacitor_w} 30
    lpf::check $datasheet
} -returnCodes error -match glob -result {*capacitor_fast W is *, the sizing chose 30*}

test sizing-5.4 {a bench with an ideal current source fails} -body {
    workspace
    edit $lpf::bench "vin in 0 dc 0.5 ac 1" "vin in 0 dc 0.5 ac 1\niref 0 nbias dc 6p"
    lpf::check $datasheet
} -returnCodes error -match glob -result {*an ideal current source: iref 0 nbias dc 6p}

test sizing-5.5 {a bench without flicker_bias fails} -body {
    workspace
    edit $lpf::bench "nbias pbias start flicker_bias" "nbias pbias start other_bias"
    lpf::check $datasheet
} -returnCodes error -match glob -result {*no instance of flicker_bias}

test sizing-5.6 {no sizing record fails} -body {
    workspace
    file delete $lpf::record
    lpf::check $datasheet
} -returnCodes error -match glob -result {*no sizing record; run gaiter size first}

test sizing-5.7 {a garbled sizing record fails} -body {
    workspace
    write $lpf::record "count_fast 10 \{unbalanced"
    lpf::check $datasheet
} -returnCodes error -match glob -result {*not a sizing record}

test sizing-5.8 {a record without the prediction fails} -body {
    workspace
    write $lpf::record "count_fast 10 count_slow 1"
    lpf::check $datasheet
} -returnCodes error -match glob -result {*no fc_fast_hz}

test sizing-5.9 {a netlist without the cell fails} -body {
    workspace
    write $lpf::netlist "* empty\n"
    lpf::check $datasheet
} -returnCodes error -match glob -result {*no .subckt flicker_lpf}

test sizing-5.10 {a missing netlist fails} -body {
    workspace
    file delete $lpf::netlist
    lpf::check $datasheet
} -returnCodes error -match glob -result {*no netlist; run make netlist}

# figures against a second estimate, with the kit's models
set design [dict create iu 6e-12 vin 0.5 \
    resistor_w 24 resistor_l 0.25 resistor_nf 4 sink_w 2 sink_l 4 sink_nf 1 \
    capacitor_w 10 capacitor_l 10]

# The hand calculation of the capacitor at 0.5 V, 10 um by 10 um, in
# accumulation. The kit's card for this size (pshort_model.1 of
# sky130_fd_pr__pfet_01v8) gives toxe = 4.23 nm and epsrox = 3.9, so the
# oxide alone makes 8.163 fF/um2, 816 fF for 100 um2. The card selects
# capMod 2, in which BSIM4 puts the accumulation charge up to a third of a
# Debye length into the silicon. With NDEP = 1.7e17 cm-3 at the card's
# tnom of 30 C that is 3.32 nm, a series capacitance of 31.2 fF/um2, which
# takes at most 21 % off and leaves at least 647 fF. The card's length
# for capacitance is 6 nm longer than drawn, which adds 0.5 fF, and overlap
# and fringe add at most 1.5 fF, so a correct run lies between 646 fF and
# 819 fF.
proc hand_calculation_holds {capacitance} {
    expr {$capacitance > 646e-15 && $capacitance < 819e-15}
}

proc capacitor_deck {datasheet analyses} {
    join [list "capacitor at 0.5 V" [lpf::header $datasheet tt] \
        "vlevel level 0 dc 0.5 ac 1 pwl(0 0.45 1m 0.55)" \
        "xcapacitor 0 level 0 0 sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1" \
        ".control" {*}$analyses ".endc" .end] \n
}

test sizing-6.1 {the capacitor at 0.5 V lies within the hand calculation for 100 um2} -body {
    set text [capacitor_deck $datasheet {"ac lin 1 1 1" \
        "let capacitance_f = abs(imag(i(vlevel))) / (2 * pi)" "print capacitance_f"}]
    set capacitance [dict get [gaiter::ngspice::run $text -name test-capacitor -root $::project -expect capacitance_f] capacitance_f]
    hand_calculation_holds $capacitance
} -result 1

# The ramp of 100 V/s moves the gate from 0.49 V to 0.51 V between 0.4 ms
# and 0.6 ms, so the charge it draws in that time over 0.02 V is C.
test sizing-6.3 {a transient ramp gives the capacitance that .ac gives} -body {
    set text [capacitor_deck $datasheet {"ac lin 1 1 1" \
        "let capacitance_f = abs(imag(i(vlevel))) / (2 * pi)" "print capacitance_f" \
        "tran 1u 1m 0 1u" \
        "meas tran charge_c integ i(vlevel) from=0.4m to=0.6m" \
        "let ramp_f = abs(charge_c) / 0.02" "print ramp_f"}]
    set figures [gaiter::ngspice::run $text -name test-ramp -root $::project -expect {capacitance_f ramp_f}]
    set ramp [dict get $figures ramp_f]
    list [expr {abs($ramp / [dict get $figures capacitance_f] - 1) < 0.02}] [hand_calculation_holds $ramp]
} -result {1 1}

test sizing-6.2 {the fitted slope factor matches the small-signal conductance} -body {
    workspace
    set counts {1 2 5 10}
    set cutoffs [lmap count $counts {lpf::cutoff $datasheet $design $count}]
    set capacitance [dict get [lpf::capacitance $datasheet $design] capacitance_f]
    set fit [lpf::fit $counts $cutoffs]
    set thermal [lpf::thermal_voltage 27]
    set fitted [expr {6e-12 / (2 * acos(-1) * $thermal * $capacitance * [dict get $fit unit_hz])}]

    # n = I / (g Vt), with g from a 1 % step of an ideal sink
    set text [join [list "pseudo-resistor conductance" [lpf::header $datasheet tt] \
        "vin in 0 dc 0.5" \
        "xresistor out out in in sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=4" \
        "isink out 0 dc 6e-12" \
        ".control" "op" "let low = v(out)" "alter isink dc = 6.06e-12" "op" \
        "let step_v = op1.low - v(out)" "print step_v" ".endc" .end] \n]
    set step [dict get [gaiter::ngspice::run $text -name test-conductance -root $::project -expect step_v] step_v]
    set small_signal [expr {$step / ($thermal * log(1.01))}]
    puts "slope factor fitted [format %.3f $fitted], from the conductance [format %.3f $small_signal]"
    expr {abs($fitted / $small_signal - 1) < 0.1}
} -result 1

# the rule's arithmetic against hand calculations
# k / q is 86.173 uV/K, so 27 C (300.15 K) gives 25.865 mV and 0 C
# (273.15 K) gives 23.538 mV.
test sizing-7.1 {the thermal voltage at 27 C and at 0 C} -body {
    list [format %.4f [expr {1e3 * [lpf::thermal_voltage 27]}]] [format %.4f [expr {1e3 * [lpf::thermal_voltage 0]}]]
} -result {25.8649 23.5382}

# 6 pA over 2 pi times 1.3 times 25.865 mV times 2.88 pF is 9.861 Hz, and
# twice the capacitor or the thermal voltage halves it.
test sizing-7.2 {the unit cut-off is Iu over 2 pi n Vt C} -body {
    list [format %.3f [lpf::unit_cutoff 6e-12 1.3 0.025865 2.88e-12]] \
        [format %.4f [lpf::unit_cutoff 6e-12 1.3 0.025865 5.76e-12]] \
        [format %.4f [lpf::unit_cutoff 6e-12 1.3 0.05173 2.88e-12]]
} -result {9.861 4.9305 4.9305}

test sizing-7.3 {a garbled capacitance fails the unit cut-off} -body {
    lpf::unit_cutoff 6e-12 1.3 0.025865 failed
} -returnCodes error -result {not a positive number: 'failed'}

# 2.88 pF at 6.64 fF/um2 is 433.7 um2, so 21.687 um at L = 20 um and
# 43.373 um at L = 10 um, each rounded up to 0.01 um.
test sizing-7.4 {the capacitor width is the area over the length, rounded up} -body {
    list [lpf::capacitor_width 2.88e-12 6.64e-15 20] [lpf::capacitor_width 2.88e-12 6.64e-15 10]
} -result {21.69 43.38}

test sizing-7.5 {a zero density fails the capacitor width} -body {
    lpf::capacitor_width 2.88e-12 0 20
} -returnCodes error -result {not a positive number: '0'}

# the prediction against the datasheet, each way past the factor
test sizing-8.1 {predictions 1.49 times over and under the targets pass} -body {
    lpf::check_prediction [result 149 [expr {10 / 1.49}]]
    lpf::check_prediction [result [expr {100 / 1.49}] 14.9]
} -result {}

test sizing-8.2 {a fast prediction 1.51 times over the target fails} -body {
    lpf::check_prediction [result 151 10]
} -returnCodes error -result "the prediction misses the datasheet, so no size was written\nfc_fast_hz: predicted 151.000 Hz and target 100 Hz differ by more than 1.5 times"

test sizing-8.3 {a fast prediction 1.51 times under the target fails} -body {
    lpf::check_prediction [result [expr {100 / 1.51}] 10]
} -returnCodes error -match glob -result {*fc_fast_hz: predicted 66.225 Hz and target 100 Hz differ by more than 1.5 times}

test sizing-8.4 {a slow prediction 1.51 times over or under the target fails} -body {
    list [catch {lpf::check_prediction [result 100 15.1]} over] $over \
        [catch {lpf::check_prediction [result 100 [expr {10 / 1.51}]]} under] $under
} -match glob -result {1 {*fc_slow_hz: predicted 15.100 Hz and target 10 Hz differ*} 1 {*fc_slow_hz: predicted 6.623 Hz and target 10 Hz differ*}}

test sizing-8.5 {a garbled prediction fails} -body {
    lpf::check_prediction [result failed 10]
} -returnCodes error -result {not a positive number: 'failed'}

# the area budget
test sizing-8.6 {an area just under the budget passes and one just over fails} -body {
    list [catch {lpf::check_area flicker_lpf 9999.9}] [catch {lpf::check_area flicker_lpf 10000.1} message] $message
} -result {0 1 {flicker_lpf: the gate area of its devices is 10000.1 um2, over the budget of 10000 um2, which the drawn cell can only exceed further, so no size was written}}

test sizing-8.7 {a garbled area fails} -body {
    lpf::check_area flicker_lpf nan
} -returnCodes error -result {not a positive number: 'nan'}

# 2 um by 4 um once, and 24 um by 0.25 um three times, is 26 um2; the
# subcell adds nothing here
test sizing-8.8 {the device area is W L over every copy} -body {
    lpf::device_area {sink {W 2 L 4 nf 1 count 1} resistor {W 24 L 0.25 nf 4 count 3} xfast {count 10}}
} -result 26.0

test sizing-8.9 {a device with a garbled or missing size fails} -body {
    list [catch {lpf::device_area {sink {W 2 L x nf 1 count 1}}} garbled] $garbled \
        [catch {lpf::device_area {sink {W 2 nf 1 count 1}}} missing] $missing
} -result {1 {instance sink: L 'x' is not a positive number} 1 {instance sink has no L}}

# A full result of the rule, for lpf::size without its runs.
proc rule_result {args} {
    set result [dict create \
        design [dict create iu 6e-12 vin 0.5 resistor_w 24 resistor_l 0.25 resistor_nf 4 \
            sink_w 2 sink_l 4 sink_nf 1 capacitor_w 30 capacitor_l 20] \
        count_fast 10 count_slow 1 fc_fast_hz 92.244 fc_slow_hz 9.999 \
        wanted_fast_hz 100 wanted_slow_hz 10 \
        unit_hz 10.093 slope_factor 1.269 unit_load_f 2.71e-14 capacitor_f 2.88e-12 level_v 0.248 \
        sweep_counts {1 2 5 10} sweep_cutoffs_hz {10.83 21.47 52.12 98.99} fit_error 0.003 \
        drain_sf_cold_v 0.102 drop_vt {fs_hot 2.02 ff_hot 2.96} runs 8]
    foreach {key value} $args {
        dict set result {*}$key $value
    }
    return $result
}

proc size_with {result} {
    rename lpf::design lpf::design_from_runs
    proc lpf::design {datasheet} [list return $result]
    try {
        lpf::size $::datasheet
    } finally {
        rename lpf::design {}
        rename lpf::design_from_runs lpf::design
    }
}

proc contents {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# the files that gaiter size writes
proc written {} {
    lmap path [list $lpf::schematic $lpf::unit_schematic $lpf::record] {contents $path}
}

# Hand calculation: the schematic's unit of 24 um by 0.25 um and 2 um by 4 um is
# 14 um2, eleven units 154 um2, two capacitors of 21.69 um by 20 um
# 867.6 um2 and the join 0.42 um by 4 um 1.68 um2, 1023.28 um2 in all.
test sizing-9.1 {the cell area adds every unit, capacitor and switch} -body {
    workspace
    format %.2f [lpf::cell_area [rule_result {design capacitor_w} 21.69]]
} -result 1023.28

# With capacitors of W um the cell has 155.68 + 40 W um2, so 246 um
# gives 9995.68 um2 and 246.2 um gives 10003.68 um2.
test sizing-9.2 {a size just under the area budget is written} -body {
    workspace
    set before [written]
    size_with [rule_result {design capacitor_w} 246]
    list [expr {[written] ne $before}] [dict get [gaiter::xschem::read_sizes $lpf::schematic] capacitor_fast W] \
        [dict get [lpf::read_record] design capacitor_w]
} -match glob -result {1 246 246}

test sizing-9.3 {a size just over the area budget fails and writes nothing} -body {
    workspace
    set before [written]
    list [catch {size_with [rule_result {design capacitor_w} 246.2]} message] $message [expr {[written] eq $before}]
} -result {1 {flicker_lpf: the gate area of its devices is 10003.7 um2, over the budget of 10000 um2, which the drawn cell can only exceed further, so no size was written} 1}

test sizing-9.4 {a prediction 1.49 times under the target is written} -body {
    workspace
    set before [written]
    size_with [rule_result fc_fast_hz [expr {100 / 1.49}]]
    expr {[written] ne $before}
} -result 1

test sizing-9.5 {a prediction 1.51 times under the target fails and writes nothing} -body {
    workspace
    set before [written]
    list [catch {size_with [rule_result fc_fast_hz [expr {100 / 1.51}]]} message] $message [expr {[written] eq $before}]
} -match glob -result {1 {the prediction misses the datasheet, so no size was written*fc_fast_hz*} 1}

# Runs a script with gaiter::ngspice::run answering the rule's runs in
# place of ngspice. The capacitor reads 2.88 pF at 0.25 V, and N units on
# it cut off at N 9.861 Hz / (1 + 0.01 N). The drain at sf_cold sits at
# 0.3 V and the pseudo-resistor drops 0.1 V.
proc simulating {script} {
    rename gaiter::ngspice::run gaiter::ngspice::run_ngspice
    proc gaiter::ngspice::run {text args} {
        switch -glob -- [dict get $args -name] {
            lpf-drain_v {return {drain_v 0.3}}
            lpf-drop_v {return {drop_v 0.1}}
            lpf-capacitor {return {level_v 0.25 capacitance_f 2.88e-12}}
            lpf-cutoff {
                regexp {lpf with (\d+) units} $text -> count
                return [list cutoff_hz [expr {$count * 9.861 / (1 + 0.01 * $count)}]]
            }
        }
        error "no answer for the run [dict get $args -name]"
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_ngspice gaiter::ngspice::run
    }
}

# Hand calculation: a unit cut-off of 9.861 Hz on 2.88 pF at 25.865 mV is
# a slope factor of 1.300 (sizing-7.2), and the load ratio of 0.01 is a
# unit load of 28.8 fF. For the slow target of 10 Hz, 6 pA over 2 pi times
# 1.3 times 25.865 mV times 10 Hz is 2.840 pF, which less the load is
# 2.811 pF.
test sizing-10.1 {the capacitor is Iu over 2 pi n Vt fc less the unit load} -body {
    workspace
    simulating {
        set result [lpf::design $datasheet]
    }
    list [format %.3f [dict get $result slope_factor]] [format %.3g [dict get $result unit_load_f]] \
        [expr {abs([dict get $result capacitor_f] / 2.811e-12 - 1) < 0.01}]
} -result {1.300 2.88e-14 1}

cleanupTests
