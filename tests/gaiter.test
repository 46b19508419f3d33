package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
set command [file join $project bin gaiter]

# exit status and standard error of one call
proc gaiter {args} {
    set status 0
    if {[catch {exec tclsh $::command {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status "no exit status"
        }
    }
    list $status $output
}

proc stamp {path} {
    file mtime [file join $::project $path]
}

test gaiter-1.1 {an unknown verb prints the usage} -body {
    gaiter resize cace/flicker_detector.yaml sizing/lpf.tcl
} -match glob -result {2 {usage: gaiter size|predict|check|check-cutoff*}}

test gaiter-1.2 {a missing datasheet fails and writes nothing} -body {
    set before [list [stamp xschem/flicker_lpf.sch] [stamp xschem/flicker_lpf_unit.sch]]
    set outcome [gaiter size [file join $tests cases missing.yaml] sizing/lpf.tcl]
    list {*}$outcome [expr {$before eq [list [stamp xschem/flicker_lpf.sch] [stamp xschem/flicker_lpf_unit.sch]]}]
} -match glob -result {1 {gaiter size: *missing.yaml: *} 1}

test gaiter-1.3 {a datasheet for a kit not on this machine fails} -body {
    set source [open [file join $project cace flicker_detector.yaml]]
    fconfigure $source -encoding utf-8
    set text [string map {"PDK: sky130A" "PDK: nokit"} [read $source]]
    close $source
    gaiter size [makeFile $text nokit.yaml] sizing/lpf.tcl
} -match glob -result {1 {gaiter size: *nokit.yaml: *nokit*}}

test gaiter-1.4 {a missing sizing rule fails} -body {
    gaiter predict cace/flicker_detector.yaml sizing/nothing.tcl
} -result {1 {gaiter predict: sizing/nothing.tcl: no such sizing rule}}

test gaiter-1.5 {a bias rule given a datasheet without its parameters fails before it runs} -body {
    set source [open [file join $project cace flicker_detector.yaml]]
    fconfigure $source -encoding utf-8
    set text [regsub {\n  bias_sink_current:.*?\n(  clock_edges_055:)} [read $source] "\n\\1"]
    close $source
    set before [stamp xschem/flicker_bias.sch]
    set outcome [gaiter size [makeFile $text nobias.yaml] sizing/bias.tcl]
    list {*}$outcome [expr {$before == [stamp xschem/flicker_bias.sch]}]
} -result {1 {gaiter size: parameter bias_sink_current, figure iu_pa has no typical limit} 1}

test gaiter-2.1 {read prints the detector's datasheet} -body {
    lassign [gaiter read [file join $project cace flicker_detector.yaml]] status output
    list $status \
        [regexp -line {^lpf_fast_cutoff +fc_fast_hz +66\.7 +100 +150 +Hz +vdd=1\.0\* } $output] \
        [regexp -line {^detector_area: skipped, tool magic_area is not run by gaiter$} $output]
} -result {0 1 1}

test gaiter-2.2 {read prints the stepped conditions of a case} -body {
    lassign [gaiter read [file join $tests cases datasheet step.yaml]] status output
    list $status [regexp -line { temperature=27\*,0,30,60,70 } $output]
} -result {0 1}

test gaiter-2.3 {read of a missing datasheet fails naming the file} -body {
    gaiter read [file join $tests cases missing.yaml]
} -match glob -result "1 {gaiter read: [file join $tests cases missing.yaml]: cannot read the file: *}"

test gaiter-2.4 {read of a garbled datasheet fails naming the key} -body {
    set source [open [file join $tests cases datasheet step.yaml]]
    fconfigure $source -encoding utf-8
    set text [string map {"step: linear\n    stepsize: 0.1" "step: sideways\n    stepsize: 0.1"} [read $source]]
    close $source
    set path [makeFile $text sideways.yaml]
    gaiter read $path
} -result [list 1 "gaiter read: [file join [temporaryDirectory] sideways.yaml]: default_conditions vdd step is \"sideways\", neither linear nor logarithmic"]

test gaiter-2.4.1 {read names a bus condition without its bit slice, as CACE does} -body {
    lassign [gaiter read [file join $tests cases datasheet bus_condition.yaml]] status output
    list $status [regexp -line {^trimmed +out_v .* b=0,31\*,255 vdd=1\.0\* sel\[x\]=0\*,1$} $output] \
        [string match {*b\[7:0\]*} $output]
} -result {0 1 0}

test gaiter-2.5 {read prints UTF-8 with no locale set} -body {
    set channel [open |[list env -u LANG -u LC_ALL -u LC_CTYPE tclsh $command read [file join $project cace flicker_detector.yaml]] r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    list [regexp -line "^detector_area +area .* \xC2\xB5m\xC2\xB2 " $bytes] [regexp "\xB0C" [string map {\xC2\xB0C {}} $bytes]]
} -result {1 0}

cleanupTests
