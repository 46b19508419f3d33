package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
set cases [file join $tests cases cace]
foreach part {datasheet ngspice bench cace} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# the two filter figures of the fixture run, in the shape of
# gaiter::datasheet::parameters
proc filter {corners} {
    set conditions [dict create]
    foreach {name values} [list corner $corners temperature 27 vdd 1.0] {
        dict set conditions $name [dict create values $values typical [lindex $values 0] unit "" description ""]
    }
    dict create display "" description "" tool ngspice template lpf.sp variables fc_fast_hz skip "" \
        conditions $conditions \
        spec {fc_fast_hz {minimum 66.7 typical 100 maximum 150 unit Hz}}
}

set run [file join $cases runs RUN_fixture]
set simulations [file join $run parameters lpf_fast_cutoff]
set library /kit/sky130A/libs.tech/combined/sky130.lib.spice
set small [gaiter::datasheet::load [file join $cases small.yaml]]
set parameters [gaiter::datasheet::parameters $small]

# the fixture holds the template without the limit on the analyses
test cace-1.1 {a bench becomes a template with its conditions, the escapes, the limit and the echo} -body {
    set conditions [gaiter::cace::Conditions [dict get $parameters out_level]]
    expr {[gaiter::cace::template [slurp [file join $cases small.sp]] $conditions {out_v load_ua} $library]
        eq [string map {".control\n" ".control\nstop after 1000000\n"} [slurp [file join $cases small.sch]]]}
} -result 1

test cace-1.2 {the deck keeps brace expressions, loses its title and .end and gains the echo} -body {
    set conditions [gaiter::cace::Conditions [dict get $parameters out_level]]
    set lines [split [gaiter::cace::code [slurp [file join $cases small.sp]] $conditions {out_v load_ua} $library] \n]
    list [lindex $lines 0] [lindex $lines 4] [lsearch -inline $lines bhalf*] [lsearch -inline $lines vdd*] \
        [lsearch -all $lines {*divider with a load*}] [lsearch -all $lines .end] [lrange $lines end-1 end]
} -result [list ".lib $library CACE{corner}" ".include CACE{DUT_path}" "bhalf half 0 v = {vdd / 2}" \
    "vdd vdd 0 dc CACE{vdd}" {} {} \
    [list {echo $&out_v $&load_ua > CACE{simpath}/CACE{filename}_CACE{N}.data} .endc]]

test cace-1.3 {a bench without a corner condition runs at tt and one without temperature has no .temp} -body {
    set lines [split [gaiter::cace::code "title\nv1 a 0 dc {vdd}\n.control\nop\n.endc\n.end\n" \
        {vdd {values 1.0 typical 1.0 unit V description {}}} {a_v} $library] \n]
    list [lindex $lines 0] [lsearch -all $lines .temp*] [lindex $lines 1]
} -result [list ".lib $library tt" {} ".param vdd=CACE{vdd}"]

test cace-1.4 {a bench without .endc cannot write its figures} -body {
    gaiter::cace::code "title\nv1 a 0 dc 1\n.op\n.end\n" {} {a_v} $library
} -returnCodes error -result {the bench has no .endc, so no echo can write its figures}

test cace-1.4.1 {the deck carries the limit after each .control line, or the bench's own} -body {
    set lines [split [gaiter::cace::code "title\nv1 a 0 dc 1\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n" {} {a_v} $library] \n]
    set own [split [gaiter::cace::code "title\nv1 a 0 dc 1\n.control\nstop after 200\nop\n.endc\n.end\n" {} {a_v} $library] \n]
    list [lrange $lines 2 end] [lsearch -all -inline $own {stop after*}] \
        [refusal {gaiter::cace::code "title\nv1 a 0 dc 1\n.op\n.endc\n.end\n" {} {a_v} $library}] \
        [refusal {gaiter::cace::code "title\nv1 a 0 dc 1\n.control\nstop after 0\nop\n.endc\n.end\n" {} {a_v} $library}]
} -result [list [list "v1 a 0 dc 1" .control "stop after 1000000" op .endc .control "stop after 1000000" op \
        {echo $&a_v > CACE{simpath}/CACE{filename}_CACE{N}.data} .endc] \
    {{stop after 200}} \
    {{GAITER NGSPICE} {the deck has no .control section, so it cannot carry the limit of 1000000 accepted points for each analysis (stop after 1000000)}} \
    {{GAITER NGSPICE} {line 5 of the deck, "stop after 0", is not stop after with a count of points from 1 to 2147483647, and ngspice would run the deck without a limit}}]

