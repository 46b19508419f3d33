package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem} {
    source [file join $project lib gaiter $part.tcl]
}
source [file join $project sizing lpf.tcl]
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
    puts $channel $text
    close $channel
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    write $path [string map [list $from $to] $text]
}

proc record_with {key value} {
    set channel [open $lpf::record]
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

test sizing-3.1 {the fit finds the unit cut-off and load} -body {
    set fit [lpf::fit {1 2 5 10} [model {1 2 5 10} 10.0 0.01]]
    list [format %.4f [dict get $fit unit_hz]] [format %.4f [dict get $fit load_ratio]]
} -result {10.0000 0.0100}

test sizing-3.2 {a cut-off that gmin holds still fails} -body {
    lpf::fit {1 2 5 10} {0.28 0.28 0.29 0.28}
} -returnCodes error -match glob -result {the cut-off *}

test sizing-3.3 {a run off the fit by more than 5 % fails} -body {
    set cutoffs [model {1 2 5 10} 10.0 0.01]
    lset cutoffs 2 [expr {1.08 * [lindex $cutoffs 2]}]
    lpf::fit {1 2 5 10} $cutoffs
} -returnCodes error -match glob -result {the unit-count fit misses a run by *}

test sizing-3.4 {two counts are too few} -body {
    lpf::fit {1 10} {10 100}
} -returnCodes error -result {the fit needs three or more unit counts with a cut-off each}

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

test sizing-6.1 {the capacitor at 0.5 V matches the plan's 735 fF for 100 um2} -body {
    workspace
    set text [join [list "capacitor at 0.5 V" [lpf::header $datasheet tt] \
        "vlevel level 0 dc 0.5 ac 1" \
        "xcapacitor 0 level 0 0 sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1" \
        ".control" "ac lin 1 1 1" \
        "let capacitance_f = abs(imag(i(vlevel))) / (2 * pi)" "print capacitance_f" ".endc" .end] \n]
    set capacitance [dict get [gaiter::ngspice::run $text -name test-capacitor -root $::project -expect capacitance_f] capacitance_f]
    expr {abs($capacitance / 735e-15 - 1) < 0.03}
} -result 1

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

cleanupTests
