package require yaml
package require huddle

namespace eval gaiter::datasheet {
    namespace export load limit condition
}

proc gaiter::datasheet::Fail {message} {
    return -code error -errorcode {GAITER DATASHEET} $message
}

# Tcl's [string is double] also takes NaN, Inf, hexadecimal and padded
# values, none of which belong in a datasheet.
proc gaiter::datasheet::IsNumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc gaiter::datasheet::load {path} {
    # read the file
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        Fail "$path: cannot read the file: $message"
    }

    # parse the YAML
    if {[catch {yaml::yaml2huddle $text} tree]} {
        Fail "$path: the YAML does not parse: $tree"
    }
    if {[huddle type $tree] ne "mapping"} {
        Fail "$path: the top level is not a mapping"
    }
    set datasheet [huddle get_stripped $tree]

    # required keys
    foreach key {name PDK cace_format parameters} {
        if {![dict exists $datasheet $key]} {
            Fail "$path: missing key $key"
        }
    }

    set format [dict get $datasheet cace_format]
    if {![regexp {^5(\.[0-9]+)?$} $format]} {
        Fail "$path: cace_format is \"$format\", not 5.x"
    }

    if {[huddle type $tree parameters] ne "mapping"
            || [dict size [dict get $datasheet parameters]] == 0} {
        Fail "$path: parameters is empty"
    }

    # limits under each spec figure
    dict for {parameter body} [dict get $datasheet parameters] {
        if {[huddle type $tree parameters $parameter] ne "mapping"} {
            Fail "$path: parameters $parameter is not a mapping"
        }
        if {![dict exists $body spec]} {
            continue
        }
        if {[huddle type $tree parameters $parameter spec] ne "mapping"} {
            Fail "$path: parameters $parameter spec is not a mapping"
        }
        dict for {figure limits} [dict get $body spec] {
            if {[huddle type $tree parameters $parameter spec $figure] ne "mapping"} {
                Fail "$path: parameters $parameter spec $figure is not a mapping"
            }
            foreach which {minimum typical maximum} {
                if {![dict exists $limits $which]} {
                    continue
                }
                set key "parameters $parameter spec $figure $which"
                set value [dict get $limits $which]
                if {[huddle type $tree parameters $parameter spec $figure $which] eq "mapping"} {
                    if {![dict exists $value value]} {
                        Fail "$path: $key has no value"
                    }
                    set value [dict get $value value]
                }
                if {$value ne "any" && ![IsNumber $value]} {
                    Fail "$path: $key is \"$value\", neither a number nor any"
                }
            }
        }
    }

    # the kit
    set kit [dict get $datasheet PDK]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "$path: PDK $kit cannot be checked, because PDK_ROOT is not set"
    }
    if {$kit in {"" . ..} || [string first / $kit] >= 0
            || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        Fail "$path: PDK \"$kit\" is not a folder under $::env(PDK_ROOT)"
    }

    return $datasheet
}

proc gaiter::datasheet::limit {datasheet parameter figure which} {
    if {$which ni {minimum typical maximum}} {
        Fail "limit $which of $parameter $figure: expected minimum, typical or maximum"
    }
    if {![dict exists $datasheet parameters $parameter spec $figure $which]} {
        Fail "parameter $parameter, figure $figure has no $which limit"
    }
    set value [dict get $datasheet parameters $parameter spec $figure $which]

    # a limit is either bare or given as value: X
    if {[llength $value] > 1 && [dict exists $value value]} {
        set value [dict get $value value]
    }
    return $value
}

proc gaiter::datasheet::condition {datasheet parameter name} {
    if {![dict exists $datasheet parameters $parameter]} {
        Fail "condition $name of parameter $parameter: no such parameter"
    }

    # the parameter's own conditions first
    set value ""
    if {[dict exists $datasheet parameters $parameter conditions $name typical]} {
        set value [dict get $datasheet parameters $parameter conditions $name typical]
    } elseif {[dict exists $datasheet default_conditions $name typical]} {
        set value [dict get $datasheet default_conditions $name typical]
    } else {
        Fail "condition $name of parameter $parameter: no typical value in\
              the parameter's conditions or in default_conditions"
    }

    if {![IsNumber $value]} {
        Fail "condition $name of parameter $parameter: typical value \"$value\" is not a number"
    }
    return $value
}

package provide gaiter::datasheet 0.1
