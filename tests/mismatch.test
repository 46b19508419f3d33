package require tcltest
namespace import -force ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set project [file dirname $tests]
source -encoding utf-8 [file join $project bin mismatch]
set cases [file join $tests cases mismatch]
set fixtures [file join $tests fixtures mismatch]

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# A copy of the shortened kit in tests/fixtures/mismatch/kit, named by
# $PDK_ROOT and $PDK as the real one is. Its coefficients are 4.000e-03
# for nfet_01v8 and 6.000e-03 for pfet_01v8.
proc small_kit {} {
    set root [makeDirectory kit-[incr ::kits]]
    file copy [file join $::fixtures kit excerpt] $root
    set ::env(PDK_ROOT) $root
    set ::env(PDK) excerpt
    return [file join $root excerpt libs.tech combined continuous]
}
set kits 0

proc edit {path from to} {
    write $path [string map [list $from $to] [slurp $path]]
}

foreach name {PDK_ROOT PDK} {
    if {[info exists env($name)]} {
        set kit($name) $env($name)
    }
}
proc real_kit {} {
    foreach name {PDK_ROOT PDK} {
        if {[info exists ::kit($name)]} {
            set ::env($name) $::kit($name)
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# A folder of signoff runs with one sample log for each offset, each a
# copy of a real sample's log.
proc runs {offsets} {
    set folder [makeDirectory runs-[incr ::folders]]
    set log [slurp [file join $::cases sample.log]]
    set number 0
    foreach offset $offsets {
        set sample [file join $folder tt_sample_[incr number]]
        file mkdir $sample
        write [file join $sample run.log] [string map [list "offset_mv = -2.166913252e+00" "offset_mv = $offset"] $log]
    }
    return $folder
}
set folders 0

# thirty offsets in mV whose sample sigma is 1.017095 (mean 0.5)
set offsets {}
for {set index 0} {$index < 30} {incr index} {
    lappend offsets [expr {$index % 2 ? 1.5 : -0.5}]
}

# the coefficients
test mismatch-1.1 {the coefficients of the kit that $PDK_ROOT and $PDK name} -setup small_kit -body {
    list [gaiter::pelgrom::coefficient nfet_01v8] [gaiter::pelgrom::coefficient pfet_01v8] \
        [gaiter::pelgrom::coefficient pfet_01v8_lvt]
} -cleanup real_kit -result {4.000e-03 6.000e-03 1.089e-02}

test mismatch-1.2 {a missing parameter file fails with its path} -body {
    set folder [small_kit]
    file delete [file join $folder models_global.spice]
    refusal {gaiter::pelgrom::coefficient pfet_01v8}
} -cleanup real_kit -match glob -result "[temporaryDirectory]/kit-*/excerpt/libs.tech/combined/continuous/models_global.spice: cannot read the file: *"

test mismatch-1.3 {a missing parameter fails with its name} -body {
    set folder [small_kit]
    edit [file join $folder models_global.spice] "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03" ""
    refusal {gaiter::pelgrom::coefficient pfet_01v8}
} -cleanup real_kit -match glob -result "*/models_global.spice: no parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8"

test mismatch-1.4 {a garbled coefficient fails} -body {
    set folder [small_kit]
    edit [file join $folder models_global.spice] "pfet_01v8 = 6.000e-03" "pfet_01v8 = 6.000e-03x"
    refusal {gaiter::pelgrom::coefficient pfet_01v8}
} -cleanup real_kit -match glob -result "*/models_global.spice: sw_mm_vth0_sky130_fd_pr__pfet_01v8 = \"6.000e-03x\" is not a positive number"

test mismatch-1.5 {a coefficient set twice fails} -body {
    set folder [small_kit]
    edit [file join $folder models_global.spice] "+ sw_mm_tox_lv" "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3e-3\n+ sw_mm_tox_lv"
    refusal {gaiter::pelgrom::coefficient nfet_01v8}
} -cleanup real_kit -match glob -result "*: parameter sw_mm_vth0_sky130_fd_pr__nfet_01v8 is set 2 times"

test mismatch-1.6 {without the kit's scale the unit of l and w is unknown} -body {
    set folder [small_kit]
    edit [file join $folder models_global.spice] "scale=1.0u" "scale=1.0"
    refusal {gaiter::pelgrom::coefficient nfet_01v8}
} -cleanup real_kit -match glob -result "*/models_global.spice: no .option scale=1.0u, *"

test mismatch-1.7 {no kit is assumed when $PDK is not set} -setup {
    unset -nocomplain env(PDK)
} -body {
    refusal {gaiter::pelgrom::coefficient nfet_01v8}
} -cleanup real_kit -result {$PDK is not set, so the kit's models cannot be found}

# sigma of the threshold
#
# In the shortened kit, pfet_01v8 at W 24, L 0.25 has
# 6.000e-3 / sqrt(24 * 0.25) = 2.4495e-3 V. The nfet_01v8 term is scaled
# in delvto, so at W 2, L 4 it is 4.000e-3 / sqrt(8) = 1.4142e-3 times
# (0.008 * 8 / 4 + 0.992) (0.035 * 7 / 2 + 0.965) (0.001 * 56 / 8 + 0.999)
# = 1.008 * 1.0875 * 1.006 = 1.10278, which is 1.5596e-3 V. With W and L
# swapped the factor is 1.024 * 1.02625 * 1.006 = 1.05719, 1.4951e-3 V.
test mismatch-2.1 {sigma of Vth from the shortened kit} -setup small_kit -body {
    lmap arguments {{pfet_01v8 24 0.25 4} {nfet_01v8 2 4 1} {nfet_01v8 4 2 1}} {
        format %.4e [gaiter::pelgrom::sigma_vth {*}$arguments]
    }
} -cleanup real_kit -result {2.4495e-03 1.5596e-03 1.4951e-03}

# In the installed kit the coefficients are 5.856e-3 and 3.356e-3, so the
# unit's pseudo-resistor has 5.856e-3 / sqrt(6) = 2.3907e-3 V and its
# sink 3.356e-3 / sqrt(8) * 1.10278 = 1.3085e-3 V.
test mismatch-2.2 {sigma of Vth of the unit's devices from the installed kit} -body {
    list [format %.4e [gaiter::pelgrom::sigma_vth pfet_01v8 24 0.25 4]] \
        [format %.4e [gaiter::pelgrom::sigma_vth nfet_01v8 2 4 1]]
} -result {2.3907e-03 1.3085e-03}

test mismatch-2.3 {W is the total width, so fingers leave sigma alone} -setup small_kit -body {
    expr {[gaiter::pelgrom::sigma_vth pfet_01v8 24 0.25 1] == [gaiter::pelgrom::sigma_vth pfet_01v8 24 0.25 4]}
} -cleanup real_kit -result 1

test mismatch-2.4 {a second mismatch term in delvto fails} -body {
    set folder [small_kit]
    edit [file join $folder models_fet.spice] "+ delvto = \{swx_vth*" "+ delvto = \{sw_mm_tox_lv*AGAUSS(0,1.0,1)+swx_vth*"
    refusal {gaiter::pelgrom::sigma_vth nfet_01v8 2 4 1}
} -cleanup real_kit -match glob -result "*/models_fet.spice: sky130_fd_pr__nfet_01v8: a second mismatch term, sw_mm_tox_lv, *"

test mismatch-2.5 {a mismatch drawn outside delvto fails} -body {
    set folder [small_kit]
    edit [file join $folder models_fet.spice] "+ swx_nrds = \{89.1" "+ swx_nrds = \{AGAUSS(0,1.0,1)+89.1"
    refusal {gaiter::pelgrom::sigma_vth nfet_01v8 2 4 1}
} -cleanup real_kit -match glob -result "*: sky130_fd_pr__nfet_01v8: swx_nrds draws a mismatch outside delvto"

test mismatch-2.6 {a device without delvto fails} -body {
    set folder [small_kit]
    edit [file join $folder models_fet.spice] "+ delvto = \{(sw_vth0" "+ mulu0 = \{(sw_vth0"
    refusal {gaiter::pelgrom::sigma_vth pfet_01v8 24 0.25 4}
} -cleanup real_kit -match glob -result "*/models_fet.spice: sky130_fd_pr__pfet_01v8: no delvto"

test mismatch-2.7 {a missing subcircuit or model file fails with its name} -body {
    set folder [small_kit]
    set missing [refusal {gaiter::pelgrom::sigma_vth nfet_01v8_lvt 2 4 1}]
    file delete [file join $folder models_fet.spice]
    list $missing [refusal {gaiter::pelgrom::sigma_vth nfet_01v8 2 4 1}]
} -cleanup real_kit -match glob -result [list "*/models_fet.spice: no subcircuit sky130_fd_pr__nfet_01v8_lvt" \
    "*/excerpt/libs.tech/combined/continuous/models_fet.spice: cannot read the file: *"]

test mismatch-2.8 {a garbled size fails} -setup small_kit -body {
    list [refusal {gaiter::pelgrom::sigma_vth pfet_01v8 24u 0.25 4}] [refusal {gaiter::pelgrom::sigma_vth pfet_01v8 24 0.25 0}]
} -cleanup real_kit -result {{pfet_01v8: width "24u" is not a positive number} {pfet_01v8: fingers "0" is not a positive integer}}

# the pair: sqrt((2e-3^2 + (0.9 * 1e-3)^2) * (1/10 + 1/1)) = 2.3002e-3
test mismatch-3.1 {sigma of slow minus fast} -body {
    format %.4e [gaiter::pelgrom::pair_sigma 2e-3 1e-3 0.9 10 1]
} -result 2.3002e-03

# the band of 1.5 times
test mismatch-4.1 {1.49 times either way passes} -body {
    list [format %.3f [mismatch::compare 1.49 1 1.5]] [format %.3f [mismatch::compare 1 1.49 1.5]]
} -result {1.490 0.671}

test mismatch-4.2 {sampled 1.51 times the hand calculation fails} -body {
    refusal {mismatch::compare 1.51 1 1.5}
} -result {sampled sigma 1.51 mV and hand-calculated sigma 1 mV differ by more than 1.5 times (ratio 1.510)}

test mismatch-4.3 {hand calculation 1.51 times the sampled fails} -body {
    refusal {mismatch::compare 1 1.51 1.5}
} -result {sampled sigma 1 mV and hand-calculated sigma 1.51 mV differ by more than 1.5 times (ratio 0.662)}

test mismatch-4.4 {a zero sigma fails} -body {
    refusal {mismatch::compare 0 1 1.5}
} -result {not a positive sigma: "0"}

# the samples
test mismatch-5.1 {thirty samples give their sample sigma} -body {
    format %.6f [mismatch::sigma [mismatch::samples [runs $offsets] tt 30]]
} -result 1.017095

test mismatch-5.2 {no runs fail} -body {
    refusal {mismatch::samples [file join [makeDirectory empty] lpf] tt 30}
} -match glob -result "*/empty/lpf: no runs; run make mismatch"

test mismatch-5.3 {twenty-nine samples fail} -body {
    refusal {mismatch::samples [runs [lrange $offsets 1 end]] tt 30}
} -match glob -result "*/runs-*: 29 samples at tt, not 30"

test mismatch-5.4 {thirty-one samples fail} -body {
    refusal {mismatch::samples [runs [linsert $offsets 0 0.5]] tt 30}
} -match glob -result "*/runs-*: 31 samples at tt, not 30"

test mismatch-5.5 {a garbled value fails} -body {
    refusal {mismatch::samples [runs [lreplace $offsets 6 6 nan]] tt 30}
} -match glob -result "*/runs-*/tt_sample_7/run.log: offset_mv = \"nan\" is not a number"

test mismatch-5.6 {a sample without its value fails} -body {
    set folder [runs $offsets]
    edit [file join $folder tt_sample_12 run.log] "offset_mv = [lindex $offsets 11]\n" ""
    refusal {mismatch::samples $folder tt 30}
} -match glob -result "*/tt_sample_12/run.log: offset_mv is printed 0 times, not once"

test mismatch-5.7 {a sample without its log fails} -body {
    set folder [runs $offsets]
    file delete [file join $folder tt_sample_30 run.log]
    refusal {mismatch::samples $folder tt 30}
} -match glob -result "*/tt_sample_30/run.log: no log"

test mismatch-5.8 {a sample whose run failed fails} -body {
    set folder [runs $offsets]
    edit [file join $folder tt_sample_3 run.log] "No. of Data Rows : 351" "Error: no such vector as v(x)."
    refusal {mismatch::samples $folder tt 30}
} -match glob -result "*/tt_sample_3/run.log: Error: no such vector as v(x)."

# the bench's input level
test mismatch-6.1 {the level of vin in the filter bench} -body {
    mismatch::bench_input [file join $project benches lpf.sp]
} -result 0.5

test mismatch-6.2 {a vin line without a number, or no vin line, fails} -body {
    set garbled [makeFile "vin in 0 dc level ac 1" garbled.sp]
    set missing [makeFile "vdd vdd 0 dc 1" missing.sp]
    list [refusal {mismatch::bench_input $garbled}] [refusal {mismatch::bench_input $missing}]
} -match glob -result {{*/garbled.sp: no dc level on vin} {*/missing.sp: no dc level on vin}}

# Runs a script with every ngspice run in the scratch folder, not under
# the project's build folder.
proc scratch_runs {script} {
    set ::runs_root [makeDirectory ngspice]
    rename gaiter::ngspice::run gaiter::ngspice::run_in_project
    proc gaiter::ngspice::run {text args} {
        run_in_project $text {*}$args -root $::runs_root
    }
    try {
        uplevel 1 $script
    } finally {
        rename gaiter::ngspice::run {}
        rename gaiter::ngspice::run_in_project gaiter::ngspice::run
    }
}

# A diode-connected device in weak inversion carries I0 exp(Vgs / (n Vt)),
# so n is I over gm Vt at its operating point. The slope run reads nn over
# steps of 5 % either side of Iu. In the installed kit the two agree
# within 1 % at 6 pA, and the test allows 3 %.
test mismatch-7.1 {the sink's slope factor is I over gm Vt of a diode at Iu} -body {
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set device @m.xdiode.msky130_fd_pr__nfet_01v8
    set deck [join [list "diode at Iu" ".lib $library tt" ".option gmin=1e-15 temp=27" \
        "iref 0 gate dc 6e-12" "xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1" \
        ".control" "op" "let gm_s = $device\[gm\]" "let id_a = $device\[id\]" "print gm_s id_a" ".endc" ".end"] \n]
    scratch_runs {
        set slopes [gaiter::pelgrom::slope_factors {W 24 L 0.25 nf 4} {W 2 L 4 nf 1} 6e-12 0.5 {process tt temp 27}]
        set diode [gaiter::ngspice::run $deck -name test-diode -expect {gm_s id_a}]
    }
    set from_gm [expr {[dict get $diode id_a] / ([dict get $diode gm_s] * 0.025865)}]
    expr {abs([dict get $slopes nn] / $from_gm - 1) < 0.03}
} -result 1

cleanupTests
