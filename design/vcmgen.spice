* pohlowpass common-mode reference

.subckt vcmgen pd pdb vcm vdda vss

* Supply switches. Their on-resistances (about 100 ohm each) are kept close so the
* divider stays centred within 0.5 mV at every corner.
XPS top pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=80 l=0.35
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
XNS bot pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* divider, eight matched 9 kohm segments
XRT1 top t1 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRT2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRT3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRT4 t3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=38
XRB4 vcm b3 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRB3 b3 b2 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRB2 b2 b1 vss sky130_fd_pr__res_high_po w=1.41 l=38
XRB1 b1 bot vss sky130_fd_pr__res_high_po w=1.41 l=38

* Decoupling, 5 pF. With the 18 kohm source resistance vcm settles to 0.1% in
* about 0.6 us after release.
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Power-down clamp. With both supply switches open the divider would float, so vcm
* and the whole string are held at vss.
XPD vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vcmgen
