package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem sweep} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}
source -encoding utf-8 [file join $project sizing divider.tcl]
set lpf::limits [file join $project signoff flicker_clock.limits.toml]
set datasheet [gaiter::datasheet::load [file join $project cace flicker_detector.yaml]]
set here [pwd]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc edit {path from to} {
    write $path [string map [list $from $to] [slurp $path]]
}

# The divider's schematic at L = 0.5 um with a record of that length, its
# bench, its netlist and a stand-in for the Schmitt trigger's netlist
# under build/netlist, and a scratch folder for the rule. No run reads
# the stand-in.
proc workspace {} {
    set folder [makeDirectory divider-[incr ::workspaces]]
    file copy -force [file join $::project xschem flicker_divider.sch] $folder
    file copy -force [file join $::project benches divider.sp] $folder
    set divider::schematic [file join $folder flicker_divider.sch]
    set divider::bench [file join $folder divider.sp]
    set divider::record [file join $folder divider.prediction]
    set divider::scratch [file join $folder scratch]
    set divider::schmitt_netlist [file join $folder build netlist flicker_schmitt.spice]
    gaiter::xschem::write_sizes $divider::schematic [divider::sizes 0.5]
    write $divider::record "length 0.5 current_na 0.002732"
    gaiter::xschem::netlist $divider::schematic [file join $folder build netlist]
    write $divider::schmitt_netlist ".subckt flicker_schmitt in out vdd vss\n.ends\n"
    return $folder
}
set workspaces 0

# Writes a waveform as the bench's wrdata line writes it, from 0 to 200 ms
# in steps of 0.5 ms. in is 0.5 V plus 50 mV of 100 Hz sine, rising
# through its midpoint at 1, 11 ... 191 ms. A toggling clk changes state
# at 15, 25 ... 195 ms, through a row at half the rail, so its first edge
# is a rise at 15.15 ms. A stuck clk stays low. supply is constant.
proc waveform {path vdd current_na clock} {
    set pi [expr {acos(-1)}]
    set toggles {}
    if {$clock eq "toggling"} {
        for {set time 15} {$time < 200} {incr time 10} {
            lappend toggles $time
        }
    }
    set lines [list " [format %-15s time] [format %-15s v(in)] [format %-15s v(clk)] [format %-15s v(vdd)] [format %-15s supply]"]
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.5}]
        set level 0
        foreach toggle $toggles {
            if {$time == $toggle} {
                set level 0.5
                break
            }
            if {$time > $toggle} {
                set level [expr {1 - $level}]
            }
        }
        set input [expr {0.5 + 0.05 * sin(2 * $pi * ($time - 1) / 10)}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e  %.8e " [expr {$time * 1e-3}] $input \
            [expr {$level * $vdd}] $vdd [expr {$current_na * 1e-9}]]
    }
    write $path [join $lines \n]\n
}

# the length of invert_n in the netlists that a deck includes
proc deck_length {text} {
    foreach {line netlist} [regexp -all -line -inline {^\.include (\S+)$} $text] {
        if {[regexp -line -nocase {^xinvert_n .*\mL=([0-9.]+)} [slurp $netlist] -> length]} {
            return $length
        }
    }
    error "no invert_n in the netlists of the deck"
}

# Runs a script with gaiter::ngspice::run in place of ngspice. A bench
# deck writes the waveform that answers gives for its process and length,
# {current_na toggling}, {current_na stuck} or none, to its wrdata path,
# and prints a quiet current of 0.0005 nA. A deck without wrdata is the
# ideal clock and prints 0.0027 nA. Each run's name, process, vdd and
# length are kept in ::simulated and its deck in ::decks.
proc simulating {answers script} {
    set ::simulated {}
    set ::decks {}
    set ::answers $answers
    rename gaiter::ngspice::run gaiter::ngspice::run_ngspice
    proc gaiter::ngspice::run {text args} {
        set length [deck_length $text]
        regexp -line {^\.lib \S+ (\S+)$} $text -> process
        regexp -line {^\.param vdd=(\S+)$} $text -> vdd
        lappend ::simulated [list [dict get $args -name] $process $vdd $length]
        lappend ::decks $text
        if {![regexp -line {^wrdata (\S+) } $text -> path]} {
            return [dict create ideal_na 0.0027]
        }
        set answer [dict get $::answers "$process $length"]
        if {$answer ne "none"} {
            waveform $path $vdd {*}$answer
        }
        dict create quiet_na 0.0005
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_ngspice gaiter::ngspice::run
    }
}

