#!/usr/bin/env tclsh
# Types out xschem/flicker_bias.sch, a regular schematic of 51 devices.
# gaiter size then writes the sizes that sizing/bias.tcl chooses.

set devices {
    mirror_a    pfet_01v8_lvt ngate  pgate  vdd    vdd  1    20 1
    mirror_b    pfet_01v8_lvt pgate  pgate  vdd    vdd  1    20 1
    mirror_c    pfet_01v8_lvt cgate  pgate  vdd    vdd  1    20 1
    diode       nfet_01v8     ngate  ngate  vss    vss  2    20 1
    pair        nfet_01v8     pgate  ngate  source vss  16   20 8
    kick_sense  nfet_01v8     kick   ngate  vss    vss  2    20 1
    kick_cap    pfet_01v8     kick   vdd    kick   kick 5    5  1
    kick        nfet_01v8     pgate  kick   vss    vss  0.42 4  1
    copy        pfet_01v8_lvt ndivide pgate vdd    vdd  1    20 1
    ndivide     nfet_01v8     ndivide ndivide vss  vss  16   4  8
    ndivide_out nfet_01v8     pdivide ndivide vss  vss  2    4  1
    pdivide     pfet_01v8     pdivide pdivide vdd  vdd  8    20 8
    pdivide_out pfet_01v8     nbias  pdivide vdd   vdd  1    20 1
    nbias_diode nfet_01v8     nbias  nbias  vss    vss  2    4  1
    nbias_boost nfet_01v8     boost_drain nbias vss vss 18  4  9
    boost_switch nfet_01v8    nbias  boost_n boost_drain vss 0.42 4 1
    pbias_copy  nfet_01v8     pbias  ngate  vss    vss  2    20 1
    pbias_diode pfet_01v8_lvt pbias  pbias  vdd    vdd  1    20 1
    timer_source pfet_01v8    timer  pdivide vdd   vdd  1    20 1
    timer_cap   pfet_01v8     vss    timer  vss    vss  9    20 1
    boost_detect nfet_01v8    boost_sense timer vss vss 8   4  1
    boost_load  pfet_01v8     boost_sense pdivide vdd vdd 1  20 1
    release_detect nfet_01v8  start  timer  vss    vss  0.42 8  1
    release_load pfet_01v8    start  pdivide vdd   vdd  1    20 1
    invert_n    nfet_01v8     boost_n boost_sense vss vss 0.42 4 1
    invert_p    pfet_01v8     boost_n boost_sense vdd vdd 0.42 4 1
}

# series stacks on cgate: the triode stack from source to vss, the
# saturated one from cgate to vss
proc stack {name count top} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        set drain [expr {$index == 0 ? $top : "${name}_$index"}]
        set source [expr {$index == $count - 1 ? "vss" : "${name}_[expr {$index + 1}]"}]
        lappend lines ${name}_$index nfet_01v8 $drain cgate $source vss 0.5 20 1
    }
    return $lines
}
lappend devices {*}[stack triode 10 source] {*}[stack control 15 cgate]

set ports {vdd vss nbias pbias start}

source [file join [file dirname [info script]] typing.tcl]
type_out [file join [file dirname [info script]] flicker_bias.sch] generate_flicker_bias.tcl $devices $ports
