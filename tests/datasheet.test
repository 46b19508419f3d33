package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source [file join [file dirname $tests] lib gaiter datasheet.tcl]

set fixtures [file join $tests fixtures cace]
set case [file join $tests cases datasheet lpf.yaml]
set variants {}

# returns the error code and message of a script that must fail
proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

# writes a copy of the case with each regsub pattern replaced
proc variant {file args} {
    set channel [open $::case r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "variant $file: no match for $pattern"
        }
    }
    set path [file join [temporaryDirectory] $file]
    lappend ::variants $path
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

test datasheet-1.1 {both public datasheets load} -body {
    lmap file {sky130_ef_ip__biasgen.yaml sky130_ef_ip__power_on_reset.yaml} {
        dict get [gaiter::datasheet::load [file join $fixtures $file]] name
    }
} -result {sky130_ef_ip__biasgen3 sky130_ef_ip__power_on_reset}

test datasheet-1.2 {limits in both forms} -setup {
    set biasgen [gaiter::datasheet::load [file join $fixtures sky130_ef_ip__biasgen.yaml]]
    set reset [gaiter::datasheet::load [file join $fixtures sky130_ef_ip__power_on_reset.yaml]]
    set lpf [gaiter::datasheet::load $case]
} -body {
    list \
        [gaiter::datasheet::limit $biasgen magic_drc drc_errors maximum] \
        [gaiter::datasheet::limit $biasgen magic_area area maximum] \
        [gaiter::datasheet::limit $reset tran_params V_thp minimum] \
        [gaiter::datasheet::limit $lpf lpf fc_fast_hz minimum] \
        [gaiter::datasheet::limit $lpf lpf fc_slow_hz maximum] \
        [gaiter::datasheet::limit $lpf lpf fc_slow_hz typical]
} -result {0 any 2.4 66.7 15 any}

test datasheet-1.3 {absent limit names parameter and figure} -setup {
    set lpf [gaiter::datasheet::load $case]
} -body {
    list [refusal {gaiter::datasheet::limit $lpf lpf fc_fast_hz typical}] \
        [refusal {gaiter::datasheet::limit $lpf lpf gain maximum}]
} -result [list \
    {{GAITER DATASHEET} {parameter lpf, figure fc_fast_hz has no typical limit}} \
    {{GAITER DATASHEET} {parameter lpf, figure gain has no maximum limit}}]

test datasheet-1.4 {conditions come from the parameter, then the defaults} -setup {
    set reset [gaiter::datasheet::load [file join $fixtures sky130_ef_ip__power_on_reset.yaml]]
    set lpf [gaiter::datasheet::load $case]
} -body {
    list \
        [gaiter::datasheet::condition $reset hysteresis Tsim] \
        [gaiter::datasheet::condition $reset tran_params Tsim] \
        [gaiter::datasheet::condition $lpf lpf vdd] \
        [gaiter::datasheet::condition $lpf lpf temperature]
} -result {9 60 0.9 27}

test datasheet-1.5 {absent or non-numeric condition} -setup {
    set lpf [gaiter::datasheet::load $case]
} -body {
    list [refusal {gaiter::datasheet::condition $lpf lpf vddh}] \
        [refusal {gaiter::datasheet::condition $lpf lpf corner}]
} -result [list \
    {{GAITER DATASHEET} {condition vddh of parameter lpf: no typical value in the parameter's conditions or in default_conditions}} \
    {{GAITER DATASHEET} {condition corner of parameter lpf: typical value "tt" is not a number}}]

test datasheet-2.1 {missing file} -body {
    set path [file join [temporaryDirectory] absent.yaml]
    lassign [refusal {gaiter::datasheet::load $path}] code message
    list $code [string match "$path: cannot read the file: *" $message]
} -result {{GAITER DATASHEET} 1}

test datasheet-2.2 {garbled YAML} -body {
    set path [variant garbled.yaml {^description: .*$} {description: "never closed}]
    lassign [refusal {gaiter::datasheet::load $path}] code message
    list $code [string match "$path: the YAML does not parse: *" $message]
} -result {{GAITER DATASHEET} 1}

test datasheet-2.3 {top level is a list} -body {
    set path [makeFile "- name: lpf_case\n- PDK: sky130A" list.yaml]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] list.yaml]: the top level is not a mapping"]

test datasheet-2.4 {missing name} -body {
    set path [variant no_name.yaml {^name: .*$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_name.yaml]: missing key name"]

test datasheet-2.5 {missing PDK} -body {
    set path [variant no_pdk.yaml {^PDK: .*$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_pdk.yaml]: missing key PDK"]

test datasheet-2.6 {missing cace_format} -body {
    set path [variant no_format.yaml {^cace_format: .*$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_format.yaml]: missing key cace_format"]

test datasheet-2.7 {missing parameters} -body {
    set path [variant no_parameters.yaml {^parameters:$} {outputs:}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_parameters.yaml]: missing key parameters"]

test datasheet-2.8 {cace_format other than 5.x} -body {
    set path [variant old_format.yaml {^cace_format: .*$} {cace_format: 4.0}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] old_format.yaml]: cace_format is \"4.0\", not 5.x"]

test datasheet-2.9 {empty parameters} -body {
    set path [makeFile "name: lpf_case\nPDK: sky130A\ncace_format: 5.2\nparameters:\n" empty.yaml]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] empty.yaml]: parameters is empty"]

test datasheet-2.10 {non-numeric limit given as value} -body {
    set path [variant word_limit.yaml {^          value: 150$} {          value: lots}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] word_limit.yaml]: parameters lpf spec fc_fast_hz maximum is \"lots\", neither a number nor any"]

test datasheet-2.11 {non-numeric bare limit} -body {
    set path [variant bare_limit.yaml {^        minimum: 6.67$} {        minimum: 6.67 Hz}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] bare_limit.yaml]: parameters lpf spec fc_slow_hz minimum is \"6.67 Hz\", neither a number nor any"]

test datasheet-2.12 {PDK not under PDK_ROOT} -body {
    set path [variant nokit.yaml {^PDK: .*$} {PDK: nokit}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] nokit.yaml]: PDK \"nokit\" is not a folder under $env(PDK_ROOT)"]

test datasheet-2.13 {PDK_ROOT unset} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal {gaiter::datasheet::load $case}
} -cleanup {
    set env(PDK_ROOT) $saved
} -result [list {GAITER DATASHEET} "$case: PDK sky130A cannot be checked, because PDK_ROOT is not set"]

file delete {*}$variants
cleanupTests
