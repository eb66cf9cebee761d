* pohlowpass signal switches

* Transmission gate, closed while on is high and onb low. The PMOS carries the switch
* around mid-rail at ss_cold, where the NMOS is barely on, so it sets the width: wp=36
* keeps the on-resistance near 490 ohm or less from 0.4 to 1.4 V there.
.subckt tgate a b on onb vss vdda wn=10 wp=36
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a onb b vdda sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate

* NMOS-only switch, for nodes that stay below about 0.6 V. At vcm its on-resistance
* at ss_cold runs into kilohms, so it is not used at mid-rail.
.subckt nswitch a b on vss wn=10
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nswitch
