package require tcltest
package require json
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
set command [file join $project bin gaiter]
set cases [file join $tests cases run]
foreach part {datasheet toml ngspice sweep pelgrom bench report} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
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
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    list $status $output $text
}

proc results {folder} {
    set channel [open [file join $folder results.json]]
    fconfigure $channel -encoding utf-8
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
    fconfigure $channel -encoding utf-8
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
    lassign [gaiter run [file join $cases divider.yaml] ratio -j 2 --out $out] status
    set ratio [parameter [results $out] ratio]
    set values [figures $ratio ratio]
    set loads [lmap run [dict get $ratio runs] {dict get $run conditions load}]
    list $status [llength $values] [lsort -unique $loads] \
        [expr {abs([tcl::mathfunc::min {*}$values] - 1.0 / 3) < 1e-6}] \
        [expr {abs([tcl::mathfunc::max {*}$values] - 0.5 * 1e6 / (1e6 + 500)) < 1e-6}]
} -result {0 6 {1e3 1e6} 1 1}

test bench-1.3 {a figure the bench never prints fails the run} -body {
    set out [makeDirectory divider-unprinted]
    lassign [gaiter run [file join $cases divider.yaml] unprinted -j 2 --out $out] status output
    set run [lindex [dict get [parameter [results $out] unprinted] runs] 0]
    list $status [dict get $run status] [lsearch -inline [dict get $run errors] *nothing_v*] \
        [regexp {nothing_v was not printed} $output]
} -result {1 error {nothing_v was not printed} 1}

test bench-1.4 {an ngspice error fails the run} -body {
    set out [makeDirectory divider-broken]
    lassign [gaiter run [file join $cases divider.yaml] broken -j 2 --out $out] status
    set run [lindex [dict get [parameter [results $out] broken] runs] 0]
    list $status [dict get $run status] [expr {[lsearch -glob [dict get $run errors] *rror*] >= 0}]
} -result {1 error 1}

test bench-1.5 {a missing bench fails its parameter and the others still run} -body {
    set out [makeDirectory divider-missing]
    lassign [gaiter run [file join $cases divider.yaml] missing ratio -j 2 --out $out] status output stderr_text
    set divider_results [results $out]
    set missing [lindex [dict get [parameter $divider_results missing] runs] 0]
    list $status [dict get $missing status] [string match *nothing.sp* [dict get $missing errors]] \
        [llength [dict get [parameter $divider_results ratio] runs]] \
        [regexp {7 done, 1 failed, 0 left} [lindex [split [string trim $stderr_text] \n] end]]
} -result {1 error 1 6 1}

test bench-1.6 {a parameter of another tool is listed and skipped} -body {
    set out [makeDirectory divider-area]
    lassign [gaiter run [file join $cases divider.yaml] area --out $out] status output stderr_text
    list $status [dict get [parameter [results $out] area] skip] \
        [regexp {area: skipped} $output] [regexp {area is skipped} $stderr_text]
} -match glob -result {0 {*magic_area*} 1 1}

test bench-1.6.1 {a parameter whose status is skip is listed and not run, with that reason} -setup {
    set folder [makeDirectory status-skip]
    file copy -force [file join $cases divider.sp] $folder
    set text [string map {"    display: Divider output\n" "    display: Divider output\n    status: skip\n"} [contents [file join $cases divider.yaml]]]
    set channel [open [file join $folder skip.yaml] w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
} -body {
    set out [makeDirectory status-skip-out]
    lassign [gaiter run [file join $folder skip.yaml] half --out $out] status output stderr_text
    set half [parameter [results $out] half]
    list $status [dict get $half skip] [llength [dict get $half runs]] \
        [regexp {half: skipped, its status is skip} $output] [regexp {half is skipped: its status is skip} $stderr_text]
} -cleanup {
    removeDirectory status-skip
    removeDirectory status-skip-out
} -result {0 {its status is skip} 0 1 1}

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
        --limits [file join $project signoff flicker_clock.limits.toml] -j 2 --out $out] status
    set half [parameter [results $out] half]
    set first [lindex [dict get $half runs] 0]
    set deck [contents [file join [dict get $first folder] deck.sp]]
    list $status [lsort -stride 2 [dict get $first conditions]] [figures $half out_v] \
        [regexp {parameters_fet_ss\.spice} $deck] [regexp {res_high__cap_high\.spice} $deck] \
        [regexp -line {^\.temp 0$} $deck] [regexp -line {^\.param MC_MM_SWITCH=0$} $deck]
} -result {0 {corner ss_cold temperature 0 vdd 0.9} {4.500000e-01 5.000000e-01} 1 1 1 1}

