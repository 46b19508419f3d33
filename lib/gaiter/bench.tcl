source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]
package require json::write
package require md5

namespace eval gaiter::bench {
    variable processes {tt ss ff sf fs}
    variable levels {high low}

    # conditions that are not passed to the deck as .param
    variable special {corner temperature samples}

    # state of the worker pool
    variable queue {}
    variable running 0
    variable done 0
    variable failed 0
    variable total 0
    variable outcomes {}
    variable program ""

    # the pipe of each run that is running, the signals that stop the
    # command, the first of them to come, and the timer that lets them in
    variable channels {}
    variable signals {SIGHUP SIGINT SIGQUIT SIGTERM}
    variable signal ""
    variable watch ""

    # the rndseed of gaiter::ngspice::init, which a run without mismatch keeps
    variable nominal_seed 12
}

proc gaiter::bench::Fail {message} {
    return -code error -errorcode {GAITER BENCH} $message
}

proc gaiter::bench::Usage {message} {
    return -code error -errorcode {GAITER USAGE} $message
}

# A value from a dict, or the default. expr would rewrite the value, 1e3
# as 1000.0 and 010 as 8, so it is not used for this.
proc gaiter::bench::Get {dictionary default args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return $default
}

proc gaiter::bench::IsCount {text} {
    expr {[regexp {^[0-9]+$} $text] && [scan $text %d] > 0}
}

proc gaiter::bench::Count {count word} {
    if {$count == 1} {
        return "1 $word"
    }
    return "$count ${word}s"
}

# The cores that this process may use, as nproc counts them from its
# affinity mask, or else the kernel's list of processors.
proc gaiter::bench::cores {} {
    if {![catch {exec nproc} count] && [regexp {^[0-9]+$} $count] && $count > 0} {
        return $count
    }
    return [Processors]
}

proc gaiter::bench::Processors {} {
    set count 0
    if {![catch {open /proc/cpuinfo r} channel]} {
        foreach line [split [read $channel] \n] {
            if {[regexp {^processor\s*:} $line]} {
                incr count
            }
        }
        close $channel
    }
    if {$count == 0} {
        Fail "cannot count the cores in /proc/cpuinfo"
    }
    return $count
}

proc gaiter::bench::Options {here arguments} {
    set options [dict create datasheet "" parameters {} jobs "" corners {} samples "" out "" limits "" backend ngspice]
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word in {-j --corner --samples --out --limits --backend}} {
            incr index
            if {$index >= [llength $arguments]} {
                Usage "$word needs a value"
            }
            set value [lindex $arguments $index]
            switch -- $word {
                -j {
                    if {![IsCount $value]} {
                        Usage "-j $value: not a count of workers"
                    }
                    dict set options jobs [scan $value %d]
                }
                --corner {
                    set names [split $value ,]
                    if {[llength $names] == 0 || "" in $names} {
                        Usage "--corner $value: not a list of corner names"
                    }
                    dict set options corners $names
                }
                --samples {
                    if {![IsCount $value]} {
                        Usage "--samples $value: not a count of samples"
                    }
                    dict set options samples [scan $value %d]
                }
                --out {dict set options out [file join $here $value]}
                --limits {dict set options limits [file join $here $value]}
                --backend {
                    if {$value ni {ngspice cace}} {
                        Usage "--backend $value: neither ngspice nor cace"
                    }
                    dict set options backend $value
                }
            }
        } elseif {[string index $word 0] eq "-"} {
            Usage "unknown option $word"
        } elseif {[dict get $options datasheet] eq ""} {
            dict set options datasheet [file join $here $word]
        } else {
            dict lappend options parameters $word
        }
    }
    if {[dict get $options datasheet] eq ""} {
        Usage "no datasheet"
    }
    if {[dict get $options backend] eq "cace"
            && ([llength [dict get $options corners]] || [dict get $options samples] ne "")} {
        Usage "--corner and --samples are not passed to the cace back end"
    }
    return $options
}

