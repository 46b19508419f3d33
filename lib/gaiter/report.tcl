source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]
package require json

namespace eval gaiter::report {
    namespace export summarise verdict main

    # a number as JSON, ngspice or signoff writes it
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # the keys that signoff writes at the top of its report.json
    variable signoff_sections {version name top verdict release not_run figures checks inputs early}

    # the PNG terminal of this machine's gnuplot, found on first use
    variable terminal ""

    # the processes of the kit, which a corner condition may name bare
    variable processes {tt ss ff sf fs}
}

proc gaiter::report::Fail {message} {
    return -code error -errorcode {GAITER REPORT} $message
}

proc gaiter::report::Usage {message} {
    return -code error -errorcode {GAITER USAGE} $message
}

# expr reads an integer with a leading zero as octal, so 010 would be 8
proc gaiter::report::Number {text} {
    scan $text %g
}

proc gaiter::report::IsCount {text} {
    regexp {^[0-9]+$} $text
}

proc gaiter::report::IsDict {value} {
    expr {![catch {dict size $value}]}
}

proc gaiter::report::Keys {value keys what} {
    if {![IsDict $value]} {
        Fail "$what is not an object"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            Fail "$what has no key $key"
        }
    }
}

# equal as numbers when both are numbers, so that 1 and 1.0 are the same vdd
proc gaiter::report::Same {first second} {
    if {[gaiter::files::is_number $first] && [gaiter::files::is_number $second]} {
        return [expr {[Number $first] == [Number $second]}]
    }
    expr {$first eq $second}
}

proc gaiter::report::Among {value values} {
    foreach other $values {
        if {[Same $value $other]} {
            return 1
        }
    }
    return 0
}

proc gaiter::report::Join {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc gaiter::report::Plural {count word} {
    expr {$count == 1 ? "$count $word" : "$count ${word}s"}
}

proc gaiter::report::Cell {text} {
    string map {| \\| \n " "} $text
}

proc gaiter::report::Row {cells} {
    return "| [join [lmap cell $cells {Cell $cell}] { | }] |"
}

proc gaiter::report::Rule {count} {
    return "|[string repeat ---| $count]"
}

# a path as the caller would type it from where the command was given
proc gaiter::report::Shown {path here} {
    set path [file normalize $path]
    set here [file normalize $here]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    return $path
}

# json2dict reads the first value of its text and ignores what follows,
# so the text is held to one object from its first to its last character.
proc gaiter::report::ReadJson {path shown} {
    if {![file exists $path]} {
        Fail "$shown: no such file"
    }
    set text [string trim [gaiter::files::read_text $path -shown $shown]]
    if {$text eq ""} {
        Fail "$shown: the file is empty"
    }
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        Fail "$shown: the file is not a JSON object"
    }
    if {[catch {json::many-json2dict $text} values]} {
        Fail "$shown: the JSON does not parse: $values"
    }
    if {[llength $values] != 1} {
        Fail "$shown: the file holds [llength $values] JSON values, not one"
    }
    return [lindex $values 0]
}

proc gaiter::report::Format {value} {
    format %.6g $value
}

# The figure of a run by the spec's name, as {found value}. ngspice
# prints names in any case, so a name that differs only in case is the
# same figure.
proc gaiter::report::Figure {run figure what} {
    set figures [dict get $run figures]
    if {[dict exists $figures $figure]} {
        return [list 1 [dict get $figures $figure]]
    }
    set found [lmap name [dict keys $figures] {
        if {![string equal -nocase $name $figure]} continue
        set name
    }]
    if {[llength $found] > 1} {
        Fail "$what: run [dict get $run index] holds $figure as [Join $found]"
    }
    if {[llength $found] == 0} {
        return {0 {}}
    }
    list 1 [dict get $figures [lindex $found 0]]
}

# the conditions of a run as one name, such as corner=tt temperature=70
proc gaiter::report::PointName {conditions} {
    join [lmap {condition value} $conditions {string cat $condition = $value}]
}

proc gaiter::report::SamePoint {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        return 0
    }
    dict for {condition value} $first {
        if {![Same $value [dict get $second $condition]]} {
            return 0
        }
    }
    return 1
}

