package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source -encoding utf-8 [file join [file dirname $tests] lib gaiter datasheet.tcl]

set fixtures [file join $tests fixtures cace]
set cases [file join $tests cases datasheet]
set case [file join $cases lpf.yaml]
set detector [file join [file dirname $tests] cace flicker_detector.yaml]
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
    garble $::case $file {*}$args
}

# the same for any case, where a replacement may hold \n
proc garble {source file args} {
    set channel [open $source r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        set replacement [string map [list {\n} \n] $replacement]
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

test datasheet-2.6 {a missing cace_format reads as 5.2, as in CACE 2.13} -body {
    set path [variant no_format.yaml {^cace_format: .*$} {}]
    set datasheet [gaiter::datasheet::load $path]
    list [dict get $datasheet cace_format] [dict keys [gaiter::datasheet::parameters $datasheet]]
} -result {5.2 lpf}

test datasheet-2.6.1 {a cace_format with no value fails} -body {
    set path [variant empty_format.yaml {^cace_format: .*$} {cace_format:}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] empty_format.yaml]: cace_format has no value"]

test datasheet-2.7 {missing parameters} -body {
    set path [variant no_parameters.yaml {^parameters:$} {outputs:}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_parameters.yaml]: missing key parameters"]

test datasheet-2.8 {cace_format other than 5.x} -body {
    set path [variant old_format.yaml {^cace_format: .*$} {cace_format: 4.0}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] old_format.yaml]: cace_format is \"4.0\", not 5.x"]

test datasheet-2.9 {empty parameters} -body {
    set path [makeFile "name: lpf_case\ndescription: d\nPDK: sky130A\ncace_format: 5.2\npaths: {root: .}\nparameters:\n" empty.yaml]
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

test datasheet-2.14 {parameters given as a list} -body {
    set path [makeFile "name: lpf_case\ndescription: d\nPDK: sky130A\ncace_format: 5.2\npaths: {root: .}\nparameters: \[lpf, lpf_slow\]\n" list_parameters.yaml]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] list_parameters.yaml]: parameters is not a mapping"]

test datasheet-2.15 {parameters given as an empty flow mapping} -body {
    set path [makeFile "name: lpf_case\ndescription: d\nPDK: sky130A\ncace_format: 5.2\npaths: {root: .}\nparameters: {}\n" flow_parameters.yaml]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] flow_parameters.yaml]: parameters is empty"]

test datasheet-2.15.1 {missing description, which CACE 2.13 requires} -body {
    set path [variant no_description.yaml {^description: .*$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_description.yaml]: missing key description"]

test datasheet-2.15.2 {missing paths, which CACE 2.13 requires} -body {
    set path [variant no_paths.yaml {^paths:$} {} {^  root: \.$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] no_paths.yaml]: missing key paths"]

test datasheet-2.15.3 {a description with no value and empty paths load, as CACE 2.13 asks only for the keys} -body {
    set path [variant bare_keys.yaml {^description: .*$} {description:} {^paths:$} {paths: {}} {^  root: \.$} {}]
    set datasheet [gaiter::datasheet::load $path]
    list [dict get $datasheet description] [dict get $datasheet paths] [dict keys [dict get $datasheet parameters]]
} -result {{} {} lpf}

test datasheet-2.15.4 {paths that are not a mapping fail, as CACE 2.13 looks up its root in them} -body {
    set path [variant list_paths.yaml {^paths:$} {paths: [.]} {^  root: \.$} {}]
    refusal {gaiter::datasheet::load $path}
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] list_paths.yaml]: paths is not a mapping"]

test datasheet-2.16 {the public datasheets give each parameter in order} -body {
    lmap file {sky130_ef_ip__biasgen.yaml sky130_ef_ip__power_on_reset.yaml} {
        dict keys [gaiter::datasheet::parameters [gaiter::datasheet::load [file join $fixtures $file]]]
    }
} -result {{magic_area magic_drc netgen_lvs klayout_drc_full} {tran_params tran_plot hysteresis hyst_tran_plot Vglitch magic_area magic_drc netgen_lvs klayout_drc_full}}

# the parameters of one case
proc described {file} {
    gaiter::datasheet::parameters [gaiter::datasheet::load [file join $::cases $file]]
}

test datasheet-3.1 {a figure with no limits, and an empty spec named by the variables} -body {
    set parameters [described empty_figure.yaml]
    list [dict get $parameters cutoff spec] \
        [dict get $parameters cutoff_unnamed variables] \
        [dict get $parameters cutoff_unnamed spec]
} -result {{fc_hz {minimum {} typical {} maximum {} unit Hz} gain_db {minimum {} typical {} maximum {} unit {}}} {- fc_hz} {fc_hz {minimum {} typical {} maximum {} unit {}}}}

test datasheet-3.2 {limits directly under spec take the figure of the one variable, or the parameter} -setup {
    set flat [gaiter::datasheet::load [file join $cases flat_spec.yaml]]
} -body {
    set parameters [gaiter::datasheet::parameters $flat]
    list [dict get $parameters hysteresis spec] [dict get $parameters settling spec] \
        [gaiter::datasheet::limit $flat hysteresis hyst_v minimum] \
        [gaiter::datasheet::limit $flat settling settling maximum]
} -result {{hyst_v {minimum 0.1 typical 0.2 maximum 0.3 unit V}} {settling {minimum {} typical {} maximum 5 unit ms}} 0.1 5}

test datasheet-3.3 {conditions given as words} -body {
    set conditions [dict get [described string_conditions.yaml] cutoff conditions]
    list [dict get $conditions corner] [dict get $conditions mode values] [dict get $conditions mode typical]
} -result {{values {tt ss ff} typical tt unit {} description {process corner}} {sleep run boost} run}

test datasheet-3.4 {enumerate keeps its order and gains a typical that it lacks} -body {
    set conditions [dict get [described enumerate.yaml] cutoff conditions]
    dict map {name body} $conditions {
        list [dict get $body values] [dict get $body typical]
    }
} -result {vdd {{0.9 1.0 1.1} 1} load {{1e5 1e3 1e6} 1e5} temperature {{70 0 27} {}}}

test datasheet-3.5 {linear steps add the stepsize, 1 when not given, and stop at the maximum} -body {
    set conditions [dict get [described step.yaml] cutoff conditions]
    lmap name {vdd temperature stages} {
        dict get $conditions $name values
    }
} -result {{0.9 1 1.1} {27 0 30 60 70} {1 2 3 4}}

test datasheet-3.6 {logarithmic steps multiply by the stepsize, 2 when not given, and stop at the maximum} -body {
    set conditions [dict get [described step.yaml] cutoff conditions]
    lmap name {frequency current} {
        dict get $conditions $name values
    }
} -result {{10 100 1000} {1e-12 2e-12 4e-12 8e-12 10e-12}}

test datasheet-3.7 {parameters of other tools are listed and skipped} -body {
    dict map {name parameter} [described other_tools.yaml] {
        list [dict get $parameter tool] [dict get $parameter template] [dict get $parameter skip]
    }
} -result {cutoff {ngspice lpf.sp {}} area {magic_area {} {tool magic_area is not run by gaiter}} drc {klayout_drc {} {tool klayout_drc is not run by gaiter}} lvs {netgen_lvs {} {tool netgen_lvs is not run by gaiter}} untemplated {ngspice {} {tool ngspice has no template}}}

test datasheet-3.8 {a limit with fail: false is not judged, and a typical is never judged} -body {
    dict get [described limit_keys.yaml] current spec
} -result {idd_na {minimum {} typical 50 maximum 100 unit nA}}

test datasheet-3.9 {an own entry narrower than the default replaces its values and keeps its unit} -body {
    set conditions [dict get [described replace.yaml] narrow conditions]
    list [dict keys $conditions] [dict get $conditions vdd] [dict get $conditions temperature values]
} -result {{vdd corner temperature amp} {values 0.9 typical 0.9 unit V description supply} {0 27 70}}

test datasheet-3.10 {an own entry wider than the default replaces its values and keeps its unit} -body {
    set conditions [dict get [described replace.yaml] wide conditions]
    list [dict keys $conditions] [dict get $conditions vdd values] [dict get $conditions corner] \
        [dict get $conditions temperature]
} -result {{vdd corner temperature} {0.9 1.0 1.1} {values {tt ss ff} typical tt unit {} description {process corner}} {values {-40 85} typical {} unit °C description {}}}

test datasheet-3.11 {the detector's parameters in datasheet order} -body {
    dict keys [gaiter::datasheet::parameters [gaiter::datasheet::load $detector]]
} -result {clock_edges clock_edges_mismatch clock_start detector_current detector_area lpf_fast_cutoff lpf_slow_cutoff bias_sink_current clock_edges_055 clock_edges_shallow clock_edges_deep clock_edges_wide_temp}

test datasheet-3.12 {the detector's fast filter cut-off} -body {
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $detector]] lpf_fast_cutoff
} -result [list display {Fast filter cut-off} description {cut-off of the fast filter at the typical corner} \
    tool ngspice template lpf.sp variables fc_fast_hz skip {} \
    conditions [list \
        vdd {values 1.0 typical 1.0 unit V description {1 V rail}} \
        vddh {values 3.3 typical 3.3 unit V description {3.3 V domain of the level shifter}} \
        temperature {values 27 typical 27 unit °C description {ambient temperature}} \
        corner {values tt typical tt unit {} description {process corner}} \
        vin {values 0.5 typical 0.5 unit V description {DC level of the light receiver output}} \
        amp {values 0.05 typical 0.05 unit V description {flicker amplitude on the receiver output}} \
        iu {values 6e-12 typical 6e-12 unit A description {current of each filter sink, the typical value of bias_sink_current}}] \
    spec {fc_fast_hz {minimum 66.7 typical 100 maximum 150 unit Hz}}]

test datasheet-3.13 {the detector's sink current takes every default condition} -body {
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $detector]] bias_sink_current
} -result [list display {Filter sink current} \
    description {current of each filter sink from flicker_bias, after a vdd ramp from 0 V in 1 ms} \
    tool ngspice template bias.sp variables iu_pa skip {} \
    conditions [list \
        vdd {values {0.9 1.0 1.1} typical 1.0 unit V description {1 V rail}} \
        vddh {values 3.3 typical 3.3 unit V description {3.3 V domain of the level shifter}} \
        temperature {values {0 27 70} typical 27 unit °C description {ambient temperature}} \
        corner {values {tt ss ff sf fs} typical tt unit {} description {process corner}} \
        vin {values 0.5 typical 0.5 unit V description {DC level of the light receiver output}} \
        amp {values 0.05 typical 0.05 unit V description {flicker amplitude on the receiver output}}] \
    spec {iu_pa {minimum {} typical 6 maximum {} unit pA}}]

