#!/usr/bin/env tclsh
# Types out xschem/flicker_divider.sch, the static master-slave flip-flop
# with qb fed back to its data input, and its symbol.
# gaiter size then writes the sizes that sizing/divider.tcl chooses.

# The master is open while clk is low and the slave while it is high, so
# q toggles on the rising edge of clk. Each latch keeps its node with an
# inverter and a feedback gate that conducts while its input gate is off.
set devices {
    invert_n         nfet_01v8 inverted    clk         vss         vss 0.42 0.5 1
    invert_p         pfet_01v8 inverted    clk         vdd         vdd 0.84 0.5 1
    buffer_n         nfet_01v8 buffered    inverted    vss         vss 0.42 0.5 1
    buffer_p         pfet_01v8 buffered    inverted    vdd         vdd 0.84 0.5 1
    master_pass_n    nfet_01v8 master_in   inverted    qb          vss 0.42 0.5 1
    master_pass_p    pfet_01v8 master_in   buffered    qb          vdd 0.84 0.5 1
    master_forward_n nfet_01v8 master_out  master_in   vss         vss 0.42 0.5 1
    master_forward_p pfet_01v8 master_out  master_in   vdd         vdd 0.84 0.5 1
    master_keep_n    nfet_01v8 master_back master_out  vss         vss 0.42 0.5 1
    master_keep_p    pfet_01v8 master_back master_out  vdd         vdd 0.84 0.5 1
    master_hold_n    nfet_01v8 master_in   buffered    master_back vss 0.42 0.5 1
    master_hold_p    pfet_01v8 master_in   inverted    master_back vdd 0.84 0.5 1
    slave_pass_n     nfet_01v8 slave_in    buffered    master_out  vss 0.42 0.5 1
    slave_pass_p     pfet_01v8 slave_in    inverted    master_out  vdd 0.84 0.5 1
    slave_forward_n  nfet_01v8 q           slave_in    vss         vss 0.42 0.5 1
    slave_forward_p  pfet_01v8 q           slave_in    vdd         vdd 0.84 0.5 1
    slave_keep_n     nfet_01v8 qb          q           vss         vss 0.42 0.5 1
    slave_keep_p     pfet_01v8 qb          q           vdd         vdd 0.84 0.5 1
    slave_hold_n     nfet_01v8 slave_in    inverted    qb          vss 0.42 0.5 1
    slave_hold_p     pfet_01v8 slave_in    buffered    qb          vdd 0.84 0.5 1
}
set ports {clk q qb vdd vss}

source [file join [file dirname [info script]] typing.tcl]
type_out [file join [file dirname [info script]] flicker_divider.sch] generate_flicker_divider.tcl $devices $ports
type_symbol [file join [file dirname [info script]] flicker_divider.sym] \
    {clk inout} {q inout qb inout vdd inout vss inout}
