* pohlowpass wide-swing constant-gm bias

.subckt bias pd pdb vbn vbp vbcn vbcp vdda vss

* PMOS mirror, one 15 uA unit a branch; L 0.75 as in the OTA's sources
xp1 a1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xpc1 vbn vbcp a1 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp2 a2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xpc2 vbp vbcp a2 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp3 vbcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58

* Constant-gm core, 1:4 with the resistor under the wide side. The unit (9/1, 15 uA,
* gm 0.22 mS at tt) sets the overdrive of every OTA sink, 0.10 V at tt and 0.18 V at ff_hot.
xnc1 vbn vbcn n1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnc2 vbp vbcn n2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2a n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2b n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2c n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn2d n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xr nr vss vss sky130_fd_pr__res_high_po w=1 l=11.8

* Cascode gate levels. Both diodes are fed from uncascoded branches, so neither level
* can hold the core off. Their sizes leave each OTA sink and source about 0.1 V above
* its saturation voltage, which still gives +-0.35 V per side at ff, 125 C, 1.71 V.
xn5 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xp6 vbcp vbcp vdda vdda sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4 vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* Start-up. st stays high until both vbn and vbcn are up. Meanwhile it lifts vbn and
* pulls vbp and vbcp down, because any one of the three left at its rail holds the core off.
xs1 st vbn sm vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 sm vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 st pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 vdda st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 vbcp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pulls
xd1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5 vbcp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
