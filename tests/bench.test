package require tcltest
package require json
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
set command [file join $project bin gaiter]
set cases [file join $tests cases run]
foreach part {datasheet toml ngspice sweep pelgrom bench report} {
    source [file join $project lib gaiter $part.tcl]
}

# exit status, standard output and standard error of one call
proc gaiter {args} {
    set errors [makeFile {} stderr.txt]
    set status 0
    if {[catch {exec tclsh $::command {*}$args 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set status "no exit status"
        }
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    list $status $output $text
}

proc results {folder} {
    set channel [open [file join $folder results.json]]
    set text [read $channel]
    close $channel
    json::json2dict $text
}

proc parameter {results name} {
    foreach parameter [dict get $results parameters] {
        if {[dict get $parameter name] eq $name} {
            return $parameter
        }
    }
    error "no parameter $name"
}

proc figures {parameter figure} {
    lmap run [dict get $parameter runs] {dict get $run figures $figure}
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the divider gives vdd / 2, so 0.9 V sits on the minimum, 1.0 V on the
# maximum and 1.1 V is past it
test bench-1.1 {each supply of the datasheet is run and 1.1 V misses} -body {
    set out [makeDirectory divider-half]
    lassign [gaiter run [file join $cases divider.yaml] half -j 2 --out $out] status output
    set half [parameter [results $out] half]
    list $status [figures $half out_v] \
        [lmap run [dict get $half runs] {dict get $run conditions vdd}] \
        [regexp {half\s+out_v .* fail} $output]
} -result {1 {4.500000e-01 5.000000e-01 5.500000e-01} {0.9 1.0 1.1} 1}

# 1k over 1k in parallel with the load: 1/3 at 1 kohm, 0.49975 at 1 Mohm
test bench-1.2 {an enumerated condition is crossed with the supplies and all pass} -body {
    set out [makeDirectory divider-ratio]
    lassign [gaiter run [file join $cases divider.yaml] ratio --out $out] status
    set ratio [parameter [results $out] ratio]
    set values [figures $ratio ratio]
    set loads [lmap run [dict get $ratio runs] {dict get $run conditions load}]
    list $status [llength $values] [lsort -unique $loads] \
        [expr {abs([tcl::mathfunc::min {*}$values] - 1.0 / 3) < 1e-6}] \
        [expr {abs([tcl::mathfunc::max {*}$values] - 0.5 * 1e6 / (1e6 + 500)) < 1e-6}]
} -result {0 6 {1e3 1e6} 1 1}

test bench-1.3 {a figure the bench never prints fails the run} -body {
    set out [makeDirectory divider-unprinted]
    lassign [gaiter run [file join $cases divider.yaml] unprinted --out $out] status output
    set run [lindex [dict get [parameter [results $out] unprinted] runs] 0]
    list $status [dict get $run status] [lsearch -inline [dict get $run errors] *nothing_v*] \
        [regexp {nothing_v was not printed} $output]
} -result {1 error {nothing_v was not printed} 1}

test bench-1.4 {an ngspice error fails the run} -body {
    set out [makeDirectory divider-broken]
    lassign [gaiter run [file join $cases divider.yaml] broken --out $out] status
    set run [lindex [dict get [parameter [results $out] broken] runs] 0]
    list $status [dict get $run status] [expr {[lsearch -glob [dict get $run errors] *rror*] >= 0}]
} -result {1 error 1}

test bench-1.5 {a missing bench fails its parameter and the others still run} -body {
    set out [makeDirectory divider-missing]
    lassign [gaiter run [file join $cases divider.yaml] missing ratio --out $out] status output stderr_text
    set divider_results [results $out]
    set missing [lindex [dict get [parameter $divider_results missing] runs] 0]
    list $status [dict get $missing status] [string match *nothing.sp* [dict get $missing errors]] \
        [llength [dict get [parameter $divider_results ratio] runs]]
} -result {1 error 1 6}

test bench-1.6 {a parameter of another tool is listed and skipped} -body {
    set out [makeDirectory divider-area]
    lassign [gaiter run [file join $cases divider.yaml] area --out $out] status output stderr_text
    list $status [dict get [parameter [results $out] area] skip] \
        [regexp {area: skipped} $output] [regexp {area is skipped} $stderr_text]
} -match glob -result {0 {*magic_area*} 1 1}

test bench-1.7 {one worker and three give the same figures in the same order} -body {
    set one [makeDirectory divider-one]
    set three [makeDirectory divider-three]
    gaiter run [file join $cases divider.yaml] ratio -j 1 --out $one
    gaiter run [file join $cases divider.yaml] ratio -j 3 --out $three
    expr {[figures [parameter [results $one] ratio] ratio] eq [figures [parameter [results $three] ratio] ratio]}
} -result 1

test bench-1.8 {the progress line counts runs done, failed and left} -body {
    set out [makeDirectory divider-progress]
    lassign [gaiter run [file join $cases divider.yaml] half -j 1 --out $out] status output stderr_text
    set lines [lsearch -all -inline [split $stderr_text \n] {gaiter run: * done, *}]
    list [llength $lines] [regexp {3 done, 1 failed, 0 left} [lindex $lines end]]
} -result {3 1}

test bench-1.9 {a corner of the limits file sets process, temperature, supply and res and cap} -body {
    set out [makeDirectory divider-corner]
    lassign [gaiter run [file join $cases divider.yaml] half --corner ss_cold,tt \
        --limits [file join $project signoff flicker_clock.limits.toml] --out $out] status
    set half [parameter [results $out] half]
    set first [lindex [dict get $half runs] 0]
    set deck [contents [file join [dict get $first folder] deck.sp]]
    list $status [lsort -stride 2 [dict get $first conditions]] [figures $half out_v] \
        [regexp {parameters_fet_ss\.spice} $deck] [regexp {res_high__cap_high\.spice} $deck] \
        [regexp -line {^\.temp 0$} $deck] [regexp -line {^\.param MC_MM_SWITCH=0$} $deck]
} -result {0 {corner ss_cold temperature 0 vdd 0.9} {4.500000e-01 5.000000e-01} 1 1 1 1}

test bench-1.10 {a bare process name is a corner at the typical supply and temperature} -body {
    set out [makeDirectory divider-process]
    lassign [gaiter run [file join $cases divider.yaml] half --corner ff --out $out] status
    set runs [dict get [parameter [results $out] half] runs]
    list $status [llength $runs] [lsort -stride 2 [dict get [lindex $runs 0] conditions]] \
        [string match *parameters_fet_ff.spice* [contents [file join [dict get [lindex $runs 0] folder] deck.sp]]]
} -result {0 1 {corner ff temperature 27 vdd 1.0} 1}

test bench-1.11 {usage errors exit 2} -body {
    set outcomes {}
    foreach arguments [list \
            [list [file join $cases divider.yaml] nothing] \
            [list [file join $cases divider.yaml] -j 0] \
            [list [file join $cases divider.yaml] -j many] \
            [list [file join $cases divider.yaml] --samples] \
            [list [file join $cases divider.yaml] --sideways 3] \
            {}] {
        lappend outcomes [lindex [gaiter run {*}$arguments] 0]
    }
    set outcomes
} -result {2 2 2 2 2 2}

test bench-1.12 {an unknown corner and a missing datasheet fail} -body {
    list [lrange [gaiter run [file join $cases divider.yaml] half --corner nokit --out [makeDirectory divider-nokit]] 0 0] \
        [lrange [gaiter run [file join $cases nothing.yaml] --out [makeDirectory divider-nothing]] 0 0]
} -result {1 1}

test bench-2.1 {the kit section of a slow corner with high resistors and capacitors} -body {
    set text [gaiter::bench::Models [file join $env(PDK_ROOT) sky130A] ss high high 1]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] \
        [regexp {continuous/parameters_res_high\.spice} $text] \
        [regexp {continuous/parameters_cap_high\.spice} $text] \
        [regexp {rescap/res_high__cap_high__lin\.spice} $text] \
        [regexp {_nom|typical} $text]
} -result {1 1 1 1 0}

test bench-2.2 {an unknown process or level fails} -body {
    set kit_folder [file join $env(PDK_ROOT) sky130A]
    list [catch {gaiter::bench::Models $kit_folder xx typical typical 0} one] $one \
        [catch {gaiter::bench::Models $kit_folder tt medium typical 0} two] $two
} -result {1 {corner "xx" is not one of tt, ss, ff, sf, fs} 1 {res "medium" is neither typical, high nor low}}

test bench-2.3 {a cell without a netlist fails} -body {
    gaiter::bench::Netlists bench.sp "title\nxdut a b flicker_nothing\nxm a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1" [makeDirectory empty-netlists]
} -returnCodes error -match glob -result {bench.sp instantiates flicker_nothing, and */flicker_nothing.spice does not exist; run make netlist}

test bench-2.4 {samples repeat each point with its own seed} -body {
    set parameter [dict create conditions [dict create \
        vdd [dict create values {0.9 1.1} typical 0.9 unit V description ""] \
        samples [dict create values 3 typical 3 unit "" description ""]]]
    lassign [gaiter::bench::Plan test $parameter {} ""] samples runs
    list $samples [lmap run $runs {list [dict get $run point] [dict get $run sample]}]
} -result {3 {{{vdd 0.9} 1} {{vdd 0.9} 2} {{vdd 0.9} 3} {{vdd 1.1} 1} {{vdd 1.1} 2} {{vdd 1.1} 3}}}

test bench-2.5 {a folder that a live run holds fails, and a stale lock is taken} -body {
    set held [makeDirectory divider-held]
    set channel [open [file join $held run.lock] w]
    puts $channel [pid]
    close $channel
    set live [gaiter run [file join $cases divider.yaml] area --out $held]
    set stale [makeDirectory divider-stale]
    set channel [open [file join $stale run.lock] w]
    puts $channel 999999999
    close $channel
    set taken [gaiter run [file join $cases divider.yaml] area --out $stale]
    list [lindex $live 0] [string match "*is in use by gaiter run process [pid]*" [lindex $live 2]] \
        [lindex $taken 0] [file exists [file join $stale run.lock]]
} -result {1 1 0 0}

# The kit's sigma of the threshold of a 1 um by 1 um nfet_01v8, from its
# mismatch expressions, against 30 samples. The sample sigma of 30 draws
# lies within 1.3 times of the true one with a chance of about 97 %; the
# seeds are fixed, so the outcome is the same on every run. These 30 give
# 5.41 mV against 4.52 mV; bin/gaiter run tests/cases/run/threshold.yaml
# --samples 300 gave 4.68 mV.
test bench-3.1 {the sigma of 30 threshold samples follows the Pelgrom hand calculation} -body {
    set out [makeDirectory threshold]
    lassign [gaiter run [file join $cases threshold.yaml] --out $out] status output
    set threshold [parameter [results $out] threshold]
    set summary [dict get [gaiter::report::summarise $threshold] vth_v]
    set hand [gaiter::pelgrom::sigma_vth nfet_01v8 1 1 1]
    set ratio [expr {[dict get $summary sigma] / $hand}]
    set seeds [lsort -unique [lmap run [dict get $threshold runs] {dict get $run seed}]]
    set deck [contents [file join [dict get [lindex [dict get $threshold runs] 0] folder] deck.sp]]
    list $status [llength [dict get $threshold runs]] [llength $seeds] \
        [expr {$ratio > 1 / 1.3 && $ratio < 1.3}] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck]
} -result {0 30 30 1 1}

cleanupTests