test cace-1.5 {the escapes undo to the text} -body {
    set text "echo \"a \\ b\" {vdd} \\\\ \"\""
    expr {[gaiter::cace::Unescape [gaiter::cace::Escape $text]] eq $text}
} -result 1

# xschem must give back the deck from the escaped template
test cace-1.6 {xschem netlists the template to the deck} -body {
    set folder [makeDirectory cace-xschem]
    set conditions [gaiter::cace::Conditions [dict get $parameters out_level]]
    set bench [slurp [file join $cases small.sp]]
    set schematic [file join $folder small.sch]
    gaiter::files::write_text $schematic [gaiter::cace::template $bench $conditions {out_v load_ua} $library]
    exec xschem -n -s -r -x -q --rcfile [file join $project xschem xschemrc] \
        -o $folder -N small.spice $schematic 2>@1
    expr {[gaiter::cace::Code [slurp [file join $folder small.spice]] deck]
        eq [split [gaiter::cace::code $bench $conditions {out_v load_ua} $library] \n]}
} -result 1

test cace-2.1 {the datasheet variant has the template, null-padded variables, enumerations and the spiceinit} -body {
    expr {[gaiter::cace::variant $small $parameters {out_level load_current}]
        eq [slurp [file join $cases small_variant.yaml]]}
} -result 1

test cace-2.2 {the columns follow the order of the parameters} -body {
    list [gaiter::cace::Columns $parameters {out_level load_current}] \
        [gaiter::cace::Columns $parameters {load_current out_level}]
} -result {{small.sp {out_v load_ua}} {small.sp {load_ua out_v}}}

test cace-2.3 {the variant names each parameter's figures in its own columns only} -body {
    set text [gaiter::cace::variant $small $parameters {load_current out_level}]
    regexp -all -inline {variables: \[[^\]]*\]} $text
} -result {{variables: [load_ua, null]} {variables: [null, out_v]}}

test cace-3.1 {a simulation gives its conditions and figures} -body {
    gaiter::cace::simulation [file join $simulations run_0] lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}
} -result [dict create point {corner tt temperature 27 vdd 1.0} folder [file join $simulations run_0] \
    errors {} figures {fc_fast_hz 93.909}]

test cace-3.2 {a failed measure fails the simulation although CACE took a shifted column} -body {
    dict get [gaiter::cace::simulation [file join $simulations run_1] lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}] errors
} -result [list \
    {ngspice_stdout.out: meas ac fc_fast_hz when gain_fast=-3.000000e+02 failed!} \
    {ngspice_stderr.out: Error: measure  fc_fast_hz  when(WHEN) : out of interval} \
    {ngspice_stderr.out: Error: &fc_fast_hz: no such variable.} \
    {lpf_1.data has 1 columns, not 2 (fc_fast_hz, fc_slow_hz)}]

test cace-3.3 {a missing data file fails the simulation} -body {
    set record [gaiter::cace::simulation [file join $simulations run_2] lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}]
    list [dict get $record errors] [dict get $record figures] [dict get $record point]
} -result {{{lpf_2.data is missing}} {} {corner ff temperature 27 vdd 1.0}}

test cace-3.4 {a garbled data file fails the simulation} -body {
    dict get [gaiter::cace::simulation [file join $simulations run_3] lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}] errors
} -result {{lpf_3.data: fc_slow_hz is "-nan", not a number}}

test cace-3.5 {a deck that differs from its template fails the simulation} -body {
    dict get [gaiter::cace::simulation [file join $simulations run_4] lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}] errors
} -result {{lpf.spice differs from its template at line 7 of the code: "vin in 0 dc 0.5 ac bench"}}

test cace-3.6 {a data file of two lines fails the simulation} -setup {
    set folder [makeDirectory cace-two-lines]
    foreach file [glob -directory [file join $simulations run_0] *] {
        file copy -force $file $folder
    }
    makeFile "93.909 10.064\n93.909 10.064" lpf_0.data $folder
} -body {
    dict get [gaiter::cace::simulation $folder lpf.sp [filter {tt ss ff sf fs}] {fc_fast_hz fc_slow_hz}] errors
} -result {{lpf_0.data has 2 lines, not one}}

