* pohlowpass power-down gating

.subckt pdgate_inv a y vddd vss wn=0.6 wp=1.5
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
+ ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pdgate_inv

.subckt pdgate clk pd rst clkg en pda pdab rsta rstab vddd vss

* pd input
XPN pd pdn vddd vss pdgate_inv wn=0.6 wp=1.5
XPP pdn pdp vddd vss pdgate_inv wn=0.6 wp=1.5

* Clock gate. clk drives only the NMOS next to vss and the parallel PMOS, so with pd
* high the running clock moves no charge from vddd.
XGA clkgn pdn gmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGB gmid clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGC clkgn pdn vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGD clkgn clk vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XGO clkgn clkg vddd vss pdgate_inv wn=1 wp=2.5

* enables and kills
XEN pdp en vddd vss pdgate_inv wn=0.6 wp=1.5
XKA pdn pda vddd vss pdgate_inv wn=1 wp=2.5
XKB pdp pdab vddd vss pdgate_inv wn=1 wp=2.5

* Integrator reset. pd also closes the reset switches, whatever state the sequencer
* is in while the supplies ramp.
XRA rstn rst vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRB rstn pdp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XRC rmid pdp vddd vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRD rstn rst rmid vddd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRO rstn rsta vddd vss pdgate_inv wn=1 wp=2.5
XRI rstn rstp vddd vss pdgate_inv wn=0.6 wp=1.5
XRP rstp rstab vddd vss pdgate_inv wn=3 wp=7.5

.ends pdgate