test datasheet-3.14 {the detector's area is listed and skipped} -body {
    set area [dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $detector]] detector_area]
    list [dict keys $area] [dict get $area tool] [dict get $area template] [dict get $area skip] [dict get $area spec]
} -result {{display description tool template variables skip conditions spec} magic_area {} {tool magic_area is not run by gaiter} {area {minimum {} typical {} maximum 50000 unit µm²}}}

test datasheet-3.15 {an own entry with no typical value counts its first value} -setup {
    set datasheet [gaiter::datasheet::load $detector]
} -body {
    list [gaiter::datasheet::condition $datasheet clock_edges_wide_temp temperature] \
        [gaiter::datasheet::condition $datasheet clock_edges temperature]
} -result {-40 27}

test datasheet-3.16 {the reset datasheet's plot, its parameter unit and its corner in words} -body {
    set parameters [gaiter::datasheet::parameters [gaiter::datasheet::load [file join $fixtures sky130_ef_ip__power_on_reset.yaml]]]
    list [dict keys [dict get $parameters tran_plot spec]] \
        [dict get $parameters hysteresis spec] \
        [dict get $parameters hysteresis conditions corner values] \
        [dict get $parameters hysteresis conditions CLb]
} -result {{time Avdd Dvdd vbg por porb porb_h0} {hyst {minimum 0.1 typical 0.2 maximum 0.3 unit V}} {ss tt ff} {values 200 typical {} unit fF description {estimated digital buffers load seen by por & porb signals}}}