test bench-1.10 {a bare process name replaces only the process} -body {
    set out [makeDirectory divider-process]
    lassign [gaiter run [file join $cases divider.yaml] half --corner ff -j 2 --out $out] status
    set runs [dict get [parameter [results $out] half] runs]
    list $status [lmap run $runs {lsort -stride 2 [dict get $run conditions]}] \
        [string match *parameters_fet_ff.spice* [contents [file join [dict get [lindex $runs 0] folder] deck.sp]]]
} -result {1 {{corner ff temperature 27 vdd 0.9} {corner ff temperature 27 vdd 1.0} {corner ff temperature 27 vdd 1.1}} 1}

test bench-1.10.1 {a corner of the limits file leaves a parameter's own supply alone} -body {
    set out [makeDirectory divider-own]
    lassign [gaiter run [file join $cases divider.yaml] low --corner ss_cold,ff_hot \
        --limits [file join $project signoff flicker_clock.limits.toml] -j 2 --out $out] status
    set runs [dict get [parameter [results $out] low] runs]
    list $status [lmap run $runs {lsort -stride 2 [dict get $run conditions]}] [figures [parameter [results $out] low] out_v]
} -result {0 {{corner ss_cold temperature 0 vdd 0.55} {corner ff_hot temperature 70 vdd 0.55}} {2.750000e-01 2.750000e-01}}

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

test bench-1.13 {a condition overrides the default that a bench gives itself} -body {
    set out [makeDirectory divider-shadowed]
    lassign [gaiter run [file join $cases divider.yaml] shadowed -j 2 --out $out] status
    list $status [figures [parameter [results $out] shadowed] out_v]
} -result {1 {4.500000e-01 5.000000e-01 5.500000e-01}}

test bench-1.14 {a figure printed twice fails its run} -body {
    set out [makeDirectory divider-twice]
    lassign [gaiter run [file join $cases divider.yaml] twice -j 2 --out $out] status
    set run [lindex [dict get [parameter [results $out] twice] runs] 0]
    list $status [dict get $run errors]
} -result {1 {{out_v is printed 2 times}}}

test bench-1.15 {a spec figure in another case is judged under its own name} -body {
    set out [makeDirectory divider-case]
    lassign [gaiter run [file join $cases divider.yaml] mixed_case -j 2 --out $out] status output stderr_text
    list $status [figures [parameter [results $out] mixed_case] Out_V] \
        [regexp {3 done, 0 failed, 0 left} $stderr_text]
} -result {0 {4.500000e-01 5.000000e-01 5.500000e-01} 1}

test bench-1.16 {a condition in words that the bench uses fails its parameter only} -body {
    set out [makeDirectory divider-worded]
    lassign [gaiter run [file join $cases divider.yaml] worded half -j 2 --out $out] status
    set divider_results [results $out]
    set worded [lindex [dict get [parameter $divider_results worded] runs] 0]
    list $status [dict get $worded errors] [llength [dict get [parameter $divider_results half] runs]]
} -result {1 {{condition mode = "fast" is not a number, so it cannot be a .param}} 3}

test bench-1.17 {a condition that the bench does not name is not run} -body {
    set out [makeDirectory divider-unused]
    lassign [gaiter run [file join $cases divider.yaml] half -j 2 --out $out] status output stderr_text
    set half [parameter [results $out] half]
    list [llength [dict get $half runs]] [dict exists $half conditions gain] \
        [regexp {divider.sp does not use the condition gain} $stderr_text]
} -result {3 0 1}

# 1k over 1k in parallel with the load: 1/3 at 1 kohm, 0.49975 at 1 Mohm
test bench-1.18 {a corner's params win over the default conditions and lose to the parameter's own} -body {
    set out [makeDirectory divider-params]
    lassign [gaiter run [file join $cases divider.yaml] default_load ratio --corner tt,loaded \
        --limits [file join $cases loads.limits.toml] -j 2 --out $out] status
    set divider_results [results $out]
    list $status \
        [lmap run [dict get [parameter $divider_results default_load] runs] {dict get $run conditions load}] \
        [lmap value [figures [parameter $divider_results default_load] ratio] {format %.4f $value}] \
        [lmap run [dict get [parameter $divider_results ratio] runs] {dict get $run conditions load}]
} -result {0 {1e6 1e3} {0.4998 0.3333} {1e3 1e6 1e3 1e6}}