# Runs a script with the rule's netlist, bench and ideal-clock procedures
# in place of xschem and ngspice. figures gives for each length its
# current at ff_hot in nA, its edge errors at ff_hot and its edge errors
# at ss_cold. The netlist of a length is named by it, the ideal clock
# answers 0.0027 nA, and each run's name and length are kept in
# ::simulated.
proc picking {figures script} {
    set ::simulated {}
    set ::figures $figures
    foreach name {netlist bench_run ideal_current} {
        rename divider::$name divider::${name}_kept
    }
    proc divider::netlist {length} {
        return flicker_divider-$length.spice
    }
    proc divider::bench_run {datasheet netlist corner name} {
        regexp {^flicker_divider-(.*)\.spice$} $netlist -> length
        lappend ::simulated [list $name $length]
        lassign [dict get $::figures $length] current hot_errors cold_errors
        set errors [dict get [dict create ff_hot $hot_errors ss_cold $cold_errors] $corner]
        dict create errors $errors first_edge 0.01515 current_na $current quiet_na 0.0005
    }
    proc divider::ideal_current {datasheet netlist corner} {
        regexp {^flicker_divider-(.*)\.spice$} $netlist -> length
        lappend ::simulated [list ideal-$corner $length]
        return 0.0027
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name {netlist bench_run ideal_current} {
            rename divider::$name {}
            rename divider::${name}_kept divider::$name
        }
    }
}

# the sizes of a length
test divider-1.1 {twenty instances, nfets 0.42 um and pfets 0.84 um wide, of one length and one finger} -body {
    set sizes [divider::sizes 0.5]
    list [dict size $sizes] \
        [lsort -unique [lmap {instance size} $sizes {
            list [string index $instance end] [dict get $size W] [dict get $size L] [dict get $size nf]
        }]]
} -result {20 {{n 0.42 0.5 1} {p 0.84 0.5 1}}}

test divider-1.2 {the rule sizes every device of the schematic and no other} -body {
    set drawn [gaiter::xschem::read_sizes [file join $project xschem flicker_divider.sch]]
    expr {[lsort [dict keys [divider::sizes 0.5]]] eq [lsort [dict keys $drawn]]}
} -result 1

test divider-1.3 {the widths stay at every length of the sweep} -body {
    lmap length $divider::lengths {
        set sizes [divider::sizes $length]
        list [lsort -unique [lmap {instance size} $sizes {dict get $size L}]] \
            [lsort -unique [lmap {instance size} $sizes {dict get $size W}]]
    }
} -result {{0.15 {0.42 0.84}} {0.5 {0.42 0.84}} {1 {0.42 0.84}} {2 {0.42 0.84}}}

# the choice of length
test divider-2.1 {a length over the share at ff_hot is passed for the next, which toggles at ss_cold} -body {
    set divider::scratch [makeDirectory divider-pick]
    set result [picking {0.15 {30 0 0} 0.5 {1 0 0} 1 {0.5 0 0} 2 {0.1 0 0}} {divider::design $datasheet}]
    list [dict get $result length] [dict get $result tried] [dict get $result current_na] $simulated
} -result {0.5 {{length 0.15 current_na 30 errors 0} {length 0.5 current_na 1 errors 0 cold_errors 0}} 0.0027 {{divider-ff_hot-0.15 0.15} {divider-ff_hot-0.5 0.5} {divider-ss_cold-0.5 0.5} {ideal-tt 0.5}}}

test divider-2.2 {the shortest length within the share is chosen, though a longer one draws less} -body {
    set divider::scratch [makeDirectory divider-pick]
    set result [picking {0.15 {1 0 0} 0.5 {30 0 0} 1 {0.5 0 0} 2 {0.1 0 0}} {divider::design $datasheet}]
    list [dict get $result length] [dict get $result tried] $simulated
} -result {0.15 {{length 0.15 current_na 1 errors 0 cold_errors 0}} {{divider-ff_hot-0.15 0.15} {divider-ss_cold-0.15 0.15} {ideal-tt 0.15}}}