# The corners of the limits file. With no file named, the one
# signoff/*.limits.toml of the project is taken.
proc gaiter::bench::Corners {root path} {
    if {$path eq ""} {
        set found [glob -nocomplain -directory [file join $root signoff] *.limits.toml]
        if {[llength $found] != 1} {
            Fail "[llength $found] limits files under [file join $root signoff]; name one with --limits"
        }
        set path [lindex $found 0]
    }
    set corners [dict create]
    foreach corner [dict get [gaiter::toml::load $path] corner] {
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# One corner of --corner: a corner of the limits file, or a bare process.
proc gaiter::bench::Corner {corners name} {
    variable processes
    if {[dict exists $corners $name]} {
        set corner [dict get $corners $name]
        set result [dict create name $name process [dict get $corner process] \
            temperature [dict get $corner temp] vdd [dict get $corner vdd] \
            res typical cap typical params {}]
        foreach key {res cap params} {
            if {[dict exists $corner $key]} {
                dict set result $key [dict get $corner $key]
            }
        }
        return $result
    }
    if {$name in $processes} {
        return [dict create name $name process $name res typical cap typical params {}]
    }
    Fail "--corner $name: neither a corner of the limits file nor one of [join $processes {, }]"
}

# Every run of one parameter: each combination of its condition values,
# and with the named corners, each corner in place of the process. A corner
# of the limits file also sets the temperature, vdd and params that the
# parameter does not give itself. Under mismatch each point has its
# nominal run, sample 0, and the samples 1 to N.
proc gaiter::bench::Plan {name parameter corners samples own used} {
    set conditions [dict get $parameter conditions]
    if {$samples eq "" && [dict exists $conditions samples]} {
        set samples [dict get $conditions samples typical]
        if {$samples eq ""} {
            set samples [lindex [dict get $conditions samples values] 0]
        }
        if {![IsCount $samples]} {
            Fail "parameter $name: samples \"$samples\" is not a count"
        }
    }
    if {$samples eq ""} {
        set samples 0
    }
    dict unset conditions samples

    set numbers 0
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend numbers $sample
    }
    if {[llength $corners] == 0} {
        set corners [list ""]
    }

    set runs {}
    foreach corner $corners {
        # what the corner fixes
        set fixed [dict create]
        if {$corner ne ""} {
            dict set fixed corner [dict get $corner name]
            if {[dict exists $corner temperature]} {
                foreach key {temperature vdd} {
                    if {$key ni $own && ($key eq "temperature" || $key in $used)} {
                        dict set fixed $key [dict get $corner $key]
                    }
                }
                dict for {key value} [dict get $corner params] {
                    if {$key ni $own && $key in $used} {
                        dict set fixed $key $value
                    }
                }
            }
        }

        # the axes of the grid
        set axes [dict create]
        dict for {condition body} $conditions {
            if {![dict exists $fixed $condition]} {
                dict set axes $condition [dict get $body values]
            }
        }
        foreach point [gaiter::sweep::grid $axes] {
            set point [dict merge $point $fixed]
            foreach sample $numbers {
                lappend runs [dict create parameter $name point $point corner $corner sample $sample]
            }
        }
    }
    list $samples $runs
}

# The conditions of a parameter that its bench does not name, which are
# not run, as in CACE. The corner and the temperature are always run.
proc gaiter::bench::Unnamed {conditions text} {
    set named [lmap condition [dict keys $conditions] {
        if {$condition in $gaiter::bench::special} continue
        set condition
    }]
    set used [Used $text $named]
    lmap condition $named {
        if {$condition in $used} continue
        set condition
    }
}

# The conditions as a parameter's runs hold them, since corners set some,
# with the typical value, unit and description that were declared.
proc gaiter::bench::Held {declared points} {
    set conditions [dict create]
    foreach point $points {
        dict for {condition value} $point {
            if {![dict exists $conditions $condition]} {
                dict set conditions $condition [dict create values {} \
                    typical [Get $declared "" $condition typical] \
                    unit [Get $declared [Get {temperature °C vdd V} "" $condition] $condition unit] \
                    description [Get $declared "" $condition description]]
            }
            if {$value ni [dict get $conditions $condition values]} {
                dict with conditions $condition {
                    lappend values $value
                }
            }
        }
    }
    return $conditions
}

# The conditions that a bench names in a brace expression, as {vdd} or
# {vdd / 2}. ngspice reads names without case.
proc gaiter::bench::Used {text names} {
    set used {}
    foreach name $names {
        set word [regsub -all {[^A-Za-z0-9_]} $name {\\&}]
        if {[regexp -nocase "\\{\[^{}\]*\\m$word\\M\[^{}\]*\\}" $text]} {
            lappend used $name
        }
    }
    return $used
}

proc gaiter::bench::Typical {condition} {
    if {[dict get $condition typical] ne ""} {
        return [dict get $condition typical]
    }
    lindex [dict get $condition values] 0
}

# The kit's model section for a process, with the mismatch switch set and
# the resistor and capacitor files of the corner.
proc gaiter::bench::Models {kit process res cap mismatch} {
    variable processes
    variable levels
    if {$process ni $processes} {
        Fail "corner \"$process\" is not one of [join $processes {, }]"
    }
    foreach {what level} [list res $res cap $cap] {
        if {$level ne "typical" && $level ni $levels} {
            Fail "$what \"$level\" is neither typical, high nor low"
        }
    }
    set folder [file join $kit libs.tech combined]
    set library [file join $folder sky130.lib.spice]
    set text [gaiter::files::read_text $library]
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process\n" $text -> section]} {
        Fail "$library: no section $process"
    }

    set nominal [dict create typical nom high high low low]
    set lines {}
    foreach line [split $section \n] {
        if {[regexp {^\.param MC_MM_SWITCH=} $line]} {
            lappend lines ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]"
        } elseif {[regexp {^\.param } $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include (\S+)$} $line -> file]} {
            set file [string map [list \
                parameters_res_nom parameters_res_[dict get $nominal $res] \
                parameters_cap_nom parameters_cap_[dict get $nominal $cap] \
                res_typical__cap_typical res_${res}__cap_${cap}] $file]
            set path [file join $folder $file]
            if {![file readable $path]} {
                Fail "$path: the kit has no such model file"
            }
            lappend lines ".include $path"
        }
    }
    join $lines \n
}

