package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter report.tcl]
set cases [file join $tests cases report]
set fixtures [file join $tests fixtures report]
set command [file join $project bin gaiter]

# a scratch folder of this file's own, so that a run alone writes nothing into the tree
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set report_scratch [file join $env(TMPDIR) gaiter-report-[pid]]
} else {
    set report_scratch [file join /tmp gaiter-report-[pid]]
}
file delete -force $report_scratch
file mkdir $report_scratch

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# A parameter of one figure fc with a run for each value, where a value
# of - is a run that printed no fc. Every run is at vdd 1.0, the typical
# value, unless -vdd gives each run its own.
proc parameter {values args} {
    set options [dict merge {-minimum 66.7 -typical 100 -maximum 150 -samples 0 -skip "" -vdd {} -sample {}} $args]
    set runs {}
    set index 0
    foreach value $values {
        set vdd [lindex [dict get $options -vdd] $index]
        set sample [lindex [dict get $options -sample] $index]
        incr index
        lappend runs [dict create \
            index $index \
            folder cutoff-$index \
            conditions [dict create corner tt vdd [expr {$vdd eq "" ? "1.0" : $vdd}] temperature 27] \
            sample [expr {$sample eq "" ? 0 : $sample}] \
            seed 12 \
            status done \
            errors {} \
            figures [expr {$value eq "-" ? {} : [dict create fc $value]}]]
    }
    dict create \
        name cutoff \
        display "Filter cut-off" \
        skip [dict get $options -skip] \
        template lpf.sp \
        conditions [dict create \
            corner [dict create values tt typical tt unit ""] \
            vdd [dict create values {0.9 1.0 1.1} typical 1.0 unit V]] \
        figures [dict create fc [dict create \
            minimum [dict get $options -minimum] \
            typical [dict get $options -typical] \
            maximum [dict get $options -maximum] \
            unit Hz]] \
        samples [dict get $options -samples] \
        runs $runs
}

# the parameter with one key of one run replaced
proc changed {parameter index key value} {
    set runs [dict get $parameter runs]
    lset runs $index [dict replace [lindex $runs $index] $key $value]
    dict set parameter runs $runs
    return $parameter
}

proc outcome {parameter args} {
    set summary [dict get [gaiter::report::summarise $parameter] fc]
    lmap key $args {dict get $summary $key}
}

# main's return value and what it printed, with paths taken from the scratch folder
proc report {args} {
    set ::printed ""
    proc ::gaiter::report::puts {args} {
        set newline [expr {[lindex $args 0] ne "-nonewline"}]
        set rest [lrange $args [expr {!$newline}] end]
        if {[llength $rest] == 2 && [lindex $rest 0] ne "stdout"} {
            return [::puts {*}$args]
        }
        append ::printed [lindex $rest end] [expr {$newline ? "\n" : ""}]
    }
    try {
        set status [gaiter::report::main $::report_scratch $args]
    } finally {
        rename ::gaiter::report::puts {}
    }
    list $status $::printed
}

# exit status and standard error of one call of the command, from the project's root
proc gaiter {args} {
    set status 0
    set saved [pwd]
    cd $::project
    set failed [catch {exec [info nameofexecutable] $::command {*}$args} output options]
    cd $saved
    if {$failed} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status "no exit status"
        }
    }
    list $status $output
}

# whether each line is in the text
proc holds {text args} {
    set lines [split $text \n]
    lmap line $args {expr {$line in $lines}}
}

# a gnuplot on PATH that lists its terminals and then does as body says
proc stand_in {name body} {
    set folder [file join $::report_scratch $name]
    set path [write [file join $folder gnuplot] "#!/bin/sh\nif \[ \"\$1\" = -e \]; then echo 'pngcairo png'; exit 0; fi\n$body\n"]
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder script} {
    set saved $::env(PATH)
    set ::env(PATH) $folder
    unset -nocomplain ::auto_execs
    set gaiter::report::terminal ""
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs
        set gaiter::report::terminal ""
    }
}