test datasheet-3.17 {a step may give 1000 values} -body {
    set path [garble [file join $cases step.yaml] most_steps.yaml {^    maximum: 4$} {    maximum: 1000}]
    set values [dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $path]] cutoff conditions stages values]
    list [llength $values] [lrange $values end-1 end]
} -result {1000 {999 1000}}

test datasheet-3.18 {a typical equal by value to the minimum is one value} -body {
    set path [garble [file join $cases replace.yaml] same_typical.yaml {^    typical: 1.0$} {    typical: "0.90"}]
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $path]] wide conditions vdd
} -result {values {0.9 1.1} typical 0.90 unit V description supply}

test datasheet-3.19 {a step whose ends are equal gives one value} -body {
    set path [garble [file join $cases step.yaml] equal_ends.yaml {^    maximum: 1000$} {    maximum: 10.0}]
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $path]] cutoff conditions frequency values
} -result 10

test datasheet-3.20 {a parameter and conditions named on, off, yes and 1 load as text when quoted} -body {
    set parameters [described text_names.yaml]
    list [dict keys $parameters] [dict keys [dict get $parameters on conditions]] \
        [dict get $parameters on conditions off values]
} -result {on {yes 1 off} 0}

# each garbled shape names its key
foreach {number file pattern replacement reason} {
    1  empty_figure.yaml {^      fc_hz: \{unit: Hz\}$} {      fc_hz: [Hz]}
        {parameters cutoff spec fc_hz is not a mapping}
    2  empty_figure.yaml {^      gain_db: \{\}$} {      gain_db: {units: dB}}
        {parameters cutoff spec gain_db units is not a CACE 2.13 figure key}
    3  empty_figure.yaml {^    spec: \{\}$} {    spec: [fc_hz]}
        {parameters cutoff_unnamed spec is not a mapping}
    4  flat_spec.yaml {^        variables: \[null, hyst_v\]$} {        variables: [hyst_v, hyst_low_v]}
        {parameters hysteresis spec gives its limits directly, and tool ngspice variables names 2 figures, so the figure is not known}
    5  flat_spec.yaml {^      minimum: 0.1$} {      minimum: 0.1\n      gain_db: {unit: dB}}
        {parameters hysteresis spec gives its limits directly, so gain_db cannot be a figure}
    6  flat_spec.yaml {^      minimum: 0.1$} {      minimum: 0.1 V}
        {parameters hysteresis spec minimum is "0.1 V", neither a number nor any}
    7  string_conditions.yaml {^    enumerate: \[ss, ff\]$} {    enumerate: ss ff}
        {default_conditions corner enumerate is not a list}
    8  string_conditions.yaml {^    typical: run$} {    typical: [run]}
        {default_conditions mode typical is not a single value}
    9  string_conditions.yaml {^    minimum: sleep$} {    minimum: sleep\n    step: linear}
        {default_conditions mode minimum is "sleep", not a number, and the condition is stepped}
    10 enumerate.yaml {^    enumerate: \[0.9, 1.0, 1.1\]$} {    enumerate: 3}
        {default_conditions vdd enumerate is not a list}
    11 enumerate.yaml {^    enumerate: \[0.9, 1.0, 1.1\]$} {    enumerate: []}
        {default_conditions vdd enumerate is empty}
    12 enumerate.yaml {^    enumerate: \[0.9, 1.0, 1.1\]$} {    enumerate: [0.9, [1.0, 1.1]]}
        {default_conditions vdd enumerate item 2 is not a single value}
    13 enumerate.yaml {^    enumerate: \[70, 0, 27\]$} {    enumerate: [70, 0, 27]\n    minimum: 0}
        {default_conditions temperature gives both enumerate and minimum}
    14 step.yaml {^    step: linear$} {    step: sideways}
        {default_conditions vdd step is "sideways", neither linear nor logarithmic}
    15 step.yaml {^    stepsize: 0.1$} {    stepsize: 0}
        {default_conditions vdd stepsize is "0", and a linear step needs it above zero}
    16 step.yaml {^    stepsize: 0.1$} {    stepsize: -0.1}
        {default_conditions vdd stepsize is "-0.1", and a linear step needs it above zero}
    17 step.yaml {^    minimum: 10$} {    minimum: 0}
        {default_conditions frequency minimum is "0", and a logarithmic step needs it above zero}
    18 step.yaml {^    minimum: 1e-12$} {    minimum: -1e-12}
        {default_conditions current minimum is "-1e-12", and a logarithmic step needs it above zero}
    19 step.yaml {^    stepsize: 10$} {    stepsize: 1}
        {default_conditions frequency stepsize is "1", and a logarithmic step needs it above 1}
    20 step.yaml {^    maximum: 4$} {}
        {default_conditions stages steps with no maximum}
    21 step.yaml {^    maximum: 4$} {    maximum: 0.5}
        {default_conditions stages maximum is below its minimum}
    22 step.yaml {^    maximum: 4$} {    maximum: 1001}
        {default_conditions stages steps to more than 1000 values}
    23 step.yaml {^    step: logarithmic$} {}
        {default_conditions frequency gives a stepsize but no step}
    24 step.yaml {^    step: linear$} {    steps: linear}
        {default_conditions vdd steps is not a CACE 2.13 condition key}
    25 other_tools.yaml {^      magic_area$} {      [magic_area, magic_drc]}
        {parameters area tool is neither a name nor a mapping of one tool}
    26 other_tools.yaml {^        script: run_lvs.tcl$} {        script: run_lvs.tcl\n      magic_drc: {}}
        {parameters lvs tool names more than one tool}
    27 other_tools.yaml {^    tool:$} {    plot:}
        {parameters cutoff has no tool}
    28 other_tools.yaml {^        variables: \[fc_hz\]$} {        variables: fc_hz}
        {parameters cutoff tool ngspice variables is not a list}
    29 limit_keys.yaml {^          calculation: maximum$} {          calculation: average}
        {parameters current spec idd_na maximum calculation is "average", and gaiter applies only maximum}
    30 limit_keys.yaml {^          limit: below$} {          limit: above}
        {parameters current spec idd_na maximum limit is "above", and gaiter applies only below}
    31 limit_keys.yaml {^          fail: true$} {          fail: maybe}
        {parameters current spec idd_na maximum fail is "maybe", neither true nor false}
    32 limit_keys.yaml {^(          value: 50\n          fail:) false$} {\1 true}
        {parameters current spec idd_na typical fail is true, and gaiter judges no run by its typical value}
    33 limit_keys.yaml {^          value: 10$} {          value: 10\n          margin: 2}
        {parameters current spec idd_na minimum margin is not a CACE 2.13 limit key}
    34 limit_keys.yaml {^          value: 100$} {}
        {parameters current spec idd_na maximum has no value}
    35 limit_keys.yaml {^  current:$} {  current:\n    plots: {}}
        {parameters current plots is not a CACE 2.13 parameter key}
    36 cace_keys.yaml {^foundry: SkyWater$} {foundry: SkyWater\nfoundries: none}
        {foundries is not a CACE 2.13 datasheet key}
    37 cace_keys.yaml {^  license: Apache 2.0$} {  licence: Apache 2.0}
        {authorship licence is not a CACE 2.13 authorship key}
    38 cace_keys.yaml {^  simulation: simulation$} {  simulations: simulation}
        {paths simulations is not a CACE 2.13 paths key}
    39 cace_keys.yaml {^    repository: (.*)$} {    repo: \1}
        {dependencies 0 repo is not a CACE 2.13 dependency key}
    40 cace_keys.yaml {^    Vmax: vdd$} {    vmax: vdd}
        {pins out vmax is not a CACE 2.13 pin key}
    41 cace_keys.yaml {^    note: the rail of the detector$} {    notes: the rail of the detector}
        {default_conditions vdd notes is not a CACE 2.13 condition key}
    42 cace_keys.yaml {^    status: active$} {    state: active}
        {parameters cutoff state is not a CACE 2.13 parameter key}
    43 cace_keys.yaml {^        spiceinit_path: null$} {        spiceinit: null}
        {parameters cutoff tool ngspice spiceinit is not a CACE 2.13 ngspice setting key}
    44 cace_keys.yaml {^        gds_flatten: false$} {        flatten: false}
        {parameters drc tool magic_drc flatten is not a CACE 2.13 magic_drc setting key}
    45 cace_keys.yaml {^        legend: false$} {        key: false}
        {parameters cutoff plot cutoff_vdd key is not a CACE 2.13 plot key}
    46 cace_keys.yaml {^        display: Cut-off$} {        label: Cut-off}
        {parameters cutoff variables fc_hz label is not a CACE 2.13 variable key}
    47 cace_keys.yaml {^      magic_area:$} {      magic_areas:}
        {parameters area tool magic_areas is not a CACE 2.13 tool}
    48 cace_keys.yaml {^cace_format: 5.2$} {cace_format: "5.2"}
        {cace_format is the text "5.2", and CACE 2.13 reads it as a number}
    49 cace_keys.yaml {^        description: the -3 dB frequency$} {        descriptions: the -3 dB frequency}
        {parameters cutoff spec fc_hz descriptions is not a CACE 2.13 figure key}
    50 text_names.yaml {^  "on":$} {  on:}
        {parameters true is a name that YAML 1.1 does not read as text, so quote it}
    51 text_names.yaml {^  "yes":$} {  yes:}
        {default_conditions true is a name that YAML 1.1 does not read as text, so quote it}
    52 text_names.yaml {^  "1":$} {  1:}
        {default_conditions 1 is a name that YAML 1.1 does not read as text, so quote it}
    53 text_names.yaml {^  "1":$} {  ~:}
        {default_conditions null is a name that YAML 1.1 does not read as text, so quote it}
    54 text_names.yaml {^      "off":$} {      off:}
        {parameters on conditions false is a name that YAML 1.1 does not read as text, so quote it}
    55 text_names.yaml {^  "1":$} {  1.5:}
        {default_conditions 1.5 is a name that YAML 1.1 does not read as text, so quote it}
} {
    test datasheet-4.$number "refused: $reason" -body {
        set path [garble [file join $cases $file] garbled_$number.yaml $pattern $replacement]
        string map [list $path CASE] [refusal {gaiter::datasheet::load $path}]
    } -result [list {GAITER DATASHEET} "CASE: $reason"]
}

