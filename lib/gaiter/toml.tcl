source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::toml {
    namespace export load
}

proc gaiter::toml::load {path} {
    if {[catch {gaiter::files::read_text $path} text]} {
        return -code error -errorcode {GAITER TOML} $text
    }

    set result [dict create]
    set defined [dict create]
    # the table that key = value lines go into: {} for the top level,
    # {table NAME} for [NAME] and {array NAME} for the last [[NAME]]
    set target {}
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        if {[catch {
            if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
                # array of tables
                if {[dict exists $defined $name] && [dict get $defined $name] ne "array"} {
                    error "$name is already defined"
                }
                dict set defined $name array
                dict lappend result $name [dict create]
                set target [list array $name]

            } elseif {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
                # table
                if {[dict exists $defined $name]} {
                    error "$name is already defined"
                }
                dict set defined $name table
                dict set result $name [dict create]
                set target [list table $name]

            } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $trimmed -> key rest]} {
                # key = value
                set index 0
                set value [Value $rest index]
                Rest $rest $index
                set result [Assign $result $target $key $value]
                if {$target eq ""} {
                    dict set defined $key key
                }

            } else {
                error "not a comment, table or key = value"
            }
        } message]} {
            return -code error -errorcode {GAITER TOML} \
                "$path line $number: $message: $line"
        }
    }
    return $result
}

proc gaiter::toml::Assign {result target key value} {
    lassign $target kind name
    switch -- $kind {
        "" {
            if {[dict exists $result $key]} {
                error "$key is defined twice"
            }
            dict set result $key $value
        }
        table {
            if {[dict exists $result $name $key]} {
                error "$key is defined twice in \[$name\]"
            }
            dict set result $name $key $value
        }
        array {
            set tables [dict get $result $name]
            set table [lindex $tables end]
            if {[dict exists $table $key]} {
                error "$key is defined twice in \[\[$name\]\]"
            }
            dict set table $key $value
            lset tables end $table
            dict set result $name $tables
        }
    }
    return $result
}

# only blanks and a comment may follow a value
proc gaiter::toml::Rest {text index} {
    set rest [string trim [string range $text $index end]]
    if {$rest ne "" && [string index $rest 0] ne "#"} {
        error "unexpected \"$rest\" after the value"
    }
}

proc gaiter::toml::Skip {text indexName} {
    upvar 1 $indexName index
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
}

# parses one value at index and leaves index just after it
proc gaiter::toml::Value {text indexName} {
    upvar 1 $indexName index
    Skip $text index
    set char [string index $text $index]

    switch -- $char {
        "\"" {
            return [String $text index]
        }
        "\[" {
            incr index
            set items {}
            while 1 {
                Skip $text index
                if {[string index $text $index] eq "\]"} {
                    incr index
                    return $items
                }
                lappend items [Value $text index]
                Skip $text index
                switch -- [string index $text $index] {
                    , {incr index}
                    "\]" {}
                    default {error "expected , or \] in an array"}
                }
            }
        }
        "\{" {
            incr index
            set table [dict create]
            Skip $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return $table
            }
            while 1 {
                Skip $text index
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=} $text match key]} {
                    error "expected key = value in an inline table"
                }
                incr index [string length $match]
                if {[dict exists $table $key]} {
                    error "$key is defined twice in an inline table"
                }
                dict set table $key [Value $text index]
                Skip $text index
                switch -- [string index $text $index] {
                    , {incr index}
                    "\}" {incr index; return $table}
                    default {error "expected , or \} in an inline table"}
                }
            }
        }
    }

    # bare words: booleans and numbers
    if {![regexp -start $index {\A[^\s,\]\}#]+} $text word]} {
        error "missing value"
    }
    incr index [string length $word]
    if {$word in {true false}} {
        return $word
    }
    set digits {[0-9](_?[0-9])*}
    set number "^\[-+\]?${digits}(\\.${digits})?(\[eE\]\[-+\]?${digits})?\$"
    if {[regexp $number $word]} {
        return [string map {_ ""} [string trimleft $word +]]
    }
    error "\"$word\" is not a string, number, boolean, array or inline table"
}

proc gaiter::toml::String {text indexName} {
    upvar 1 $indexName index
    set escapes {b \b t \t n \n f \f r \r \" \" \\ \\}
    set value ""
    incr index
    while 1 {
        set char [string index $text $index]
        incr index
        switch -- $char {
            "" {
                error "unterminated string"
            }
            "\"" {
                return $value
            }
            "\\" {
                set code [string index $text $index]
                incr index
                if {[dict exists $escapes $code]} {
                    append value [dict get $escapes $code]
                } elseif {$code in {u U}} {
                    set length [expr {$code eq "u" ? 4 : 8}]
                    set hex [string range $text $index [expr {$index + $length - 1}]]
                    if {![regexp "^\[0-9A-Fa-f\]{$length}\$" $hex]} {
                        error "bad \\$code escape in a string"
                    }
                    append value [format %c [scan $hex %x]]
                    incr index $length
                } else {
                    error "bad escape \\$code in a string"
                }
            }
            default {
                append value $char
            }
        }
    }
}

package provide gaiter::toml 0.1