test report-1.1 {values inside the limits pass} -body {
    outcome [parameter {90 100 110} -vdd {0.9 1.0 1.1}] \
        verdict runs missing misses least greatest typical_value mean sigma
} -result {pass 3 {} {} 90 110 100 {} {}}

test report-1.2 {a value just past the maximum fails} -body {
    outcome [parameter {100 150.001}] verdict misses
} -result {fail 2}

test report-1.3 {a value just past the minimum fails} -body {
    outcome [parameter {66.699 100}] verdict misses
} -result {fail 1}

test report-1.4 {values just inside both limits pass} -body {
    outcome [parameter {66.701 149.999}] verdict misses
} -result {pass {}}

test report-1.5 {values equal to the limits pass} -body {
    outcome [parameter {66.7 150}] verdict misses
} -result {pass {}}

test report-1.6 {limits and unit are passed on} -body {
    outcome [parameter {100}] minimum typical maximum unit
} -result {66.7 100 150 Hz}

test report-1.7 {numbers given as JSON numbers and as strings are the same} -body {
    outcome [changed [parameter {90 100}] 0 figures {fc 9.0e1}] least verdict
} -result {9.0e1 pass}

test report-1.8 {an integer with a leading zero is decimal, not octal} -body {
    outcome [parameter {010 5} -minimum "" -typical "" -maximum 9] verdict misses greatest
} -result {fail 1 010}

test report-2.1 {with only a maximum the greatest is worst, given first} -body {
    outcome [parameter {120 90 100} -minimum ""] worst worst_value
} -result {1 120}

test report-2.2 {with only a maximum the greatest is worst, given last} -body {
    outcome [parameter {90 100 120} -minimum ""] worst worst_value
} -result {3 120}

test report-2.3 {with only a minimum the least is worst, given first} -body {
    outcome [parameter {70 90 100} -maximum ""] worst worst_value
} -result {1 70}

test report-2.4 {with only a minimum the least is worst, given last} -body {
    outcome [parameter {100 90 70} -maximum ""] worst worst_value
} -result {3 70}

test report-2.5 {with both limits the value nearest the maximum, given first} -body {
    outcome [parameter {145 100 75}] worst worst_value
} -result {1 145}

test report-2.6 {with both limits the value nearest the maximum, given last} -body {
    outcome [parameter {75 100 145}] worst worst_value
} -result {3 145}

test report-2.7 {with both limits the value nearest the minimum, given first} -body {
    outcome [parameter {68 100 140}] worst worst_value
} -result {1 68}

test report-2.8 {with both limits the value nearest the minimum, given last} -body {
    outcome [parameter {140 100 68}] worst worst_value
} -result {3 68}

test report-2.9 {the value furthest outside is worst} -body {
    outcome [parameter {100 160 60}] worst worst_value misses
} -result {2 160 {2 3}}

test report-2.10 {a window of zero still finds the worst} -body {
    outcome [parameter {1 2 1} -minimum 1 -typical "" -maximum 1] worst verdict misses
} -result {2 fail 2}

test report-2.11 {least and greatest with the greatest first and last} -body {
    list {*}[outcome [parameter {110 90 100}] least greatest] \
        {*}[outcome [parameter {100 90 110}] least greatest]
} -result {90 110 90 110}

test report-3.1 {a run without the figure fails} -body {
    outcome [parameter {90 - 110}] verdict runs missing least greatest
} -result {fail 3 2 90 110}

test report-3.2 {a run that ended in error counts as missing, whatever it printed} -body {
    set parameter [changed [parameter {90 100 200}] 2 status error]
    outcome [changed $parameter 2 errors {{ngspice exited with status 1}}] verdict missing misses greatest
} -result {fail 3 {} 100}

test report-3.3 {a parameter that was run with no runs fails} -body {
    outcome [parameter {}] verdict runs least greatest typical_value mean sigma worst
} -result {fail 0 {} {} {} {} {} {}}