test divider-2.3 {a current just within the share or at it is taken, and one just past it is not} -body {
    set divider::scratch [makeDirectory divider-pick]
    lmap current {1.999 2 2.001} {
        set result [picking [list 0.15 [list $current 0 0] 0.5 {1 0 0} 1 {1 0 0} 2 {1 0 0}] {divider::design $datasheet}]
        dict get $result length
    }
} -result {0.15 0.15 0.5}

test divider-2.4 {edge errors at ff_hot skip a length without a run at ss_cold} -body {
    set divider::scratch [makeDirectory divider-pick]
    set result [picking {0.15 {0.5 1 0} 0.5 {0.5 0 0} 1 {0.5 0 0} 2 {0.5 0 0}} {divider::design $datasheet}]
    list [dict get $result length] [dict get $result tried] $simulated
} -result {0.5 {{length 0.15 current_na 0.5 errors 1} {length 0.5 current_na 0.5 errors 0 cold_errors 0}} {{divider-ff_hot-0.15 0.15} {divider-ff_hot-0.5 0.5} {divider-ss_cold-0.5 0.5} {ideal-tt 0.5}}}

test divider-2.5 {edge errors at ss_cold skip a length} -body {
    set divider::scratch [makeDirectory divider-pick]
    set result [picking {0.15 {0.5 0 2} 0.5 {0.5 0 16} 1 {0.5 0 0} 2 {0.5 0 0}} {divider::design $datasheet}]
    list [dict get $result length] [dict get $result tried] $simulated
} -result {1 {{length 0.15 current_na 0.5 errors 0 cold_errors 2} {length 0.5 current_na 0.5 errors 0 cold_errors 16} {length 1 current_na 0.5 errors 0 cold_errors 0}} {{divider-ff_hot-0.15 0.15} {divider-ss_cold-0.15 0.15} {divider-ff_hot-0.5 0.5} {divider-ss_cold-0.5 0.5} {divider-ff_hot-1 1} {divider-ss_cold-1 1} {ideal-tt 1}}}

test divider-2.6 {no length that fits is refused, naming the lengths, before the ideal clock runs} -body {
    set divider::scratch [makeDirectory divider-pick]
    list [refusal {picking {0.15 {30 0 0} 0.5 {2.5 0 0} 1 {1 3 0} 2 {1 0 1}} {divider::design $datasheet}}] $simulated
} -result {{no length of 0.15, 0.5, 1, 2 um toggles at ff_hot and ss_cold with a mean current within 2 nA at ff_hot} {{divider-ff_hot-0.15 0.15} {divider-ff_hot-0.5 0.5} {divider-ff_hot-1 1} {divider-ff_hot-2 2} {divider-ss_cold-2 2}}}

test divider-2.7 {the report lists each length tried and the prediction} -body {
    set divider::scratch [makeDirectory divider-pick]
    divider::report [picking {0.15 {30 0 0} 0.5 {1 0 0} 1 {1 0 0} 2 {1 0 0}} {divider::design $datasheet}]
} -result {L = 0.15 um: 30 nA and 0 edge errors at ff_hot
L = 0.5 um: 1 nA and 0 edge errors at ff_hot, 0 edge errors at ss_cold
length 0.5 um
predicted current_na = 0.0027 at tt
ngspice runs: 0}

test divider-2.8 {each run takes its corner's process and rail and the netlist of its length from xschem} -body {
    workspace
    set result [simulating {{ff 0.15} {30 toggling} {ff 0.5} {1 toggling} {ss 0.5} {0.001 toggling}} {
        divider::design $datasheet
    }]
    list [dict get $result length] [lmap entry [dict get $result tried] {format %.4f [dict get $entry current_na]}] \
        [dict get $result current_na] $simulated
} -result {0.5 {30.0000 1.0000} 0.0027 {{divider-ff_hot-0.15 ff 1.1 0.15} {divider-ff_hot-0.5 ff 1.1 0.5} {divider-ss_cold-0.5 ss 0.9 0.5} {divider-ideal-tt tt 1.0 0.5}}}

