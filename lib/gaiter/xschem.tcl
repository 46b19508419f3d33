source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::xschem {
    namespace export write_sizes read_sizes netlist

    variable rcfile [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] xschem xschemrc]
}

proc gaiter::xschem::Fail {message} {
    return -code error -errorcode {GAITER XSCHEM} $message
}

proc gaiter::xschem::IsCount {text} {
    expr {[string is digit -strict $text] && [scan $text %d] > 0}
}

# index of the brace that closes the one at start; xschem escapes braces
# and backslashes inside a field with a backslash
proc gaiter::xschem::Close {path text start} {
    set depth 0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\\" {incr index}
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    set line [regexp -all \n [string range $text 0 $start]]
    Fail "$path: the brace on line [incr line] is never closed"
}

# Returns one {first last} pair for each component, the span of the text
# inside its attribute braces.
proc gaiter::xschem::Components {path text} {
    set components {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        # each object starts a line; a braced field may span several lines
        set char [string index $text $index]
        if {$char eq "C" && [regexp -start $index {\AC\s*\{} $text match]} {
            set symbolEnd [Close $path $text [expr {$index + [string length $match] - 1}]]
            set open [string first "\{" $text $symbolEnd+1]
            set newline [string first \n $text $symbolEnd+1]
            if {$open < 0 || ($newline >= 0 && $newline < $open)} {
                set line [regexp -all \n [string range $text 0 $index]]
                Fail "$path: the component on line [incr line] has no attributes"
            }
            set close [Close $path $text $open]
            lappend components [list [expr {$open + 1}] [expr {$close - 1}]]
            set index [expr {$close + 1}]
        }

        # skip the rest of this object, braced fields included
        while {$index < $length && [set char [string index $text $index]] ne "\n"} {
            if {$char eq "\{"} {
                set index [Close $path $text $index]
            }
            incr index
        }
        incr index
    }
    return $components
}

# Parses the attributes between first and last into a dict of
# key {value from to}, where from and to are the file offsets of the value
# without its quotes, and value has the file's escapes removed.
proc gaiter::xschem::Attributes {text first last} {
    # undo the file's escapes, keeping where each character came from
    set plain ""
    set starts {}
    set ends {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend starts $index
        if {[string index $text $index] eq "\\" && $index < $last} {
            incr index
        }
        append plain [string index $text $index]
        lappend ends $index
    }

    # key=value, key="quoted value" with \" inside
    set attributes [dict create]
    set length [string length $plain]
    set index 0
    while {$index < $length} {
        if {[string is space [string index $plain $index]]} {
            incr index
            continue
        }
        set start $index
        while {$index < $length && ![string is space [string index $plain $index]]
                && [string index $plain $index] ne "="} {
            incr index
        }
        set key [string range $plain $start [expr {$index - 1}]]
        if {[string index $plain $index] ne "="} {
            continue
        }
        incr index
        set quoted [expr {[string index $plain $index] eq "\""}]
        if {$quoted} {
            incr index
        }
        set start $index
        set value ""
        while {$index < $length} {
            set char [string index $plain $index]
            if {$quoted ? $char eq "\"" : [string is space $char]} {
                break
            }
            if {$quoted && $char eq "\\" && $index + 1 < $length} {
                incr index
                set char [string index $plain $index]
            }
            append value $char
            incr index
        }
        set end [expr {$index - 1}]
        if {$quoted} {
            incr index
        }
        if {$end >= $start} {
            set from [lindex $starts $start]
            set to [lindex $ends $end]
        } else {
            # an empty value: insert before the closing quote or at the end
            set from [expr {$start < $length ? [lindex $starts $start] : $last + 1}]
            set to [expr {$from - 1}]
        }
        dict set attributes $key [list $value $from $to]
    }
    return $attributes
}

# Splits an instance name into its base and the count of its vector:
# xunit[9:0] gives xunit 10 1, xcap gives xcap 1 0.
proc gaiter::xschem::Base {name} {
    if {[regexp {^(.+)\[([0-9]+):([0-9]+)\]$} $name -> base high low]} {
        return [list $base [expr {abs([scan $high %d] - [scan $low %d]) + 1}] 1]
    }
    return [list $name 1 0]
}

# Returns a dict of base name to a list of attribute dicts, one for each
# component with that base name.
proc gaiter::xschem::Instances {path text} {
    set instances [dict create]
    foreach span [Components $path $text] {
        set attributes [Attributes $text {*}$span]
        if {![dict exists $attributes name]} {
            continue
        }
        set base [lindex [Base [lindex [dict get $attributes name] 0]] 0]
        dict lappend instances $base $attributes
    }
    return $instances
}

proc gaiter::xschem::read_sizes {sch} {
    set text [gaiter::files::read_text $sch -exact]
    set sizes [dict create]
    dict for {instance matches} [Instances $sch $text] {
        foreach attributes $matches {
            set size [dict create]
            foreach key {W L nf} {
                if {[dict exists $attributes $key]} {
                    dict set size $key [lindex [dict get $attributes $key] 0]
                }
            }
            set name [lindex [dict get $attributes name] 0]
            if {[dict size $size] == 0 && ![string match {*\[*:*\]} $name]} {
                continue
            }
            if {[llength $matches] > 1} {
                Fail "$sch: instance $instance is present twice"
            }
            dict set size count [lindex [Base $name] 1]
            dict set sizes $instance $size
        }
    }
    return $sizes
}

proc gaiter::xschem::write_sizes {sch sizes} {
    set text [gaiter::files::read_text $sch -exact]
    set instances [Instances $sch $text]

    # check every size and find every value to change
    set edits {}
    dict for {instance size} $sizes {
        if {![dict exists $instances $instance]} {
            Fail "$sch: instance $instance is not in the schematic"
        }
        if {[llength [dict get $instances $instance]] > 1} {
            Fail "$sch: instance $instance is present twice"
        }
        set attributes [lindex [dict get $instances $instance] 0]
        if {[catch {dict size $size}]} {
            Fail "$sch: instance $instance: sizes \"$size\" are not a dict"
        }
        dict for {key value} $size {
            switch -- $key {
                W - L - nf {
                    if {![gaiter::files::is_number $value]} {
                        Fail "$sch: instance $instance: $key \"$value\" is not a number"
                    }
                    if {$key eq "nf" && ![IsCount $value]} {
                        Fail "$sch: instance $instance: nf \"$value\" is not a positive integer"
                    }
                    if {![dict exists $attributes $key]} {
                        Fail "$sch: instance $instance has no attribute $key"
                    }
                    if {$key eq "nf"} {
                        set value [scan $value %d]
                    }
                    lassign [dict get $attributes $key] old from to
                    lappend edits [list $from $to $value]
                }
                count {
                    if {![IsCount $value]} {
                        Fail "$sch: instance $instance: count \"$value\" is not a positive integer"
                    }
                    lassign [dict get $attributes name] old from to
                    lassign [Base $old] base count vector
                    # a count of one leaves a plain instance as it is
                    set last [expr {[scan $value %d] - 1}]
                    if {$vector || $last > 0} {
                        lappend edits [list $from $to "$base\[$last:0\]"]
                    }
                }
                default {
                    Fail "$sch: instance $instance: key $key is not W, L, nf or count"
                }
            }
        }
    }

    # apply the edits from the end of the file backwards
    set changed $text
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit from to value
        set changed [string range $changed 0 $from-1]$value[string range $changed $to+1 end]
    }
    if {$changed eq $text} {
        return
    }

    gaiter::files::write_text $sch $changed
}

# Netlists a schematic into folder/CELL.spice the way the Makefile does.
proc gaiter::xschem::netlist {sch folder} {
    variable rcfile
    set cell [file rootname [file tail $sch]]
    set path [file join $folder $cell.spice]
    file mkdir $folder
    file delete -force $path
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    if {[catch {
        exec xschem --rcfile $rcfile -n -s -q -x -r --tcl {set undo_type memory; set lvs_netlist 1} \
            -o [file normalize $folder] -N $cell.spice [file normalize $sch] >& [file join $folder $cell.xschem.log]
    } message]} {
        Fail "$sch: xschem did not netlist it: $message"
    }
    set text [gaiter::files::read_text $path]
    if {![regexp -line "^\\.subckt $cell " $text]} {
        Fail "$path: no .subckt $cell"
    }
    return $path
}

package provide gaiter::xschem 0.1