test report-3.4 {a skipped parameter says why} -body {
    outcome [parameter {} -skip "its tool is magic_area, not ngspice"] verdict reason runs
} -result {skipped {its tool is magic_area, not ngspice} 0}

test report-3.5 {a figure with only a typical value is measured} -body {
    outcome [parameter {90 200} -minimum "" -maximum ""] verdict worst misses
} -result {measured {} {}}

test report-3.6 {a measured figure with a missing run fails} -body {
    outcome [parameter {90 -} -minimum "" -maximum ""] verdict missing
} -result {fail 2}

test report-4.1 {the typical value is the run at every typical condition} -body {
    outcome [parameter {90 100 110} -vdd {0.9 1 1.1}] typical_value
} -result 100

test report-4.2 {no run at the typical conditions gives no typical value} -body {
    outcome [parameter {90 110} -vdd {0.9 1.1}] typical_value
} -result {{}}

test report-4.3 {the typical value is the nominal run, never a mismatch sample} -body {
    list [outcome [parameter {103 101 99} -samples 2 -sample {1 0 2}] typical_value] \
        [outcome [parameter {103 99} -samples 2 -sample {1 2}] typical_value]
} -result {101 {{}}}

test report-4.4 {one sample has a mean and no sigma} -body {
    outcome [parameter {100 98} -samples 1 -sample {0 1}] mean sigma point points
} -result {98 {} {corner=tt vdd=1.0 temperature=27} 1}

test report-4.5 {without samples there is no mean, sigma or point} -body {
    outcome [parameter {90 110} -vdd {0.9 1.1}] mean sigma point points
} -result {{} {} {} 2}

# Two points with a nominal run and two samples each. At vdd 0.9 the
# samples are 92 and 112, at vdd 1.1 they are 97 and 99.
test report-4.6 {mean and sigma are those of the point with the larger sigma, given first} -body {
    outcome [parameter {100 92 112 100 97 99} -samples 2 -sample {0 1 2 0 1 2} -vdd {0.9 0.9 0.9 1.1 1.1 1.1}] \
        mean sigma point points
} -result {102 14.1421 {corner=tt vdd=0.9 temperature=27} 2}

test report-4.7 {mean and sigma are those of the point with the larger sigma, given last} -body {
    outcome [parameter {100 97 99 100 92 112} -samples 2 -sample {0 1 2 0 1 2} -vdd {1.1 1.1 1.1 0.9 0.9 0.9}] \
        mean sigma point points
} -result {102 14.1421 {corner=tt vdd=0.9 temperature=27} 2}

test report-4.8 {the worst run is a sample at a point that is not typical} -body {
    outcome [parameter {100 101 99 110 145 120} -samples 2 -sample {0 1 2 0 1 2} -vdd {1.0 1.0 1.0 1.1 1.1 1.1}] \
        worst worst_value typical_value verdict
} -result {5 145 100 pass}

test report-4.9 {the worst run is a nominal run when it is nearest the limits} -body {
    outcome [parameter {100 101 99 148 145 120} -samples 2 -sample {0 1 2 0 1 2} -vdd {1.0 1.0 1.0 1.1 1.1 1.1}] \
        worst worst_value
} -result {4 148}

test report-4.10 {a nominal run outside the limits fails with every sample inside} -body {
    outcome [parameter {100 101 99 151 145 120} -samples 2 -sample {0 1 2 0 1 2} -vdd {1.0 1.0 1.0 1.1 1.1 1.1}] \
        verdict misses greatest mean sigma
} -result {fail 4 151 132.5 17.6777}

test report-5.1 {a figure that is not a number fails} -body {
    gaiter::report::summarise [parameter {90 abc}]
} -returnCodes error -result {parameter cutoff: run 2: fc is "abc", not a number}

