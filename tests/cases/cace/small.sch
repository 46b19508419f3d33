v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value=".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.param width=CACE\{width\}
.include CACE\{DUT_path\}
.option gmin=1e-15

vdd vdd 0 dc CACE\{vdd\}
bhalf half 0 v = \{vdd / 2\}
xload half 0 load w=CACE\{width\}

.control
op
let out_v = v(half)
let load_ua = -i(vdd) * 1e6
echo \\\"divider \\\\ done\\\"
print out_v load_ua
echo $&out_v $&load_ua > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