test cace-3.7 {a folder without conditions or output fails the simulation} -body {
    set folder [makeDirectory cace-empty]
    dict get [gaiter::cace::simulation $folder lpf.sp [filter tt] {fc_fast_hz fc_slow_hz}] errors
} -result {{conditions.yaml is missing} {ngspice wrote no output} {xschem wrote no deck lpf.spice}}

test cace-3.8 {a placeholder left in the deck fails the simulation} -setup {
    set folder [makeDirectory cace-placeholder]
    foreach file [glob -directory [file join $simulations run_0] *] {
        file copy -force $file $folder
    }
    foreach file {lpf.sch lpf.spice} placeholder {{CACE\{temperature\}} {CACE{temperature}}} {
        makeFile [string map [list {.temp 27} ".temp $placeholder"] [slurp [file join $simulations run_0 $file]]] $file $folder
    }
} -body {
    dict get [gaiter::cace::simulation $folder lpf.sp [filter tt] {fc_fast_hz fc_slow_hz}] errors
} -result {{lpf.spice still holds CACE{temperature}}}

test cace-3.9 {a spec figure that the parameter does not write fails the simulation} -body {
    set parameter [filter {tt ss ff sf fs}]
    dict set parameter spec fc_slow_hz {minimum 6.67 typical 10 maximum 15 unit Hz}
    set record [gaiter::cace::simulation [file join $simulations run_0] lpf.sp $parameter {fc_fast_hz fc_slow_hz}]
    list [dict get $record errors] [dict get $record figures]
} -result {{{fc_slow_hz is not among the variables of the parameter}} {fc_fast_hz 93.909}}

test cace-4.1 {every simulation of a parameter becomes a record, and a missing parameter folder is reported} -body {
    set filters [dict create lpf_fast_cutoff [filter {tt ss ff sf fs}] lpf_slow_cutoff [filter tt]]
    dict set filters lpf_slow_cutoff variables fc_slow_hz
    set records [gaiter::cace::collect $run $filters {lpf_fast_cutoff lpf_slow_cutoff} \
        {lpf.sp {fc_fast_hz fc_slow_hz}} 2 cace.log]
    set fast [lmap record [lrange $records 0 end-1] {
        list [dict get $record parameter] [file tail [dict get $record folder]] [dict get $record point corner] \
            [llength [dict get $record errors]] [dict get $record figures]
    }]
    list $fast [lindex $records end]
} -result [list [list {lpf_fast_cutoff run_0 tt 0 {fc_fast_hz 93.909}} {lpf_fast_cutoff run_1 ss 4 {}} \
    {lpf_fast_cutoff run_2 ff 1 {}} {lpf_fast_cutoff run_3 sf 1 {fc_fast_hz 93.909}} \
    {lpf_fast_cutoff run_4 fs 1 {fc_fast_hz 93.909}}] \
    {parameter lpf_slow_cutoff point {} folder {} figures {} errors {{CACE wrote no folder for lpf_slow_cutoff}}}]

test cace-4.2 {fewer simulations than the conditions make, and a failed call, fail every record} -body {
    set filters [dict create lpf_fast_cutoff [filter {tt ss ff sf fs nokit}]]
    set records [gaiter::cace::collect $run $filters lpf_fast_cutoff {lpf.sp {fc_fast_hz fc_slow_hz}} 1 cace.log]
    list [llength $records] [dict get [lindex $records 0] errors] [lindex [dict get [lindex $records 1] errors] 0]
} -result {6 {{cace exited with status 1, see cace.log} {CACE wrote 5 simulations of 6}} {cace exited with status 1, see cace.log}}

test cace-5.1 {a cace program that does not exist fails with the way to install it} -setup {
    set saved [array get env GAITER_CACE]
    set env(GAITER_CACE) [file join [temporaryDirectory] nothing cace]
} -body {
    refusal {gaiter::cace::run $project [file join $project cace flicker_detector.yaml] lpf_fast_cutoff \
        [makeDirectory cace-missing] 2}
} -cleanup {
    unset env(GAITER_CACE)
    array set env $saved
} -match glob -result [list {GAITER CACE} "find cace: GAITER_CACE names [file join [temporaryDirectory] nothing cace], which is not an executable file; install it with \"python3 -m venv build/cace-venv\" and \"build/cace-venv/bin/pip install cace==2.13.0\" in *"]

