package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project lib gaiter toml.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

set limits [file join $project signoff flicker_clock.limits.toml]

test toml-1.1 {every form of the subset} -body {
    gaiter::toml::load [file join $tests cases toml subset.toml]
} -result [dict create \
    kind analog \
    escaped "a \"quoted\" word\tand \\ a \u00b5 sign" \
    count 42 \
    negative -40 \
    grouped 1000 \
    small 1e-15 \
    ratio 66.7 \
    big 2.5E+3 \
    on true \
    off false \
    empty {} \
    nested {{1 2} {x {}}} \
    inline {a 1 b x c {d {0.5 1.5}}} \
    corner {{name tt params {vddh 3.3 amp 0.05}} {name ss_cold temp 0}} \
    tool {name ngspice}]

test toml-1.2 {the locked limits file} -body {
    set data [gaiter::toml::load $limits]
    set fast [lsearch -inline -index 1 [dict get $data spec] lpf_fast_cutoff]
    set wide [lsearch -inline -index 1 [dict get $data spec] clock_edges_wide_temp]
    list [dict get $data kit] \
        [lmap corner [dict get $data corner] {dict get $corner name}] \
        [dict get [lindex [dict get $data corner] 0] params] \
        [llength [dict get $data spec]] \
        [dict get $fast min] [dict get $fast max] [dict get $fast corners] \
        [dict get $wide at] [dict get $wide stretch]
} -result {sky130 {tt ss_cold ff_hot sf_cold fs_hot fs_cold} {vddh 3.3 amp 0.05} 15 66.7 150 tt {temp {-40 85}} true}

test toml-2.1 {missing file} -body {
    set path [file join [temporaryDirectory] absent.toml]
    lassign [refusal {gaiter::toml::load $path}] code message
    list $code [string match "$path: cannot read the file: *" $message]
} -result {{GAITER TOML} 1}

# each bad line sits on line 3 of its file
foreach {number line reason} [list \
    1 {name = "never closed} {unterminated string} \
    2 {max = 1 2} {unexpected "2" after the value} \
    3 {max = lots} {"lots" is not a string, number, boolean, array or inline table} \
    4 {max} {not a comment, table or key = value} \
    5 {kind = "again"} {kind is defined twice} \
    6 "at = \{vdd = 0.55" "expected , or \} in an inline table" \
    7 {corners = ["tt", "ss"} {expected , or ] in an array} \
    8 {[spec.row]} {not a comment, table or key = value} \
] {
    test toml-3.$number "bad line: $reason" -body {
        set path [makeFile "# limits\nkind = \"analog\"\n$line\nkit = \"sky130\"" bad-$number.toml]
        refusal {gaiter::toml::load $path}
    } -result [list {GAITER TOML} "[file join [temporaryDirectory] bad-$number.toml] line 3: $reason: $line"]
}

cleanupTests
