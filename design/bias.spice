* pohlowpass wide-swing constant-gm bias

* Core without the start-up, so that the start-up testbench can run it alone as the reference
.subckt bias_core pd pdb vbn vbp vbcn vbcp vdda vss

* PMOS mirror, one 15 uA unit a branch; L 0.75 as in the OTA's sources
xp1 a1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xpc1 vbn vbcp a1 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp2 a2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xpc2 vbp vbcp a2 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp3 vbcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58

* Constant-gm core, 1:4 with the resistor under the wide side. The unit (9/1, 15 uA,
* gm 0.22 mS at tt) sets the overdrive of every OTA sink, 0.12 V at tt and 0.18 V at ss, 125 C.
* The cascodes run at the density of the OTA's NMOS cascodes, so the unit sees the sinks' Vds.
xnc1 vbn vbcn n1 vss sky130_fd_pr__nfet_01v8 w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58
xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnc2 vbp vbcn n2 vss sky130_fd_pr__nfet_01v8 w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58
xn2a n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2b n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2c n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2d n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* 4.2 kohm at tt, at one of the kit's drawn widths
xr nr vss vss sky130_fd_pr__res_high_po w=1.41 l=17.1

* Cascode gate levels. Both diodes are fed from uncascoded branches, so neither level
* can hold the core off. Their sizes leave each OTA sink and source 0.05 to 0.1 V above
* its saturation voltage, the least at ss_cold and the most hot, which still gives
* +-0.375 V per side at ss, 125 C, 1.71 V, where the overdrives are largest.
xn5 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 vbcp vbcp vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn4 vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* power-down pulls
xd1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5 vbcp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_core

* Start-up. st stays high until both vbn and vbcn are up. Meanwhile it lifts vbn and
* pulls vbp and vbcp down, because any one of the three left at its rail holds the core off.
.subckt bias_startup pd vbn vbp vbcn vbcp vdda vss

* Pull-down of st, a bias unit on vbn. It sinks 10 uA or more once the core runs, against
* at most 0.8 uA from the pull-up (ff, -40 C, 1.89 V), so st rests within tens of mV of vss.
xs1 st vbn sm vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xs4 sm vbcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2 st pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick
xs3 vdda st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 vbcp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull
xd3 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_startup

.subckt bias pd pdb vbn vbp vbcn vbcp vdda vss
xcore pd pdb vbn vbp vbcn vbcp vdda vss bias_core
xstart pd vbn vbp vbcn vbcp vdda vss bias_startup
.ends bias
