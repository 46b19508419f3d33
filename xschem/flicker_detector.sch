v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate_flicker_detector.tcl.} -300 -300 0 0 0.3 0.3 {}
C {flicker_bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -70.0 -40.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -70.0 40.0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70.0 -40.0 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 70.0 -20.0 0 1 {name=l4 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 70.0 0.0 0 1 {name=l5 sig_type=std_logic lab=start}
C {flicker_lpf.sym} 300 0 0 0 {name=xfilters}
C {devices/lab_pin.sym} 230.0 -40.0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 370.0 -40.0 0 1 {name=l7 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 370.0 -20.0 0 1 {name=l8 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 230.0 0.0 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 230.0 20.0 0 0 {name=l10 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 230.0 40.0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {flicker_comparator.sym} 600 0 0 0 {name=xcomparator}
C {devices/lab_pin.sym} 530.0 -40.0 0 0 {name=l12 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 530.0 -20.0 0 0 {name=l13 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 670.0 -40.0 0 1 {name=l14 sig_type=std_logic lab=compared}
C {devices/lab_pin.sym} 670.0 -20.0 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 670.0 0.0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670.0 20.0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {flicker_schmitt.sym} 900 0 0 0 {name=xschmitt}
C {devices/lab_pin.sym} 830.0 -30.0 0 0 {name=l18 sig_type=std_logic lab=compared}
C {devices/lab_pin.sym} 970.0 -30.0 0 1 {name=l19 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 970.0 -10.0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970.0 10.0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {flicker_divider.sym} 1200 0 0 0 {name=xdivider}
C {devices/lab_pin.sym} 1130.0 -40.0 0 0 {name=l22 sig_type=std_logic lab=square}
C {devices/lab_pin.sym} 1270.0 -40.0 0 1 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1270.0 -20.0 0 1 {name=l24 sig_type=std_logic lab=inverse}
C {devices/lab_pin.sym} 1270.0 0.0 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270.0 20.0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=clk}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
