* Wide-swing constant-gm bias with start-up

.subckt bias pd pdb vbn vbp vbcn vbcp vdda vss

* PMOS mirror, one unit (25/0.5) a branch
xp1 a1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp2 a2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xp3 a3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpc1 vbn vbcp a1 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpc2 vbp vbcp a2 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xpc3 vbcn vbcp a3 vdda sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Constant-gm core, 1:4 with the resistor under the wide device
xnc1 vbn vbcn n1 vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xnc2 vbp vbcn n2 vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn2a n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn2b n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn2c n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn2d n2 vbn nr vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xr nr vss vss sky130_fd_pr__res_high_po w=1 l=12

* Cascode gate levels
xn5 vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 vbcp vbcp vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc4 vbcp vbcn n4 vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.5 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
xn4 n4 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.25 l=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08

* Start-up
xs1 st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 st pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 vbp st vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down
xd1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 vbcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 vbp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5 vbcp pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
