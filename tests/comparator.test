package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
foreach part {datasheet toml ngspice xschem sweep bench} {
    source -encoding utf-8 [file join $project lib gaiter $part.tcl]
}
source -encoding utf-8 [file join $project sizing comparator.tcl]
set lpf::limits [file join $project signoff flicker_clock.limits.toml]
set comparator::config [file join $project signoff flicker_clock.toml]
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

# The comparator schematic with a record of its sizes, its bench, the
# sign-off configuration and the netlists of the bench's four cells under
# build/netlist.
proc workspace {} {
    set folder [makeDirectory comparator-[incr ::workspaces]]
    foreach name {flicker_comparator.sch flicker_schmitt.sch} {
        file copy -force [file join $::project xschem $name] $folder
    }
    file copy -force [file join $::project benches comparator.sp] $folder
    file copy -force [file join $::project signoff flicker_clock.toml] $folder
    set comparator::schematic [file join $folder flicker_comparator.sch]
    set comparator::bench [file join $folder comparator.sp]
    set comparator::config [file join $folder flicker_clock.toml]
    set comparator::record [file join $folder comparator.prediction]
    set record [dict create pair_width 2.15 pair_length 20 fingers 17 window_mv 7.091]
    gaiter::xschem::write_sizes $comparator::schematic [comparator::sizes $record]
    write $comparator::record $record

    set netlists [file join $folder build netlist]
    file mkdir $netlists
    file copy -force [file join $::tests cases bias flicker_bias.spice] $netlists
    file copy -force [file join $::tests cases sizing flicker_lpf.spice] $netlists
    foreach name {flicker_comparator.sch flicker_schmitt.sch} {
        gaiter::xschem::netlist [file join $folder $name] $netlists
    }
    return $folder
}
set workspaces 0

# Runs a script with gaiter::ngspice::run answering every run with the
# figures given, and keeps the names of the runs in ::simulated, so that
# no ngspice runs.
proc simulating {figures script} {
    set ::simulated {}
    set ::figures $figures
    rename gaiter::ngspice::run gaiter::ngspice::run_ngspice
    proc gaiter::ngspice::run {text args} {
        lappend ::simulated [dict get $args -name]
        return $::figures
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_ngspice gaiter::ngspice::run
    }
}

# the pair's size from its sigma
# Hand calculation: (40 mV um over 2 mV) squared is 400 um2, 20 um at the
# longest length of 20 um, and (30 mV um over 2 mV) squared is 225 um2,
# 11.25 um, which is on the width step of 0.05 um.
test comparator-1.1 {the width is the area over the longest length, kept when it is on the step} -body {
    list [comparator::pair_size 40 2 4] [comparator::pair_size 30 2 4]
} -result {{20 20} {11.25 20}}

# Hand calculation: (30 mV um over 1.999 mV) squared is 225.2 um2, 11.26 um
# at L = 20 um.
test comparator-1.2 {a width just past a step rounds up to the next} -body {
    comparator::pair_size 30 1.999 4
} -result {11.3 20}

# Hand calculation: (10 mV um over 0.5 mV) squared is 400 um2, 20 um at
# L = 20 um, so a least width of 20 um is kept and one of 19.95 um is
# widened to 20 um, while a least width of 20.05 um stands.
test comparator-1.3 {the least width stands until the area needs more} -body {
    list [comparator::pair_size 10 0.5 20] [comparator::pair_size 10 0.5 19.95] [comparator::pair_size 10 0.5 20.05]
} -result {{20 20} {20 20} {20.05 20}}

test comparator-1.4 {non-positive or non-numeric inputs are refused} -body {
    list [refusal {comparator::pair_size 0 1 2}] [refusal {comparator::pair_size 10 -1 2}] \
        [refusal {comparator::pair_size 10 1 garbled}] [refusal {comparator::pair_size 10 NaN 2}] \
        [refusal {comparator::pair_size 10 1 {}}]
} -result {{not a positive number: '0'} {not a positive number: '-1'} {not a positive number: 'garbled'} {not a positive number: 'NaN'} {not a positive number: ''}}

