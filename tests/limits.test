package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml limits} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}

set detector [gaiter::datasheet::load [file join $project cace flicker_detector.yaml]]
set limits [gaiter::toml::load [file join $project signoff flicker_clock.limits.toml]]

# a copy of the datasheet with one limit replaced
proc changed {parameter figure which value} {
    set datasheet $::detector
    dict set datasheet parameters $parameter spec $figure $which [dict create value $value]
    return $datasheet
}

test limits-1.1 {the detector datasheet holds the locked limits} -body {
    gaiter::limits::compare $detector $limits {level_shifter}
} -result {}

test limits-1.2 {the filter targets are typical values} -body {
    list [gaiter::datasheet::limit $detector lpf_fast_cutoff fc_fast_hz typical] \
        [gaiter::datasheet::limit $detector lpf_slow_cutoff fc_slow_hz typical]
} -result {100 10}

test limits-2.1 {a minimum just inside the locked one differs} -body {
    gaiter::limits::compare [changed lpf_fast_cutoff fc_fast_hz minimum 66.71] $limits {level_shifter}
} -result {{row lpf_fast_cutoff: minimum is 66.7 in the limits and 66.71 in the datasheet}}

test limits-2.2 {a maximum just outside the locked one differs} -body {
    gaiter::limits::compare [changed lpf_slow_cutoff fc_slow_hz maximum 15.01] $limits {level_shifter}
} -result {{row lpf_slow_cutoff: maximum is 15 in the limits and 15.01 in the datasheet}}

test limits-2.3 {a limit given as any is absent} -body {
    gaiter::limits::compare [changed clock_start first_edge_ms maximum any] $limits {level_shifter}
} -result {{row clock_start: maximum is 50 in the limits and absent in the datasheet}}

test limits-2.4 {a limit that no row holds} -body {
    gaiter::limits::compare [changed clock_start first_edge_ms minimum 1] $limits {level_shifter}
} -result {{row clock_start: minimum is absent in the limits and 1 in the datasheet}}

test limits-2.5 {a row missing from the datasheet} -body {
    set datasheet $detector
    dict unset datasheet parameters detector_current
    gaiter::limits::compare $datasheet $limits {level_shifter}
} -result {{row detector_current is not in the datasheet}}

test limits-2.6 {a datasheet parameter that is no locked row} -body {
    set datasheet $detector
    dict set datasheet parameters extra [dict create spec [dict create gain_db [dict create minimum [dict create value 40]]]]
    gaiter::limits::compare $datasheet $limits {level_shifter}
} -result {{parameter extra: gain_db has a minimum that no locked row holds}}

test limits-2.7 {the shifter rows are not the detector's} -body {
    llength [gaiter::limits::compare $detector $limits {}]
} -result 4

test limits-2.8 {a garbled figure fails} -body {
    set garbled $limits
    set rows [dict get $garbled spec]
    lset rows 0 [dict replace [lindex $rows 0] figure "edge errors"]
    dict set garbled spec $rows
    gaiter::limits::compare $detector $garbled {level_shifter}
} -returnCodes error -result {row clock_edges: figure 'edge errors' is not BENCH.NAME}

# a copy of the limits with one key of one row removed
proc unlocked {name key} {
    set rows {}
    foreach row [dict get $::limits spec] {
        if {[dict get $row name] eq $name} {
            dict unset row $key
        }
        lappend rows $row
    }
    dict replace $::limits spec $rows
}

test limits-3.1 {a maximum absent from the limits and present in the datasheet} -body {
    gaiter::limits::compare $detector [unlocked clock_start max] {level_shifter}
} -result {{row clock_start: maximum is absent in the limits and 50 in the datasheet}}

test limits-3.2 {a maximum present in the limits and absent from the datasheet} -body {
    set datasheet $detector
    dict unset datasheet parameters clock_start spec first_edge_ms maximum
    gaiter::limits::compare $datasheet $limits {level_shifter}
} -result {{row clock_start: maximum is 50 in the limits and absent in the datasheet}}

test limits-3.3 {a minimum absent from the limits and present in the datasheet} -body {
    gaiter::limits::compare $detector [unlocked lpf_fast_cutoff min] {level_shifter}
} -result {{row lpf_fast_cutoff: minimum is absent in the limits and 66.7 in the datasheet}}

test limits-3.4 {a minimum present in the limits and absent from the datasheet} -body {
    set datasheet $detector
    dict unset datasheet parameters lpf_fast_cutoff spec fc_fast_hz minimum
    gaiter::limits::compare $datasheet $limits {level_shifter}
} -result {{row lpf_fast_cutoff: minimum is 66.7 in the limits and absent in the datasheet}}

cleanupTests