test datasheet-5.1 {the table of stepped conditions} -body {
    gaiter::datasheet::table [gaiter::datasheet::load [file join $cases step.yaml]]
} -result [join {
    {parameter  figure  minimum  typical  maximum  unit  conditions}
    {cutoff     fc_hz   -        -        150      Hz    vdd=0.9,1*,1.1 temperature=27*,0,30,60,70 stages=1*,2,3,4 frequency=10*,100,1000 current=1e-12*,2e-12,4e-12,8e-12,10e-12}
} \n]

test datasheet-5.2 {the table lists skipped parameters with their reason} -body {
    gaiter::datasheet::table [gaiter::datasheet::load [file join $cases other_tools.yaml]]
} -result [join {
    {parameter    figure      minimum  typical  maximum  unit  conditions}
    {cutoff       fc_hz       66.7     -        -        Hz}
    {area         area        -        -        50000    µm²}
    {drc          drc_errors  -        -        0        -}
    {lvs          lvs_errors  -        -        0        -}
    {untemplated  fc_hz       -        -        150      -}
    {}
    {area: skipped, tool magic_area is not run by gaiter}
    {drc: skipped, tool klayout_drc is not run by gaiter}
    {lvs: skipped, tool netgen_lvs is not run by gaiter}
    {untemplated: skipped, tool ngspice has no template}
} \n]