# The condition points of the runs in the order they first appear, and
# for each run the position of its point.
proc gaiter::report::Points {runs} {
    set points {}
    set positions {}
    foreach run $runs {
        set conditions [dict get $run conditions]
        set position [llength $points]
        for {set known 0} {$known < [llength $points]} {incr known} {
            if {[SamePoint $conditions [lindex $points $known]]} {
                set position $known
                break
            }
        }
        if {$position == [llength $points]} {
            lappend points $conditions
        }
        lappend positions $position
    }
    list $points $positions
}

# mean and sample deviation as numbers, "" where there are too few values
proc gaiter::report::Spread {values} {
    set count [llength $values]
    if {$count == 0} {
        return {{} {}}
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    set mean [expr {$total / $count}]
    if {$count == 1} {
        return [list $mean ""]
    }
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

proc gaiter::report::summarise {parameter} {
    Keys $parameter {name skip conditions figures samples runs} "a parameter"
    set name [dict get $parameter name]
    set what "parameter $name"
    set skip [dict get $parameter skip]
    set runs [dict get $parameter runs]
    set figures [dict get $parameter figures]
    if {![IsDict $figures] || [dict size $figures] == 0} {
        Fail "$what has no figures"
    }
    set samples [dict get $parameter samples]
    if {![IsCount $samples]} {
        Fail "$what: samples is \"$samples\", not a count"
    }
    if {$skip ne "" && [llength $runs] > 0} {
        Fail "$what is skipped but holds [Plural [llength $runs] run]"
    }

    # the typical point
    set typical {}
    if {![IsDict [dict get $parameter conditions]]} {
        Fail "$what: conditions is not an object"
    }
    dict for {condition body} [dict get $parameter conditions] {
        Keys $body {values typical unit} "$what: condition $condition"
        if {[dict get $body typical] ne ""} {
            dict set typical $condition [dict get $body typical]
        }
    }

    # the runs
    set indices {}
    foreach run $runs {
        Keys $run {index conditions sample status errors figures} "$what: a run"
        set index [dict get $run index]
        if {![IsCount $index]} {
            Fail "$what: run index \"$index\" is not a count"
        }
        if {$index in $indices} {
            Fail "$what: run $index appears twice"
        }
        lappend indices $index
        if {[dict get $run status] ni {done error}} {
            Fail "$what: run $index: status is \"[dict get $run status]\", neither done nor error"
        }
        if {![IsCount [dict get $run sample]]} {
            Fail "$what: run $index: sample is \"[dict get $run sample]\", not a count"
        }
        foreach key {conditions figures} {
            if {![IsDict [dict get $run $key]]} {
                Fail "$what: run $index: $key is not an object"
            }
        }
    }
    lassign [Points $runs] points positions

    set summary {}
    dict for {figure spec} $figures {
        Keys $spec {minimum typical maximum unit} "$what: figure $figure"
        foreach which {minimum typical maximum} {
            set limit [dict get $spec $which]
            if {$limit ne "" && ![gaiter::files::is_number $limit]} {
                Fail "$what: the $which of $figure is \"$limit\", not a number"
            }
        }
        set minimum [dict get $spec minimum]
        set maximum [dict get $spec maximum]
        set low [expr {$minimum eq "" ? "" : [Number $minimum]}]
        set high [expr {$maximum eq "" ? "" : [Number $maximum]}]
        if {$low ne "" && $high ne "" && $low > $high} {
            Fail "$what: the minimum of $figure is above its maximum"
        }

        # values, and the run nearest its limits
        set sampled [lrepeat [llength $points] {}]
        set missing {}
        set misses {}
        set least ""
        set greatest ""
        set typical_value ""
        set worst ""
        set worst_value ""
        set worst_margin ""
        foreach run $runs position $positions {
            set index [dict get $run index]
            lassign [Figure $run $figure $what] found value
            if {[dict get $run status] eq "error" || !$found} {
                lappend missing $index
                continue
            }
            if {![gaiter::files::is_number $value]} {
                Fail "$what: run $index: $figure is \"$value\", not a number"
            }
            set number [Number $value]
            if {[dict get $run sample] > 0} {
                lset sampled $position [concat [lindex $sampled $position] $number]
            }

            if {$least eq "" || $number < [Number $least]} {
                set least $value
            }
            if {$greatest eq "" || $number > [Number $greatest]} {
                set greatest $value
            }
            if {($low ne "" && $number < $low) || ($high ne "" && $number > $high)} {
                lappend misses $index
            }

            # The window is the same for every run of the figure, so the
            # margin is not divided by it. A window of zero, as in a count
            # held to exactly 1, would otherwise divide by zero.
            if {$low ne "" && $high ne ""} {
                set margin [expr {min($number - $low, $high - $number)}]
            } elseif {$low ne ""} {
                set margin [expr {$number - $low}]
            } elseif {$high ne ""} {
                set margin [expr {$high - $number}]
            } else {
                set margin ""
            }
            if {$margin ne "" && ($worst_margin eq "" || $margin < $worst_margin)} {
                set worst_margin $margin
                set worst $index
                set worst_value $value
            }

            # the nominal run at the typical point, never a mismatch sample
            if {$typical_value eq "" && [dict get $run sample] == 0} {
                set at_typical 1
                dict for {condition value_typical} $typical {
                    if {![dict exists $run conditions $condition]
                            || ![Same [dict get $run conditions $condition] $value_typical]} {
                        set at_typical 0
                        break
                    }
                }
                if {$at_typical} {
                    set typical_value $value
                }
            }
        }

        # Mean and sigma are those of the mismatch samples at one point,
        # the point of the largest sigma, or the first point with a sample
        # when no point has two. Without samples they stay empty, since a
        # spread over conditions is no mismatch sigma.
        set mean ""
        set sigma ""
        set point ""
        if {$samples > 0} {
            set chosen 0
            set largest ""
            foreach values $sampled conditions $points {
                lassign [Spread $values] point_mean point_sigma
                if {$point_mean eq ""} {
                    continue
                }
                if {!$chosen || ($point_sigma ne "" && ($largest eq "" || $point_sigma > $largest))} {
                    set chosen 1
                    set mean [Format $point_mean]
                    set sigma [expr {$point_sigma eq "" ? "" : [Format $point_sigma]}]
                    set largest $point_sigma
                    set point [PointName $conditions]
                }
            }
        }

        # verdict
        set reason ""
        if {$skip ne ""} {
            set verdict skipped
            set reason $skip
        } elseif {[llength $runs] == 0} {
            set verdict fail
            set reason "no run was made"
        } elseif {[llength $missing] > 0} {
            set verdict fail
            set reason "[Plural [llength $missing] run] without the figure"
        } elseif {[llength $misses] > 0} {
            set verdict fail
            set reason "[Plural [llength $misses] run] outside the limits"
        } elseif {$minimum eq "" && $maximum eq ""} {
            set verdict measured
        } else {
            set verdict pass
        }

        dict set summary $figure [dict create \
            minimum $minimum typical [dict get $spec typical] maximum $maximum unit [dict get $spec unit] \
            runs [llength $runs] missing $missing \
            least $least greatest $greatest typical_value $typical_value \
            mean $mean sigma $sigma point $point points [llength $points] \
            worst $worst worst_value $worst_value \
            misses $misses verdict $verdict reason $reason]
    }
    return $summary
}

proc gaiter::report::verdict {results} {
    Keys $results {parameters} results
    set parameters [dict get $results parameters]
    if {[llength $parameters] == 0} {
        Fail "the results hold no parameters"
    }
    set failed 0
    foreach parameter $parameters {
        set summary [summarise $parameter]
        if {[dict get $parameter skip] ne ""} {
            puts "skipped [dict get $parameter name]: [dict get $parameter skip]"
            continue
        }
        dict for {figure outcome} $summary {
            if {[dict get $outcome verdict] eq "fail"} {
                set failed 1
            }
        }
    }
    return $failed
}

# Every condition of the parameter with the values its runs hold. A corner
# can set a condition to values that its declaration does not list, so the
# runs give the values and the declaration gives their unit and order. A
# condition that no run holds, as in a parameter that could not run, keeps
# its declared values.
proc gaiter::report::Conditions {parameter} {
    set found {}
    foreach run [dict get $parameter runs] {
        dict for {condition value} [dict get $run conditions] {
            set values [expr {[dict exists $found $condition] ? [dict get $found $condition] : {}}]
            if {![Among $value $values]} {
                lappend values $value
            }
            dict set found $condition $values
        }
    }

    set conditions {}
    dict for {condition body} [dict get $parameter conditions] {
        set values [dict get $body values]
        if {[dict exists $found $condition]} {
            set run [dict get $found $condition]
            set values [concat \
                [lmap value $values {if {![Among $value $run]} continue; set value}] \
                [lmap value $run {if {[Among $value $values]} continue; set value}]]
        }
        dict set conditions $condition [dict create values $values unit [dict get $body unit]]
    }
    dict for {condition values} $found {
        if {![dict exists $conditions $condition]} {
            dict set conditions $condition [dict create values $values unit ""]
        }
    }
    return $conditions
}

# The vdd and temperature that each corner of the limits file set, as
# condition, corner and value, for each of the two that holds one value
# in every corner. Bare processes leave both to the datasheet, so they
# tie nothing.
proc gaiter::report::Tied {parameter conditions} {
    variable processes
    if {![dict exists $conditions corner]} {
        return {}
    }
    set names [lmap corner [dict get $conditions corner values] {
        if {$corner in $processes} continue
        set corner
    }]
    if {[llength $names] == 0} {
        return {}
    }

    set tied {}
    foreach condition {vdd temperature} {
        if {![dict exists $conditions $condition]} {
            continue
        }
        set by_corner {}
        set single 1
        foreach run [dict get $parameter runs] {
            if {![dict exists $run conditions corner]} {
                continue
            }
            set corner [dict get $run conditions corner]
            set value ""
            if {[dict exists $run conditions $condition]} {
                set value [dict get $run conditions $condition]
            }
            if {![dict exists $by_corner $corner]} {
                dict set by_corner $corner $value
            } elseif {![Same [dict get $by_corner $corner] $value]} {
                set single 0
                break
            }
        }
        if {$single && [dict size $by_corner] > 0} {
            dict set tied $condition $by_corner
        }
    }
    return $tied
}

# each corner's name with what it set, as ss_cold (0.9 V, 0 °C)
proc gaiter::report::CornerLabels {corners tied conditions} {
    lmap corner $corners {
        set settings {}
        dict for {condition by_corner} $tied {
            if {[dict exists $by_corner $corner] && [dict get $by_corner $corner] ne ""} {
                lappend settings [string trim "[dict get $by_corner $corner] [dict get $conditions $condition unit]"]
            }
        }
        expr {[llength $settings] > 0 ? "$corner ([join $settings {, }])" : $corner}
    }
}

proc gaiter::report::Values {condition body} {
    set text "$condition = [join [dict get $body values] {, }]"
    if {[dict get $body unit] ne ""} {
        append text " [dict get $body unit]"
    }
    return $text
}

proc gaiter::report::FileName {text} {
    regsub -all {[^A-Za-z0-9_.+-]} $text _
}

# gnuplot's single-quoted string, in which only a quote is special
proc gaiter::report::Quoted {text} {
    return "'[string map {' ''} $text]'"
}

proc gaiter::report::Gnuplot {} {
    set gnuplot [auto_execok gnuplot]
    if {$gnuplot eq ""} {
        Fail "gnuplot is not on PATH, so the plots cannot be drawn"
    }
    return $gnuplot
}

proc gaiter::report::Terminal {gnuplot} {
    variable terminal
    if {$terminal ne ""} {
        return $terminal
    }
    if {[catch {exec {*}$gnuplot -e {print GPVAL_TERMINALS} 2>@1} terminals]} {
        Fail "gnuplot cannot list its terminals: $terminals"
    }
    foreach name {pngcairo png} {
        if {$name in $terminals} {
            set terminal $name
            return $terminal
        }
    }
    Fail "gnuplot has neither the pngcairo nor the png terminal"
}

proc gaiter::report::IsPng {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path rb]
    set signature [read $channel 8]
    close $channel
    expr {$signature eq "\x89PNG\r\n\x1a\n"}
}

# One figure against one swept condition, a line for each combination of
# the other swept conditions. Returns the name of the PNG beside the
# Markdown, or "" when no run gave the figure.
proc gaiter::report::Plot {folder parameter figure condition conditions swept} {
    set name [dict get $parameter name]
    set spec [dict get $parameter figures $figure]
    set others [lsearch -all -inline -not -exact $swept $condition]

    # points by line
    set lines {}
    foreach run [dict get $parameter runs] {
        lassign [Figure $run $figure "parameter $name"] found value
        if {[dict get $run status] eq "error" || !$found} {
            continue
        }
        set key {}
        foreach other [concat $condition $others] {
            if {![dict exists $run conditions $other]} {
                Fail "parameter $name: run [dict get $run index] has no condition $other"
            }
            if {$other ne $condition} {
                lappend key [string trim "$other = [dict get $run conditions $other] [dict get $conditions $other unit]"]
            }
        }
        set x [dict get $run conditions $condition]
        if {![gaiter::files::is_number $x]} {
            Fail "parameter $name: run [dict get $run index] has $condition \"$x\", not a number"
        }
        dict lappend lines [join $key {, }] [list [Number $x] $x $value]
    }
    if {[dict size $lines] == 0} {
        return ""
    }

    set gnuplot [Gnuplot]
    set terminal [Terminal $gnuplot]

    # data file, one block a line
    set base [FileName $name-$figure-$condition]
    set data "# $figure of $name against $condition, written by gaiter report\n"
    dict for {key points} $lines {
        append data "\n# [expr {$key eq {} ? {all runs} : $key}]\n"
        foreach point [lsort -real -index 0 $points] {
            append data [join [lrange $point 1 2] " "] \n
        }
        append data \n
    }
    gaiter::files::write_text [file join $folder $base.dat] $data

    # script
    set style [expr {[dict get $parameter samples] > 0 ? "points" : "linespoints"}]
    set axis $condition
    if {[dict get $conditions $condition unit] ne ""} {
        append axis " ([dict get $conditions $condition unit])"
    }
    set label $figure
    if {[dict get $spec unit] ne ""} {
        append label " ([dict get $spec unit])"
    }
    set title [expr {[dict get $parameter display] ne "" ? [dict get $parameter display] : $name}]
    # gnuplot has eight line colours, so every eighth line changes its mark and dashes
    set clauses {}
    set block 0
    dict for {key points} $lines {
        set source [expr {$block == 0 ? [Quoted $base.dat] : "''"}]
        set caption [expr {$key eq "" ? "notitle" : "title [Quoted $key]"}]
        set round [expr {$block / 8 % 5}]
        set mark [lindex {7 5 9 11 13} $round]
        lappend clauses "$source index $block using 1:2 with $style pointtype $mark dashtype [expr {$round + 1}] $caption"
        incr block
    }
    foreach which {minimum maximum} {
        if {[dict get $spec $which] ne ""} {
            lappend clauses "[dict get $spec $which] with lines dashtype 2 linecolor rgb 'gray40' title '$which'"
        }
    }
    set script "# written by gaiter report
set encoding utf8
set terminal $terminal size 900,500 noenhanced
set output [Quoted $base.png]
set title [Quoted $title]
set xlabel [Quoted $axis]
set ylabel [Quoted $label]
set grid
set offsets graph 0.05, graph 0.05, graph 0.05, graph 0.05
set key outside right
plot [join $clauses ", \\\n     "]
"
    gaiter::files::write_text [file join $folder $base.gp] $script

    # draw it from its folder, so that the kept script runs there too
    set png [file join $folder $base.png]
    file delete $png
    set previous [pwd]
    cd $folder
    try {
        set failed [catch {exec {*}$gnuplot $base.gp} output options]
    } finally {
        cd $previous
    }

    # gnuplot writes its warnings to standard error, which exec takes for a failure
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
        Fail "gnuplot failed on [file join $folder $base.gp]: $output"
    }
    if {![IsPng $png]} {
        Fail "gnuplot wrote no PNG at $png: $output"
    }
    return $base.png
}