test comparator-1.5 {an infinite coefficient or sigma is refused} -body {
    list [refusal {comparator::pair_size Inf 1 2}] [refusal {comparator::pair_size 10 Inf 2}]
} -result {{not a positive number: 'Inf'} {not a positive number: 'Inf'}}

# (1e-5 mV um over 1 mV) squared is 1e-10 um2, far under one width step
# at L = 20 um, and a least width under one step is refused by neither,
# so the width is one step.
test comparator-1.6 {an area far under one step still takes one step of width} -body {
    comparator::pair_size 1e-5 1 0.01
} -result {0.05 20}

# Hand calculation: (100 mV um over 3 mV) squared is 1111.1 um2, 55.56 um
# at L = 20 um, so 55.6 um, and (60 mV um over 2 mV) squared is 900 um2,
# 45 um.
test comparator-1.7 {whole-number inputs give the widths of real ones} -body {
    list [comparator::pair_size 100 3 4] [comparator::pair_size 60 2 4]
} -result {{55.6 20} {45 20}}

# the comparator's share of the budget
# Hand calculation: the aim is 0.8 of 5.5 mV, 4.4 mV, and the square root
# of 4.4 squared less 2.64 squared is 3.52 mV. Just under the aim, at
# 4.39 mV, 0.2965 mV is left.
test comparator-2.1 {the comparator takes what the filters leave of the aim} -body {
    list [format %.4f [comparator::share 5.5 2.64]] [format %.4f [comparator::share 5.5 0]] \
        [format %.4f [comparator::share 5.5 4.39]]
} -result {3.5200 4.4000 0.2965}

