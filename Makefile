PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEM = xschem --rcfile xschem/xschemrc -n -s -q -x -r --tcl 'set undo_type memory; set lvs_netlist 1'
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all size netlist layout check-cutoff corners signoff test

all: size netlist layout check-cutoff signoff

size:
	bin/gaiter size cace/flicker_detector.yaml sizing/lpf.tcl

netlist: build/netlist/flicker_lpf.spice

build/netlist/flicker_lpf.spice: xschem/flicker_lpf.sch xschem/flicker_lpf.sym xschem/flicker_lpf_unit.sch xschem/flicker_lpf_unit.sym xschem/xschemrc
	mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlist -N flicker_lpf.spice xschem/flicker_lpf.sch
	grep -q '^\.subckt flicker_lpf ' $@

layout: build/layout/flicker_lpf.gds

build/layout/flicker_lpf.gds: layout/flicker_lpf.tcl build/netlist/flicker_lpf.spice
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && NETLIST=../netlist/flicker_lpf.spice $(MAGIC) ../../layout/flicker_lpf.tcl </dev/null
	test -s $@

check-cutoff: build/netlist/flicker_lpf.spice
	bin/gaiter check-cutoff cace/flicker_detector.yaml sizing/lpf.tcl

corners: layout
	signoff sim signoff/flicker_clock.toml lpf --corner tt,ss_cold,ff_hot,sf_cold,fs_hot,fs_cold

signoff: layout
	signoff run signoff/flicker_clock.toml

test:
	tclsh tests/run.tcl
	$(MAKE) size netlist layout check-cutoff
	signoff run signoff/flicker_clock.toml
