* pohlowpass top cell

.subckt pohlowpass vinp vinn voutp voutn vcm clk pd hold4 hold3 hold2 hold1 hold0 ready vdda vddd vss

* clock, power-down and reset
xgate clk pd rst clkg en pda pdab rsta rstab vddd vss pdgate
xphases clkg en p1 p1b p1a p1ab p2 p2b p2a p2ab vddd vss clockgen
xseq clkg pd hold4 hold3 hold2 hold1 hold0 rst ready vddd vss sequencer

* references
xbias pda pdab vbn vbp vbcn vbcp vdda vss bias
xvcm pda pdab vcm vdda vss vcmgen

* signal path, each section inverting, so the cascade is non-inverting
xbq1 vinp vinn midp midn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab rsta rstab pda pdab
+ vbn vbp vbcn vbcp vdda vss biquad1
xbq2 midp midn voutp voutn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab rsta rstab pda pdab
+ vbn vbp vbcn vbcp vdda vss biquad2

* wire estimates for the phase and bias trunks across the macro
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp1a p1a vss 40f
cwp1ab p1ab vss 40f
cwp2a p2a vss 40f
cwp2ab p2ab vss 40f
cwvcm vcm vss 80f
.ends
