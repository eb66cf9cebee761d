* Folded-cascode fully differential OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda vss

* Bias isolation, so one OTA can be killed while the shared lines stay up
xtn1 vbn killb nb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 vbn kill nb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 vbcn killb ncb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 vbcn kill ncb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 vbp killb pb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 vbp kill pb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn4 vbcp killb pcb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp4 vbcp kill pcb vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kill pulls
xk1 nb kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2 ncb kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3 cmc kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4 outp kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5 outn kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk6 pb killb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk7 pcb killb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair, 200/0.5 per side
xi1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi2 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi3 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi4 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi5 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi6 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi7 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xi8 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* Tail, 16 bias units
xt1 tail nb vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xt2 tail nb vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* PMOS sources, 16 bias units per side
xps1 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps2 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps3 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps4 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps5 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps6 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps7 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps8 fp pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps9 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps10 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps11 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps12 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps13 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps14 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps15 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xps16 fn pb vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* PMOS cascodes, 8 bias units per side
xpc1 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc2 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc3 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc4 outp pcb fp vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc5 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc6 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc7 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpc8 outn pcb fn vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* NMOS cascodes, 8 bias units per side
xnc1 outp ncb sp vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xnc2 outn ncb sn vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58

* NMOS sources, half fixed and half under CMFB control
xns1 sp nb vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xns2 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xns3 sn nb vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xns4 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* CMFB sense caps
xcc1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB switched caps, charged to vcm - vbn on p1 and laid across the sense caps on p2
xcs1 bp tp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 bn tn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsa1 tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa2 tp p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa3 tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa4 tn p1b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa5 bp p1 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa6 bp p1b nb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa7 bn p1 nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa8 bn p1b nb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 tp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 tp p2b outp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb3 tn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb4 tn p2b outn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb5 bp p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb6 bp p2b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb7 bn p2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb8 bn p2b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