test divider-2.9 {a clock stuck at ss_cold counts as edge errors there} -body {
    workspace
    set result [simulating {{ff 0.15} {1 toggling} {ss 0.15} {0.001 stuck} {ff 0.5} {1 toggling} {ss 0.5} {0.001 toggling}} {
        divider::design $datasheet
    }]
    list [dict get $result length] [dict get [lindex [dict get $result tried] 0] cold_errors]
} -result {0.5 16}

# the bench run
test divider-3.1 {the bench at a corner includes both netlists and counts the waveform it writes in the scratch folder} -body {
    set folder [workspace]
    set netlist [file join $folder build netlist flicker_divider.spice]
    set figures [simulating {{ff 0.5} {1.5 toggling}} {divider::bench_run $datasheet $netlist ff_hot divider-ff_hot-0.5}]
    set lines [split [string map [list $folder WORKSPACE] [lindex $decks 0]] \n]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^\.(lib|include|param|end)( |$)}] \
        [lsearch -all -inline -regexp $lines {^wrdata }] \
        [dict get $figures errors] [format %.5f [dict get $figures first_edge]] \
        [format %.4f [dict get $figures current_na]] [dict get $figures quiet_na]
} -match glob -result {{flicker divider: toggles on the Schmitt trigger's edges, and its mean current} {{.lib */sky130.lib.spice ff} {.param vdd=1.1} {.include WORKSPACE/build/netlist/flicker_schmitt.spice} {.include WORKSPACE/build/netlist/flicker_divider.spice} .end} {{wrdata WORKSPACE/scratch/divider-ff_hot-0.5.txt v(in) v(clk) v(vdd) supply}} 0 0.01515 1.5000 0.0005}

test divider-3.2 {a stuck clock gives an edge error in each of the sixteen periods} -body {
    set folder [workspace]
    set netlist [file join $folder build netlist flicker_divider.spice]
    set figures [simulating {{tt 0.5} {0.004 stuck}} {divider::bench_run $datasheet $netlist tt check-divider}]
    dict get $figures errors
} -result 16

test divider-3.3 {a bench without the line wrdata clock.txt fails without a run} -body {
    set folder [workspace]
    edit $divider::bench "wrdata clock.txt " "wrdata edges.txt "
    set netlist [file join $folder build netlist flicker_divider.spice]
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::bench_run $datasheet $netlist tt check-divider}}] $simulated
} -match glob -result {{*/divider.sp: no line wrdata clock.txt} {}}

test divider-3.4 {a missing netlist of the Schmitt trigger fails without a run} -body {
    set folder [workspace]
    file delete $divider::schmitt_netlist
    set netlist [file join $folder build netlist flicker_divider.spice]
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::bench_run $datasheet $netlist tt check-divider}}] $simulated
} -match glob -result {{*/build/netlist/flicker_schmitt.spice: no netlist of the Schmitt trigger; run make netlist} {}}

test divider-3.5 {a run that writes no waveform fails, and a waveform of an earlier run is not read} -body {
    set folder [workspace]
    set netlist [file join $folder build netlist flicker_divider.spice]
    file mkdir $divider::scratch
    waveform [file join $divider::scratch check-divider.txt] 1.0 0.004 toggling
    refusal {simulating {{tt 0.5} none} {divider::bench_run $datasheet $netlist tt check-divider}}
} -match glob -result {*/scratch/check-divider.txt: cannot read the file: *}

# the sizing record
test divider-4.1 {no sizing record fails} -body {
    workspace
    file delete $divider::record
    divider::read_record
} -returnCodes error -match glob -result {*/divider.prediction: no sizing record; run gaiter size first}

test divider-4.2 {a garbled sizing record fails} -body {
    workspace
    write $divider::record "length 0.5 \{unbalanced"
    divider::read_record
} -returnCodes error -match glob -result {*/divider.prediction: not a sizing record}

test divider-4.3 {a record without the current fails} -body {
    workspace
    write $divider::record "length 0.5 tried {}"
    divider::read_record
} -returnCodes error -match glob -result {*/divider.prediction: no current_na}