test report-5.2 {NaN, infinity and a number past a double fail} -body {
    lmap value {NaN Inf 1e999} {refusal {gaiter::report::summarise [parameter [list 90 $value]]}}
} -result {{parameter cutoff: run 2: fc is "NaN", not a number} {parameter cutoff: run 2: fc is "Inf", not a number} {parameter cutoff: run 2: fc is "1e999", not a number}}

test report-5.3 {a parameter without runs fails} -body {
    gaiter::report::summarise [dict remove [parameter {100}] runs]
} -returnCodes error -result {a parameter has no key runs}

test report-5.4 {a run without a status fails} -body {
    set parameter [parameter {100}]
    dict set parameter runs [list [dict remove [lindex [dict get $parameter runs] 0] status]]
    gaiter::report::summarise $parameter
} -returnCodes error -result {parameter cutoff: a run has no key status}

test report-5.5 {a limit that is not a number fails} -body {
    gaiter::report::summarise [parameter {100} -maximum any]
} -returnCodes error -result {parameter cutoff: the maximum of fc is "any", not a number}

test report-5.6 {a minimum above the maximum fails} -body {
    gaiter::report::summarise [parameter {100} -minimum 200]
} -returnCodes error -result {parameter cutoff: the minimum of fc is above its maximum}

test report-5.7 {an unknown run status fails} -body {
    gaiter::report::summarise [changed [parameter {100}] 0 status running]
} -returnCodes error -result {parameter cutoff: run 1: status is "running", neither done nor error}

test report-5.8 {a parameter without figures fails} -body {
    set parameter [parameter {100}]
    dict set parameter figures {}
    gaiter::report::summarise $parameter
} -returnCodes error -result {parameter cutoff has no figures}

test report-4.11 {with one sample at each point the first point gives the mean} -body {
    outcome [parameter {100 98 100 90} -samples 1 -sample {0 1 0 1} -vdd {0.9 0.9 1.1 1.1}] mean sigma point
} -result {98 {} {corner=tt vdd=0.9 temperature=27}}

test report-4.12 {1 and 1.0 are the same point} -body {
    outcome [parameter {100 92 112} -samples 2 -sample {0 1 2} -vdd {1.0 1 1.00}] sigma point points
} -result {14.1421 {corner=tt vdd=1.0 temperature=27} 1}

# the parameter with its figure fc named as given
proc spelled {parameter name} {
    dict set parameter figures [dict create $name [dict get $parameter figures fc]]
    return $parameter
}

test report-5.9 {a figure printed in another case is the spec's figure} -body {
    set summary [dict get [gaiter::report::summarise [spelled [parameter {90 110}] Fc]] Fc]
    lmap key {verdict missing least greatest} {dict get $summary $key}
} -result {pass {} 90 110}

test report-5.10 {of two spellings the spec's own is taken} -body {
    set parameter [changed [spelled [parameter {90}] FC] 0 figures {fc 200 FC 100}]
    set summary [dict get [gaiter::report::summarise $parameter] FC]
    lmap key {verdict least} {dict get $summary $key}
} -result {pass 100}

test report-5.11 {two spellings that are not the spec's fail} -body {
    gaiter::report::summarise [changed [spelled [parameter {90}] Fc] 0 figures {fc 200 FC 100}]
} -returnCodes error -result {parameter cutoff: run 1 holds Fc as fc and FC}

test report-6.1 {pass, measured and skipped give 0 and name the skipped} -body {
    set area [dict replace [parameter {} -skip "its tool is magic_area, not ngspice"] name area]
    gaiter::report::verdict [dict create parameters [list \
        [parameter {100}] [parameter {200} -minimum "" -maximum ""] $area]]
} -result 0 -output "skipped area: its tool is magic_area, not ngspice\n"

test report-6.2 {one fail gives 1} -body {
    gaiter::report::verdict [dict create parameters [list [parameter {100}] [parameter {151}]]]
} -result 1

