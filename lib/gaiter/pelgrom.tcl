source -encoding utf-8 [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval gaiter::pelgrom {
    namespace export coefficient sigma_vth pair_sigma slope_factors

    # the functions that the kit's expressions may call
    variable functions {sqrt abs min max exp log}

    # step of the reference current either side of Iu in the slope run
    variable step 0.05
}

proc gaiter::pelgrom::Fail {message} {
    return -code error -errorcode {GAITER PELGROM} $message
}

# the kit is the one that $PDK_ROOT and $PDK name, and no other
proc gaiter::pelgrom::Kit {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            Fail "\$$name is not set, so the kit's models cannot be found"
        }
    }
    file join $::env(PDK_ROOT) $::env(PDK)
}

proc gaiter::pelgrom::Device {device} {
    if {![regexp {^[a-z0-9_]+$} $device]} {
        Fail "\"$device\" is not a device name such as nfet_01v8"
    }
}

# SPICE lines with continuations joined, comments dropped
proc gaiter::pelgrom::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "*"} {
            continue
        }
        set comment [string first ";" $line]
        if {$comment >= 0} {
            set line [string trimright [string range $line 0 $comment-1]]
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# threshold matching coefficient in V um
proc gaiter::pelgrom::coefficient {device} {
    Device $device
    set path [file join [Kit] libs.tech combined continuous models_global.spice]
    set text [gaiter::files::read_text $path]

    # l and w are in um only under the kit's scale
    if {![regexp -line -nocase {^\s*\.options?\s+(parser\s+)?scale\s*=\s*1(\.0*)?u\s*$} $text]} {
        Fail "$path: no .option scale=1.0u, so the unit of l and w in the mismatch terms is unknown"
    }

    set name sw_mm_vth0_sky130_fd_pr__$device
    set values {}
    foreach line [Lines $text] {
        foreach {match value} [regexp -all -inline -nocase "(?:^|\\s)$name\\s*=\\s*(\\S*)" $line] {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        Fail "$path: no parameter $name"
    }
    if {[llength $values] > 1} {
        Fail "$path: parameter $name is set [llength $values] times"
    }
    set value [lindex $values 0]
    if {![gaiter::files::is_number $value] || $value <= 0} {
        Fail "$path: $name = \"$value\" is not a positive number"
    }
    return $value
}

# The lines of a device's subcircuit up to its first model, and the
# {expression} assignments among them as a dict of lower-case names.
proc gaiter::pelgrom::Subcircuit {path device} {
    set text [gaiter::files::read_text $path]
    set inside 0
    set body {}
    foreach line [Lines $text] {
        if {!$inside} {
            set inside [regexp -nocase "^\\.subckt\\s+sky130_fd_pr__$device\\s" $line]
            continue
        }
        if {[regexp -nocase {^\.(model|ends)\M} $line]} {
            break
        }
        lappend body $line
    }
    if {!$inside} {
        Fail "$path: no subcircuit sky130_fd_pr__$device"
    }
    set definitions [dict create]
    foreach {match name expression} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*\{([^{}]*)\}} [join $body \n]] {
        dict set definitions [string tolower $name] $expression
    }
    return $definitions
}