# bus.sp prints the value of {b}, whose datasheet entry is b[7:0]
test bench-1.19 {a condition named with a bit slice reaches the bench under its name without the slice} -body {
    set out [makeDirectory bus-code]
    lassign [gaiter run [file join $cases bus.yaml] code -j 2 --out $out] status output stderr_text
    set code [parameter [results $out] code]
    set first [lindex [dict get $code runs] 0]
    list $status [figures $code code] [lmap run [dict get $code runs] {dict get $run conditions b}] \
        [dict keys [dict get $code conditions]] \
        [regexp -line {^\.param b=5$} [contents [file join [dict get $first folder] deck.sp]]] \
        [regexp {does not use the condition b} $stderr_text]
} -result {0 {5.000000e+00 3.100000e+01} {5 31} {corner temperature b} 1 0}

# 1k over 1k in parallel with the load: 0.49975 at 1 Mohm, 1/3 at 1 kohm
test bench-1.20 {a parameter's own condition named with a bit slice wins over a corner's params} -body {
    set out [makeDirectory bus-own]
    lassign [gaiter run [file join $cases bus.yaml] own_load --corner loaded \
        --limits [file join $cases loads.limits.toml] -j 2 --out $out] status
    set own_load [parameter [results $out] own_load]
    list $status [lmap run [dict get $own_load runs] {dict get $run conditions load}] \
        [lmap value [figures $own_load ratio] {format %.4f $value}]
} -result {0 1e6 0.4998}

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

test bench-2.4 {samples repeat each point with its own seed beside the nominal run} -body {
    set parameter [dict create conditions [dict create \
        vdd [dict create values {0.9 1.1} typical 0.9 unit V description ""] \
        samples [dict create values 2 typical 2 unit "" description ""]]]
    lassign [gaiter::bench::Plan test $parameter {} "" {} vdd] samples runs
    list $samples [lmap run $runs {list [dict get $run point] [dict get $run sample]}]
} -result {2 {{{vdd 0.9} 0} {{vdd 0.9} 1} {{vdd 0.9} 2} {{vdd 1.1} 0} {{vdd 1.1} 1} {{vdd 1.1} 2}}}

test bench-2.4.1 {conditions are passed after the bench, before its end} -body {
    set template [makeFile "title\n.param vdd=1.0\nv1 a 0 {vdd}\n.control\nop\n.endc\n.end\n" template.sp]
    set text [gaiter::bench::Deck [file join $env(PDK_ROOT) sky130A] $template {vdd 0.9 corner tt temperature 27} "" 0 {}]
    set lines [split $text \n]
    lrange $lines end-4 end
} -result {.control op .endc {.param vdd=0.9} .end}

test bench-2.5 {a folder that a live run holds fails, and a stale lock is taken} -body {
    set held [makeDirectory divider-held]
    set channel [open [file join $held run.lock] w]
    fconfigure $channel -encoding utf-8
    puts $channel [pid]
    close $channel
    set live [gaiter run [file join $cases divider.yaml] area --out $held]
    set stale [makeDirectory divider-stale]
    set channel [open [file join $stale run.lock] w]
    fconfigure $channel -encoding utf-8
    puts $channel 999999999
    close $channel
    set taken [gaiter run [file join $cases divider.yaml] area --out $stale]
    list [lindex $live 0] [string match "*is in use by gaiter run process [pid]*" [lindex $live 2]] \
        [lindex $taken 0] [file exists [file join $stale run.lock]]
} -result {1 1 0 0}