# A parameter whose bench is missing, or whose deck could not be
# written, holds one run without a folder and with the reason.
proc gaiter::report::Unrun {runs} {
    if {[llength $runs] == 0} {
        return 0
    }
    foreach run $runs {
        if {[dict get $run folder] ne ""} {
            return 0
        }
    }
    return 1
}

proc gaiter::report::Parameter {parameter summary folder} {
    set name [dict get $parameter name]
    set display [dict get $parameter display]
    set lines [list "## [expr {$display eq {} ? $name : $display}]" ""]

    if {[dict get $parameter skip] ne ""} {
        lappend lines "The parameter $name was not run ([string trimright [dict get $parameter skip] .])." ""
        return $lines
    }

    # what was run
    set runs [dict get $parameter runs]
    set samples [dict get $parameter samples]
    set unrun [Unrun $runs]
    if {[llength $runs] == 0} {
        lappend lines "The parameter $name holds no run, so each of its figures fails." ""
    } elseif {$unrun} {
        set reasons {}
        foreach run $runs {
            foreach error [dict get $run errors] {
                set error [string trimright $error .]
                if {$error ni $reasons} {
                    lappend reasons $error
                }
            }
        }
        if {[llength $reasons] == 0} {
            lappend reasons "no cause was given"
        }
        lappend lines "The parameter $name could not run, because [Join $reasons], so each of its figures fails." ""
    } else {
        set times [expr {[llength $runs] == 1 ? "once" : "[llength $runs] times"}]
        set line "The parameter $name was run $times on the bench [dict get $parameter template]"
        if {$samples > 0} {
            lassign [Points $runs] points positions
            set nominal [lrepeat [llength $points] 0]
            foreach run $runs position $positions {
                if {[dict get $run sample] == 0} {
                    lset nominal $position 1
                }
            }
            set where [expr {[llength $points] == 1 ? "at its one condition point"
                : "at each of its [llength $points] condition points"}]
            if {0 ni $nominal} {
                append line ", with a nominal run and [Plural $samples {mismatch sample}] $where"
            } else {
                append line ", with [Plural $samples {mismatch sample}] $where"
            }
        }
        lappend lines "$line." ""
    }

    # swept and fixed conditions, with what a named corner set beside its name
    set conditions [Conditions $parameter]
    set tied [Tied $parameter $conditions]
    set swept {}
    set sweeps {}
    set fixed {}
    dict for {condition body} $conditions {
        if {[dict exists $tied $condition]} {
            continue
        }
        if {$condition eq "corner" && [dict size $tied] > 0} {
            dict set body values [CornerLabels [dict get $body values] $tied $conditions]
        }
        set count [llength [dict get $body values]]
        if {$count > 1} {
            lappend swept $condition
            lappend sweeps [Values $condition $body]
        } elseif {$count == 1} {
            lappend fixed [Values $condition $body]
        }
    }

    # table
    set header {figure unit conditions minimum typical maximum runs least "at typical" greatest}
    if {$samples > 0} {
        lappend header mean sigma point worst
    }
    lappend header result
    lappend lines [Row $header] [Rule [llength $header]]
    dict for {figure outcome} $summary {
        set cells [list $figure [dict get $outcome unit] [join $sweeps <br>]]
        foreach key {minimum typical maximum runs} {
            lappend cells [dict get $outcome $key]
        }
        foreach key {least typical_value greatest} {
            set value [dict get $outcome $key]
            if {$value ne ""} {
                set value [Format $value]
            }
            lappend cells $value
        }
        if {$samples > 0} {
            set worst ""
            if {[dict get $outcome worst] ne ""} {
                set worst "[Format [dict get $outcome worst_value]] in run [dict get $outcome worst]"
                foreach run $runs {
                    if {[dict get $run index] == [dict get $outcome worst]
                            && [dict size [dict get $run conditions]] > 0} {
                        append worst " at [PointName [dict get $run conditions]]"
                    }
                }
            }
            lappend cells [dict get $outcome mean] [dict get $outcome sigma] [dict get $outcome point] $worst
        }
        lappend cells [dict get $outcome verdict]
        lappend lines [Row $cells]
    }
    lappend lines ""
    if {$samples > 0} {
        lappend lines "The mean and sigma of a figure are taken over the mismatch samples of each condition point,\
            and the table gives those of the point with the largest sigma.\
            The worst run is the one with the least margin to the limits among all runs, nominal runs included." ""
    }
    if {[llength $fixed] > 0} {
        set other [expr {[llength $swept] > 0 ? "other " : ""}]
        lappend lines "The ${other}conditions were fixed at [Join $fixed]." ""
    }

    # why a figure failed
    set causes {}
    foreach run $runs {
        if {[dict get $run status] eq "error" && !$unrun} {
            set errors [lmap error [dict get $run errors] {string trimright $error .}]
            if {[llength $errors] == 0} {
                set errors {"no cause was given"}
            }
            lappend causes "- Run [dict get $run index] ended in error, because [Join $errors]."
        }
    }
    dict for {figure outcome} $summary {
        set absent {}
        foreach index [dict get $outcome missing] {
            foreach run $runs {
                if {[dict get $run index] == $index && [dict get $run status] ne "error"} {
                    lappend absent $index
                }
            }
        }
        if {[llength $absent] > 0} {
            lappend causes "- The figure $figure is missing from [expr {[llength $absent] == 1 ? {run} : {runs}}] [Join $absent]."
        }
        set misses [dict get $outcome misses]
        if {[llength $misses] > 0} {
            lappend causes "- The figure $figure is outside its limits in [expr {[llength $misses] == 1 ? {run} : {runs}}] [Join $misses]."
        }
    }
    if {[llength $causes] > 0} {
        lappend lines {*}$causes ""
    }

    # plots against each numeric swept condition
    if {$unrun} {
        return $lines
    }
    foreach condition $swept {
        set numeric 1
        foreach value [dict get $conditions $condition values] {
            if {![gaiter::files::is_number $value]} {
                set numeric 0
            }
        }
        if {!$numeric} {
            continue
        }
        foreach figure [dict keys $summary] {
            set png [Plot $folder $parameter $figure $condition $conditions $swept]
            if {$png eq ""} {
                lappend lines "No run gave $figure, so it is not plotted against $condition." ""
            } else {
                lappend lines "!\[$figure against $condition\]($png)" ""
            }
        }
    }
    return $lines
}