test datasheet-5.3 {the table brackets a limit that is not judged, and marks the first value when there is no typical} -body {
    list [lindex [split [gaiter::datasheet::table [gaiter::datasheet::load [file join $cases limit_keys.yaml]]] \n] 1] \
        [lindex [split [gaiter::datasheet::table [gaiter::datasheet::load [file join $cases enumerate.yaml]]] \n] 1]
} -result {{current    idd_na  (10)     50       100      nA} {cutoff     fc_hz   -        -        150      Hz    vdd=0.9,1.0*,1.1 load=1e5*,1e3,1e6 temperature=70*,0,27}}

test datasheet-5.5 {every key that CACE 2.13 reads loads, and a parameter whose status is skip is listed and not run} -body {
    set parameters [gaiter::datasheet::parameters [gaiter::datasheet::load [file join $cases cace_keys.yaml]]]
    list [dict get $parameters cutoff skip] [dict get $parameters skipped skip] [dict get $parameters drc skip] \
        [lindex [split [gaiter::datasheet::table [gaiter::datasheet::load [file join $cases cace_keys.yaml]]] \n] end-7]
} -result {{} {its status is skip} {tool magic_drc is not run by gaiter} {skipped: skipped, its status is skip}}

test datasheet-5.6 {a status other than skip runs} -body {
    set path [garble [file join $cases cace_keys.yaml] other_status.yaml {^    status: skip$} {    status: active}]
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $path]] skipped skip
} -result {}