# a path below the project's root as the project names it
proc gaiter::bench::Relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# the subcircuits of the project that a deck instantiates
proc gaiter::bench::Cells {text} {
    set cells {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s} $line]} {
            continue
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] >= 0} continue
            set word
        }]
        set cell [lindex $words end]
        if {![string match sky130_* $cell] && $cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# the netlists that hold the cells of a deck
proc gaiter::bench::Netlists {template text folder} {
    set includes {}
    foreach cell [Cells $text] {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            Fail "$template instantiates $cell, and $path does not exist; run make netlist"
        }
        lappend includes ".include $path"
    }
    return $includes
}

# The bench with the models and temperature after its title, and the
# conditions as .param lines at its end, where they override a default
# that the bench gives itself, as they do under signoff.
proc gaiter::bench::Deck {kit template point corner sample includes} {
    set text [gaiter::files::read_text $template]
    set lines [split [string trimright $text \n] \n]

    set process [Get $point tt corner]
    set res typical
    set cap typical
    if {$corner ne ""} {
        set process [dict get $corner process]
        set res [dict get $corner res]
        set cap [dict get $corner cap]
    }

    set header [list [Models $kit $process $res $cap [expr {$sample > 0}]]]
    if {$sample > 0} {
        lappend header ".option seed=$sample"
    }
    if {[dict exists $point temperature]} {
        lappend header ".temp [dict get $point temperature]"
    }

    set parameters {}
    dict for {name value} $point {
        if {$name in $gaiter::bench::special} {
            continue
        }
        if {![gaiter::files::is_number $value]} {
            Fail "condition $name = \"$value\" is not a number, so it cannot be a .param"
        }
        lappend parameters ".param $name=$value"
    }

    set body [lrange $lines 1 end]
    set last [lsearch -regexp -nocase $body {^\s*\.end\s*$}]
    if {$last < 0} {
        lappend body {*}$parameters
    } else {
        set body [linsert $body $last {*}$parameters]
    }
    join [list [lindex $lines 0] {*}$header {*}$includes {*}$body] \n
}