# The kit's sigma of the threshold of a 1 um by 1 um nfet_01v8, from its
# mismatch expressions, against 30 samples. A lone device takes the first
# normal draw of each seed, and those of seeds 1 to 30 have a standard
# deviation of 1.196, so these samples read 1.196 times the kit's sigma:
# 5.41 mV against 4.52 mV. bin/gaiter run tests/cases/run/threshold.yaml
# --samples 300 gave 4.68 mV. The test holds the seed path and the
# statistics; 3.2 holds the hand calculation more tightly.
test bench-3.1 {the sigma of 30 threshold samples follows the Pelgrom hand calculation} -body {
    set out [makeDirectory threshold]
    lassign [gaiter run [file join $cases threshold.yaml] -j 2 --out $out] status output
    set threshold [parameter [results $out] threshold]
    set samples [lsearch -all -inline -not -index 5 [lmap run [dict get $threshold runs] {
        list index [dict get $run index] seed [dict get $run seed] sample [dict get $run sample] vth [dict get $run figures vth_v]
    }] 0]
    set values [lmap run $samples {lindex $run 7}]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set hand [gaiter::pelgrom::sigma_vth nfet_01v8 1 1 1]
    set ratio [expr {$sigma / $hand}]
    set seeds [lsort -unique [lmap run [dict get $threshold runs] {dict get $run seed}]]
    set decks [lmap run [dict get $threshold runs] {contents [file join [dict get $run folder] deck.sp]}]
    list $status [llength [dict get $threshold runs]] $count [llength $seeds] \
        [expr {$ratio > 1 / 1.3 && $ratio < 1.3}] \
        [llength [lsearch -all -regexp $decks {\n\.param MC_MM_SWITCH=1\n}]] \
        [llength [lsearch -all -regexp $decks {\n\.param MC_MM_SWITCH=0\n}]]
} -result {0 31 30 30 1 30 1}

# 400 devices in one run each take their own draw, so their spread is
# the kit's sigma within about 3.5 % for one standard error. The deck is
# typed out here.
test bench-3.2 {the spread of 400 devices in one run follows the Pelgrom hand calculation} -body {
    set lines [list "400 nfet_01v8 under mismatch" \
        [gaiter::bench::Models [file join $env(PDK_ROOT) sky130A] tt typical typical 1] \
        ".option seed=1" "vgate gate 0 dc 0.6" "vdrain drain 0 dc 0.5"]
    for {set index 0} {$index < 400} {incr index} {
        lappend lines "xdevice$index drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"
    }
    lappend lines .control op "let total = 0" "let squares = 0"
    for {set index 0} {$index < 400} {incr index} {
        lappend lines "let threshold = @m.xdevice$index.msky130_fd_pr__nfet_01v8\[vth\]" \
            "let total = total + threshold" "let squares = squares + threshold * threshold"
    }
    lappend lines "let sigma_v = sqrt((squares - total * total / 400) / 399)" "print sigma_v" .endc .end
    set figures [gaiter::ngspice::run [join $lines \n] -name test-threshold-spread -root [makeDirectory spread] -expect sigma_v]
    set ratio [expr {[dict get $figures sigma_v] / [gaiter::pelgrom::sigma_vth nfet_01v8 1 1 1]}]
    expr {$ratio > 0.9 && $ratio < 1.1}
} -result 1

proc stopped {count} {
    return "ngspice stopped an analysis at the limit of $count accepted points (stop after $count); a bench raises it with its own stop after line"
}

# ten million time points, stopped after two seconds or so on one core
test bench-4.1 {a bench that crawls fails its run at the default limit} -body {
    set out [makeDirectory limit-crawl]
    lassign [gaiter run [file join $cases limit.yaml] crawl -j 1 --out $out] status
    set run [lindex [dict get [parameter [results $out] crawl] runs] 0]
    set deck [split [contents [file join [dict get $run folder] deck.sp]] \n]
    list $status [dict get $run status] [dict get $run errors] [dict get $run figures time_points] \
        [lrange $deck [lsearch $deck .control] [lsearch $deck .control]+1]
} -result [list 1 error [list [stopped 1000000]] 1.000000e+06 {.control {stop after 1000000}}]

test bench-4.2 {a bench's own stop after line takes the place of the default} -body {
    set out [makeDirectory limit-own]
    lassign [gaiter run [file join $cases limit.yaml] own_limit -j 1 --out $out] status
    set run [lindex [dict get [parameter [results $out] own_limit] runs] 0]
    set deck [split [contents [file join [dict get $run folder] deck.sp]] \n]
    list $status [dict get $run errors] [dict get $run figures time_points] \
        [lsearch -all -inline -regexp $deck {^\s*stop\s}]
} -result [list 1 [list [stopped 500]] 5.000000e+02 {{stop after 500}}]