test datasheet-5.4 {a parameter with no figure still has a line} -body {
    set path [garble [file join $cases empty_figure.yaml] no_figure.yaml {^        variables: \[null, fc_hz\]$} {        variables: [null]}]
    lindex [split [gaiter::datasheet::table [gaiter::datasheet::load $path]] \n] end
} -result {cutoff_unnamed  -        -        -        -        -}

# One line a node of PyYAML's safe_load, the loader of CACE 2.13, with
# its path, its Python type and its value as Python prints it, or its
# length for a mapping or a list. A key is written as gaiter holds it, and
# the line of a mapping ends with the keys that are not text.
set listing {
import datetime
import sys
import yaml

def escape(text):
    return text.replace("\\", "\\\\").replace("\n", "\\n").replace("\t", "\\t")

def key_text(key):
    if key is None:
        return ""
    if isinstance(key, bool):
        return "true" if key else "false"
    if isinstance(key, float):
        return repr(key)
    if isinstance(key, (datetime.date, datetime.datetime)):
        return key.isoformat()
    return str(key)

def walk(node, path):
    if isinstance(node, dict):
        others = "".join(f"\t{escape(key_text(key))}" for key in node if not isinstance(key, str))
        print(f"{path}\tdict\t{len(node)}{others}")
        for key, value in node.items():
            walk(value, f"{path}/{escape(key_text(key))}")
    elif isinstance(node, list):
        print(f"{path}\tlist\t{len(node)}")
        for index, value in enumerate(node):
            walk(value, f"{path}/{index}")
    elif isinstance(node, float):
        print(f"{path}\tfloat\t{node!r}")
    elif isinstance(node, str):
        print(f"{path}\tstr\t{escape(node)}")
    else:
        print(f"{path}\t{type(node).__name__}\t{node}")

sys.stdout.reconfigure(encoding="utf-8")
with open(sys.argv[1], encoding="utf-8") as stream:
    walk(yaml.safe_load(stream), "")
}

