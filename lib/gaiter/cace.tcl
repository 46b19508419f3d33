source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]
package require json

namespace eval gaiter::cace {
    namespace export run template variant simulation collect compare

    variable version 2.13.0

    # conditions that the template sets with lines of its own, not as .param
    variable special {corner temperature samples}

    # names that CACE fills itself and that no condition may take
    variable reserved {filename templates root simpath DUT_name netlist_source jobs N DUT_path
        PDK_ROOT PDK include_DUT random}

    variable header {v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}}
}

proc gaiter::cace::Fail {step message} {
    return -code error -errorcode {GAITER CACE} "$step: $message"
}

# The cace program is $GAITER_CACE, else the one in the project's virtual
# environment, else the one on PATH.
proc gaiter::cace::program {root} {
    variable version
    set install "install it with \"python3 -m venv build/cace-venv\" and\
        \"build/cace-venv/bin/pip install cace==$version\" in [file normalize $root]"
    if {[info exists ::env(GAITER_CACE)] && $::env(GAITER_CACE) ne ""} {
        set path $::env(GAITER_CACE)
        if {![file isfile $path] || ![file executable $path]} {
            Fail "find cace" "GAITER_CACE names $path, which is not an executable file; $install, or set GAITER_CACE to the program"
        }
        return $path
    }
    set path [file join $root build cace-venv bin cace]
    if {[file isfile $path] && [file executable $path]} {
        return $path
    }
    set path [gaiter::files::find_program cace]
    if {$path eq ""} {
        Fail "find cace" "cace is neither in [file join $root build cace-venv bin] nor on PATH; $install"
    }
    return $path
}

# a folder of the datasheet's paths, below its root
proc gaiter::cace::Folder {path datasheet key default} {
    set root .
    if {[dict exists $datasheet paths root]} {
        set root [dict get $datasheet paths root]
    }
    if {[dict exists $datasheet paths $key]} {
        set default [dict get $datasheet paths $key]
    }
    file normalize [file join [file dirname $path] $root $default]
}

# Each bench writes every variable of the chosen parameters that run it
# to its data file, in order of first use. CACE assigns the columns by
# position, so each parameter takes the whole list with null in the
# columns of the others.
proc gaiter::cace::Columns {parameters names} {
    set columns [dict create]
    foreach name $names {
        set bench [dict get $parameters $name template]
        if {![dict exists $columns $bench]} {
            dict set columns $bench {}
        }
        foreach figure [dict get $parameters $name variables] {
            if {$figure ne "-" && $figure ni [dict get $columns $bench]} {
                dict lappend columns $bench $figure
            }
        }
    }
    return $columns
}

proc gaiter::cace::Conditions {parameter} {
    set conditions [dict get $parameter conditions]
    dict unset conditions samples
    return $conditions
}

# The deck that CACE runs, with CACE{name} where it substitutes. The
# bench's title and .end go, since xschem writes its own. Each condition
# is also a .param, as in the plain deck, because CACE sweeps only the
# names that its template uses. The deck carries the limit on the points
# of each analysis that gaiter::ngspice::limit gives the plain deck.
proc gaiter::cace::code {bench conditions figures library} {
    variable special

    set lines [lrange [split [string trimright $bench \n] \n] 1 end]
    set lines [lmap line $lines {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        set line
    }]

    # models, temperature and parameters
    set corner [expr {[dict exists $conditions corner] ? "CACE{corner}" : "tt"}]
    set header [list ".lib $library $corner"]
    if {[dict exists $conditions temperature]} {
        lappend header ".temp CACE{temperature}"
    }
    set names {}
    foreach name [dict keys $conditions] {
        if {$name ni $special} {
            lappend header ".param $name=CACE{$name}"
            lappend names "{$name}" "CACE{$name}"
        }
    }
    lappend header ".include CACE{DUT_path}"
    set lines [lmap line $lines {string map $names $line}]

    # the data file, before the last .endc
    set last [lindex [lsearch -all -regexp -nocase $lines {^\s*\.endc\s*$}] end]
    if {$last eq ""} {
        error "the bench has no .endc, so no echo can write its figures"
    }
    set echo "echo [join [lmap figure $figures {string cat {$&} $figure}]] > CACE{simpath}/CACE{filename}_CACE{N}.data"
    gaiter::ngspice::limit [join [concat $header [linsert $lines $last $echo]] \n]
}