test bench-4.3 {a bench without a control section fails before ngspice starts} -body {
    set out [makeDirectory limit-no-control]
    lassign [gaiter run [file join $cases limit.yaml] no_control -j 1 --out $out] status output stderr_text
    set run [lindex [dict get [parameter [results $out] no_control] runs] 0]
    list $status [dict get $run folder] [dict get $run errors] \
        [regexp {no_control cannot run: the deck has no \.control section} $stderr_text] \
        [glob -nocomplain -directory [file join $out runs] *]
} -result {1 {} {{the deck has no .control section, so it cannot carry the limit of 1000000 accepted points for each analysis (stop after 1000000)}} 1 {}}

# the ngspice processes that process ID started
proc ngspice_children {id} {
    set found {}
    foreach path [glob -nocomplain /proc/$id/task/*/children] {
        if {[catch {gaiter::files::read_text $path} text]} {
            continue
        }
        foreach child $text {
            if {![catch {gaiter::files::read_text /proc/$child/comm} name] && [string trim $name] eq "ngspice"} {
                lappend found $child
            }
        }
    }
    return $found
}

# whether every thread of process ID blocks SIGHUP, SIGINT, SIGQUIT and
# SIGTERM, bits 1, 2, 3 and 15 of the mask
proc blocks_signals {id} {
    set threads 0
    foreach path [glob -nocomplain /proc/$id/task/*/status] {
        if {[catch {gaiter::files::read_text $path} text]
                || ![regexp -line {^SigBlk:\s*([0-9a-f]+)$} $text -> mask]} {
            return 0
        }
        if {([expr 0x$mask] & 0x4007) != 0x4007} {
            return 0
        }
        incr threads
    }
    expr {$threads > 0}
}

# Starts gaiter run on the slow datasheet, whose two runs would take about
# 20 s each, and sends the signals one straight after the other from one
# shell once its ngspice processes are there, two of them or one on a
# single core. It returns the exit status, whether all the ngspice
# processes were seen, those still there, whether run.lock was there
# before the signals and after them, whether every thread blocked the
# signals, and the last line of the output. A command that has not ended
# after 400 reads 50 ms apart is killed and its status given as hung.
proc stop_slow {signals out} {
    set channel [open |[list tclsh $::command run [file join $::cases slow.yaml] -j 2 --out $out 2>@1] r]
    set id [pid $channel]
    set wanted [expr {min(2, [gaiter::bench::cores])}]
    set found {}
    for {set try 0} {$try < 200 && [llength $found] < $wanted} {incr try} {
        after 50
        set found [ngspice_children $id]
    }
    set locked [file exists [file join $out run.lock]]
    set blocked [blocks_signals $id]
    exec sh -c [join [lmap signal $signals {list kill -s $signal $id}] "; "]

    fconfigure $channel -blocking 0
    set output ""
    for {set try 0} {$try < 400 && ![eof $channel]} {incr try} {
        append output [read $channel]
        if {![eof $channel]} {
            after 50
        }
    }
    set status 0
    if {![eof $channel]} {
        set status hung
        catch {exec kill -s KILL $id}
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options] && $status ne "hung"} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }

    # a process left behind is ended here, so that it does not run on
    set living {}
    foreach child $found {
        if {![catch {gaiter::files::read_text /proc/$child/comm} name] && [string trim $name] eq "ngspice"} {
            lappend living $child
            catch {exec kill -s KILL $child}
        }
    }
    list $status [expr {[llength $found] == $wanted}] $living $locked [file exists [file join $out run.lock]] \
        $blocked [lindex [split [string trim $output] \n] end]
}

# the last line of a run stopped by SIGNAL
proc stopped_line {signal} {
    set ended [gaiter::bench::Count [expr {min(2, [gaiter::bench::cores])}] {ngspice run}]
    return "gaiter run: stopped by $signal, which ended $ended"
}

test bench-5.1 {SIGTERM ends the ngspice runs, removes the lock and exits 143} -body {
    stop_slow TERM [makeDirectory slow-term]
} -result [list 143 1 {} 1 0 1 [stopped_line SIGTERM]]

test bench-5.2 {SIGINT ends the ngspice runs, removes the lock and exits 130} -body {
    stop_slow INT [makeDirectory slow-int]
} -result [list 130 1 {} 1 0 1 [stopped_line SIGINT]]