test comparator-2.2 {a filter sigma equal to the aim is refused} -body {
    comparator::share 5.5 4.4
} -returnCodes error -result {the filters' offset sigma 4.400 mV leaves nothing of 4.400 mV for the comparator}

test comparator-2.3 {a filter sigma just past the aim is refused} -body {
    comparator::share 5.5 4.41
} -returnCodes error -result {the filters' offset sigma 4.410 mV leaves nothing of 4.400 mV for the comparator}

test comparator-2.4 {a garbled or missing budget or filter sigma fails} -body {
    list [catch {comparator::share 5.5 garbled}] [catch {comparator::share garbled 2.64}] \
        [catch {comparator::share 5.5 {}}] [catch {comparator::share 5.5 NaN}]
} -result {1 1 1 1}

test comparator-2.5 {a negative filter sigma is refused} -body {
    catch {comparator::share 5.5 -2.64}
} -result 1

# the window of a load and the count for a target
# Hand calculation at 60 mV of current over gm: 2 ln(17/16) is 0.121249,
# a window of 7.2750 mV for 16 fingers, and 2 ln(18/17) is 0.114317,
# 6.8590 mV for 17.
test comparator-3.1 {the window is 2 ln((N+1)/N) times the current over gm} -body {
    list [format %.4f [comparator::window 16 60]] [format %.4f [comparator::window 17 60]]
} -result {7.2750 6.8590}

# The count is the nearest by ratio, so the midpoint between 16 and 17
# fingers is the geometric mean of their windows, 7.0639 mV. A target of
# 7.065 mV lies past it towards 16 but nearer 17 by difference.
test comparator-3.2 {targets just either side of the midpoint take the count on their side} -body {
    set middle [expr {sqrt([comparator::window 16 60] * [comparator::window 17 60])}]
    list [comparator::fingers_for [expr {$middle * 1.001}] 60] [comparator::fingers_for [expr {$middle / 1.001}] 60] \
        [comparator::fingers_for 7.065 60]
} -result {16 17 16}

test comparator-3.3 {the window of a count gives that count back} -body {
    lmap count {4 12 40} {comparator::fingers_for [comparator::window $count 60] 60}
} -result {4 12 40}

# At 60 mV the least count of 4 gives 26.777 mV and the most of 40 gives
# 2.963 mV.
test comparator-3.4 {targets past either end of the windows take the bound} -body {
    list [comparator::fingers_for 30 60] [comparator::fingers_for 1000 60] \
        [comparator::fingers_for 2.5 60] [comparator::fingers_for 0.001 60]
} -result {4 4 40 40}

test comparator-3.5 {targets just either side of the midpoints at both ends} -body {
    set low [expr {sqrt([comparator::window 4 60] * [comparator::window 5 60])}]
    set high [expr {sqrt([comparator::window 39 60] * [comparator::window 40 60])}]
    lmap target [list [expr {$low * 1.001}] [expr {$low / 1.001}] [expr {$high * 1.001}] [expr {$high / 1.001}]] {
        comparator::fingers_for $target 60
    }
} -result {4 5 39 40}

test comparator-3.6 {a garbled or negative count, target or ratio fails} -body {
    list [catch {comparator::window garbled 60}] [catch {comparator::window 16 garbled}] \
        [catch {comparator::fingers_for garbled 60}] [catch {comparator::fingers_for -7 60}] \
        [catch {comparator::fingers_for 7 garbled}]
} -result {1 1 1 1 1}

test comparator-3.7 {a count, target or ratio of zero is refused} -body {
    list [catch {comparator::window 0 60}] [catch {comparator::fingers_for 0 60}] [catch {comparator::fingers_for 7 0}]
} -result {1 1 1}

# Hand calculation: 2 ln(11/10 - 0.02) times 60 mV is 2 x 0.076961 x 60,
# or 9.2353 mV, against 2 x 0.095310 x 60, or 11.4372 mV, with no loss.
test comparator-3.8 {the loss of the latch nodes comes off the load ratio} -body {
    list [format %.4f [comparator::window 10 60 0.02]] [format %.4f [comparator::window 10 60]]
} -result {9.2353 11.4372}

# Just under the excess, 2 ln(1.0001) x 60 is 0.0120 mV.
test comparator-3.9 {a loss as great as the load ratio's excess, or a garbled one, is refused} -body {
    list [refusal {comparator::window 10 60 0.1}] [refusal {comparator::window 10 60 -0.01}] \
        [refusal {comparator::window 10 60 garbled}] [format %.4f [comparator::window 10 60 0.0999]]
} -result {{not a loss under the load ratio's excess: '0.1'} {not a loss under the load ratio's excess: '-0.01'} {not a loss under the load ratio's excess: 'garbled'} 0.0120}

# With a loss of 0.05 no count past 19 has any excess left, so the search
# stops there. Hand calculation: the window of 10 fingers at 60 mV is
# 2 ln(1.05) x 60, or 5.8545 mV, and a target of 5.85 mV takes it.
test comparator-3.10 {the count search keeps within the counts that the loss leaves} -body {
    list [comparator::fingers_for 5.85 60 0.05] [comparator::fingers_for 0.001 60 0.05]
} -result {10 19}

# the count with the widest margin
# Hand calculation: 10 fingers span 6 mV to 9 mV, a margin of
# min(6/5, 10/9) = 1.111; 11 fingers span 5.5 mV to 8 mV, a margin of
# min(1.1, 1.25) = 1.1. Either order of the dict gives 10.
test comparator-3.11 {the count whose windows keep the widest margin is kept, in either order} -body {
    list [comparator::widest_margin {10 {tt 6 fs_hot 9} 11 {tt 5.5 fs_hot 8}} 5 10] \
        [comparator::widest_margin {11 {tt 5.5 fs_hot 8} 10 {tt 6 fs_hot 9}} 5 10]
} -result {10 10}

test comparator-3.12 {no count, a count without windows or a garbled window is refused} -body {
    list [refusal {comparator::widest_margin {} 5 10}] [refusal {comparator::widest_margin {10 {}} 5 10}] \
        [refusal {comparator::widest_margin {10 {tt garbled}} 5 10}]
} -result {{no finger count was tried} {no windows for 10 fingers} {not a positive number: 'garbled'}}

# the operating point must find the latch balanced
test comparator-3.13 {an operating point with the latch off balance by more than 1 mV is refused} -body {
    set datasheet [gaiter::datasheet::load [file join $::project cace flicker_detector.yaml]]
    list [simulating {ratio_mv 60 pair_na 19 headroom_v 0.27 loss 0.02 balance_mv 1.01} {
        refusal {comparator::pair_ratio $datasheet {}}
    }] [simulating {ratio_mv 60 pair_na 19 headroom_v 0.27 loss 0.02 balance_mv -0.99} {
        dict get [comparator::pair_ratio $datasheet {}] loss
    }]
} -result {{the latch is not balanced at its operating point: left less right 1.010 mV} 0.02}

# the Pelgrom fit
# Hand calculation: at 1 um by 1 um and 1 um by 4 um, 1/sqrt(WL) is 1 and
# 0.5, so the slope through the origin is (1 x 10 + 0.5 x 6) over
# (1 + 0.25), 13 / 1.25 = 10.4 mV um.
test comparator-4.1 {the coefficient is the slope of sigma against 1/sqrt(WL) through the origin} -body {
    format %.4f [comparator::coefficient {1 1} {1 4} {10 6}]
} -result 10.4000

test comparator-4.2 {sigmas on the line of 11 mV um give 11 mV um} -body {
    set sigmas [lmap length {2 5 20} {expr {11 / sqrt(2 * $length)}}]
    format %.4f [comparator::coefficient {2 2 2} {2 5 20} $sigmas]
} -result 11.0000

test comparator-4.3 {fewer than two sizes are refused} -body {
    list [refusal {comparator::coefficient {2} {5} {3.5}}] [refusal {comparator::coefficient {} {} {}}]
} -result {{a Pelgrom fit needs two sizes or more, each with a sigma} {a Pelgrom fit needs two sizes or more, each with a sigma}}

test comparator-4.4 {a zero, negative or garbled sigma is refused} -body {
    list [refusal {comparator::coefficient {2 2} {2 5} {5.5 0}}] [refusal {comparator::coefficient {2 2} {2 5} {-5.5 3.5}}] \
        [refusal {comparator::coefficient {2 2} {2 5} {5.5 garbled}}]
} -result {{not a positive sigma: '0'} {not a positive sigma: '-5.5'} {not a positive sigma: 'garbled'}}

test comparator-4.5 {sigmas one short of the lengths are refused} -body {
    comparator::coefficient {2 2 2} {2 5 20} {5.5 3.5}
} -returnCodes error -result {a Pelgrom fit needs two sizes or more, each with a sigma}

test comparator-4.6 {widths one short of or one past the lengths fail} -body {
    list [catch {comparator::coefficient {2 2} {2 5 20} {5.5 3.5 1.8}}] \
        [catch {comparator::coefficient {2 2 2 2} {2 5 20} {5.5 3.5 1.8}}]
} -result {1 1}

test comparator-4.7 {an infinite sigma is refused} -body {
    catch {comparator::coefficient {2 2} {2 5} {5.5 Inf}}
} -result 1

# the windows against the row of the sign-off configuration
proc windows {args} {
    set windows [dict create tt 7 ss_cold 7 ff_hot 7 sf_cold 7 fs_hot 7 fs_cold 7]
    foreach {corner window} $args {
        dict set windows $corner $window
    }
    dict create windows $windows
}

test comparator-5.1 {the row holds the hysteresis limits of the configuration} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    set row [lpf::row $comparator::config comparator_hysteresis]
    list [dict get $row min] [dict get $row max] [dict get $row unit]
} -result {5 10 mV}

test comparator-5.2 {windows at 5 mV and 10 mV pass} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    comparator::check_prediction [windows ss_cold 5 ff_hot 10]
} -result {}

test comparator-5.3 {a window of 4.99 mV is refused, naming its corner} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    comparator::check_prediction [windows ss_cold 4.99]
} -returnCodes error -result "the window leaves 5 mV to 10 mV, so no size was written\nss_cold: window 4.990 mV"

test comparator-5.4 {a window of 10.01 mV is refused, naming its corner} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    comparator::check_prediction [windows fs_hot 10.01]
} -returnCodes error -result "the window leaves 5 mV to 10 mV, so no size was written\nfs_hot: window 10.010 mV"

