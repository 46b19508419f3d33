package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
source -encoding utf-8 [file join [file dirname $tests] lib gaiter xschem.tcl]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    list [dict get $options -errorcode] $message
}

proc bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# copies a schematic into a fresh folder and returns the copy's path
proc copy {path} {
    set folder [makeDirectory xschem-[incr ::copies]]
    set copy [file join $folder [file tail $path]]
    file copy $path $copy
    return $copy
}
set copies 0

# the lines that differ as {number old new}; both files keep their lines
proc changes {original changed} {
    set old [split [bytes $original] \n]
    set new [split [bytes $changed] \n]
    if {[llength $old] != [llength $new]} {
        return "line count $old != $new"
    }
    set changes {}
    set number 0
    foreach a $old b $new {
        incr number
        if {$a ne $b} {
            lappend changes [list $number $a $b]
        }
    }
    return $changes
}

set mismatch [file join $tests fixtures xschem sky130_mismatch.sch]
set gain [file join $tests fixtures xschem gain_stage.sch]
set units [file join $tests cases xschem units.sch]
set twice [file join $tests cases xschem twice.sch]
set parameter [file join $tests cases xschem parameter.sch]

test xschem-1.1 {read sizes of a vector and a plain instance} -body {
    gaiter::xschem::read_sizes $mismatch
} -result {M18 {W 0.5 L 0.15 nf 1 count 1} M1 {W 0.5 L 0.15 nf 1 count 10}}

test xschem-1.2 {read sizes past text that looks like a component} -body {
    gaiter::xschem::read_sizes $units
} -result {xunit {W 25 L 0.25 nf 1 count 10} xcap {W 10 L 10 count 1} xsink {W 1 L 4 nf 1 count 1}}

test xschem-1.3 {only the written values change} -setup {
    set sch [copy $mismatch]
} -body {
    gaiter::xschem::write_sizes $sch {M1 {W 24 L 0.25 nf 4 count 3}}
    list [changes $mismatch $sch] [dict get [gaiter::xschem::read_sizes $sch] M1]
} -result [list [list \
    [list 131 "C \{sky130_fd_pr/nfet_01v8.sym\} 470 -200 0 0 \{name=M1\[9:0\]" \
              "C \{sky130_fd_pr/nfet_01v8.sym\} 470 -200 0 0 \{name=M1\[2:0\]"] \
    [list 132 L=0.15 L=0.25] \
    [list 133 W=0.5 W=24] \
    [list 138 "nf=1 mult=1" "nf=4 mult=1"]] \
    {W 24 L 0.25 nf 4 count 3}]

test xschem-1.4 {a plain instance becomes a vector, a vector keeps one unit} -setup {
    set sch [copy $mismatch]
} -body {
    gaiter::xschem::write_sizes $sch {M18 {count 2} M1 {count 1}}
    changes $mismatch $sch
} -result [list \
    [list 85 \
        "C \{sky130_fd_pr/nfet_01v8.sym\} 210 -200 0 0 \{name=M18" \
        "C \{sky130_fd_pr/nfet_01v8.sym\} 210 -200 0 0 \{name=M18\[1:0\]"] \
    [list 131 \
        "C \{sky130_fd_pr/nfet_01v8.sym\} 470 -200 0 0 \{name=M1\[9:0\]" \
        "C \{sky130_fd_pr/nfet_01v8.sym\} 470 -200 0 0 \{name=M1\[0:0\]"]]

test xschem-1.5 {the same sizes leave every byte as it was} -setup {
    set sch [copy $mismatch]
} -body {
    gaiter::xschem::write_sizes $sch [gaiter::xschem::read_sizes $mismatch]
    expr {[bytes $sch] eq [bytes $mismatch]}
} -result 1

test xschem-1.6 {escaped quotes and quoted values} -setup {
    set sch [copy $gain]
    set cases [copy $units]
} -body {
    gaiter::xschem::write_sizes $sch {M7 {W 2.5}}
    gaiter::xschem::write_sizes $cases {xsink {L 8 W 3} xcap {W 12 count 4}}
    list [changes $gain $sch] [changes $units $cases]
} -result [list [list {107 W=0.5 W=2.5}] [list \
    [list 20 \
        "C \{sky130_fd_pr/cap_mim_m3_1.sym\} 200 0 0 0 \{name=xcap W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X\}" \
        "C \{sky130_fd_pr/cap_mim_m3_1.sym\} 200 0 0 0 \{name=xcap\[3:0\] W=12 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X\}"] \
    [list 22 {L="4"} {L="8"}] \
    {23 W=1 W=3}]]

