source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::datasheet {
    namespace export load limit condition condition_name parameters table

    # The keys that CACE 2.13.0 reads or writes at each level of a datasheet
    # of format 5.x, in its reader, parameter manager, tools, documentation
    # writer and editor. A figure's description is kept although CACE reads
    # none, since the public SKY130 datasheets give one.
    variable topKeys {name description commit PDK PDK_ROOT cace_format foundry authorship paths
        dependencies pins default_conditions parameters}
    variable authorshipKeys {designer company institution email creation_date modification_date license}
    variable pathKeys {root templates scripts runs netlist schematic layout magic verilog documentation
        testbench simulation}
    variable dependencyKeys {name path repository}
    variable pinKeys {display description type direction Vmin Vmax imin imax note}
    variable parameterKeys {name description display unit spec tool conditions variables plot status}
    variable figureKeys {display description unit minimum typical maximum}
    variable limitKeys {value fail calculation limit}
    variable conditionKeys {description display unit minimum typical maximum enumerate step stepsize
        direction note}
    variable plotKeys {type xaxis yaxis limits title suffix grid legend}
    variable variableKeys {display unit}
    variable toolKeys {
        ngspice {template variables format suffix jobs collate script script_variables spiceinit_path}
        magic_area {args}
        magic_drc {args gds_flatten}
        magic_antenna_check {args gds_flatten}
        netgen_lvs {args script}
        klayout_drc {jobs args drc_script_path}
        klayout_lvs {args script}
        klayout_antenna_check {jobs args drc_script_path}
    }

    # gaiter judges a minimum by the least value of the runs and a maximum
    # by the greatest, which are CACE's defaults, and no other way
    variable applied {
        minimum {calculation minimum limit above}
        typical {calculation median limit exact}
        maximum {calculation maximum limit below}
    }

    variable mostValues 1000
}

proc gaiter::datasheet::Fail {message} {
    return -code error -errorcode {GAITER DATASHEET} $message
}

# scan, not expr, so that a leading zero is not read as octal
proc gaiter::datasheet::Real {text} {
    scan $text %g
}

# Numbers compare by value, so that 1.0 and 1 are the same condition value.
proc gaiter::datasheet::Same {first second} {
    if {[gaiter::files::is_number $first] && [gaiter::files::is_number $second]} {
        return [expr {[Real $first] == [Real $second]}]
    }
    string equal $first $second
}

proc gaiter::datasheet::Among {value values} {
    foreach other $values {
        if {[Same $value $other]} {
            return 1
        }
    }
    return 0
}

# the node of the tagged tree at a path of keys and list indices, or an
# empty node of no type where the path leads nowhere
proc gaiter::datasheet::Node {tree args} {
    foreach step $args {
        lassign $tree type value
        if {$type eq "mapping" && [dict exists $value $step]} {
            set tree [dict get $value $step]
        } elseif {$type eq "sequence" && [string is integer -strict $step]} {
            set tree [lindex $value $step]
        } else {
            return {}
        }
    }
    return $tree
}

proc gaiter::datasheet::Type {tree args} {
    lindex [Node $tree {*}$args] 0
}

# The shape of a node of the parsed file. Empty stands for null, a key
# with no value and an empty string.
proc gaiter::datasheet::Kind {tree args} {
    lassign [Node $tree {*}$args] type value
    switch -- $type {
        mapping {
            return mapping
        }
        sequence {
            return list
        }
        null {
            return empty
        }
    }
    if {$value eq ""} {
        return empty
    }
    return scalar
}

