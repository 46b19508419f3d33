PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x -r --tcl 'set undo_type memory; set lvs_netlist 1'
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.SECONDEXPANSION:
.PHONY: all size netlist layout check-cutoff check-bias check-comparator check-schmitt check-divider check-cace corners mismatch signoff test

all: size netlist layout check-cutoff check-bias check-comparator check-schmitt check-divider signoff

size:
	bin/gaiter size cace/flicker_detector.yaml sizing/lpf.tcl
	bin/gaiter size cace/flicker_detector.yaml sizing/bias.tcl
	bin/gaiter size cace/flicker_detector.yaml sizing/comparator.tcl
	bin/gaiter size cace/flicker_detector.yaml sizing/schmitt.tcl
	$(MAKE) build/netlist/flicker_schmitt.spice
	bin/gaiter size cace/flicker_detector.yaml sizing/divider.tcl

netlist: build/netlist/flicker_lpf.spice build/netlist/flicker_bias.spice \
    build/netlist/flicker_comparator.spice build/netlist/flicker_schmitt.spice \
    build/netlist/flicker_divider.spice build/netlist/flicker_detector.spice

build/netlist/flicker_lpf.spice: xschem/flicker_lpf.sch xschem/flicker_lpf.sym xschem/flicker_lpf_unit.sch xschem/flicker_lpf_unit.sym xschem/xschemrc
build/netlist/flicker_bias.spice: xschem/flicker_bias.sch xschem/flicker_bias.sym xschem/xschemrc
build/netlist/flicker_comparator.spice: xschem/flicker_comparator.sch xschem/flicker_comparator.sym xschem/xschemrc
build/netlist/flicker_schmitt.spice: xschem/flicker_schmitt.sch xschem/flicker_schmitt.sym xschem/xschemrc
build/netlist/flicker_divider.spice: xschem/flicker_divider.sch xschem/flicker_divider.sym xschem/xschemrc
build/netlist/flicker_detector.spice: xschem/flicker_detector.sch xschem/flicker_detector.sym \
    xschem/flicker_bias.sch xschem/flicker_lpf.sch xschem/flicker_lpf_unit.sch xschem/flicker_comparator.sch \
    xschem/flicker_schmitt.sch xschem/flicker_divider.sch $(wildcard xschem/*.sym) xschem/xschemrc

build/netlist/%.spice:
	mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice xschem/$*.sch
	grep -q '^\.subckt $* ' $@

layout: build/layout/flicker_lpf/flicker_lpf.gds build/layout/flicker_bias/flicker_bias.gds \
    build/layout/flicker_comparator/flicker_comparator.gds build/layout/flicker_schmitt/flicker_schmitt.gds \
    build/layout/flicker_divider/flicker_divider.gds

build/layout/%.gds: layout/$$(*F).tcl layout/drawing.tcl layout/fingers.tcl build/netlist/$$(*F).spice
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && NETLIST=../../netlist/$(*F).spice $(MAGIC) ../../../layout/$(*F).tcl </dev/null
	test -s $@

check-cutoff: build/netlist/flicker_lpf.spice build/netlist/flicker_bias.spice
	bin/gaiter check-cutoff cace/flicker_detector.yaml sizing/lpf.tcl

check-bias: build/netlist/flicker_lpf.spice build/netlist/flicker_bias.spice
	bin/gaiter check cace/flicker_detector.yaml sizing/bias.tcl

check-comparator: netlist
	bin/gaiter check cace/flicker_detector.yaml sizing/comparator.tcl

check-schmitt: build/netlist/flicker_schmitt.spice
	bin/gaiter check cace/flicker_detector.yaml sizing/schmitt.tcl

check-divider: build/netlist/flicker_schmitt.spice build/netlist/flicker_divider.spice
	bin/gaiter check cace/flicker_detector.yaml sizing/divider.tcl

check-cace: build/netlist/flicker_lpf.spice build/netlist/flicker_bias.spice
	bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff -j 2 --out build/gaiter/run/plain
	bin/gaiter run cace/flicker_detector.yaml lpf_fast_cutoff -j 2 --backend cace --out build/gaiter/run/cace
	bin/compare-backends build/gaiter/run/plain/results.json build/gaiter/run/cace/results.json \
	    lpf_fast_cutoff fc_fast_hz 0.001

corners: layout
	signoff sim signoff/flicker_clock.toml lpf --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml bias --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml bias_start --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold \
	    --at phase=0,45,90,135,180,225,270,315
	signoff sim signoff/flicker_clock.toml comparator --samples 0 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml schmitt --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml chain --samples 0 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml divider --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold
	signoff sim signoff/flicker_clock.toml clock --schematic --samples 0 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold

mismatch: layout
	signoff sim signoff/flicker_clock.toml lpf --corner tt --samples 30
	bin/mismatch

signoff: layout
	signoff run signoff/flicker_clock.toml

test:
	tclsh tests/run.tcl
	$(MAKE) size netlist layout check-cutoff check-bias check-comparator check-schmitt check-divider check-cace mismatch
	signoff run signoff/flicker_clock.toml