proc gaiter::bench::Label {run} {
    set words [list [dict get $run parameter]]
    dict for {name value} [dict get $run point] {
        lappend words $name=$value
    }
    if {[dict get $run sample] > 0} {
        lappend words "sample [dict get $run sample]"
    }
    join $words " "
}

proc gaiter::bench::Progress {label} {
    variable done
    variable failed
    variable total
    puts stderr "gaiter run: $done done, $failed failed, [expr {$total - $done}] left ($label)"
}

proc gaiter::bench::Start {index} {
    variable runs
    variable running
    variable program
    variable logs
    variable channels

    set run [lindex $runs $index]
    set folder [dict get $run folder]
    set here [pwd]
    set failure [catch {
        cd $folder
        open |[list $program -b deck.sp 2>@1] r
    } channel]
    cd $here
    if {$failure} {
        Finish $index [list "ngspice did not run: $channel"]
        return
    }
    dict set channels $index $channel
    incr running
    set logs($index) ""
    fconfigure $channel -blocking 0 -encoding utf-8 -translation lf
    fileevent $channel readable [list gaiter::bench::Read $channel $index]
}

# An error inside the event loop would leave the pool waiting for runs
# that never start, so it stops the pool.
proc gaiter::bench::Stopped {message options} {
    variable stopped
    set stopped $message
    set ::gaiter::bench::finished 1
}

# TclX's handler of a signal wakes the interpreter through the notifier,
# whose lock the thread that takes the signal may already hold inside the
# event loop, and then waits for that lock for ever. So the signals stay
# blocked in every thread while the command runs, and Poll lets a waiting
# one in only where no such lock is held. The notifier's thread starts at
# the first wait for an event and takes the block from the thread that
# starts it, so the block comes before any wait.
proc gaiter::bench::Poll {} {
    variable signals
    signal unblock $signals
    signal block $signals
}

# Lets a signal in every 50 ms while the pool waits for its runs.
proc gaiter::bench::Watch {} {
    variable watch
    Poll
    set watch [after 50 gaiter::bench::Watch]
}

# The trap records the first signal and ends the pool's wait. Outside the
# pool the command stops at its next Halt.
proc gaiter::bench::Signalled {name} {
    variable signal
    if {$signal eq ""} {
        set signal $name
        set ::gaiter::bench::finished 1
    }
}

# Stops the command if a signal came. bin/gaiter takes the exit status
# from the signal that the error carries.
proc gaiter::bench::Halt {{ended 0}} {
    variable signal
    Poll
    if {$signal ne ""} {
        return -code error -errorcode [list GAITER SIGNAL $signal] \
            "stopped by $signal, which ended [Count $ended {ngspice run}]"
    }
}

# Ends the ngspice processes of the pool by their ids and waits for each,
# so that none outlives the command, and returns how many runs were
# ended. They inherit the blocked signals, so SIGKILL ends them.
proc gaiter::bench::End {} {
    variable channels
    variable running

    set ids {}
    dict for {index channel} $channels {
        fileevent $channel readable {}
        lappend ids {*}[pid $channel]
    }
    if {[llength $ids]} {
        kill SIGKILL $ids
        foreach id $ids {
            catch {wait $id}
        }
    }

    # the processes are reaped, and a pipe that does not block is closed
    # without waiting for them again
    dict for {index channel} $channels {
        fconfigure $channel -blocking 0
        catch {close $channel}
    }
    set ended [dict size $channels]
    set channels {}
    set running 0
    return $ended
}

# Two commands writing one folder would delete each other's runs.
proc gaiter::bench::Lock {out} {
    file mkdir $out
    set path [file join $out run.lock]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {gaiter::files::open_text $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return $path
        }
        set owner [string trim [gaiter::files::read_text $path]]
        if {[regexp {^[0-9]+$} $owner] && [file exists /proc/$owner]} {
            Fail "$out is in use by gaiter run process $owner"
        }
        file delete $path
    }
    Fail "$out: cannot take run.lock"
}