test xschem-2.1 {missing file} -body {
    set path [file join [temporaryDirectory] absent.sch]
    lassign [refusal {gaiter::xschem::write_sizes $path {M1 {W 1}}}] code message
    list $code [string match "$path: cannot read the file: *" $message]
} -result {{GAITER FILES} 1}

# each refusal leaves the copy as it was and no temporary file beside it
foreach {number sizes reason} {
    1 {M1 {W 1} M99 {W 1}}  {instance M99 is not in the schematic}
    2 {M1 {W 1} M18 {ad 1}} {instance M18: key ad is not W, L, nf or count}
    3 {M1 {W wide}}         {instance M1: W "wide" is not a number}
    4 {M1 {L 0.15um}}       {instance M1: L "0.15um" is not a number}
    5 {M1 {nf 1.5}}         {instance M1: nf "1.5" is not a positive integer}
    6 {M1 {count 0}}        {instance M1: count "0" is not a positive integer}
    7 {M1 {count -2}}       {instance M1: count "-2" is not a positive integer}
    8 {M1 {count 2.5}}      {instance M1: count "2.5" is not a positive integer}
} {
    test xschem-3.$number "refused: $reason" -setup {
        set sch [copy $mismatch]
    } -body {
        list [string map [list $sch SCH] [refusal {gaiter::xschem::write_sizes $sch $sizes}]] \
            [expr {[bytes $sch] eq [bytes $mismatch]}] \
            [llength [glob -nocomplain -directory [file dirname $sch] -types f * .*]]
    } -result [list [list {GAITER XSCHEM} "SCH: $reason"] 1 1]
}

test xschem-3.9 {absent attribute} -setup {
    set sch [copy $units]
} -body {
    list [string map [list $sch SCH] [refusal {gaiter::xschem::write_sizes $sch {xunit {W 1} xcap {nf 2}}}]] \
        [expr {[bytes $sch] eq [bytes $units]}]
} -result {{{GAITER XSCHEM} {SCH: instance xcap has no attribute nf}} 1}

test xschem-3.10 {instance present twice} -setup {
    set sch [copy $twice]
} -body {
    list [string map [list $sch SCH] [refusal {gaiter::xschem::write_sizes $sch {xsink {W 2}}}]] \
        [string map [list $sch SCH] [refusal {gaiter::xschem::read_sizes $sch}]] \
        [expr {[bytes $sch] eq [bytes $twice]}]
} -result {{{GAITER XSCHEM} {SCH: instance xsink is present twice}} {{GAITER XSCHEM} {SCH: instance xsink is present twice}} 1}

test xschem-4.1 {a schematic saved with CRLF line ends reads the same} -setup {
    set folder [makeDirectory xschem-crlf]
    set sch [file join $folder units.sch]
    set channel [open $sch w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string map [list \n \r\n] [bytes $units]]
    close $channel
} -body {
    expr {[gaiter::xschem::read_sizes $sch] eq [gaiter::xschem::read_sizes $units]}
} -result 1

test xschem-4.2 {spaces after the last field of a line} -setup {
    set sch [copy $units]
    set channel [open $sch w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string map [list "N 0 0 100 0 {lab=in}\n" "N 0 0 100 0 {lab=in}  \n"] [bytes $units]]
    close $channel
} -body {
    dict keys [gaiter::xschem::read_sizes $sch]
} -result {xunit xcap xsink}

# A width drawn as a parameter is saved in escaped braces, W=\{wsink\}.
test xschem-5.1 {a value in escaped braces reads without its escapes} -body {
    gaiter::xschem::read_sizes $parameter
} -result {xsink {W {{wsink}} L 4 nf 1 count 1}}

test xschem-5.2 {a value in escaped braces is replaced whole} -setup {
    set sch [copy $parameter]
} -body {
    gaiter::xschem::write_sizes $sch {xsink {W 3 nf 2}}
    changes $parameter $sch
} -result {{10 {W=\{wsink\}} W=3} {11 nf=1 nf=2}}

cleanupTests