test cace-5.2 {no cace in the virtual environment or on PATH fails with the way to install it} -setup {
    set saved [array get env GAITER_CACE]
    unset -nocomplain env(GAITER_CACE)
    set path $env(PATH)
    set env(PATH) [makeDirectory cace-no-path]
} -body {
    refusal {gaiter::cace::program [makeDirectory cace-no-root]}
} -cleanup {
    set env(PATH) $path
    array set env $saved
} -match glob -result [list {GAITER CACE} "find cace: cace is neither in */cace-no-root/build/cace-venv/bin nor on PATH; install it with *"]

test cace-5.3 {gaiter run with the cace back end reports a missing program} -setup {
    set saved [array get env GAITER_CACE]
    set env(GAITER_CACE) [file join [temporaryDirectory] nothing cace]
} -body {
    set status [catch {exec tclsh [file join $project bin gaiter] run [file join $project cace flicker_detector.yaml] \
        lpf_fast_cutoff --backend cace --out [makeDirectory cace-gaiter-missing]} output]
    list $status [string match "*gaiter run: find cace: GAITER_CACE names *" $output]
} -cleanup {
    unset env(GAITER_CACE)
    array set env $saved
} -result {1 1}

test cace-6.1 {the build refuses a cell without its symbol} -body {
    refusal {gaiter::cace::Build [file join $cases small.yaml] $small $parameters \
        {out_level load_current} [makeDirectory cace-build]}
} -match glob -result [list {GAITER CACE} "build the CACE copy: the benches instantiate load, and */tests/cases/cace/xschem/load.sym does not exist"]

test cace-6.2 {the build refuses parameters that share a bench but not their conditions} -body {
    set changed $parameters
    dict set changed load_current conditions amp {values 0.05 typical 0.05 unit V description {}}
    refusal {gaiter::cace::Build [file join $cases small.yaml] $small $changed \
        {out_level load_current} [makeDirectory cace-build-shared]}
} -match glob -result [list {GAITER CACE} "build the CACE copy: parameters out_level and load_current share the bench small.sp but not the names of their conditions*"]

test cace-6.3 {the build refuses a corner that the kit does not have} -body {
    set changed $parameters
    dict set changed out_level conditions corner {values {tt nokit} typical tt unit {} description {}}
    refusal {gaiter::cace::Build [file join $cases small.yaml] $small $changed \
        out_level [makeDirectory cace-build-corner]}
} -match glob -result [list {GAITER CACE} "build the CACE copy: parameter out_level: corner \"nokit\" is not a section of *sky130.lib.spice"]