test comparator-5.5 {every corner outside the row is named} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    comparator::check_prediction [windows sf_cold 10.01 fs_cold 4.99]
} -returnCodes error -result "the window leaves 5 mV to 10 mV, so no size was written\nsf_cold: window 10.010 mV\nfs_cold: window 4.990 mV"

test comparator-5.6 {the limits are read from the configuration} -body {
    workspace
    edit $comparator::config "min = 5\nmax = 10\nunit = \"mV\"" "min = 5\nmax = 12\nunit = \"mV\""
    list [refusal {comparator::check_prediction [windows tt 11]}] [refusal {comparator::check_prediction [windows tt 12.01]}]
} -result {{no error} {the window leaves 5 mV to 12 mV, so no size was written
tt: window 12.010 mV}}

test comparator-5.7 {a configuration without the row is refused} -body {
    workspace
    edit $comparator::config {name = "comparator_hysteresis"} {name = "comparator_window"}
    comparator::check_prediction [windows]
} -returnCodes error -match glob -result {*/flicker_clock.toml: no row comparator_hysteresis}

test comparator-5.8 {a missing configuration is refused} -body {
    workspace
    file delete $comparator::config
    lpf::row $comparator::config comparator_hysteresis
} -returnCodes error -match glob -result {*/flicker_clock.toml: cannot read the file: *}