proc gaiter::bench::Read {channel index} {
    variable logs
    variable running
    variable channels
    append logs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    dict unset channels $index
    fconfigure $channel -blocking 1
    set causes {}
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        lappend causes "ngspice exited with status [lindex [dict get $options -errorcode] 2]"
    } trap CHILDKILLED {message options} {
        lappend causes "ngspice was killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        if {$message ne ""} {
            lappend causes "ngspice: $message"
        }
    }
    incr running -1
    Finish $index $causes
}

proc gaiter::bench::Finish {index causes} {
    variable runs
    variable logs
    variable outcomes
    variable done
    variable failed
    variable queue
    variable total
    variable signal

    set run [lindex $runs $index]
    set folder [dict get $run folder]
    set log ""
    if {[info exists logs($index)]} {
        set log $logs($index)
        unset logs($index)
    }
    if {[catch {gaiter::files::write_text [file join $folder run.log] $log} message]} {
        lappend causes $message
    }

    # figures and failures from the log
    set outcome [gaiter::ngspice::reading $log $causes [dict get $run expect]]
    set figures [dict get $outcome figures]
    set errors [dict get $outcome causes]

    # A figure printed twice, as by a measure in a loop, has no one value.
    foreach figure [dict get $run expect] {
        set count [Get [dict get $outcome counts] 0 [string tolower $figure]]
        if {$count > 1} {
            lappend errors "$figure is printed $count times"
        }
    }

    # each figure under the spelling of the spec
    foreach figure [dict get $run expect] {
        set name [string tolower $figure]
        if {$name ne $figure && [dict exists $figures $name]} {
            dict set figures $figure [dict get $figures $name]
            dict unset figures $name
        }
    }
    dict set outcomes $index [dict create errors $errors figures $figures]

    incr done
    if {[llength $errors] || [Misses $run $figures]} {
        incr failed
    }
    Progress [Label $run]

    # the next run in the queue, unless a signal came
    if {$signal ne ""} {
        return
    }
    if {[llength $queue]} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        Start $next
    } elseif {$done == $total} {
        set ::gaiter::bench::finished 1
    }
}

# whether any figure of a run is outside its limits or missing
proc gaiter::bench::Misses {run figures} {
    dict for {figure limits} [dict get $run spec] {
        set name $figure
        if {![dict exists $figures $name]} {
            return 1
        }

        # scan, since expr would read 010 as octal
        set value [scan [dict get $figures $name] %g]
        set minimum [dict get $limits minimum]
        set maximum [dict get $limits maximum]
        if {$minimum ne "" && $value < [scan $minimum %g]} {
            return 1
        }
        if {$maximum ne "" && $value > [scan $maximum %g]} {
            return 1
        }
    }
    return 0
}