proc pyyaml_listing {path} {
    set channel [open |[list python3 -c $::listing $path] r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# the same listing of the tree that gaiter reads
proc gaiter_listing {node path} {
    lassign $node type value others
    set escaped [string map [list \\ \\\\ \n \\n \t \\t] $value]
    switch -- $type {
        mapping {
            set text "$path\tdict\t[dict size $value]"
            foreach key $others {
                append text \t[string map [list \\ \\\\ \n \\n \t \\t] $key]
            }
            append text \n
            dict for {key child} $value {
                append text [gaiter_listing $child $path/[string map [list \\ \\\\ \n \\n \t \\t] $key]]
            }
            return $text
        }
        sequence {
            set text "$path\tlist\t[llength $value]\n"
            set index 0
            foreach child $value {
                append text [gaiter_listing $child $path/$index]
                incr index
            }
            return $text
        }
        string {return "$path\tstr\t$escaped\n"}
        bool {return "$path\tbool\t[string totitle $value]\n"}
        null {return "$path\tNoneType\tNone\n"}
        timestamp {return "$path\tdate\t$value\n"}
        default {return "$path\t$type\t$escaped\n"}
    }
}

set number 0
foreach path [lsort [glob -directory $cases *.yaml]] {
    test datasheet-6.[incr number] "gaiter reads [file tail $path] into the tree of PyYAML's safe_load" -body {
        set expected [pyyaml_listing $path]
        set read [gaiter_listing [gaiter::files::read_yaml $path] ""]
        expr {$read eq $expected ? "equal" : "gaiter:\n$read\nPyYAML:\n$expected"}
    } -result equal
}

test datasheet-6.20 {the bus condition is b without its bit slice, and binary, octal and hexadecimal values load as CACE reads them} -body {
    set datasheet [gaiter::datasheet::load [file join $cases bus_condition.yaml]]
    set conditions [dict get [gaiter::datasheet::parameters $datasheet] trimmed conditions]
    list [dict get $datasheet default_conditions {b[7:0]}] [dict keys $conditions] [dict get $conditions b]
} -result {{description {trim code} minimum 0 typical 31 maximum 255} {b vdd {sel[x]}} {values {0 31 255} typical 31 unit {} description {trim code}}}

test datasheet-6.20.1 {a parameter's own b[3:0] replaces the values of the default b[7:0] and keeps its description} -body {
    dict get [described bus_condition.yaml] narrowed conditions b
} -result {values {7 0 15} typical 7 unit {} description {trim code}}

test datasheet-6.20.2 {of two entries that are one condition to CACE, the later replaces the earlier whole} -body {
    set path [garble [file join $cases bus_condition.yaml] two_slices.yaml {^  vdd:$} {  b[3:0]:\n    typical: 5\n  vdd:}]
    dict get [gaiter::datasheet::parameters [gaiter::datasheet::load $path]] trimmed conditions b
} -result {values 5 typical 5 unit {} description {}}

test datasheet-6.20.3 {a slice of other than digits and colons, or one not at the start of a name, is part of the name} -body {
    lmap name {b {b[7:0]} {b[3]} {b[7:0]x} {b[x]} {b[-1]} {b[]} {[7:0]} {b[ 7:0]}} {
        gaiter::datasheet::condition_name $name
    }
} -result {b b b b {b[x]} {b[-1]} {b[]} {[7:0]} {b[ 7:0]}}

test datasheet-6.20.4 {the typical value of a condition by its name in CACE} -setup {
    set datasheet [gaiter::datasheet::load [file join $cases bus_condition.yaml]]
} -body {
    list [gaiter::datasheet::condition $datasheet trimmed b] [gaiter::datasheet::condition $datasheet narrowed b] \
        [gaiter::datasheet::condition $datasheet trimmed {sel[x]}] \
        [refusal {gaiter::datasheet::condition $datasheet trimmed {b[7:0]}}]
} -result {31 7 0 {{GAITER DATASHEET} {condition b[7:0] of parameter trimmed: no typical value in the parameter's conditions or in default_conditions}}}

test datasheet-6.20.5 {the table shows the bus condition as b} -body {
    lrange [split [gaiter::datasheet::table [gaiter::datasheet::load [file join $cases bus_condition.yaml]]] \n] 1 end
} -result [list \
    {trimmed    out_v   0.1      -        -        V     b=0,31*,255 vdd=1.0* sel[x]=0*,1} \
    {narrowed   out_v   0.1      -        -        V     b=7*,0,15 vdd=1.0* sel[x]=0*,1}]

test datasheet-6.21 {quoted and unquoted numbers and a UTF-8 unit} -body {
    set conditions [dict get [gaiter::datasheet::parameters [gaiter::datasheet::load [file join $cases number_forms.yaml]]] level conditions]
    list [dict get $conditions temperature values] [dict get $conditions temperature unit] \
        [dict get $conditions iref values] [dict get $conditions iref unit] [dict get $conditions cload unit]
} -result {{-40 27 85.0 125} °C {0.001 1e-3 1.0e-3 1000.5 0.5} µA Ω}

test datasheet-6.22 {a key read by tcllib's YAML reader in another shape is read as PyYAML reads it} -body {
    set path [makeFile "name: x\nPDK: sky130A\ncace_format: 5.2\ndefault_conditions:\n  b\[7:0\]:\n    description: d\n    typical: 0b101\nparameters: {}\n" bracket.yaml]
    dict get [gaiter::files::plain [gaiter::files::read_yaml $path]] default_conditions
} -cleanup {
    removeFile bracket.yaml
} -result {{b[7:0]} {description d typical 5}}

test datasheet-6.23 {bytes that are not UTF-8 fail} -body {
    set path [file join [temporaryDirectory] latin.yaml]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "name: x\nunit: \xB0C\n"
    close $channel
    refusal {gaiter::datasheet::load $path}
} -cleanup {
    file delete $path
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] latin.yaml]: the file is not UTF-8 text"]

test datasheet-6.24 {a YAML value that PyYAML refuses fails as CACE would} -body {
    set path [makeFile "name: x\nvalue: =\n" refused.yaml]
    lindex [refusal {gaiter::datasheet::load $path}] 1
} -cleanup {
    removeFile refused.yaml
} -match glob -result "*/refused.yaml: the YAML does not parse: could not determine a constructor for the tag *"

test datasheet-6.25 {gaiter reads keys that are not text into the tree of PyYAML's safe_load} -body {
    set path [makeFile "on: 1\n\"off\": 2\n7: a\n1.5: b\n~: c\n2024-01-02: d\nnested:\n  yes: \[x\]\n  no: {0x1F: y}\n" keys.yaml]
    set expected [pyyaml_listing $path]
    set read [gaiter_listing [gaiter::files::read_yaml $path] ""]
    expr {$read eq $expected ? "equal" : "gaiter:\n$read\nPyYAML:\n$expected"}
} -cleanup {
    removeFile keys.yaml
} -result equal

test datasheet-6.26 {the reader lists the keys that are not text third, and the plain tree drops the list} -body {
    set path [makeFile "on: 1\n\"off\": 2\n7: a\nnested:\n  name: x\n" keys.yaml]
    set tree [gaiter::files::read_yaml $path]
    list [lindex $tree 2] [llength [dict get [lindex $tree 1] nested]] [gaiter::files::plain $tree]
} -cleanup {
    removeFile keys.yaml
} -result {{true 7} 2 {true 1 off 2 7 a nested {name x}}}

test datasheet-6.27 {an alias that refers to its own node fails in one line} -body {
    set path [makeFile "name: x\na: &a \[*a\]\n" own_alias.yaml]
    refusal {gaiter::datasheet::load $path}
} -cleanup {
    removeFile own_alias.yaml
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] own_alias.yaml]: an alias refers to its own node, so the tree has no end"]

test datasheet-6.28 {an alias to a mapping that holds it fails in one line} -body {
    set path [makeFile "name: x\na: &a {b: *a}\n" own_mapping.yaml]
    refusal {gaiter::datasheet::load $path}
} -cleanup {
    removeFile own_mapping.yaml
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] own_mapping.yaml]: an alias refers to its own node, so the tree has no end"]

test datasheet-6.29 {an alias to a node that does not hold it is read, twice} -body {
    set path [makeFile "a: &a \[1, 2\]\nb: *a\nc: \[*a\]\n" shared_alias.yaml]
    gaiter::files::plain [gaiter::files::read_yaml $path]
} -cleanup {
    removeFile shared_alias.yaml
} -result {a {1 2} b {1 2} c {{1 2}}}

test datasheet-6.30 {a YAML nested too deep for Python fails in one line} -body {
    set path [makeFile "a: [string repeat \[ 600][string repeat \] 600]\n" deep.yaml]
    refusal {gaiter::datasheet::load $path}
} -cleanup {
    removeFile deep.yaml
} -result [list {GAITER DATASHEET} "[file join [temporaryDirectory] deep.yaml]: the YAML nests too deep to read"]

file delete {*}$variants
cleanupTests