test bench-5.4 {SIGHUP and SIGQUIT end the runs and remove the lock too} -body {
    list [stop_slow HUP [makeDirectory slow-hup]] [stop_slow QUIT [makeDirectory slow-quit]]
} -result [list [list 129 1 {} 1 0 1 [stopped_line SIGHUP]] [list 131 1 {} 1 0 1 [stopped_line SIGQUIT]]]

# Two signals with no gap once hung the command in TclX's handler, in
# about half the tries, so each pair is sent five times.
test bench-5.5 {two signals straight after each other never hang the command} -body {
    set outcomes {}
    foreach signals {{TERM TERM} {INT INT} {INT TERM}} {
        for {set try 1} {$try <= 5} {incr try} {
            set outcome [stop_slow $signals [makeDirectory slow-pair-[join $signals -]-$try]]
            lappend outcomes [lrange $outcome 0 4]
        }
    }
    lsort -unique $outcomes
} -result {{130 1 {} 1 0} {143 1 {} 1 0}}

# CACE inherits the blocked signals and runs to its end, here a stand-in
# that fails once the test lets it go, after the signal has come.
test bench-5.6 {a signal while CACE runs still stops the command when CACE returns} -setup {
    set stand_in [makeFile "#!/bin/sh\nn=0\nwhile \[ \$n -lt 400 \]; do\n  \[ -e \"\$GAITER_TEST_GO\" \] && exit 1\n  sleep 0.05\n  n=\$((n + 1))\ndone\nexit 1\n" stand_in_cace.sh]
    file attributes $stand_in -permissions 0755
    set go [file join [temporaryDirectory] cace-go]
    file delete $go
    set saved [array get env GAITER_*]
    set env(GAITER_CACE) $stand_in
    set env(GAITER_TEST_GO) $go
} -body {
    set out [makeDirectory cace-signal]
    set channel [open |[list tclsh $command run [file join $project cace flicker_detector.yaml] lpf_fast_cutoff \
        --backend cace --out $out 2>@1] r]
    set id [pid $channel]
    set children {}
    for {set try 0} {$try < 200 && [llength $children] == 0} {incr try} {
        after 50
        foreach path [glob -nocomplain /proc/$id/task/*/children] {
            catch {lappend children {*}[gaiter::files::read_text $path]}
        }
    }
    exec kill -s TERM $id
    close [open $go w]
    fconfigure $channel -blocking 0
    set output ""
    for {set try 0} {$try < 400 && ![eof $channel]} {incr try} {
        append output [read $channel]
        if {![eof $channel]} {
            after 50
        }
    }
    set status hung
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
    } else {
        catch {exec kill -s KILL $id}
    }
    list [llength $children] $status [file exists [file join $out run.lock]] [lindex [split [string trim $output] \n] end]
} -cleanup {
    unset env(GAITER_CACE) env(GAITER_TEST_GO)
    array set env $saved
    file delete $go
} -result {1 143 0 {gaiter run: stopped by SIGTERM, which ended 0 ngspice runs}}

# The driver sends SIGTERM to itself while the decks are written, so the
# signal comes before the pool starts.
test bench-5.3 {a signal before the pool starts removes the lock and starts no ngspice} -body {
    set driver [makeFile {
        set project [lindex $argv 0]
        foreach part {datasheet toml ngspice xschem sweep bench report cace} {
            source -encoding utf-8 [file join $project lib gaiter $part.tcl]
        }
        package require Tclx
        rename gaiter::bench::Deck gaiter::bench::Written
        proc gaiter::bench::Deck {args} {
            kill SIGTERM [pid]
            gaiter::bench::Written {*}$args
        }
        cd $project
        catch {gaiter::bench::main [pwd] [lrange $argv 1 end]} message options
        puts [list [dict get $options -errorcode] $message]
    } signal_driver.tcl]
    set out [makeDirectory limit-signal]
    set output [exec tclsh $driver $project [file join $cases limit.yaml] crawl -j 1 --out $out 2>@1]
    list $output [file exists [file join $out run.lock]] [file exists [file join $out runs crawl-1 deck.sp]] \
        [file exists [file join $out runs crawl-1 run.log]]
} -result {{{GAITER SIGNAL SIGTERM} {stopped by SIGTERM, which ended 0 ngspice runs}} 0 1 0}

cleanupTests