test cace-6.4 {the build writes the copy, with a kit whose xschemrc opens no port} -setup {
    set folder [makeDirectory cace-build-copy]
    set schematics [makeDirectory cace-schematics]
    makeFile "v {xschem version=3.4.7 file_version=1.2}" load.sym $schematics
    makeFile "set lvs_netlist 0" xschemrc $schematics
    set datasheet $small
    dict set datasheet paths schematic $schematics
} -body {
    lassign [gaiter::cace::Build [file join $cases small.yaml] $datasheet $parameters \
        {out_level load_current} $folder] variant columns
    set copied [file join $folder kit sky130A]
    list [file tail $variant] $columns \
        [lsort [glob -tails -directory $folder -types f cace/* cace/*/* xschem/*]] \
        [slurp [file join $folder xschem small.sch]] \
        [lrange [split [slurp [file join $folder xschem xschemrc]] \n] 1 2] \
        [file type [file join $copied libs.tech combined]] \
        [lrange [split [slurp [file join $copied libs.tech xschem xschemrc]] \n] 1 2]
} -result [list small.yaml {small.sp {out_v load_ua}} \
    {cace/small.yaml cace/templates/small.sch cace/templates/spiceinit xschem/small.sch xschem/small.sym xschem/xschemrc} \
    "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {load.sym} 0 0 0 0 {name=xload}\n" \
    [list "source [file join [temporaryDirectory] cace-schematics xschemrc]" "set lvs_netlist 1"] link \
    [list "source [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]" "set bespice_listen_port {}"]]

# results.json of one parameter, with one run for each pair of corner and value
proc results_file {name pairs {errors {}}} {
    set runs {}
    set index 0
    foreach {corner value} $pairs {
        incr index
        lappend runs "{\"index\": $index, \"conditions\": {\"vdd\": \"1.0\", \"corner\": \"$corner\"},\
            \"errors\": \[$errors\], \"figures\": {\"fc_fast_hz\": $value}}"
    }
    makeFile "{\"parameters\": \[{\"name\": \"lpf_fast_cutoff\", \"runs\": \[[join $runs ,]\]}\]}" $name.json
}

test cace-7.1 {values within the tolerance pass, in either order} -body {
    set plain [results_file plain {tt 100 ss 80}]
    set other [results_file other {ss 80.0792 tt 99.901}]
    list [gaiter::cace::compare $plain $other lpf_fast_cutoff fc_fast_hz 0.001] \
        [llength [split [gaiter::cace::compare $other $plain lpf_fast_cutoff fc_fast_hz 0.001] \n]]
} -result [list "lpf_fast_cutoff fc_fast_hz at corner=tt vdd=1.0: 100 and 99.901, difference 0.099 %\nlpf_fast_cutoff fc_fast_hz at corner=ss vdd=1.0: 80 and 80.0792, difference 0.099 %" 2]

test cace-7.2 {a value just above the tolerance fails} -body {
    refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 100.101}] lpf_fast_cutoff fc_fast_hz 0.001}
} -result [list {GAITER CACE} "compare the back ends: lpf_fast_cutoff fc_fast_hz at corner=tt vdd=1.0: 100 and 100.101, difference 0.101 %\nexceeds the tolerance of 0.1 %"]

test cace-7.3 {a value just below the tolerance fails} -body {
    refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 99.899}] lpf_fast_cutoff fc_fast_hz 0.001}
} -match glob -result [list {GAITER CACE} "compare the back ends: * 100 and 99.899, difference 0.101 %\nexceeds the tolerance of 0.1 %"]

test cace-7.4 {a missing results file fails} -body {
    refusal {gaiter::cace::compare [file join [temporaryDirectory] none.json] [results_file other {tt 100}] lpf_fast_cutoff fc_fast_hz 0.001}
} -match glob -result [list {GAITER CACE} "compare the back ends: */none.json: cannot read the results: *"]

test cace-7.5 {a garbled results file fails} -body {
    refusal {gaiter::cace::compare [makeFile "\{\"parameters\": \[" garbled.json] [results_file other {tt 100}] lpf_fast_cutoff fc_fast_hz 0.001}
} -match glob -result [list {GAITER CACE} "compare the back ends: */garbled.json: cannot read the results: *"]

test cace-7.6 {a failed run, a missing figure or parameter, and unmatched conditions fail} -body {
    list \
        [refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 100} {"ngspice exited with status 1"}] lpf_fast_cutoff fc_fast_hz 0.001}] \
        [refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 100}] lpf_fast_cutoff fc_slow_hz 0.001}] \
        [refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 100}] lpf_slow_cutoff fc_fast_hz 0.001}] \
        [refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {ss 100}] lpf_fast_cutoff fc_fast_hz 0.001}] \
        [refusal {gaiter::cace::compare [results_file plain {tt 100}] [results_file other {tt 100 ss 100}] lpf_fast_cutoff fc_fast_hz 0.001}] \
        [refusal {gaiter::cace::compare [results_file plain {}] [results_file other {}] lpf_fast_cutoff fc_fast_hz 0.001}]
} -match glob -result [list \
    {{GAITER CACE} {compare the back ends: */other.json: run 1 of lpf_fast_cutoff failed: ngspice exited with status 1}} \
    {{GAITER CACE} {compare the back ends: */plain.json: run 1 of lpf_fast_cutoff has no fc_slow_hz}} \
    {{GAITER CACE} {compare the back ends: */plain.json has no parameter lpf_slow_cutoff}} \
    {{GAITER CACE} {compare the back ends: */other.json has no run of lpf_fast_cutoff at corner tt vdd 1.0}} \
    {{GAITER CACE} {compare the back ends: */plain.json has 1 runs of lpf_fast_cutoff and */other.json has 2}} \
    {{GAITER CACE} {compare the back ends: */plain.json has no runs of lpf_fast_cutoff}}]

cleanupTests