test divider-4.4 {a record without the length fails} -body {
    workspace
    write $divider::record "current_na 0.002732"
    divider::read_record
} -returnCodes error -match glob -result {*/divider.prediction: no length}

test divider-4.5 {a record of a length the rule does not try fails} -body {
    workspace
    write $divider::record "length 0.7 current_na 0.002732"
    divider::read_record
} -returnCodes error -match glob -result {*/divider.prediction: the length 0.7 is none of the rule's 0.15, 0.5, 1, 2 um}

test divider-4.6 {a predicted current that is not a positive number fails} -body {
    workspace
    set found {}
    foreach current {abc 0 -0.002} {
        write $divider::record "length 0.5 current_na $current"
        lappend found [refusal divider::read_record]
    }
    lmap message $found {file tail $message}
} -result {{divider.prediction: the predicted current "abc" is not a positive number} {divider.prediction: the predicted current "0" is not a positive number} {divider.prediction: the predicted current "-0.002" is not a positive number}}

# the check, before and while it simulates
test divider-5.1 {the drawn sizes of the record go on to one run of the bench at tt on the netlist of make netlist} -setup {
    cd [workspace]
} -body {
    list [simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}] $simulated \
        [regexp -all -line {^\.include .*/build/netlist/flicker_divider\.spice$} [lindex $decks 0]]
} -cleanup {
    cd $here
} -result {{current_na predicted 0.002732, bench 0.004} {{check-divider tt 1.0 0.5}} 1}

test divider-5.2 {a bench 1.49 times either side of the prediction agrees} -setup {
    cd [workspace]
} -body {
    set over [simulating {{tt 0.5} {0.00298 toggling}} {
        write $divider::record "length 0.5 current_na 0.002"
        divider::check $datasheet
    }]
    set under [simulating {{tt 0.5} {0.002 toggling}} {
        write $divider::record "length 0.5 current_na 0.00298"
        divider::check $datasheet
    }]
    list $over $under
} -cleanup {
    cd $here
} -result {{current_na predicted 0.002, bench 0.00298} {current_na predicted 0.00298, bench 0.002}}