# the commit of the project, and whether the tree differs from it
proc gaiter::bench::Commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} commit]} {
        return "no commit (not a git checkout)"
    }
    if {[catch {exec git -C $root status --porcelain 2>/dev/null} changes]} {
        append commit " with a state that git status could not read"
    } elseif {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The benches and netlists of a run, with their digests, since the
# netlists under build/ are in no commit.
proc gaiter::bench::Inputs {paths} {
    set pairs {}
    foreach path $paths {
        lappend pairs $path [string tolower [md5::md5 -hex -file $path]]
    }
    return $pairs
}

proc gaiter::bench::String {text} {
    json::write string $text
}

proc gaiter::bench::Object {dictionary {quote 1}} {
    set pairs {}
    dict for {key value} $dictionary {
        if {$quote} {
            set value [String $value]
        }
        lappend pairs $key $value
    }
    json::write object {*}$pairs
}

proc gaiter::bench::Results {header parameters runs outcomes} {
    json::write indented 1
    set blocks {}
    dict for {name parameter} $parameters {
        set conditions {}
        dict for {condition body} [dict get $parameter conditions] {
            lappend conditions $condition [json::write object \
                values [json::write array {*}[lmap value [dict get $body values] {String $value}]] \
                typical [String [dict get $body typical]] \
                unit [String [dict get $body unit]]]
        }
        set figures {}
        dict for {figure limits} [dict get $parameter spec] {
            lappend figures $figure [Object [dict filter $limits key minimum typical maximum unit]]
        }
        set items {}
        foreach index [lsearch -all -index 1 $runs $name] {
            set run [lindex $runs $index 2]
            set outcome [dict get $outcomes $index]
            set figures_run {}
            dict for {figure value} [dict get $outcome figures] {
                lappend figures_run $figure $value
            }
            lappend items [json::write object \
                index [expr {$index + 1}] \
                folder [String [dict get $run folder]] \
                conditions [Object [dict get $run point]] \
                sample [dict get $run sample] \
                seed [expr {[dict get $run sample] > 0 ? [dict get $run sample] : $gaiter::bench::nominal_seed}] \
                status [String [expr {[llength [dict get $outcome errors]] ? "error" : "done"}]] \
                errors [json::write array {*}[lmap cause [dict get $outcome errors] {String $cause}]] \
                figures [json::write object {*}$figures_run]]
        }
        lappend blocks [json::write object \
            name [String $name] \
            display [String [dict get $parameter display]] \
            skip [String [dict get $parameter skip]] \
            template [String [dict get $parameter template]] \
            conditions [json::write object {*}$conditions] \
            figures [json::write object {*}$figures] \
            samples [dict get $parameter samples] \
            runs [json::write array {*}$items]]
    }
    json::write object \
        datasheet [String [dict get $header datasheet]] \
        name [String [dict get $header name]] \
        command [String [dict get $header command]] \
        date [String [dict get $header date]] \
        commit [String [dict get $header commit]] \
        inputs [json::write array {*}[lmap {file digest} [dict get $header inputs] {
            json::write object path [String $file] md5 [String $digest]
        }]] \
        parameters [json::write array {*}$blocks]
}

# the figures of each parameter and the runs that failed, for the terminal
proc gaiter::bench::Table {results} {
    set lines {}
    foreach parameter [dict get $results parameters] {
        set name [dict get $parameter name]
        if {[dict get $parameter skip] ne ""} {
            lappend lines "$name: skipped, [dict get $parameter skip]"
            continue
        }
        dict for {figure summary} [gaiter::report::summarise $parameter] {
            set limits [lmap which {minimum typical maximum} {
                if {[dict get $summary $which] eq ""} {
                    string cat -
                } else {
                    dict get $summary $which
                }
            }]
            set values [lmap which {least typical_value greatest} {
                if {[dict get $summary $which] eq ""} {
                    string cat -
                } else {
                    format %.4g [dict get $summary $which]
                }
            }]
            set line [format "%-24s %-14s limits %s, runs %d, values %s %s, %s" $name $figure \
                [join $limits /] [dict get $summary runs] [join $values /] [dict get $summary unit] \
                [dict get $summary verdict]]
            if {[dict get $parameter samples] > 0 && [dict get $summary sigma] ne ""} {
                append line [format ", mean %.4g, sigma %.4g at %s" [dict get $summary mean] [dict get $summary sigma] \
                    [dict get $summary point]]
                if {[dict get $summary worst] ne ""} {
                    append line ", worst in run [dict get $summary worst]"
                }
            }
            lappend lines $line
        }
        foreach run [dict get $parameter runs] {
            if {[llength [dict get $run errors]]} {
                lappend lines "  run [dict get $run index] ([dict get $run folder]): [join [dict get $run errors] {; }]"
            }
        }
    }
    join $lines \n
}

proc gaiter::bench::main {here arguments} {
    variable jobs
    variable signal
    variable signals
    global env

    # the signals, blocked before anything else
    package require Tclx
    signal block $signals
    set signal ""
    signal trap $signals [list gaiter::bench::Signalled %S]

    set root [pwd]
    set options [Options $here $arguments]
    set path [dict get $options datasheet]
    set datasheet [gaiter::datasheet::load $path]
    set all [gaiter::datasheet::parameters $datasheet]
    set kit [file join $env(PDK_ROOT) [dict get $datasheet PDK]]

    # the parameters asked for
    set chosen [dict get $options parameters]
    if {[llength $chosen] == 0} {
        set chosen [dict keys $all]
    }
    foreach name $chosen {
        if {![dict exists $all $name]} {
            Usage "$path has no parameter $name"
        }
    }

    # folders of the datasheet
    set top [file normalize [file join [file dirname $path] \
        [Get $datasheet . paths root]]]
    set benches [file normalize [file join $top [Get $datasheet benches paths testbench]]]
    set netlists [file normalize [file join $top [Get $datasheet netlist paths netlist]]]

    # the workers
    set available [cores]
    set jobs [dict get $options jobs]
    if {$jobs eq ""} {
        set jobs $available
    } elseif {$jobs > $available} {
        puts stderr "gaiter run: -j $jobs is more than the $available cores; $available workers run"
        set jobs $available
    }

    set corners {}
    if {[llength [dict get $options corners]]} {
        set table [Corners $root [dict get $options limits]]
        set corners [lmap name [dict get $options corners] {Corner $table $name}]
    }

    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $root build gaiter run [dict get $datasheet name]]
    }

    # A signal stops the command with its lock and its runs. One that came
    # while CACE ran, or while the command failed, still decides the exit.
    set failure [catch {
        set lock [Lock $out]
        try {
            Main $root $path $options $datasheet $all $chosen $kit $benches $netlists $corners $out $arguments
        } finally {
            file delete $lock
        }
    } result options]
    if {(!$failure || [lrange [dict get $options -errorcode] 0 1] ne {GAITER SIGNAL})
            && [catch Halt halted stop]} {
        set result $halted
        set options $stop
    }
    signal default $signals
    signal unblock $signals
    return -options $options $result
}