test comparator-5.9 {a window that is not a number fails} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    list [catch {comparator::check_prediction [windows tt garbled]}] [catch {comparator::check_prediction [windows tt NaN]}]
} -result {1 1}

test comparator-5.10 {a result without the window of a corner fails} -body {
    set comparator::config [file join $project signoff flicker_clock.toml]
    list [catch {comparator::check_prediction {windows {tt 7}}}] [catch {comparator::check_prediction {windows {}}}]
} -result {1 1}

# the bench against the prediction, each way past the factor
test comparator-6.1 {1.49 times either way agrees} -body {
    list [comparator::compare_window 7 [expr {7 * 1.49}]] [comparator::compare_window [expr {7 * 1.49}] 7]
} -result {{hysteresis_mv predicted 7.000, bench 10.430} {hysteresis_mv predicted 10.430, bench 7.000}}

test comparator-6.2 {a bench 1.51 times over the prediction fails} -body {
    comparator::compare_window 7 [expr {7 * 1.51}]
} -returnCodes error -result "hysteresis_mv predicted 7.000, bench 10.570\nhysteresis_mv: predicted 7 mV and bench 10.57 mV differ by more than 1.5 times"

test comparator-6.3 {a bench 1.51 times under the prediction fails} -body {
    comparator::compare_window [expr {7 * 1.51}] 7
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

test comparator-6.4 {a garbled or zero bench window fails} -body {
    list [catch {comparator::compare_window 7 garbled}] [refusal {comparator::compare_window 7 0}]
} -result {1 {not a positive number: '0'}}

# the sizing record
test comparator-7.1 {no sizing record fails} -body {
    workspace
    file delete $comparator::record
    comparator::read_record
} -returnCodes error -match glob -result {*/comparator.prediction: no sizing record; run gaiter size first}

test comparator-7.2 {a garbled sizing record fails} -body {
    workspace
    write $comparator::record "pair_width 2.15 \{unbalanced"
    comparator::read_record
} -returnCodes error -match glob -result {*/comparator.prediction: not a sizing record}

test comparator-7.3 {a record without the predicted window fails} -body {
    workspace
    write $comparator::record "pair_width 2.15 pair_length 20 fingers 17"
    comparator::read_record
} -returnCodes error -match glob -result {*/comparator.prediction: no window_mv}

test comparator-7.4 {a record without the fingers fails} -body {
    workspace
    write $comparator::record "pair_width 2.15 pair_length 20 window_mv 7.091"
    comparator::read_record
} -returnCodes error -match glob -result {*/comparator.prediction: no fingers}

# what the check holds before and while it simulates
test comparator-8.1 {drawn load fingers other than the record's fail without a run} -setup {
    cd [workspace]
} -body {
    edit $comparator::record "fingers 17" "fingers 16"
    list [refusal {simulating {hysteresis_mv 7.0} {comparator::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/flicker_comparator.sch: diode_left W is 17, the sizing chose 16
*/flicker_comparator.sch: diode_left nf is 17, the sizing chose 16
*/flicker_comparator.sch: cross_right nf is 18, the sizing chose 17} {}}

test comparator-8.2 {a drawn pair length other than the record's fails without a run} -setup {
    cd [workspace]
} -body {
    gaiter::xschem::write_sizes $comparator::schematic {input_minus {L 10}}
    list [refusal {simulating {hysteresis_mv 7.0} {comparator::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*/flicker_comparator.sch: input_minus L is 10, the sizing chose 20} {}}

test comparator-8.3 {no sizing record fails without a run} -setup {
    cd [workspace]
} -body {
    file delete $comparator::record
    list [refusal {simulating {hysteresis_mv 7.0} {comparator::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -match glob -result {{*no sizing record; run gaiter size first} {}}

test comparator-8.4 {a missing netlist fails without a run} -setup {
    cd [workspace]
} -body {
    file delete [file join build netlist flicker_schmitt.spice]
    list [refusal {simulating {hysteresis_mv 7.0} {comparator::check $datasheet}}] $simulated
} -cleanup {
    cd $here
} -result {{build/netlist/flicker_schmitt.spice: no netlist; run make netlist} {}}

test comparator-8.5 {the drawn sizes of the record go on to one run of the bench} -setup {
    cd [workspace]
} -body {
    list [simulating {hysteresis_mv 7.5} {comparator::check $datasheet}] $simulated
} -cleanup {
    cd $here
} -result {{hysteresis_mv predicted 7.091, bench 7.500} check-comparator}

test comparator-8.6 {a bench window 1.51 times the record's fails} -setup {
    cd [workspace]
} -body {
    simulating [list hysteresis_mv [expr {7.091 * 1.51}]] {comparator::check $datasheet}
} -cleanup {
    cd $here
} -returnCodes error -match glob -result {*differ by more than 1.5 times}

# The threshold sigma of 300 pfet_01v8_lvt against the kit's value, which
# is a hand calculation: gaiter::pelgrom::sigma_vth takes the kit's
# sw_mm_vth0 coefficient over sqrt(WL) through its delvto expression.
# The sample sigma of 300 devices scatters by about 4 %, so 10 % holds.
test comparator-9.1 {the Monte Carlo threshold sigma at 2 um by 5 um is within 10 % of the kit's hand calculation} -setup {
    set saved_root $gaiter::ngspice::root
    set gaiter::ngspice::root [makeDirectory comparator-ngspice]
} -body {
    set simulated [comparator::threshold_sigma $datasheet 2 5]
    set hand [gaiter::pelgrom::sigma_vth pfet_01v8_lvt 2 5 1]
    puts "threshold sigma [format %.3f [expr {1e3 * $simulated}]] mV, hand calculation [format %.3f [expr {1e3 * $hand}]] mV"
    expr {abs($simulated / $hand - 1) < 0.1}
} -cleanup {
    set gaiter::ngspice::root $saved_root
} -result 1

set comparator::config [file join $project signoff flicker_clock.toml]
cleanupTests