# Inside an xschem attribute a brace needs one backslash, and a quote or
# a backslash three more, since xschem takes escapes off twice.
proc gaiter::cace::Escape {text} {
    string map [list \\ \\\\\\\\ \" \\\\\\\" \{ \\\{ \} \\\}] $text
}

proc gaiter::cace::Unescape {text} {
    string map [list \\\\\\\\ \\ \\\\\\\" \" \\\{ \{ \\\} \}] $text
}

# the testbench schematic, with the deck in one code block
proc gaiter::cace::template {bench conditions figures library} {
    variable header
    set code [code $bench $conditions $figures $library]
    return "$header\nC {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value=\"[Escape $code]\n\"}\n"
}

proc gaiter::cace::Quote {text} {
    return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
}

# The datasheet that CACE reads holds the chosen parameters only, each
# with its template, its columns and every condition as an enumeration. The values
# are quoted and carry no unit, so that CACE hands them to the deck as the
# datasheet writes them, as the plain back end does.
proc gaiter::cace::variant {datasheet parameters names} {
    set columns [Columns $parameters $names]
    set lines [list "# written by gaiter::cace for one CACE run" \
        "name: [dict get $datasheet name]" \
        "description: [Quote [expr {[dict exists $datasheet description] ? [dict get $datasheet description] : [dict get $datasheet name]}]]" \
        "PDK: [dict get $datasheet PDK]" \
        "cace_format: 5.2" \
        "" \
        "paths:" \
        "  root: .." \
        "  schematic: xschem" \
        "  netlist: build/netlist" \
        "  templates: cace/templates" \
        "" \
        "default_conditions: {}" \
        "" \
        "parameters:"]
    foreach name $names {
        set parameter [dict get $parameters $name]
        set bench [dict get $parameter template]
        lappend lines "  $name:"
        foreach key {display description} {
            if {[dict get $parameter $key] ne ""} {
                lappend lines "    $key: [Quote [dict get $parameter $key]]"
            }
        }

        lappend lines "    spec:"
        dict for {figure limits} [dict get $parameter spec] {
            lappend lines "      $figure:"
            if {[dict get $limits unit] ne ""} {
                lappend lines "        unit: [Quote [dict get $limits unit]]"
            }
            foreach which {minimum typical maximum} {
                if {[dict get $limits $which] ne ""} {
                    lappend lines "        $which:" "          value: [dict get $limits $which]"
                }
            }
        }

        lappend lines "    conditions:"
        dict for {condition body} [Conditions $parameter] {
            lappend lines "      $condition:" \
                "        enumerate: \[[join [lmap value [dict get $body values] {Quote $value}] {, }]\]"
        }

        set own [dict get $parameter variables]
        set variables [lmap figure [dict get $columns $bench] {
            expr {$figure in $own ? $figure : "null"}
        }]
        lappend lines "    tool:" \
            "      ngspice:" \
            "        template: [file rootname $bench].sch" \
            "        variables: \[[join $variables {, }]\]" \
            "        spiceinit_path: cace/templates/spiceinit"
    }
    return "[join $lines \n]\n"
}

# The schematic named after the datasheet, which CACE netlists as the
# device under test. It places each cell that the benches instantiate,
# unconnected, so that its netlist carries their subcircuits.
proc gaiter::cace::Wrapper {cells} {
    variable header
    set lines [list $header]
    set x 0
    foreach cell $cells {
        lappend lines "C {$cell.sym} $x 0 0 0 {name=x$cell}"
        incr x 400
    }
    return "[join $lines \n]\n"
}

proc gaiter::cace::Symbol {} {
    variable header
    return "$header
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
"
}

# CACE netlists each testbench with the kit's xschemrc, which opens TCP
# port 2022 for a waveform viewer. It finds that file under PDK_ROOT, so
# CACE is given a kit folder of links to the real one in which only the
# xschemrc is replaced.
proc gaiter::cace::Kit {kit folder} {
    set copy [file join $folder [file tail $kit]]
    file mkdir [file join $copy libs.tech xschem]
    foreach {from to skip} [list $kit $copy libs.tech \
            [file join $kit libs.tech] [file join $copy libs.tech] xschem \
            [file join $kit libs.tech xschem] [file join $copy libs.tech xschem] xschemrc] {
        foreach entry [glob -nocomplain -tails -directory $from *] {
            if {$entry ne $skip} {
                file link -symbolic [file join $to $entry] [file join $from $entry]
            }
        }
    }
    gaiter::files::write_text [file join $copy libs.tech xschem xschemrc] [join [list \
        "# the kit's xschemrc without its viewer port, written by gaiter::cace" \
        "source [file join $kit libs.tech xschem xschemrc]" \
        "set bespice_listen_port {}"] \n]\n
    return $folder
}

# Writes the copy that CACE runs under FOLDER and returns the path of its
# datasheet and the columns of each bench.
proc gaiter::cace::Build {path datasheet parameters names folder} {
    variable reserved
    set step "build the CACE copy"

    set benches [Folder $path $datasheet testbench benches]
    set schematics [Folder $path $datasheet schematic xschem]
    set kit [file join $::env(PDK_ROOT) [dict get $datasheet PDK]]
    set library [file join $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        Fail $step "$library does not exist"
    }
    set sections [split [gaiter::files::read_text $library] \n]

    # the parameters and their conditions
    foreach name $names {
        if {![dict exists $parameters $name]} {
            Fail $step "the datasheet has no parameter $name"
        }
        set parameter [dict get $parameters $name]
        if {[dict get $parameter tool] ne "ngspice" || [dict get $parameter template] eq ""} {
            Fail $step "parameter $name has no ngspice template"
        }
        dict for {condition body} [Conditions $parameter] {
            if {$condition in $reserved} {
                Fail $step "parameter $name has a condition $condition, a name that CACE fills itself"
            }
            foreach value [dict get $body values] {
                if {$condition eq "corner"} {
                    if {".lib $value" ni $sections} {
                        Fail $step "parameter $name: corner \"$value\" is not a section of $library"
                    }
                } elseif {![gaiter::files::is_number $value]} {
                    Fail $step "parameter $name: condition $condition = \"$value\" is not a number"
                }
            }
        }
    }

    set columns [Columns $parameters $names]

    # One template serves every parameter of a bench, so they must share
    # the names of their conditions.
    set cells {}
    set templates [file join $folder cace templates]
    set first [dict create]
    foreach name $names {
        set bench [dict get $parameters $name template]
        set conditions [lsort [dict keys [Conditions [dict get $parameters $name]]]]
        if {[dict exists $first $bench]} {
            set other [dict get $first $bench]
            if {[lsort [dict keys [Conditions [dict get $parameters $other]]]] ne $conditions} {
                Fail $step "parameters $other and $name share the bench $bench but not the names of their conditions; run them in separate calls"
            }
            continue
        }
        dict set first $bench $name
        set target [file join $templates [file rootname $bench].sch]
        set source [file join $benches $bench]
        if {![file readable $source]} {
            Fail $step "the bench $source of parameter $name does not exist"
        }
        set text [gaiter::files::read_text $source]
        if {[catch {template $text [Conditions [dict get $parameters $name]] [dict get $columns $bench] $library} schematic]} {
            Fail $step "$source: $schematic"
        }
        gaiter::files::write_text $target $schematic
        foreach cell [gaiter::bench::Cells $text] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    gaiter::files::write_text [file join $templates spiceinit] $gaiter::ngspice::init

    # the device under test, its symbol and the xschemrc
    foreach cell $cells {
        if {![file readable [file join $schematics $cell.sym]]} {
            Fail $step "the benches instantiate $cell, and [file join $schematics $cell.sym] does not exist"
        }
    }
    set rc [file join $schematics xschemrc]
    if {![file readable $rc]} {
        Fail $step "$rc does not exist"
    }
    set design [dict get $datasheet name]
    gaiter::files::write_text [file join $folder xschem $design.sch] [Wrapper $cells]
    gaiter::files::write_text [file join $folder xschem $design.sym] [Symbol]
    gaiter::files::write_text [file join $folder xschem xschemrc] [join [list \
        "# the project's xschemrc with the netlisting of the Makefile, written by gaiter::cace" \
        "source $rc" \
        "set lvs_netlist 1"] \n]\n

    set variant [file join $folder cace [file tail $path]]
    gaiter::files::write_text $variant [variant $datasheet $parameters $names]
    Kit $kit [file join $folder kit]
    list $variant $columns
}

# The lines of a deck's code block, from the substituted schematic in a
# run folder or from the netlist that xschem made of it.
proc gaiter::cace::Code {text kind} {
    if {$kind eq "schematic"} {
        if {![regexp {value="(.*)"\}\s*$} $text -> value]} {
            return -code error "no code block"
        }
        set body [Unescape $value]
    } else {
        if {![regexp {\*\*\*\* begin user architecture code\n(.*)\n\*\*\*\* end user architecture code} $text -> body]} {
            return -code error "no user architecture code"
        }
    }
    split [string trim $body \n] \n
}

# Reads one simulation folder of CACE. Its conditions give the point,
# ngspice's output is judged by gaiter's failure patterns, the deck is held
# against its template, and the data file gives the figures.
proc gaiter::cace::simulation {folder bench parameter columns} {
    set name [file rootname $bench]
    set errors {}
    set point [dict create]
    set figures [dict create]

    # the conditions
    set index ""
    set path [file join $folder conditions.yaml]
    if {![file readable $path]} {
        lappend errors "conditions.yaml is missing"
    } elseif {[catch {gaiter::files::plain [gaiter::files::read_yaml $path]} values] || [catch {dict size $values}]} {
        lappend errors "conditions.yaml does not parse"
    } else {
        foreach condition [dict keys [Conditions $parameter]] {
            if {[dict exists $values $condition]} {
                dict set point $condition [dict get $values $condition]
            } else {
                lappend errors "conditions.yaml has no $condition"
            }
        }
        if {[dict exists $values N] && [string is digit -strict [dict get $values N]]} {
            set index [dict get $values N]
        } else {
            lappend errors "conditions.yaml has no simulation number N"
        }
    }

    # ngspice's output
    if {![file exists [file join $folder ngspice_stdout.out]]} {
        lappend errors "ngspice wrote no output"
    }
    foreach file {ngspice_stdout.out ngspice_stderr.out} {
        if {![file exists [file join $folder $file]]} {
            continue
        }
        foreach line [split [gaiter::files::read_text [file join $folder $file]] \n] {
            foreach pattern $gaiter::ngspice::failures {
                if {[regexp -- $pattern $line]} {
                    lappend errors "$file: [string trim $line]"
                    break
                }
            }
        }
    }

    # the deck that ran against its template
    set schematic [file join $folder $name.sch]
    set deck [file join $folder $name.spice]
    if {![file readable $deck]} {
        lappend errors "xschem wrote no deck $name.spice"
    } elseif {![file readable $schematic]} {
        lappend errors "the substituted template $name.sch is missing"
    } elseif {[catch {Code [gaiter::files::read_text $schematic] schematic} expected]} {
        lappend errors "$name.sch: $expected"
    } elseif {[catch {Code [gaiter::files::read_text $deck] deck} lines]} {
        lappend errors "$name.spice: $lines"
    } else {
        for {set line 0} {$line < max([llength $lines], [llength $expected])} {incr line} {
            if {[lindex $lines $line] ne [lindex $expected $line]} {
                lappend errors "$name.spice differs from its template at line [expr {$line + 1}] of the code: \"[lindex $lines $line]\""
                break
            }
        }
        foreach line $lines {
            if {[regexp {CACE\{[^\}]*\}} $line placeholder]} {
                lappend errors "$name.spice still holds $placeholder"
                break
            }
        }
    }

    # the figures, one column each
    if {$index ne ""} {
        set data ${name}_$index.data
        set path [file join $folder $data]
        if {![file readable $path]} {
            lappend errors "$data is missing"
        } else {
            set rows [lmap line [split [gaiter::files::read_text $path] \n] {
                if {[string trim $line] eq ""} continue
                set line
            }]
            set words [regexp -all -inline {\S+} [lindex $rows 0]]
            if {[llength $rows] != 1} {
                lappend errors "$data has [llength $rows] lines, not one"
            } elseif {[llength $words] != [llength $columns]} {
                lappend errors "$data has [llength $words] columns, not [llength $columns] ([join $columns {, }])"
            } else {
                set own [dict get $parameter variables]
                foreach figure $columns word $words {
                    if {![gaiter::files::is_number $word]} {
                        lappend errors "$data: $figure is \"$word\", not a number"
                    } elseif {$figure in $own} {
                        dict set figures [string tolower $figure] $word
                    }
                }
                foreach figure [dict keys [dict get $parameter spec]] {
                    if {$figure ni $own} {
                        lappend errors "$figure is not among the variables of the parameter"
                    }
                }
            }
        }
    }

    dict create point $point folder $folder errors $errors figures $figures
}

# The records of every chosen parameter from one CACE run folder. A
# parameter without its folder, or with fewer simulations than its
# conditions make, gets a record that says so.
proc gaiter::cace::collect {run parameters names columns status log} {
    set records {}
    foreach name $names {
        set parameter [dict get $parameters $name]
        set bench [dict get $parameter template]
        set folder [file join $run parameters $name]
        set causes {}
        if {$status ni {0 2}} {
            lappend causes "cace exited with status $status, see $log"
        }
        if {![file isdirectory $folder]} {
            lappend records [dict create parameter $name point {} folder "" figures {} \
                errors [concat $causes [list "CACE wrote no folder for $name"]]]
            continue
        }

        set expected 1
        dict for {condition body} [Conditions $parameter] {
            set expected [expr {$expected * [llength [dict get $body values]]}]
        }
        set simulations [lsort -dictionary [glob -nocomplain -type d -directory $folder run_*]]
        if {[llength $simulations] != $expected} {
            lappend records [dict create parameter $name point {} folder $folder figures {} \
                errors [concat $causes [list "CACE wrote [llength $simulations] simulations of $expected"]]]
        }
        foreach simulation $simulations {
            set record [simulation $simulation $bench $parameter [dict get $columns $bench]]
            dict set record parameter $name
            dict set record errors [concat $causes [dict get $record errors]]
            lappend records $record
        }
    }
    return $records
}

# Runs the parameters NAMES of the datasheet at PATH through CACE in a
# copy under OUT/cace, and returns one record for each simulation.
proc gaiter::cace::run {root path names out jobs} {
    set program [program $root]
    set step "read the datasheet"
    if {[catch {
        set datasheet [gaiter::datasheet::load $path]
        set parameters [gaiter::datasheet::parameters $datasheet]
    } message]} {
        Fail $step $message
    }

    # only the conditions that each bench names are run, as by gaiter run
    set benches [Folder $path $datasheet testbench benches]
    foreach name $names {
        if {![dict exists $parameters $name template]} {
            continue
        }
        set source [file join $benches [dict get $parameters $name template]]
        if {[file readable $source]} {
            set conditions [dict get $parameters $name conditions]
            set unnamed [gaiter::bench::Unnamed $conditions [gaiter::files::read_text $source]]
            dict set parameters $name conditions [dict remove $conditions {*}$unnamed]
        }
    }

    # the copy
    set folder [file join [file normalize $out] cace]
    file delete -force $folder
    file mkdir $folder
    lassign [Build $path $datasheet $parameters $names $folder] variant columns

    # run cace
    set runs [file join $folder runs]
    set log [file join $folder cace.log]
    set saved [dict create]
    foreach key {PDK_ROOT PDK} {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
    }
    set ::env(PDK_ROOT) [file join $folder kit]
    set ::env(PDK) [dict get $datasheet PDK]
    set status 0
    try {
        exec $program $variant -p {*}$names -j $jobs -s schematic --no-progress-bar \
            --run-path $runs >& $log
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        Fail "run cace" "$program did not run: $message"
    } finally {
        foreach key {PDK_ROOT PDK} {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
    }

    # the results
    set found [glob -nocomplain -type d -directory $runs RUN_*]
    if {[llength $found] != 1} {
        Fail "run cace" "cace exited with status $status and wrote [llength $found] run folders under $runs, not one; see $log"
    }
    collect [lindex $found 0] $parameters $names $columns $status $log
}

# Holds FIGURE of PARAMETER from two results.json files against each
# other, run by run at equal conditions, and returns one line for each
# pair. A difference beyond TOLERANCE, relative to the first file's
# value, fails.
proc gaiter::cace::compare {first second parameter figure tolerance} {
    set step "compare the back ends"
    set sides {}
    foreach path [list $first $second] {
        if {[catch {json::json2dict [gaiter::files::read_text $path]} results]} {
            Fail $step "$path: cannot read the results: $results"
        }
        set found ""
        if {[catch {
            foreach candidate [dict get $results parameters] {
                if {[dict get $candidate name] eq $parameter} {
                    set found $candidate
                }
            }
        } message]} {
            Fail $step "$path: the results have no list of parameters: $message"
        }
        if {$found eq ""} {
            Fail $step "$path has no parameter $parameter"
        }
        set runs {}
        foreach run [dict get $found runs] {
            if {[llength [dict get $run errors]]} {
                Fail $step "$path: run [dict get $run index] of $parameter failed: [join [dict get $run errors] {; }]"
            }
            if {![dict exists $run figures $figure]} {
                Fail $step "$path: run [dict get $run index] of $parameter has no $figure"
            }
            set value [dict get $run figures $figure]
            if {![gaiter::files::is_number $value]} {
                Fail $step "$path: $figure of run [dict get $run index] is \"$value\", not a number"
            }
            lappend runs [list [lsort -stride 2 -index 0 [dict get $run conditions]] $value]
        }
        if {[llength $runs] == 0} {
            Fail $step "$path has no runs of $parameter"
        }
        lappend sides $runs
    }
    lassign $sides references others
    if {[llength $references] != [llength $others]} {
        Fail $step "$first has [llength $references] runs of $parameter and $second has [llength $others]"
    }

    set lines {}
    set misses {}
    foreach reference $references {
        lassign $reference conditions expected
        set index [lsearch -exact -index 0 $others $conditions]
        if {$index < 0} {
            Fail $step "$second has no run of $parameter at [join $conditions { }]"
        }
        set value [lindex $others $index 1]
        if {$expected == 0} {
            set difference [expr {$value == 0 ? 0.0 : Inf}]
        } else {
            set difference [expr {abs($value - $expected) / abs($expected)}]
        }
        set line [format "%s %s at %s: %s and %s, difference %.3g %%" $parameter $figure \
            [join [lmap {key text} $conditions {string cat $key = $text}] { }] $expected $value [expr {$difference * 100}]]
        lappend lines $line
        if {$difference > $tolerance} {
            lappend misses $line
        }
    }
    if {[llength $misses]} {
        Fail $step "[join $misses \n]\nexceeds the tolerance of [expr {$tolerance * 100}] %"
    }
    join $lines \n
}

package provide gaiter::cace 0.1