proc gaiter::bench::Main {root path options datasheet all chosen kit benches netlists corners out arguments} {
    variable runs
    variable queue
    variable running
    variable done
    variable failed
    variable total
    variable outcomes
    variable program
    variable jobs
    variable stopped
    variable signal
    variable watch

    file delete -force [file join $out runs] [file join $out results.json]
    file mkdir [file join $out runs]

    # the runs of every parameter
    set runs {}
    set plan {}
    set waiting {}
    set unrun 0
    set inputs {}
    set outcomes [dict create]
    set parameters [dict create]
    if {[dict get $options backend] eq "cace"} {
        set names {}
        foreach name $chosen {
            set parameter [dict get $all $name]
            dict set parameter samples 0
            dict unset parameter conditions samples
            dict set parameters $name $parameter
            if {[dict get $parameter skip] ne ""} {
                puts stderr "gaiter run: $name is skipped: [dict get $parameter skip]"
            } else {
                lappend names $name
            }
        }
        if {[llength $names]} {
            puts stderr "gaiter run: [join $names {, }] through CACE on $jobs workers"
            foreach record [gaiter::cace::run $root $path $names $out $jobs] {
                set name [dict get $record parameter]
                set index [llength $runs]
                set run [dict create parameter $name point [dict get $record point] corner "" sample 0 \
                    folder [dict get $record folder] spec [dict get $parameters $name spec]]
                lappend runs $run
                lappend plan [list $index $name $run]
                dict set outcomes $index [dict create errors [dict get $record errors] figures [dict get $record figures]]
            }
            foreach name $names {
                set points [lmap item $plan {
                    if {[lindex $item 1] ne $name} continue
                    dict get [lindex $item 2] point
                }]
                if {[llength $points]} {
                    dict set parameters $name conditions [Held [dict get $parameters $name conditions] $points]
                }
            }
        }
        set chosen {}
    }
    foreach name $chosen {
        Halt
        set parameter [dict get $all $name]
        dict set parameter samples 0
        if {[dict get $parameter skip] ne ""} {
            puts stderr "gaiter run: $name is skipped: [dict get $parameter skip]"
            dict set parameters $name $parameter
            continue
        }
        set template [file join $benches [dict get $parameter template]]
        set spec [dict get $parameter spec]
        set expect [dict keys $spec]
        set own {}
        catch {set own [lmap condition [dict keys [dict get $datasheet parameters $name conditions]] {
            gaiter::datasheet::condition_name $condition
        }]}
        if {[catch {
            if {![file readable $template]} {
                Fail "its bench [Relative $root $template] does not exist"
            }
            set text [gaiter::files::read_text $template]
            set includes [Netlists [Relative $root $template] $text $netlists]

            # conditions that the bench does not name are not run
            set conditions [dict get $parameter conditions]
            foreach condition [Unnamed $conditions $text] {
                puts stderr "gaiter run: $name: [file tail $template] does not use the condition $condition, which is not run"
                dict unset conditions $condition
            }
            dict set parameter conditions $conditions

            # the supply and the corners' params that the bench names
            set offered [concat [dict keys $conditions] vdd]
            foreach corner $corners {
                if {[dict exists $corner params]} {
                    lappend offered {*}[dict keys [dict get $corner params]]
                }
            }
            set used [Used $text [lsort -unique $offered]]
            lassign [Plan $name $parameter $corners [dict get $options samples] $own $used] samples planned

            # every deck is written before any run starts, each with the
            # limit on its analyses
            set decks {}
            foreach run $planned {
                lappend decks [gaiter::ngspice::limit [Deck $kit $template [dict get $run point] \
                    [dict get $run corner] [dict get $run sample] $includes]]
            }
        } message]} {
            # a parameter that cannot be run fails as one run with the reason
            set index [llength $runs]
            set run [dict create parameter $name point {} corner "" sample 0 folder "" expect $expect spec $spec]
            lappend runs $run
            lappend plan [list $index $name $run]
            dict set outcomes $index [dict create errors [list $message] figures {}]
            dict unset parameter conditions samples
            dict set parameters $name $parameter
            incr unrun
            puts stderr "gaiter run: $name cannot run: $message"
            continue
        }
        dict set parameter samples $samples
        lappend inputs $template {*}[lmap line $includes {lindex $line 1}]

        set conditions [Held [dict get $parameter conditions] [lmap run $planned {dict get $run point}]]
        if {[llength $corners]} {
            set names [lmap corner $corners {dict get $corner name}]
            dict set conditions corner typical [expr {"tt" in $names ? "tt" : ""}]
        }
        dict set parameter conditions $conditions
        dict set parameters $name $parameter

        foreach run $planned text $decks {
            set index [llength $runs]
            set folder [file join $out runs $name-[expr {$index + 1}]]
            file mkdir $folder
            gaiter::files::write_text [file join $folder deck.sp] $text
            gaiter::files::write_text [file join $folder .spiceinit] $gaiter::ngspice::init
            dict set run folder [Relative $root $folder]
            dict set run expect $expect
            dict set run spec $spec
            lappend runs $run
            lappend plan [list $index $name $run]
            lappend waiting $index
        }
    }

    # run them on the pool; a parameter that cannot run counts as a failed run
    Halt
    set total [expr {[llength $waiting] + $unrun}]
    set done $unrun
    set failed $unrun
    set running 0
    if {[llength $waiting]} {
        set program [gaiter::files::find_program ngspice]
        if {$program eq ""} {
            Fail "ngspice is not on PATH"
        }
        set first [expr {min($jobs, [llength $waiting])}]
        puts stderr "gaiter run: [Count [llength $waiting] run] on [Count $first worker]"
        set queue [lrange $waiting $first end]
        set ::gaiter::bench::finished 0
        set stopped ""
        interp bgerror {} gaiter::bench::Stopped
        foreach index [lrange $waiting 0 [expr {$first - 1}]] {
            Start $index
        }
        Watch
        if {!$::gaiter::bench::finished} {
            vwait ::gaiter::bench::finished
        }
        after cancel $watch
        Poll
        if {$signal ne ""} {
            Halt [End]
        }
        if {$stopped ne ""} {
            End
            Fail "the worker pool stopped after $done of $total runs: $stopped"
        }
    }

    # the results
    Halt
    set header [dict create datasheet [file join [file tail [file dirname $path]] [file tail $path]] \
        name [dict get $datasheet name] \
        command [join [concat bin/gaiter run $arguments] " "] \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1] \
        commit [Commit $root] \
        inputs [Inputs [lsort -unique $inputs]]]
    set text [Results $header $parameters $plan $outcomes]
    gaiter::files::write_text [file join $out results.json] $text\n

    set results [json::json2dict $text]
    puts [Table $results]
    puts "results: [file join $out results.json]"
    gaiter::report::verdict $results
}