test report-6.3 {results without parameters fail} -body {
    gaiter::report::verdict [dict create parameters {}]
} -returnCodes error -result {the results hold no parameters}

# the Markdown of the swept case, written once for the tests below
set written [file join $report_scratch swept report.md]
if {[catch {report [file join $cases swept.json] --out swept/report.md} swept]} {
    set swept [list error $swept]
}
set markdown [expr {[file exists $written] ? [slurp $written] : ""}]

test report-7.1 {the Markdown is written and its path printed} -body {
    set swept
} -result [list 0 "swept/report.md\n"]

test report-7.2 {title and the run that made it} -body {
    lrange [split $markdown \n] 0 2
} -result {{# swept datasheet} {} {This datasheet of swept.yaml was written by gaiter report from the run `bin/gaiter run swept.yaml`.}}

test report-7.3 {a swept parameter's table, fixed conditions and plots} -body {
    holds $markdown \
        "## Filter cut-off" \
        "The parameter cutoff was run 6 times on the bench lpf.sp." \
        "| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |" \
        "| fc_hz | Hz | vdd = 0.9, 1.0, 1.1 V<br>temperature = 27, 70 °C | 66.7 | 100 | 150 | 6 | 90 | 100 | 116 | pass |" \
        "The other conditions were fixed at corner = tt." \
        "!\[fc_hz against vdd\](cutoff-fc_hz-vdd.png)" \
        "!\[fc_hz against temperature\](cutoff-fc_hz-temperature.png)"
} -result {1 1 1 1 1 1 1}

test report-7.4 {the plots are PNG files beside the Markdown, with their data and script} -body {
    lmap name {cutoff-fc_hz-vdd cutoff-fc_hz-temperature} {
        set channel [open [file join $report_scratch swept $name.png] rb]
        set signature [read $channel 8]
        close $channel
        list [expr {$signature eq "\x89PNG\r\n\x1a\n"}] \
            [file exists [file join $report_scratch swept $name.dat]] \
            [file exists [file join $report_scratch swept $name.gp]]
    }
} -result {{1 1 1} {1 1 1}}

test report-7.5 {the plot has a line for each value of the other condition} -body {
    regexp -all -line {^# temperature = } [slurp [file join $report_scratch swept cutoff-fc_hz-vdd.dat]]
} -result 2

test report-7.6 {mismatch samples add mean, sigma and the worst sample, and failures are explained} -body {
    holds $markdown \
        "The parameter spread was run 5 times on the bench lpf.sp, with a nominal run and 4 mismatch samples at its one condition point." \
        "| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | mean | sigma | point | worst | result |" \
        "| ratio |  |  |  | 10 | 10.5 | 5 | 9.8 | 10.1 | 10.9 | 10.3 | 0.556776 | corner=tt vdd=1.0 temperature=27 | 10.9 in run 11 at corner=tt vdd=1.0 temperature=27 | fail |" \
        "The conditions were fixed at corner = tt, vdd = 1.0 V and temperature = 27." \
        "- Run 10 ended in error, because ngspice exited with status 1 and ratio was not printed." \
        "- The figure ratio is outside its limits in run 11."
} -result {1 1 1 1 1 1}

test report-7.7 {a skipped parameter gets one line with its reason} -body {
    holds $markdown "## Layout area" "The parameter area was not run (its tool is magic_area, not ngspice)."
} -result {1 1}

test report-7.8 {conditions that only the runs hold go beside the named corners that set them} -body {
    lassign [report [file join $cases corners.json] --out corners/report.md] status
    set text [slurp [file join $report_scratch corners report.md]]
    list $status {*}[holds $text \
        "| fc_hz | Hz | corner = ss_cold (0.9, 0), tt (1.0, 27), ff_hot (1.1, 70) | 66.7 | 100 | 150 | 3 | 80 | 100 | 100 | fail |" \
        "| ratio |  | corner = ss_cold (0.9, 0), tt (1.0, 27), ff_hot (1.1, 70) |  |  |  | 3 |  |  |  | fail |" \
        "- The figure fc_hz is missing from run 3." \
        "- The figure ratio is missing from runs 1, 2 and 3."] \
        [regexp -line {against} $text] [llength [glob -nocomplain -directory [file join $report_scratch corners] *.png]]
} -result {0 1 1 1 1 0 0}

test report-7.9 {by default the Markdown goes beside the results} -body {
    file copy -force [file join $cases swept.json] [write [file join $report_scratch beside results.json] ""]
    list {*}[report beside/results.json] [file exists [file join $report_scratch beside report.md]]
} -result [list 0 "beside/report.md\n" 1]

test report-7.10 {with no path the one run under build/gaiter/run is taken} -setup {
    set saved [pwd]
    set root [file join $report_scratch root-one]
    file copy -force [file join $cases swept.json] [write [file join $root build gaiter run swept results.json] ""]
    cd $root
} -body {
    list {*}[report] [file exists [file join $root build gaiter run swept report.md]]
} -cleanup {
    cd $saved
} -result [list 0 "root-one/build/gaiter/run/swept/report.md\n" 1]

test report-7.11 {with no path and two runs under build/gaiter/run the usage names both} -setup {
    set saved [pwd]
    set root [file join $report_scratch root-two]
    foreach name {first second} {
        file copy -force [file join $cases swept.json] [write [file join $root build gaiter run $name results.json] ""]
    }
    cd $root
} -body {
    catch {report} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    cd $saved
} -result {{GAITER USAGE} {there are 2 results, so name one of build/gaiter/run/first/results.json and build/gaiter/run/second/results.json}}

test report-7.12 {with no path and no run the usage says so} -setup {
    set saved [pwd]
    file mkdir [file join $report_scratch root-none]
    cd [file join $report_scratch root-none]
} -body {
    catch {report} message options
    list [dict get $options -errorcode] $message
} -cleanup {
    cd $saved
} -result {{GAITER USAGE} {there is no build/gaiter/run/*/results.json, so name the results}}

test report-7.13 {the Markdown gives the point of the largest sigma and of the worst run} -body {
    lassign [report [file join $cases mismatch.json] --out mismatch/report.md] status
    set text [slurp [file join $report_scratch mismatch report.md]]
    list $status {*}[holds $text \
        "The parameter half was run 8 times on the bench divider.sp, with a nominal run and 3 mismatch samples at each of its 2 condition points." \
        "| out_v | V | temperature = 27, 70 °C | 0.45 | 0.5 | 0.55 | 8 | 0.455 | 0.5 | 0.503 | 0.473333 | 0.0175594 | corner=tt temperature=70 vdd=1.0 | 0.455 in run 6 at corner=tt temperature=70 vdd=1.0 | pass |" \
        "!\[out_v against temperature\](half-out_v-temperature.png)"]
} -result {0 1 1 1}

test report-7.14 {a parameter that could not run says why and draws nothing} -body {
    lassign [report [file join $cases unrun.json] --out unrun/report.md] status
    set text [slurp [file join $report_scratch unrun report.md]]
    list $status {*}[holds $text \
        "The parameter clock_edges could not run, because its bench benches/clock.sp does not exist, so each of its figures fails." \
        "| edges |  | vdd = 0.9, 1.0, 1.1 V | 1 | 1 | 1 | 1 |  |  |  | fail |"] \
        [regexp {was run|ended in error|plotted} $text] [glob -nocomplain -directory [file join $report_scratch unrun] *.dat]
} -result {0 1 1 0 {}}

test report-7.15 {named corners carry their vdd and temperature, and a supply swept within a corner is plotted} -body {
    lassign [report [file join $cases named_corners.json] --out named/report.md] status
    set text [slurp [file join $report_scratch named report.md]]
    list $status {*}[holds $text \
        "| out_v | V | corner = tt (1.0 V, 27 °C), ss_cold (0.9 V, 0 °C), ff_hot (1.1 V, 70 °C) | 0.45 |  | 0.55 | 3 | 0.45 | 0.5 | 0.55 | pass |" \
        "| Out_V | V | vdd = 0.55, 0.6 V<br>corner = tt (27 °C), ss_cold (0 °C), ff_hot (70 °C) | 0.25 |  | 0.35 | 6 | 0.275 | 0.3 | 0.3 | pass |" \
        "!\[Out_V against vdd\](low-Out_V-vdd.png)"] \
        [lsort [lmap path [glob -directory [file join $report_scratch named] *.png] {file tail $path}]] \
        [regexp -all -line {^# corner = [a-z_]+$} [slurp [file join $report_scratch named low-Out_V-vdd.dat]]]
} -result {0 1 1 1 low-Out_V-vdd.png 3}

test report-7.16 {bare processes leave vdd and temperature as conditions of their own} -body {
    write [file join $report_scratch bare.json] \
        [string map {ss_cold ss ff_hot ff} [slurp [file join $cases corners.json]]]
    lassign [report bare.json --out bare/report.md] status
    set text [slurp [file join $report_scratch bare report.md]]
    list $status {*}[holds $text \
        "| fc_hz | Hz | corner = ss, tt, ff<br>vdd = 0.9, 1.0, 1.1<br>temperature = 0, 27, 70 | 66.7 | 100 | 150 | 3 | 80 | 100 | 100 | fail |" \
        "!\[fc_hz against vdd\](cutoff-fc_hz-vdd.png)" \
        "No run gave ratio, so it is not plotted against vdd."] \
        [regexp -all -line {^# corner = } [slurp [file join $report_scratch bare cutoff-fc_hz-vdd.dat]]]
} -result {0 1 1 1 2}

test report-8.1 {the signoff table of pass and pending rows} -body {
    lassign [report [file join $fixtures report.json]] status text
    list $status {*}[holds $text \
        "# flicker_clock sign-off spec" \
        "| row | worst | unit | minimum | maximum | at | values | least | greatest | result |" \
        "| clock_edges |  |  |  |  |  |  |  |  | pending |" \
        "| lpf_fast_cutoff | 89.74103 | Hz | 66.7 | 150 | tt | 1 | 89.74103 | 89.74103 | pass |" \
        "| bias_iu_least | 4.1310136364 | pA | 3.68 |  | ss_cold | 6 | 4.131 | 9.2915 | pass |" \
        "| bias_copy | 1.122387886 |  | 0.85 | 1.15 | ff_hot | 6 | 0.97593 | 1.1224 | pass |" \
        "| bias_current | 27.06439 | nA |  | 30 | ff_hot vdd=1.1 | 12 | 14.488 | 27.064 | pass |" \
        "| corners | pass | tt, ss_cold, ff_hot, sf_cold, fs_hot and 1 more |" \
        "| detector_area | the flicker_detector layout is not built yet |"]
} -result {0 1 1 1 1 1 1 1 1 1}

test report-8.2 {a failing signoff row, with the checks that were not run} -body {
    lassign [report [file join $fixtures no_start_up.json]] status text
    list $status {*}[holds $text \
        "| bias_iu_typical | 0.1510359 | pA | 4.6 | 9 | tt | 1 | 0.1510359 | 0.1510359 | fail |" \
        "The checks lock, drc, lvs, pex, lef, rebuilt, goals and faults were not run."]
} -result {0 1 1}

test report-8.3 {the signoff table also goes to the file given} -body {
    lassign [report [file join $fixtures report.json] --out signoff/table.md] status text
    list $status [expr {"[slurp [file join $report_scratch signoff table.md]]signoff/table.md\n" eq $text}]
} -result {0 1}

test report-8.4 {a signoff report without its spec check fails} -body {
    set text [string map [list "\"spec\": \{" "\"spice\": \{"] [slurp [file join $fixtures report.json]]]
    write [file join $report_scratch nospec.json] $text
    report nospec.json
} -returnCodes error -result {nospec.json: missing section checks.spec}

test report-8.5 {an unknown section fails} -body {
    set text [string map [list "\"inputs\": \{" "\"outputs\": \{"] [slurp [file join $fixtures report.json]]]
    write [file join $report_scratch unknown.json] $text
    report unknown.json
} -returnCodes error -result {unknown.json: unknown section outputs}

test report-8.6 {an unknown row status fails} -body {
    set text [string map {{"status": "fail"} {"status": "waived"}} [slurp [file join $fixtures report.json]]]
    write [file join $report_scratch waived.json] $text
    report waived.json
} -returnCodes error -result {waived.json: spec row clock_edges has the unknown status "waived"}

test report-9.1 {a missing file fails} -body {
    gaiter report tests/cases/report/missing.json
} -result {1 {gaiter report: tests/cases/report/missing.json: no such file}}

test report-9.2 {a cut-off results file fails} -body {
    gaiter report tests/cases/report/garbled.json --out [file join $report_scratch garbled.md]
} -result {1 {gaiter report: tests/cases/report/garbled.json: the file is not a JSON object}}

test report-9.3 {JSON that does not parse fails} -body {
    write [file join $report_scratch broken.json] "{\"name\": }"
    report broken.json
} -returnCodes error -match glob -result {broken.json: the JSON does not parse: *}

test report-9.4 {text after the object fails} -body {
    write [file join $report_scratch twice.json] "{\"name\": 1} {\"name\": 2}"
    report twice.json
} -returnCodes error -result {twice.json: the file holds 2 JSON values, not one}

test report-9.5 {a results file with a missing key fails and writes nothing} -body {
    list {*}[gaiter report tests/cases/report/missing_key.json --out [file join $report_scratch missing_key.md]] \
        [file exists [file join $report_scratch missing_key.md]]
} -result {1 {gaiter report: tests/cases/report/missing_key.json: parameter cutoff: a run has no key status} 0}

test report-9.10 {a run without a folder fails} -body {
    write [file join $report_scratch nofolder.json] \
        [string map {{"folder": "cutoff-1", } {}} [slurp [file join $cases swept.json]]]
    report nofolder.json
} -returnCodes error -result {nofolder.json: parameter cutoff: run 1 has no key folder}

test report-9.6 {two paths and an unknown option are usage errors} -body {
    list [lindex [gaiter report a.json b.json] 0] [lindex [gaiter report --plot] 0] [lindex [gaiter report a.json --out] 0]
} -result {2 2 2}

test report-9.7 {a missing gnuplot fails and leaves no Markdown} -body {
    file mkdir [file join $report_scratch nothing]
    with_path [file join $report_scratch nothing] {
        set message [refusal {report [file join $cases swept.json] --out nognuplot/report.md}]
    }
    list $message [file exists [file join $report_scratch nognuplot report.md]]
} -result {{gnuplot is not on PATH, so the plots cannot be drawn} 0}

test report-9.8 {a gnuplot that fails fails the command} -body {
    with_path [stand_in failing {echo "line 12: all points y value undefined" >&2; exit 1}] {
        set message [refusal {report [file join $cases swept.json] --out failing/report.md}]
    }
    list $message [file exists [file join $report_scratch failing report.md]]
} -result [list "gnuplot failed on [file join $report_scratch failing cutoff-fc_hz-vdd.gp]: line 12: all points y value undefined" 0]

test report-9.9 {a gnuplot that writes no PNG fails the command} -body {
    with_path [stand_in silent {exit 0}] {
        set message [refusal {report [file join $cases swept.json] --out silent/report.md}]
    }
    set message
} -result "gnuplot wrote no PNG at [file join $report_scratch silent cutoff-fc_hz-vdd.png]: "

file delete -force $report_scratch
cleanupTests