test divider-5.3 {a bench 1.51 times over the prediction fails} -setup {
    cd [workspace]
} -body {
    write $divider::record "length 0.5 current_na 0.002"
    simulating {{tt 0.5} {0.00302 toggling}} {divider::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result "current_na predicted 0.002, bench 0.00302\ncurrent_na: predicted 0.002 nA and bench 0.0030* nA differ by more than 1.5 times"

test divider-5.4 {a bench 1.51 times under the prediction fails} -setup {
    cd [workspace]
} -body {
    write $divider::record "length 0.5 current_na 0.00302"
    simulating {{tt 0.5} {0.002 toggling}} {divider::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*current_na: predicted 0.00302 nA and bench 0.00* nA differ by more than 1.5 times}

test divider-5.5 {edge errors at tt fail, though the current agrees} -setup {
    cd [workspace]
} -body {
    simulating {{tt 0.5} {0.003 stuck}} {divider::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -result "current_na predicted 0.002732, bench 0.003\nthe bench at tt counted 16 edge errors"

test divider-5.6 {a bench current of zero fails} -setup {
    cd [workspace]
} -body {
    simulating {{tt 0.5} {0 toggling}} {divider::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -result {not a positive number: '0.0'}

test divider-5.7 {no sizing record fails without a run} -setup {
    cd [workspace]
} -body {
    file delete $divider::record
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/divider.prediction: no sizing record; run gaiter size first} {}}

test divider-5.8 {a garbled sizing record fails without a run} -setup {
    cd [workspace]
} -body {
    write $divider::record "length 0.5 current_na \{0.002732"
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/divider.prediction: not a sizing record} {}}

test divider-5.9 {a record without the current fails without a run} -setup {
    cd [workspace]
} -body {
    write $divider::record "length 0.5"
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/divider.prediction: no current_na} {}}

test divider-5.10 {a drawn length other than the record's fails without a run, naming each instance} -setup {
    cd [workspace]
} -body {
    edit $divider::record "length 0.5" "length 1"
    set message [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}]
    set lines [split $message \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end] $simulated
} -cleanup {
    cd $here
} -match glob -result {20 {*/flicker_divider.sch: invert_n L is 0.5, the sizing chose 1} {*/flicker_divider.sch: slave_hold_p L is 0.5, the sizing chose 1} {}}

test divider-5.11 {a drawn width other than the rule's fails without a run} -setup {
    cd [workspace]
} -body {
    gaiter::xschem::write_sizes $divider::schematic {master_keep_p {W 0.42}}
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/flicker_divider.sch: master_keep_p W is 0.42, the sizing chose 0.84} {}}

test divider-5.12 {a missing netlist fails without a run} -setup {
    cd [workspace]
} -body {
    file delete [file join build netlist flicker_divider.spice]
    list [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -result {{build/netlist/flicker_divider.spice: no netlist; run make netlist} {}}

test divider-5.13 {a netlist left at another length than the record's fails without a run} -setup {
    cd [workspace]
} -body {
    set path [file join build netlist flicker_divider.spice]
    write $path [string map {L=0.5 L=1} [slurp $path]]
    set message [refusal {simulating {{tt 0.5} {0.004 toggling}} {divider::check $datasheet}}]
    list [llength [split $message \n]] [lindex [split $message \n] 0] $simulated
} -cleanup {
    cd $here
} -result {20 {build/netlist/flicker_divider.spice: xinvert_n L is 1, the sizing chose 0.5} {}}

# Hand calculation of the current at tt on the ideal clock, C V f over
# the gates that switch, with Cox of the thin oxide about 8.3 fF/um2. At
# L = 0.5 um an nfet gate is 0.42 x 0.5 = 0.21 um2 and a pfet gate
# 0.84 x 0.5 = 0.42 um2, 0.63 um2 a pair.
#
# inverted and buffered rise once in each 10 ms clock period. inverted
# drives three pairs of gates and buffered two, so 5 x 0.63 = 3.15 um2 or
# 26.1 fF draws 26.1 fF x 1 V x 100 Hz = 2.61 pA. master_in, master_out,
# slave_in and q rise once in each 20 ms and drive a pair each, so
# 4 x 0.63 = 2.52 um2 or 20.9 fF draws 20.9 fF x 1 V x 50 Hz = 1.05 pA.
# The sum is 3.66 pA, or 0.00366 nA. The gates on clk are left out, since
# the clock source and not vdd charges them.
#
# make size (sizing/divider.tcl at tt, ideal clock, L = 0.5 um, steps of
# at most 1 us) recorded 0.002788 nA, 0.76 of the hand value. A gate swung over 1 V holds less
# than Cox W L V, as part of the swing passes through depletion and weak
# inversion. A factor of 1.4 holds the two together and refuses the
# record doubled, 1.52 times the hand value, or halved.
test divider-6.1 {the predicted current at tt is the switched charge of the gates} -body {
    set folder [workspace]
    set areas [dict create]
    foreach line [split [slurp [file join $folder build netlist flicker_divider.spice]] \n] {
        if {[regexp {^X\S+ \S+ (\S+) \S+ \S+ sky130_fd_pr__\S+ .*\mL=(\S+) W=(\S+) } $line -> gate length width]} {
            dict lappend areas $gate [expr {$width * $length}]
        }
    }
    set devices [llength [concat {*}[dict values $areas]]]

    # in nA, with the oxide's capacitance in F/um2
    set oxide 8.3e-15
    set vdd [dict get [lpf::corner tt] vdd]
    set hand 0.0
    foreach {nets frequency} {{inverted buffered} 100 {master_in master_out slave_in q} 50} {
        foreach net $nets {
            set area [tcl::mathop::+ {*}[dict get $areas $net]]
            set hand [expr {$hand + $oxide * $area * $vdd * $frequency * 1e9}]
        }
    }

    set recorded 0.002788
    list $devices [lsort [dict keys $areas]] [format %.5f $hand] \
        [lpf::within_factor $hand $recorded 1.4] \
        [lpf::within_factor $hand [expr {2 * $recorded}] 1.4] \
        [lpf::within_factor $hand [expr {$recorded / 2}] 1.4]
} -result {20 {buffered clk inverted master_in master_out q slave_in} 0.00366 1 0 0}

cleanupTests
