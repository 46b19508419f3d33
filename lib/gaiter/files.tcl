namespace eval gaiter::files {
    namespace export read_text write_text open_text read_yaml is_number find_program

    variable folder [file dirname [file normalize [info script]]]

    # a number as ngspice, JSON, signoff or a datasheet writes it
    variable decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc gaiter::files::Fail {message} {
    return -code error -errorcode {GAITER FILES} $message
}

# Tcl's [string is double] also takes NaN, Inf, hexadecimal and padded
# values, and a decimal too large for a double reads as Inf.
proc gaiter::files::is_number {text} {
    variable decimal
    expr {[regexp "^$decimal\$" $text] && abs([scan $text %g]) < Inf}
}

# Every file is UTF-8, whatever the locale says. Bytes that are not UTF-8
# fail the read, since Tcl would otherwise take each as a character of its
# own and write it back as two bytes. -exact keeps carriage returns, which
# the schematic writer needs to give back the file byte for byte.
proc gaiter::files::read_text {path args} {
    set shown $path
    set exact 0
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -shown {set args [lassign $args shown]}
            -exact {set exact 1}
            default {Fail "read_text: unknown option $option; expected -shown or -exact"}
        }
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -translation binary
        set bytes [read $channel]
        close $channel
    } message]} {
        catch {close $channel}
        Fail "$shown: cannot read the file: $message"
    }
    set text [encoding convertfrom utf-8 $bytes]
    if {[encoding convertto utf-8 $text] ne $bytes} {
        Fail "$shown: the file is not UTF-8 text"
    }
    if {!$exact} {
        set text [string map {\r\n \n} $text]
    }
    return $text
}

# The file is written whole under a temporary name and then renamed, so
# that a reader never sees half of it. An existing file keeps its mode.
proc gaiter::files::write_text {path text} {
    set temporary [file join [file dirname $path] .[file tail $path].[pid].tmp]
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        if {[file exists $path]} {
            file attributes $temporary -permissions [file attributes $path -permissions]
        }
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        Fail "$path: cannot write the file: $message"
    }
}

# The commands print UTF-8 too, which the locale would otherwise make
# iso8859-1 when none is set.
proc gaiter::files::terminal {} {
    fconfigure stdout -encoding utf-8
    fconfigure stderr -encoding utf-8
}

# a channel for a file that is written piece by piece or claimed with EXCL
proc gaiter::files::open_text {path access} {
    set channel [open $path $access]
    fconfigure $channel -encoding utf-8 -translation lf
    return $channel
}

# The YAML is read by PyYAML's safe_load, which is how CACE reads a
# datasheet, and comes back as a tagged tree: {mapping {key node ...}},
# {sequence {node ...}}, or {TYPE text} for a scalar, where TYPE is
# string, int, float, bool, null or timestamp as PyYAML made it. A mapping
# with keys that PyYAML did not read as text, such as an unquoted on or 1,
# lists their text third, as {mapping {true node} true}.
proc gaiter::files::read_yaml {path} {
    variable folder
    package require json

    set python [find_program python3]
    if {$python eq ""} {
        Fail "$path: the YAML cannot be read, because python3 is not on PATH"
    }
    if {![file exists $path]} {
        Fail "$path: cannot read the file: no such file"
    }
    set command [list $python [file join $folder yaml_tree.py] $path 2>@1]
    if {[catch {
        set channel [open |$command r]
        fconfigure $channel -encoding utf-8 -translation lf
        set output [read $channel]
        close $channel
    } message options]} {
        catch {close $channel}
        set output [string trim $output]
        if {$output eq ""} {
            set output $message
        }
        Fail "$path: [string trim $output]"
    }
    if {[catch {json::json2dict $output} tree]} {
        Fail "$path: the reader's JSON does not parse: $tree"
    }
    return $tree
}

# The tree without its tags and its lists of keys that are not text:
# mappings as dicts, sequences as lists and scalars as their text, null as
# an empty string.
proc gaiter::files::plain {node} {
    lassign $node type value
    switch -- $type {
        mapping {
            set result [dict create]
            dict for {key child} $value {
                dict set result $key [plain $child]
            }
            return $result
        }
        sequence {
            return [lmap child $value {plain $child}]
        }
        default {
            return $value
        }
    }
}

# auto_execok keeps its answers, so a later change of PATH would go unseen
proc gaiter::files::find_program {program} {
    if {![info exists ::env(PATH)]} {
        return ""
    }
    foreach folder [split $::env(PATH) :] {
        set candidate [file join $folder $program]
        if {$folder ne "" && [file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    return ""
}

package provide gaiter::files 0.1
