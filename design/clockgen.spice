* pohlowpass four-phase non-overlapping clock generator

* Gates
.subckt clockgen_inv a y vddd vss wn=0.6 wp=1.5 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l}
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l={l}
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

* input a sits next to the output, input b next to vss
.subckt clockgen_nand2 a b y vddd vss wn=1 wp=1.5
XNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand2

.subckt clockgen_nand3 a b c y vddd vss wn=1.5 wp=1.5
XNA y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC y c vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand3

.subckt clockgen_nor2 a b y vddd vss wn=0.6 wp=3
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPB mid b vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPA y a mid vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nor2

* Slow buffer, four long-channel stages
.subckt clockgen_delay a y vddd vss l=0.8
X1 a d1 vddd vss clockgen_inv wn=0.42 wp=0.42 l={l}
X2 d1 d2 vddd vss clockgen_inv wn=0.42 wp=0.42 l={l}
X3 d2 d3 vddd vss clockgen_inv wn=0.42 wp=0.42 l={l}
X4 d3 y vddd vss clockgen_inv wn=0.42 wp=0.42 l={l}
.ends clockgen_delay

* Phase output stage. The inverse takes one stage more than the phase and drives the
* PMOS gates, about five times the load, so the two edges land together.
.subckt clockgen_driver x p pb vddd vss wn1=0.8 wp1=2 wn2=4 wp2=10
+ vn1=0.6 vp1=1.5 vn2=2.5 vp2=6 vn3=12 vp3=30
XP1 x xp vddd vss clockgen_inv wn={wn1} wp={wp1}
XP2 xp p vddd vss clockgen_inv wn={wn2} wp={wp2}
XB1 x xb1 vddd vss clockgen_inv wn={vn1} wp={vp1}
XB2 xb1 xb2 vddd vss clockgen_inv wn={vn2} wp={vp2}
XB3 xb2 pb vddd vss clockgen_inv wn={vn3} wp={vp3}
.ends clockgen_driver

.subckt clockgen clk en p1 p1b p1a p1ab p2 p2b p2a p2ab vddd vss

* clock input
XCN clk clkn vddd vss clockgen_inv wn=0.6 wp=1.5
XCP clkn clkp vddd vss clockgen_inv wn=0.6 wp=1.5

* Start-up latches. armed2 sets while clk is high and lets p2 run, armed1 follows it
* while clk is low and lets p1 run, so the first phases after en rises are whole. en low
* clears both at once.
XS2 en clkp set2 vddd vss clockgen_nand2
XQ2 set2 hold2 armed2 vddd vss clockgen_nand2
XH2 armed2 en hold2 vddd vss clockgen_nand2
XS1 armed2 clkn set1 vddd vss clockgen_nand2
XQ1 set1 hold1 armed1 vddd vss clockgen_nand2
XH1 armed1 en hold1 vddd vss clockgen_nand2

* phase 1 logic, active while clk is high
XG1 clkp armed1 done2 start1 vddd vss clockgen_nand3
XA1 start1 early1 vddd vss clockgen_inv wn=1 wp=2.5
XD1 start1 start1d vddd vss clockgen_delay
XM1 start1 start1d late1 vddd vss clockgen_nand2 wn=1.5 wp=2

* phase 2 logic, active while clk is low
XG2 clkn armed2 done1 start2 vddd vss clockgen_nand3
XA2 start2 early2 vddd vss clockgen_inv wn=1 wp=2.5
XD2 start2 start2d vddd vss clockgen_delay
XM2 start2 start2d late2 vddd vss clockgen_nand2 wn=1.5 wp=2

* drivers
XO1 late1 p1 p1b vddd vss clockgen_driver
XO1A early1 p1a p1ab vddd vss clockgen_driver
XO2 late2 p2 p2b vddd vss clockgen_driver
XO2A early2 p2a p2ab vddd vss clockgen_driver

* Non-overlap. Each side waits until the other's late phase is low and its inverse high,
* as seen at the driver outputs, then a slow buffer adds the margin.
XI1 p1b p1bn vddd vss clockgen_inv wn=0.42 wp=0.42
XF1 p1 p1bn off1 vddd vss clockgen_nor2
XW1 off1 done1 vddd vss clockgen_delay
XI2 p2b p2bn vddd vss clockgen_inv wn=0.42 wp=0.42
XF2 p2 p2bn off2 vddd vss clockgen_nor2
XW2 off2 done2 vddd vss clockgen_delay

.ends clockgen
