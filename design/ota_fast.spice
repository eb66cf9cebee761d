* pohlowpass fast OTA: folded cascode with switched-capacitor CMFB, for the second integrators

.subckt ota_fast inp inn outp outn cmc vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda vss

* Bias line gates. Each OTA has its own copy of the four lines behind these, so the kill
* pulls below can hold its gates at the rails without dragging the shared lines.
xgn1 vbn killb nb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 vbn kill nb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 vbcn killb ncb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 vbcn kill ncb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 vbp killb pb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp3 vbp kill pb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4 vbcp killb pcb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp4 vbcp kill pcb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kill pulls
xkn1 nb kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 ncb kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn3 cmc kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn4 outp kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn5 outn kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 pb killb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 pcb killb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair, short for less gate capacitance on the summing node. This OTA's offset is held
* by the first integrator's loop and never reaches the output.
xip1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip2 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip3 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip4 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin1 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin3 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin4 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* tail, 18 bias units (281 uA at tt), for slew in the transfer phase
xt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=81 l=1 ad=23.49 as=23.49 pd=162.58 ps=162.58
xt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=81 l=1 ad=23.49 as=23.49 pd=162.58 ps=162.58

* PMOS sources, 21 units a side, three more than the tail, so a cascode still carries about 4 uA when the
* pair is fully steered at ss_cold
xsp1 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsp2 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsp3 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsp4 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsp5 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsp6 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn1 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn2 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn3 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn4 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn5 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08
xsn6 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=131.25 l=0.75 ad=38.0625 as=38.0625 pd=263.08 ps=263.08

* PMOS cascodes, short for the fold-node pole
xcp1 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcp2 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcp3 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcp4 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcn1 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcn2 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcn3 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcn4 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* NMOS cascodes, at the bias unit's density as in the precision OTA
xnp1 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=162 l=0.75 ad=46.98 as=46.98 pd=324.58 ps=324.58
xnp2 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=162 l=0.75 ad=46.98 as=46.98 pd=324.58 ps=324.58
xnn1 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=162 l=0.75 ad=46.98 as=46.98 pd=324.58 ps=324.58
xnn2 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=162 l=0.75 ad=46.98 as=46.98 pd=324.58 ps=324.58

* NMOS sinks, 12 units a side, half on the bias line and half under CMFB control
xbp1 sp nb vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
xbn1 sn nb vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
xmp1 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
xmn1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58

* Differential load of 0.39 pF, switched in on p1 only. In that hold phase the feedback factor
* is near one and the load light, and the capacitor holds the phase margin above 60 deg. In p2,
* the transfer, it would only slow the settling. It is split in two halves of opposite sense.
xcd1 dp dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd2 dn dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xdn1 outp p1 dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 outp p1b dp vdda sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 ad=4.176 as=4.176 pd=29.38 ps=29.38
xdn2 outn p1 dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 outn p1b dn vdda sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 ad=4.176 as=4.176 pd=29.38 ps=29.38

* CMFB sense capacitors
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switched capacitors, charged to vcm - nb on p2 and laid across the sense capacitors on p1,
* so the transfer phase carries no CMFB load
xcsp bp tp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn bn tn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwn1 tp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp1 tp p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn2 tn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp2 tn p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn3 bp p2 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp3 bp p2b nb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn4 bn p2 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp4 bn p2b nb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn5 tp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp5 tp p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn6 tn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp6 tn p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn7 bp p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp7 bp p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn8 bn p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp8 bn p1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota_fast
