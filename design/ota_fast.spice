* pohlowpass folded-cascode OTA with switched-capacitor CMFB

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

* input pair, nfet_01v8_lvt for tail headroom at ss_cold; 100 um^2 a side for 0.55 mV sigma

* tail, 14 bias units (219 uA at tt)

* PMOS sources, 13 units a side; L 0.75 matches the bias mirror and sets the gain,
* 366 um^2 a side keeps their share of the offset near 0.45 mV

* PMOS cascodes, short for the fold-node pole

* NMOS cascodes, wide for a low saturation voltage and L 0.75 for their output resistance.
* The bias unit's cascode runs at the same density, so vbcn leaves the sinks their margin.

* NMOS sinks, 6 units a side, half on the bias line and half under CMFB control

* Differential load of 0.39 pF (0.78 pF a side), for 60 deg in the hold phase of the
* lightest-loaded integrator, where the feedback factor is near one. It is split in two
* halves of opposite sense, so that each output carries half the bottom plate.

* CMFB sense capacitors
xip1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip2 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip3 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip4 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin1 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin3 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin4 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6
xt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6
xsp1 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsp2 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsp3 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsp4 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsp5 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsp6 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn1 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn2 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn3 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn4 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn5 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xsn6 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=106.25 l=0.75 ad=30.81 as=30.81 pd=213.1 ps=213.1
xcp1 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcp2 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcp3 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcp4 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcn1 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcn2 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcn3 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xcn4 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=49.0385 l=0.5 ad=14.22 as=14.22 pd=98.66 ps=98.66
xnp1 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=121.5 l=0.75 ad=35.23 as=35.23 pd=243.6 ps=243.6
xnp2 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=121.5 l=0.75 ad=35.23 as=35.23 pd=243.6 ps=243.6
xnn1 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=121.5 l=0.75 ad=35.23 as=35.23 pd=243.6 ps=243.6
xnn2 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=121.5 l=0.75 ad=35.23 as=35.23 pd=243.6 ps=243.6
xbp1 sp nb vss vss sky130_fd_pr__nfet_01v8 w=40.5 l=1 ad=11.74 as=11.74 pd=81.58 ps=81.58
xbn1 sn nb vss vss sky130_fd_pr__nfet_01v8 w=40.5 l=1 ad=11.74 as=11.74 pd=81.58 ps=81.58
xmp1 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=40.5 l=1 ad=11.74 as=11.74 pd=81.58 ps=81.58
xmn1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=40.5 l=1 ad=11.74 as=11.74 pd=81.58 ps=81.58
xcd1 dp dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcd2 dn dp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xdn1 outp p1 dp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 outp p1b dp vdda sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 ad=4.176 as=4.176 pd=29.38 ps=29.38
xdn2 outn p1 dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 outn p1b dn vdda sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 ad=4.176 as=4.176 pd=29.38 ps=29.38

xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switched capacitors, charged to vcm - nb on p1 and laid across the sense capacitors on p2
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