# Turns a kit expression into a Tcl one, with the values given, the
# subcircuit's own definitions expanded and the mismatch draw as $gauss.
proc gaiter::pelgrom::Expand {where expression values definitions {depth 0}} {
    variable functions
    if {$depth > 20} {
        Fail "$where: the definitions refer to each other without end"
    }
    set result ""
    set rest $expression
    while {[regexp {\A\s*(\S.*)} $rest -> rest]} {
        if {[regexp -nocase {\Aagauss\s*\([^()]*\)} $rest match]} {
            append result {$gauss}
        } elseif {[regexp {\A([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $rest match]} {
            if {[regexp {\A[A-Za-z_]} [string range $rest [string length $match] end]]} {
                Fail "$where: \"[string range $rest 0 [string length $match]]\" has a unit suffix"
            }
            append result [expr {double($match)}]
        } elseif {[regexp {\A[A-Za-z_]\w*} $rest match]} {
            set name [string tolower $match]
            if {[regexp {\A[A-Za-z_]\w*\s*\(} $rest]} {
                if {$name ni $functions} {
                    Fail "$where: the function $match is not one of $functions"
                }
                append result $name
            } elseif {[dict exists $values $name]} {
                append result [expr {double([dict get $values $name])}]
            } elseif {[dict exists $definitions $name]} {
                append result "([Expand $where [dict get $definitions $name] $values $definitions [expr {$depth + 1}]])"
            } elseif {[string match sw_mm_* $name]} {
                Fail "$where: a second mismatch term, $match, which the hand calculation does not hold"
            } elseif {[string match sw_* $name]} {
                # corner and process offsets add to the draw and leave its sensitivity
                append result 0.0
            } else {
                Fail "$where: $match has no value"
            }
        } elseif {[regexp {\A[-+*/(),]} $rest match]} {
            append result $match
        } else {
            Fail "$where: cannot read \"$rest\""
        }
        set rest [string range $rest [string length $match] end]
    }
    return $result
}

# Sigma of the threshold for a device of total width W over all its
# fingers, as the kit's subcircuit takes it, so the fingers leave the area
# alone. The nfet_01v8 term is scaled with the corner offset by a factor of
# W and L (1.10 at 2/4), which the plain Pelgrom law lacks.
proc gaiter::pelgrom::sigma_vth {device width length fingers} {
    Device $device
    foreach {name value} [list width $width length $length] {
        if {![gaiter::files::is_number $value] || $value <= 0} {
            Fail "$device: $name \"$value\" is not a positive number"
        }
    }
    if {![string is digit -strict $fingers] || $fingers < 1} {
        Fail "$device: fingers \"$fingers\" is not a positive integer"
    }
    set coefficient [coefficient $device]

    # the threshold offset of the subcircuit
    set path [file join [Kit] libs.tech combined continuous models_fet.spice]
    set definitions [Subcircuit $path $device]
    set where "$path: sky130_fd_pr__$device"
    if {![dict exists $definitions delvto]} {
        Fail "$where: no delvto"
    }
    set delvto [dict get $definitions delvto]
    dict for {name expression} $definitions {
        if {[regexp -nocase {agauss} $expression] && $name ne "delvto"
                && ![regexp -nocase "\\m$name\\M" $delvto]} {
            Fail "$where: $name draws a mismatch outside delvto"
        }
    }

    # change of delvto for a draw of one sigma
    set values [dict create l $length w $width nf $fingers mult 1 \
        mismatch_factor 1 mc_mm_switch 1 sw_mm_vth0_sky130_fd_pr__$device $coefficient]
    set formula [Expand $where $delvto $values $definitions]
    set offsets {}
    foreach gauss {0.0 1.0} {
        if {[catch {expr $formula} offset]} {
            Fail "$where: delvto cannot be evaluated: $offset"
        }
        lappend offsets $offset
    }
    set sigma [expr {[lindex $offsets 1] - [lindex $offsets 0]}]
    if {$sigma <= 0} {
        Fail "$where: delvto holds no threshold mismatch"
    }
    return $sigma
}

# Each output moves by the mean of its units' pseudo-resistor threshold
# errors plus np/nn times the mean of its sinks' errors, so one filter of
# N units has the variance (sp^2 + (np/nn)^2 sn^2) / N and the two filters
# add.
proc gaiter::pelgrom::pair_sigma {resistor_sigma sink_sigma ratio fast_count slow_count} {
    foreach value [list $resistor_sigma $sink_sigma $ratio] {
        if {![gaiter::files::is_number $value] || $value < 0} {
            Fail "not a number of zero or more: \"$value\""""
        }
    }
    foreach count [list $fast_count $slow_count] {
        if {![string is digit -strict $count] || $count < 1} {
            Fail "not a unit count: \"$count\""
        }
    }
    expr {sqrt(($resistor_sigma ** 2 + ($ratio * $sink_sigma) ** 2) * (1.0 / $fast_count + 1.0 / $slow_count))}
}

# Slope factors of the pseudo-resistor (np) and the sink (nn) at the
# unit's operating point, from two copies of the unit whose sinks mirror
# a reference carrying Iu less and more one step. The sink's drain sits on
# the output as in the filter, so np/nn is the output's gain from nbias.
proc gaiter::pelgrom::slope_factors {resistor sink current vin corner} {
    variable step
    set library [file join [Kit] libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        Fail "$library: cannot read the kit's library"
    }
    foreach {part size} [list resistor $resistor sink $sink] {
        foreach key {W L nf} {
            if {![dict exists $size $key]} {
                Fail "the $part has no $key"
            }
        }
        set $part "w=[dict get $size W] l=[dict get $size L] nf=[dict get $size nf]"
    }
    set temperature [dict get $corner temp]
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]

    set lines [list "flicker_lpf unit slope factors" \
        ".lib $library [dict get $corner process]" \
        ".option gmin=1e-15 temp=$temperature" \
        "vin in 0 dc $vin"]
    foreach side {low high} sign {-1 1} {
        lappend lines \
            "iref_$side 0 gate_$side dc [expr {$current * (1 + $sign * $step)}]" \
            "xreference_$side gate_$side gate_$side 0 0 sky130_fd_pr__nfet_01v8 $sink" \
            "xresistor_$side out_$side out_$side in in sky130_fd_pr__pfet_01v8 $resistor" \
            "xsink_$side out_$side gate_$side source_$side 0 sky130_fd_pr__nfet_01v8 $sink" \
            "vsense_$side source_$side 0 dc 0"
    }
    lappend lines \
        ".control" \
        "op" \
        "let logarithm = ln(i(vsense_high) / i(vsense_low))" \
        "let np = (v(out_low) - v(out_high)) / ($thermal * logarithm)" \
        "let nn = (v(gate_high) - v(gate_low)) / ($thermal * logarithm)" \
        "let iu_pa = (i(vsense_low) + i(vsense_high)) / 2 * 1e12" \
        "print np nn iu_pa" \
        ".endc" \
        ".end"
    set figures [gaiter::ngspice::run [join $lines \n]\n -name pelgrom-slopes -expect {np nn iu_pa}]
    foreach name {np nn} {
        set value [dict get $figures $name]
        if {$value < 1 || $value > 3} {
            Fail "slope factor $name = $value is not that of weak inversion"
        }
    }
    dict create np [dict get $figures np] nn [dict get $figures nn] iu_pa [dict get $figures iu_pa]
}

package provide gaiter::pelgrom 0.1