proc gaiter::report::Datasheet {results folder shown} {
    # judge every parameter before anything is drawn
    if {[catch {
        Keys $results {datasheet name command date commit parameters} "the file"
        set parameters [dict get $results parameters]
        if {[llength $parameters] == 0} {
            Fail "the results hold no parameters"
        }
        set summaries {}
        foreach parameter $parameters {
            Keys $parameter {name display skip template conditions figures samples runs} "a parameter"
            lappend summaries [summarise $parameter]
            foreach run [dict get $parameter runs] {
                Keys $run {folder} "parameter [dict get $parameter name]: run [dict get $run index]"
            }
        }
    } message]} {
        Fail "$shown: $message"
    }

    # the run that made it
    set line "This datasheet of [dict get $results datasheet] was written by gaiter report from the run `[dict get $results command]`"
    if {[dict get $results date] ne ""} {
        append line " on [dict get $results date]"
    }
    if {[dict get $results commit] ne ""} {
        append line " at commit [dict get $results commit]"
    }
    set lines [list "# [dict get $results name] datasheet" "" "$line." ""]

    foreach parameter $parameters summary $summaries {
        lappend lines {*}[Parameter $parameter $summary $folder]
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

# the text of a spec row as signoff writes it: the worst value and unit,
# the limits, where the worst was found, and the spread over more values
proc gaiter::report::SpecText {text} {
    variable decimal
    set parsed [dict create value "" unit "" minimum "" maximum "" at "" values "" least "" greatest ""]
    if {[regexp "^(.*); (\[0-9\]+) values from ($decimal) to ($decimal)(?:, \[0-9\]+ outside)?\$" \
            $text -> text count least greatest]} {
        dict set parsed values $count
        dict set parsed least $least
        dict set parsed greatest $greatest
    }
    if {![regexp "^($decimal)(?: (\\S+))? \\((\[^)\]*)\\) at (.+)\$" $text -> value unit limits at]} {
        return ""
    }
    foreach limit [split $limits ,] {
        set limit [string trim $limit]
        if {[regexp "^at least ($decimal)\$" $limit -> bound]} {
            dict set parsed minimum $bound
        } elseif {[regexp "^at most ($decimal)\$" $limit -> bound]} {
            dict set parsed maximum $bound
        } elseif {$limit ne "no limit"} {
            return ""
        }
    }
    if {[dict get $parsed values] eq ""} {
        dict set parsed values 1
        dict set parsed least $value
        dict set parsed greatest $value
    }
    dict set parsed value $value
    dict set parsed unit $unit
    dict set parsed at $at
    return $parsed
}

proc gaiter::report::Signoff {report shown} {
    variable signoff_sections

    # sections
    set unknown [lmap key [dict keys $report] {
        if {$key in $signoff_sections} continue
        set key
    }]
    if {[llength $unknown] > 0} {
        Fail "$shown: unknown [expr {[llength $unknown] == 1 ? {section} : {sections}}] [Join $unknown]"
    }
    set missing [lmap key {name verdict checks} {
        if {[dict exists $report $key]} continue
        set key
    }]
    if {![dict exists $report checks spec]} {
        lappend missing checks.spec
    }
    foreach key {status items figures notes} {
        if {[dict exists $report checks spec] && ![dict exists $report checks spec $key]} {
            lappend missing checks.spec.$key
        }
    }
    if {[llength $missing] > 0} {
        Fail "$shown: missing [expr {[llength $missing] == 1 ? {section} : {sections}}] [Join $missing]"
    }
    set spec [dict get $report checks spec]
    set figures [dict get $spec figures]
    set overall [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    if {[llength [dict get $spec items]] == 0} {
        Fail "$shown: checks.spec.items is empty"
    }

    # rows
    set table [list [Row {row worst unit minimum maximum at values least greatest result}] [Rule 10]]
    set plain {}
    set pending {}
    foreach item [dict get $spec items] {
        Keys $item {name status text} "$shown: a spec item"
        set name [dict get $item name]
        set status [dict get $item status]
        if {$status ni {pass fail error}} {
            Fail "$shown: spec row $name has the unknown status \"$status\""
        }
        set result $status
        if {$status ne "pass" && [dict exists $item pending]} {
            set result pending
            lappend pending [Row [list $name [dict get $item pending]]]
        }

        set parsed [SpecText [dict get $item text]]
        if {$parsed eq ""} {
            lappend plain [Row [list $name $result [dict get $item text]]]
            set parsed [dict create value "" unit "" minimum "" maximum "" at "" values "" least "" greatest ""]
        }

        # the figure by name, which is more precise than the text
        if {[dict exists $figures spec.$name value]} {
            dict set parsed value [dict get $figures spec.$name value]
        } elseif {[dict exists $overall spec.$name]} {
            dict set parsed value [dict get $overall spec.$name]
        }
        if {[dict get $parsed value] ne "" && ![gaiter::files::is_number [dict get $parsed value]]} {
            Fail "$shown: the figure of spec row $name is \"[dict get $parsed value]\", not a number"
        }
        set cells [list $name]
        foreach key {value unit minimum maximum at values least greatest} {
            lappend cells [dict get $parsed $key]
        }
        lappend table [Row [concat $cells $result]]
    }

    # page
    set line "This table was written by gaiter report from the spec rows of the signoff report $shown"
    if {[dict exists $report version]} {
        append line " (signoff [dict get $report version])"
    }
    append line ", whose verdict is [dict get $report verdict]."
    set lines [list "# [dict get $report name] sign-off spec" "" $line ""]
    if {[dict exists $report not_run] && [llength [dict get $report not_run]] > 0} {
        lappend lines "The checks [Join [dict get $report not_run]] were not run." ""
    }
    lappend lines {*}$table ""
    if {[llength $plain] > 0} {
        lappend lines "## Rows without a figure" "" [Row {row result text}] [Rule 3] {*}$plain ""
    }
    if {[llength $pending] > 0} {
        lappend lines "## Pending rows" "" [Row {row reason}] [Rule 2] {*}$pending ""
    }
    if {[llength [dict get $spec notes]] > 0} {
        lappend lines "## Notes of the spec check" ""
        foreach note [dict get $spec notes] {
            lappend lines "- $note"
        }
        lappend lines ""
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

proc gaiter::report::main {here arguments} {
    set path ""
    set out ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -glob -- $argument {
            --out {
                incr index
                if {$index >= [llength $arguments]} {
                    Usage "--out needs a file"
                }
                set out [lindex $arguments $index]
            }
            -* {
                Usage "unknown option $argument"
            }
            default {
                if {$path ne ""} {
                    Usage "one results file at a time, not both $path and $argument"
                }
                set path $argument
            }
        }
    }

    # the results of the one run under build, when none is named
    if {$path eq ""} {
        set found [lsort [glob -nocomplain -types f build/gaiter/run/*/results.json]]
        if {[llength $found] == 0} {
            Usage "there is no build/gaiter/run/*/results.json, so name the results"
        }
        if {[llength $found] > 1} {
            Usage "there are [llength $found] results, so name one of [Join $found]"
        }
        set file [file normalize [lindex $found 0]]
        set shown [Shown $file $here]
    } else {
        set file [file join $here $path]
        set shown $path
    }
    set report [ReadJson $file $shown]

    # a signoff report
    if {[dict exists $report checks]} {
        set text [Signoff $report $shown]
        puts -nonewline $text
        if {$out ne ""} {
            gaiter::files::write_text [file join $here $out] $text
            puts $out
        }
        return 0
    }

    # a run's results, whose Markdown and plots go beside each other
    if {$out eq ""} {
        set out [file join [file dirname $shown] report.md]
    }
    set markdown [file join $here $out]
    file delete $markdown
    set folder [file dirname $markdown]
    file mkdir $folder
    set text [Datasheet $report $folder $shown]
    gaiter::files::write_text $markdown $text
    puts $out
    return 0
}