proc gaiter::datasheet::load {path} {
    # read the YAML as CACE does
    if {[catch {gaiter::files::read_yaml $path} tree]} {
        Fail $tree
    }
    if {[Type $tree] ne "mapping"} {
        Fail "$path: the top level is not a mapping"
    }
    set datasheet [gaiter::files::plain $tree]

    # the keys that CACE requires, and the parameters that gaiter runs
    foreach key {name description PDK paths parameters} {
        if {![dict exists $datasheet $key]} {
            Fail "$path: missing key $key"
        }
    }

    # CACE reads a datasheet without a format as 5.2, compares the format
    # as a number and fails on text
    set format [Text $datasheet cace_format]
    if {![dict exists $datasheet cace_format]} {
        dict set datasheet cace_format 5.2
    } elseif {[Kind $tree cace_format] eq "empty"} {
        Fail "$path: cace_format has no value"
    } elseif {[Type $tree cace_format] ni {int float}} {
        Fail "$path: cace_format is the text \"$format\", and CACE 2.13 reads it as a number"
    } elseif {![regexp {^5(\.[0-9]+)?$} $format]} {
        Fail "$path: cace_format is \"$format\", not 5.x"
    }

    # every shape, and the older spec rewritten under its figure
    try {
        set datasheet [Check $tree $datasheet]
    } trap {GAITER DATASHEET} message {
        Fail "$path: $message"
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

# Fails on a key of the mapping at path that is not among words. A node
# that is not a mapping is left to the checks of its own shape.
proc gaiter::datasheet::Keys {tree path words what} {
    if {[Type $tree {*}$path] ne "mapping"} {
        return
    }
    foreach word [dict keys [lindex [Node $tree {*}$path] 1]] {
        if {$word ni $words} {
            Fail [string trim "[join $path] $word is not a CACE 2.13 $what key"]
        }
    }
}

# YAML 1.1 reads an unquoted on, off, yes, no, null or number as a value
# other than text, so that a parameter on would be true to gaiter and True
# to CACE. The reader lists such keys of a mapping third.
proc gaiter::datasheet::Names {tree args} {
    foreach name [lindex [Node $tree {*}$args] 2] {
        if {$name eq ""} {
            set name null
        }
        Fail "[join $args] $name is a name that YAML 1.1 does not read as text, so quote it"
    }
}

# the keys of each entry of a mapping of named entries
proc gaiter::datasheet::EntryKeys {tree path words what} {
    if {[Type $tree {*}$path] ne "mapping"} {
        return
    }
    foreach name [dict keys [lindex [Node $tree {*}$path] 1]] {
        Keys $tree [list {*}$path $name] $words $what
    }
}

proc gaiter::datasheet::Check {tree datasheet} {
    variable topKeys
    variable authorshipKeys
    variable pathKeys
    variable dependencyKeys
    variable pinKeys

    # the levels that gaiter does not use, and paths, which CACE looks in
    Keys $tree {} $topKeys datasheet
    Keys $tree authorship $authorshipKeys authorship
    if {[Type $tree paths] ne "mapping"} {
        Fail "paths is not a mapping"
    }
    Keys $tree paths $pathKeys paths
    EntryKeys $tree pins $pinKeys pin
    switch -- [Type $tree dependencies] {
        mapping {
            Keys $tree dependencies $dependencyKeys dependency
        }
        sequence {
            set count [llength [lindex [Node $tree dependencies] 1]]
            for {set index 0} {$index < $count} {incr index} {
                Keys $tree [list dependencies $index] $dependencyKeys dependency
            }
        }
    }

    switch -- [Kind $tree parameters] {
        mapping {
            if {[dict size [dict get $datasheet parameters]] == 0} {
                Fail "parameters is empty"
            }
            Names $tree parameters
        }
        empty {
            Fail "parameters is empty"
        }
        default {
            Fail "parameters is not a mapping"
        }
    }

    if {[dict exists $datasheet default_conditions]} {
        switch -- [Kind $tree default_conditions] {
            mapping {
                Names $tree default_conditions
                dict for {name entry} [dict get $datasheet default_conditions] {
                    CheckCondition $tree [list default_conditions $name] $entry
                }
            }
            empty {}
            default {
                Fail "default_conditions is not a mapping"
            }
        }
    }

    dict for {name body} [dict get $datasheet parameters] {
        dict set datasheet parameters $name [CheckParameter $tree $name $body]
    }
    return $datasheet
}

# Returns the body with the ngspice variables as names or "-", and an older
# spec, whose limits stand directly under spec, moved under its figure.
proc gaiter::datasheet::CheckParameter {tree name body} {
    variable parameterKeys
    variable figureKeys
    variable toolKeys
    variable plotKeys
    variable variableKeys
    set path [list parameters $name]
    if {[Kind $tree {*}$path] ne "mapping"} {
        Fail "parameters $name is not a mapping"
    }
    Keys $tree $path $parameterKeys parameter
    CheckText $tree $path {name description display unit status}

    # tool
    if {![dict exists $body tool]} {
        Fail "parameters $name has no tool"
    }
    switch -- [Kind $tree {*}$path tool] {
        scalar {
            set tool [dict get $body tool]
            if {![dict exists $toolKeys $tool]} {
                Fail "parameters $name tool $tool is not a CACE 2.13 tool"
            }
        }
        mapping {
            if {[dict size [dict get $body tool]] != 1} {
                Fail "parameters $name tool names more than one tool"
            }
            set tool [lindex [dict keys [dict get $body tool]] 0]
            if {![dict exists $toolKeys $tool]} {
                Fail "parameters $name tool $tool is not a CACE 2.13 tool"
            }
            if {[Kind $tree {*}$path tool $tool] ni {mapping empty}} {
                Fail "parameters $name tool $tool is not a mapping"
            }
            Keys $tree [list {*}$path tool $tool] [dict get $toolKeys $tool] "$tool setting"
            if {$tool eq "ngspice"} {
                set body [CheckNgspice $tree $name $body]
            }
        }
        default {
            Fail "parameters $name tool is neither a name nor a mapping of one tool"
        }
    }

    # plots and the labels of their axes
    EntryKeys $tree [list {*}$path plot] $plotKeys plot
    EntryKeys $tree [list {*}$path variables] $variableKeys variable

    # conditions
    if {[dict exists $body conditions]} {
        switch -- [Kind $tree {*}$path conditions] {
            mapping {
                Names $tree {*}$path conditions
                dict for {condition entry} [dict get $body conditions] {
                    CheckCondition $tree [list {*}$path conditions $condition] $entry
                }
            }
            empty {}
            default {
                Fail "parameters $name conditions is not a mapping"
            }
        }
    }

    # spec
    if {![dict exists $body spec]} {
        return $body
    }
    switch -- [Kind $tree {*}$path spec] {
        mapping {}
        empty {
            return $body
        }
        default {
            Fail "parameters $name spec is not a mapping"
        }
    }
    set spec [dict get $body spec]
    if {![dict exists $spec minimum] && ![dict exists $spec typical] && ![dict exists $spec maximum]} {
        dict for {figure limits} $spec {
            CheckFigure $tree [list {*}$path spec $figure] $limits
        }
        return $body
    }

    # the older shape
    dict for {word value} $spec {
        if {$word ni $figureKeys} {
            Fail "parameters $name spec gives its limits directly, so $word cannot be a figure"
        }
    }
    CheckFigure $tree [list {*}$path spec] $spec
    set named [lsearch -all -inline -not -exact [Variables $body] -]
    if {[llength $named] > 1} {
        Fail "parameters $name spec gives its limits directly, and tool ngspice variables\
              names [llength $named] figures, so the figure is not known"
    }
    set figure $name
    if {[llength $named]} {
        set figure [lindex $named 0]
    }
    dict set body spec [dict create $figure $spec]
    return $body
}

proc gaiter::datasheet::CheckNgspice {tree name body} {
    set path [list parameters $name tool ngspice]
    set settings [dict get $body tool ngspice]
    if {[dict exists $settings template] && [Kind $tree {*}$path template] ne "scalar"} {
        Fail "parameters $name tool ngspice template is not a file name"
    }
    if {![dict exists $settings variables]} {
        return $body
    }

    # CACE takes null or - for a column that is no figure
    switch -- [Kind $tree {*}$path variables] {
        list {}
        empty {
            return $body
        }
        default {
            Fail "parameters $name tool ngspice variables is not a list"
        }
    }
    set variables {}
    set count [llength [dict get $settings variables]]
    for {set index 0} {$index < $count} {incr index} {
        lassign [Node $tree {*}$path variables $index] type variable
        if {$type eq "null" || ($type eq "string" && $variable eq "-")} {
            lappend variables -
        } elseif {$type in {mapping sequence} || $variable eq ""} {
            Fail "parameters $name tool ngspice variables item [expr {$index + 1}] is not a name"
        } else {
            lappend variables $variable
        }
    }
    dict set body tool ngspice variables $variables
    return $body
}

proc gaiter::datasheet::CheckText {tree path words} {
    foreach word $words {
        if {[dict exists [gaiter::files::plain [Node $tree {*}$path]] $word]
                && [Kind $tree {*}$path $word] in {mapping list}} {
            Fail "[join $path] $word is not text"
        }
    }
}

proc gaiter::datasheet::CheckFigure {tree path limits} {
    variable figureKeys
    set key [join $path]
    switch -- [Kind $tree {*}$path] {
        mapping {}
        empty {
            return
        }
        default {
            Fail "$key is not a mapping"
        }
    }
    dict for {word value} $limits {
        if {$word ni $figureKeys} {
            Fail "$key $word is not a CACE 2.13 figure key"
        }
    }
    CheckText $tree $path {display description unit}
    foreach which {minimum typical maximum} {
        if {[dict exists $limits $which]} {
            CheckLimit $tree [list {*}$path $which] [dict get $limits $which] $which
        }
    }
}

proc gaiter::datasheet::CheckLimit {tree path limit which} {
    variable limitKeys
    variable applied
    set key [join $path]
    switch -- [Kind $tree {*}$path] {
        scalar {
            set value $limit
        }
        mapping {
            dict for {word setting} $limit {
                if {$word ni $limitKeys} {
                    Fail "$key $word is not a CACE 2.13 limit key"
                }
            }
            if {![dict exists $limit value] || [Kind $tree {*}$path value] eq "empty"} {
                Fail "$key has no value"
            }
            if {[Kind $tree {*}$path value] ne "scalar"} {
                Fail "$key value is not a single value"
            }
            set value [dict get $limit value]
            if {[dict exists $limit fail]} {
                lassign [Node $tree {*}$path fail] type fail
                if {$type ne "bool"} {
                    Fail "$key fail is \"[dict get $limit fail]\", neither true nor false"
                }
                if {$which eq "typical" && $fail} {
                    Fail "$key fail is true, and gaiter judges no run by its typical value"
                }
            }
            foreach word {calculation limit} {
                set wanted [dict get $applied $which $word]
                if {[dict exists $limit $word] && [dict get $limit $word] ne $wanted} {
                    Fail "$key $word is \"[dict get $limit $word]\", and gaiter applies only $wanted"
                }
            }
        }
        empty {
            Fail "$key has no value"
        }
        default {
            Fail "$key is a list, neither a number nor any"
        }
    }
    if {$value ne "any" && ![gaiter::files::is_number $value]} {
        Fail "$key is \"$value\", neither a number nor any"
    }
}

proc gaiter::datasheet::CheckCondition {tree path entry} {
    variable conditionKeys
    set key [join $path]
    switch -- [Kind $tree {*}$path] {
        mapping {}
        empty {
            Fail "$key has no minimum, typical, maximum or enumerate"
        }
        default {
            Fail "$key is not a mapping"
        }
    }
    dict for {word value} $entry {
        if {$word ni $conditionKeys} {
            Fail "$key $word is not a CACE 2.13 condition key"
        }
        set kind [Kind $tree {*}$path $word]
        switch -- $word {
            description - display - unit {
                if {$kind in {mapping list}} {
                    Fail "$key $word is not text"
                }
            }
            enumerate {
                if {$kind ne "list"} {
                    Fail "$key enumerate is not a list"
                }
                if {[llength $value] == 0} {
                    Fail "$key enumerate is empty"
                }
                for {set index 0} {$index < [llength $value]} {incr index} {
                    if {[Kind $tree {*}$path enumerate $index] ne "scalar"} {
                        Fail "$key enumerate item [expr {$index + 1}] is not a single value"
                    }
                }
            }
            default {
                if {$kind ne "scalar"} {
                    Fail "$key $word is not a single value"
                }
            }
        }
    }
    Values $entry $key
}

# Returns the values the runs take and the typical value, "" when absent.
# An enumeration or a stepped range gains the typical value first when it
# is not among them.
proc gaiter::datasheet::Values {entry key} {
    set typical [Text $entry typical]

    if {[dict exists $entry enumerate]} {
        foreach word {minimum maximum step stepsize} {
            if {[dict exists $entry $word]} {
                Fail "$key gives both enumerate and $word"
            }
        }
        set values [dict get $entry enumerate]
    } elseif {[dict exists $entry step]} {
        set values [Steps $entry $key]
    } else {
        if {[dict exists $entry stepsize]} {
            Fail "$key gives a stepsize but no step"
        }
        set values {}
        foreach word {minimum typical maximum} {
            if {[dict exists $entry $word] && ![Among [dict get $entry $word] $values]} {
                lappend values [dict get $entry $word]
            }
        }
        if {[llength $values] == 0} {
            Fail "$key has no minimum, typical, maximum or enumerate"
        }
        return [list $values $typical]
    }

    if {$typical ne "" && ![Among $typical $values]} {
        set values [linsert $values 0 $typical]
    }
    list $values $typical
}

# CACE steps from the minimum by adding the stepsize (linear, 1 when not
# given) or by multiplying by it (logarithmic, 2 when not given), and cuts
# the last step short at the maximum.
proc gaiter::datasheet::Steps {entry key} {
    variable mostValues
    set step [dict get $entry step]
    if {$step ni {linear logarithmic}} {
        Fail "$key step is \"$step\", neither linear nor logarithmic"
    }
    foreach word {minimum maximum} {
        if {![dict exists $entry $word]} {
            Fail "$key steps with no $word"
        }
    }
    foreach word {minimum typical maximum stepsize} {
        if {[dict exists $entry $word] && ![gaiter::files::is_number [dict get $entry $word]]} {
            Fail "$key $word is \"[dict get $entry $word]\", not a number, and the condition is stepped"
        }
    }
    set low [Real [dict get $entry minimum]]
    set high [Real [dict get $entry maximum]]
    if {$high < $low} {
        Fail "$key maximum is below its minimum"
    }

    # how many steps
    set given [Text $entry stepsize]
    if {$step eq "linear"} {
        set size [expr {$given eq "" ? 1.0 : [Real $given]}]
        if {$size <= 0} {
            Fail "$key stepsize is \"$given\", and a linear step needs it above zero"
        }
        set steps [expr {($high - $low) / $size}]
    } else {
        set size [expr {$given eq "" ? 2.0 : [Real $given]}]
        if {$size <= 1} {
            Fail "$key stepsize is \"$given\", and a logarithmic step needs it above 1"
        }
        if {$low <= 0} {
            Fail "$key minimum is \"[dict get $entry minimum]\", and a logarithmic step needs it above zero"
        }
        set steps [expr {log($high / $low) / log($size)}]
    }
    if {ceil($steps - 1e-9) + 1 > $mostValues} {
        Fail "$key steps to more than $mostValues values"
    }

    # the values, with both ends as the datasheet gives them
    set values [list [dict get $entry minimum]]
    set end [expr {$high - 1e-9 * ($high - $low)}]
    for {set index 1} {1} {incr index} {
        if {$step eq "linear"} {
            set value [expr {$low + $index * $size}]
        } else {
            set value [expr {$low * $size ** $index}]
        }
        if {$value >= $end} {
            break
        }
        lappend values [format %.12g $value]
    }
    if {$high > $low} {
        lappend values [dict get $entry maximum]
    }
    return $values
}

proc gaiter::datasheet::Variables {body} {
    if {[dict exists $body tool ngspice variables]} {
        return [dict get $body tool ngspice variables]
    }
    return {}
}

# The value of a limit and whether it is judged. A typical value is a
# target and never judged, so fail changes nothing there.
proc gaiter::datasheet::Limit {limits which} {
    if {![dict exists $limits $which]} {
        return [list "" 0]
    }
    set limit [dict get $limits $which]
    set judged 1
    if {[llength $limit] > 1 && [dict exists $limit value]} {
        if {$which ne "typical" && [dict exists $limit fail]
                && [string is false -strict [dict get $limit fail]]} {
            set judged 0
        }
        set limit [dict get $limit value]
    }
    list $limit $judged
}

# CACE keeps the part of a condition's name before a bit slice, so that
# b[7:0] is the condition b, while b[x] keeps its name.
proc gaiter::datasheet::condition_name {name} {
    regexp {^([^\[]+)\[[0-9:]+\]} $name -> name
    return $name
}

# Entries by the names that CACE gives them. Of two with the same name, the
# later replaces the earlier whole, as in CACE.
proc gaiter::datasheet::Named {entries} {
    set named [dict create]
    dict for {name entry} $entries {
        dict set named [condition_name $name] $entry
    }
    return $named
}

proc gaiter::datasheet::parameters {datasheet} {
    set defaults [Named [Text $datasheet default_conditions]]
    set result [dict create]
    dict for {name body} [dict get $datasheet parameters] {
        # tool
        set tool [lindex [dict get $body tool] 0]
        set template ""
        if {$tool eq "ngspice" && [dict exists $body tool ngspice template]} {
            set template [dict get $body tool ngspice template]
        }
        set variables [Variables $body]
        # CACE 2.13 itself runs a parameter whatever its status
        if {[Text $body status] eq "skip"} {
            set skip "its status is skip"
        } elseif {$tool ne "ngspice"} {
            set skip "tool $tool is not run by gaiter"
        } elseif {$template eq ""} {
            set skip "tool ngspice has no template"
        } else {
            set skip ""
        }

        # The parameter's own entry replaces the values of the default one
        # whole. Its unit and description, when it gives none, are the
        # default's, as in CACE.
        set conditions [dict create]
        set own [Named [Text $body conditions]]
        foreach {source entries} [list default_conditions $defaults "parameters $name conditions" $own] {
            dict for {condition entry} $entries {
                lassign [Values $entry "$source $condition"] values typical
                set words [dict create unit [Text $entry unit] description [Text $entry description]]
                dict for {word text} $words {
                    if {$text eq "" && [dict exists $conditions $condition $word]} {
                        dict set words $word [dict get $conditions $condition $word]
                    }
                }
                dict set conditions $condition [dict merge [dict create values $values typical $typical] $words]
            }
        }

        # with no figure named, the figures are the bench's variables
        set figures [Text $body spec]
        if {[dict size $figures] == 0} {
            foreach variable $variables {
                if {$variable ne "-"} {
                    dict set figures $variable ""
                }
            }
        }
        set spec [dict create]
        dict for {figure limits} $figures {
            set row [dict create]
            foreach which {minimum typical maximum} {
                lassign [Limit $limits $which] value judged
                if {$value eq "any" || !$judged} {
                    set value ""
                }
                dict set row $which $value
            }
            set unit [Text $limits unit]
            if {$unit eq ""} {
                set unit [Text $body unit]
            }
            dict set row unit $unit
            dict set spec $figure $row
        }

        dict set result $name [dict create display [Text $body display] \
            description [Text $body description] tool $tool template $template \
            variables $variables skip $skip conditions $conditions spec $spec]
    }
    return $result
}

proc gaiter::datasheet::Text {body word} {
    if {[dict exists $body $word]} {
        return [dict get $body $word]
    }
    return ""
}

proc gaiter::datasheet::table {datasheet} {
    set rows [list {parameter figure minimum typical maximum unit conditions}]
    set skipped {}
    dict for {name parameter} [parameters $datasheet] {
        set conditions {}
        dict for {condition body} [dict get $parameter conditions] {
            set typical [dict get $body typical]
            if {$typical eq ""} {
                set typical [lindex [dict get $body values] 0]
            }
            set shown {}
            foreach value [dict get $body values] {
                if {[Same $value $typical]} {
                    append value *
                }
                lappend shown $value
            }
            lappend conditions $condition=[join $shown ,]
        }
        set conditions [join $conditions " "]

        set figures [dict get $parameter spec]
        if {[dict size $figures] == 0} {
            lappend rows [list $name - - - - - $conditions]
        }
        dict for {figure limits} $figures {
            set row [list $name $figure]
            foreach which {minimum typical maximum} {
                lappend row [Shown $datasheet $name $figure $which]
            }
            set unit [dict get $limits unit]
            if {$unit eq ""} {
                set unit -
            }
            lappend row $unit $conditions
            lappend rows $row
        }

        if {[dict get $parameter skip] ne ""} {
            lappend skipped "$name: skipped, [dict get $parameter skip]"
        }
    }

    # pad every column but the last
    set widths [lrepeat 6 0]
    foreach row $rows {
        for {set column 0} {$column < 6} {incr column} {
            set length [string length [lindex $row $column]]
            if {$length > [lindex $widths $column]} {
                lset widths $column $length
            }
        }
    }
    set lines {}
    foreach row $rows {
        set line ""
        for {set column 0} {$column < 6} {incr column} {
            append line [format "%-*s  " [lindex $widths $column] [lindex $row $column]]
        }
        lappend lines [string trimright [append line [lindex $row 6]]]
    }
    if {[llength $skipped]} {
        lappend lines "" {*}$skipped
    }
    join $lines \n
}

# A limit as the table shows it: - when absent, any, or in brackets when
# the datasheet gives it with fail: false and it is not judged.
proc gaiter::datasheet::Shown {datasheet parameter figure which} {
    if {![dict exists $datasheet parameters $parameter spec $figure]} {
        return -
    }
    lassign [Limit [dict get $datasheet parameters $parameter spec $figure] $which] value judged
    if {$value eq ""} {
        return -
    }
    if {!$judged && $value ne "any"} {
        return ($value)
    }
    return $value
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

# The typical value of a condition by its name in CACE, or its first value
# when it has no typical. The parameter's own entry replaces the default
# one whole.
proc gaiter::datasheet::condition {datasheet parameter name} {
    if {![dict exists $datasheet parameters $parameter]} {
        Fail "condition $name of parameter $parameter: no such parameter"
    }

    set own [Named [Text [dict get $datasheet parameters $parameter] conditions]]
    set defaults [Named [Text $datasheet default_conditions]]
    if {[dict exists $own $name]} {
        set entry [dict get $own $name]
        set key "parameters $parameter conditions $name"
    } elseif {[dict exists $defaults $name]} {
        set entry [dict get $defaults $name]
        set key "default_conditions $name"
    } else {
        Fail "condition $name of parameter $parameter: no typical value in\
              the parameter's conditions or in default_conditions"
    }
    lassign [Values $entry $key] values value
    if {$value eq ""} {
        set value [lindex $values 0]
    }

    if {![gaiter::files::is_number $value]} {
        Fail "condition $name of parameter $parameter: typical value \"$value\" is not a number"
    }
    return $value
}

package provide gaiter::datasheet 0.1
