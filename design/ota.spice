* pohlowpass precision OTA: folded cascode with switched-capacitor CMFB, for the first integrators

.subckt ota inp inn outp outn cmc vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda vss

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

* Input pair, nfet_01v8_lvt for tail headroom at ss_cold. Only this OTA's offset reaches the
* section's output (twice), so it takes the area: 200 um^2 a side for 0.39 mV sigma.
xip1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip2 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip3 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip4 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip5 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip6 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip7 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xip8 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin1 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin3 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin4 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin5 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin6 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin7 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xin8 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* tail, 10 bias units (156 uA at tt)
xt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
xt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58

* PMOS sources, 12 units a side, two more than the tail, so a cascode still carries about 6 uA when the
* pair is fully steered at ss_cold; L 0.75 matches the bias mirror and sets the gain
xsp1 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsp2 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsp3 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsp4 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsn1 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsn2 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsn3 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58
xsn4 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=112.5 l=0.75 ad=32.625 as=32.625 pd=225.58 ps=225.58

* PMOS cascodes, short for the fold-node pole
xcp1 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=69 l=0.5 ad=20.01 as=20.01 pd=138.58 ps=138.58
xcp2 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=69 l=0.5 ad=20.01 as=20.01 pd=138.58 ps=138.58
xcn1 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=69 l=0.5 ad=20.01 as=20.01 pd=138.58 ps=138.58
xcn2 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=69 l=0.5 ad=20.01 as=20.01 pd=138.58 ps=138.58

* NMOS cascodes, wide for a low saturation voltage and L 0.75 for their output resistance.
* The bias unit's cascode runs at the same density, so vbcn leaves the sinks their margin.
xnp1 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=189 l=0.75 ad=54.81 as=54.81 pd=378.58 ps=378.58
xnn1 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=189 l=0.75 ad=54.81 as=54.81 pd=378.58 ps=378.58

* NMOS sinks, 7 units a side, half on the bias line and half under CMFB control
xbp1 sp nb vss vss sky130_fd_pr__nfet_01v8 w=31.5 l=1 ad=9.135 as=9.135 pd=63.58 ps=63.58
xbn1 sn nb vss vss sky130_fd_pr__nfet_01v8 w=31.5 l=1 ad=9.135 as=9.135 pd=63.58 ps=63.58
xmp1 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=31.5 l=1 ad=9.135 as=9.135 pd=63.58 ps=63.58
xmn1 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=31.5 l=1 ad=9.135 as=9.135 pd=63.58 ps=63.58

* CMFB sense capacitors
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switched capacitors, charged to vcm - nb on p2 and laid across the sense capacitors on p1.
* p2 is the phase in which this OTA charges K3 of the second integrator, so it carries no CMFB load then.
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

.ends ota
