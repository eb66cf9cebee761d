OTA loop gain of each integrator in its own section's capacitor networks, both phases

.include design/capbanks.spice
.include benches/stability_common.spice

* probe and inject select the voltage and current runs
.param probe=0 inject=0

* loop break beside the OTA under test, which each loop places
* A series voltage (voltage run) and a shunt current (current run) sit between the summing node and the
* OTA input, and the two runs are combined as in Middlebrook's method. Both sides are probed in opposite
* senses and the loop is read from the differences of the two sides: one side's ratio alone takes in the
* common-mode loop wherever the amplifier is not exactly symmetric, as a drawn one is not, and then its
* phase wraps below 100 kHz. The CMFB capacitors and the summing nodes hold no DC level, so the OTA gets
* the level that its switched capacitors settle to (cmc = vbn + output common mode - vcm) and unity DC
* feedback, both through 10 Mohm, which is open well below the unity-gain frequency. With 1 Gohm the operating point can settle on a false solution at
* ss_cold. The DC feedback returns on the summing-node side of the break, so that the measured loop
* includes it and starts near 0 degrees.
.subckt looped gp gn ip in op on cmc vcm vbn
ecm cm 0 vol='max(0, min({vdd}, v(vbn) + (v(op) + v(on))/2 - v(vcm)))'
rcm cm cmc 10meg
rdcp op gp 10meg
rdcn on gn 10meg
vprobep gp ip dc 0 ac {probe}
vproben gn in dc 0 ac {-probe}
iprobep 0 ip dc 0 ac {inject}
iproben 0 in dc 0 ac {-inject}
.nodeset v(op)={vdd/2} v(on)={vdd/2}
.ends

* One side of each network, as the section's core connects it in one phase. A closed switch has its gate
* at vddd, an open one at 0, and the reset switches are open. Nodes that another amplifier, the section
* input or a closed switch to vcm holds are taken as vcm. The capacitor banks are placed by each loop.

* first OTA, transfer on p1: K1 and K2 dump into the summing node
.subckt first_transfer g o t b1 b2 vcm vddd vdda
+ ws12=0 ws3=0 wt12=0 wreset=0 cg=0 co=0 ct=0 cb1=0 cb2=0
xreset g o 0 vddd 0 vdda tgate wn={wreset} wp={3.6*wreset}
xt12g t g vddd 0 0 vdda tgate wn={wt12} wp={3.6*wt12}
xt12c t vcm 0 vddd 0 vdda tgate wn={wt12} wp={3.6*wt12}
xr1 b1 vcm vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xs1 b1 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
xr2 b2 vcm vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xs2 b2 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
xs3 vcm o 0 vddd 0 vdda tgate wn={ws3} wp={3.6*ws3}
cwg g 0 {cg}
cwo o 0 {co}
cwt t 0 {ct}
cwb1 b1 0 {cb1}
cwb2 b2 0 {cb2}
.ends

* first OTA, hold on p2: K3 samples the output into the second summing node
.subckt first_hold g o b3 t34 b4 vcm vddd vdda
+ ws3=0 ws4=0 wt12=0 wt34=0 wreset=0 cg=0 co=0 cb3=0 ct=0 cb4=0
xreset g o 0 vddd 0 vdda tgate wn={wreset} wp={3.6*wreset}
xt12g vcm g 0 vddd 0 vdda tgate wn={wt12} wp={3.6*wt12}
xs3 b3 o vddd 0 0 vdda tgate wn={ws3} wp={3.6*ws3}
xr3 b3 vcm 0 vddd 0 vdda tgate wn={ws3} wp={3.6*ws3}
xt34c t34 vcm 0 vddd 0 vdda tgate wn={wt34} wp={3.6*wt34}
xt34g t34 vcm vddd 0 0 vdda tgate wn={wt34} wp={3.6*wt34}
xs4 b4 vcm vddd 0 0 vdda tgate wn={ws4} wp={3.6*ws4}
xr4 b4 vcm 0 vddd 0 vdda tgate wn={ws4} wp={3.6*ws4}
cwg g 0 {cg}
cwo o 0 {co}
cwb3 b3 0 {cb3}
cwt t34 0 {ct}
cwb4 b4 0 {cb4}
.ends

* second OTA, transfer on p2: K3 and K4 dump into the summing node, K4 and the other side's K2 sample the output
.subckt second_transfer g o t34 b3 b4 t12 b1 b2 vcm vddd vdda
+ ws12=0 ws3=0 ws4=0 wt12=0 wt34=0 wreset=0 cg=0 co=0 ct34=0 cb3=0 cb4=0 ct12=0 cb1=0 cb2=0
xreset g o 0 vddd 0 vdda tgate wn={wreset} wp={3.6*wreset}
xt34c t34 vcm 0 vddd 0 vdda tgate wn={wt34} wp={3.6*wt34}
xt34g t34 g vddd 0 0 vdda tgate wn={wt34} wp={3.6*wt34}
xs3 b3 vcm vddd 0 0 vdda tgate wn={ws3} wp={3.6*ws3}
xr3 b3 vcm 0 vddd 0 vdda tgate wn={ws3} wp={3.6*ws3}
xs4 b4 o vddd 0 0 vdda tgate wn={ws4} wp={3.6*ws4}
xr4 b4 vcm 0 vddd 0 vdda tgate wn={ws4} wp={3.6*ws4}
xs2 b2 o vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xr2 b2 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
xt12c t12 vcm vddd 0 0 vdda tgate wn={wt12} wp={3.6*wt12}
xt12g t12 vcm 0 vddd 0 vdda tgate wn={wt12} wp={3.6*wt12}
xs1 b1 vcm vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xr1 b1 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
cwg g 0 {cg}
cwo o 0 {co}
cwt34 t34 0 {ct34}
cwb3 b3 0 {cb3}
cwb4 b4 0 {cb4}
cwt12 t12 0 {ct12}
cwb1 b1 0 {cb1}
cwb2 b2 0 {cb2}
.ends

* second OTA, hold on p1: the output carries only open switches
.subckt second_hold g o vcm vddd vdda
+ ws12=0 ws4=0 wt34=0 wreset=0 cg=0 co=0
xreset g o 0 vddd 0 vdda tgate wn={wreset} wp={3.6*wreset}
xt34g vcm g 0 vddd 0 vdda tgate wn={wt34} wp={3.6*wt34}
xs4 vcm o 0 vddd 0 vdda tgate wn={ws4} wp={3.6*ws4}
xs2 vcm o 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
cwg g 0 {cg}
cwo o 0 {co}
.ends

* biquad2's K1 sampling biquad1's output on p2, with K2 on the same top plate
.subckt next_sample o t12 b1 b2 vcm vddd vdda
+ ws12=0 wt12=0 ct12=0 cb1=0 cb2=0
xs1 b1 o vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xr1 b1 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
xt12c t12 vcm vddd 0 0 vdda tgate wn={wt12} wp={3.6*wt12}
xt12g t12 vcm 0 vddd 0 vdda tgate wn={wt12} wp={3.6*wt12}
xs2 b2 vcm vddd 0 0 vdda tgate wn={ws12} wp={3.6*ws12}
xr2 b2 vcm 0 vddd 0 vdda tgate wn={ws12} wp={3.6*ws12}
cwt12 t12 0 {ct12}
cwb1 b1 0 {cb1}
cwb2 b2 0 {cb2}
.ends

* Eight loops, each with the switch widths and banks of its own section, the first OTA of each section
* on ota and the second on ota_fast. biquad1's wiring comes from its extraction: its couplings from a p
* net to an n net sit between the two nodes in bq1_wiring, and the rest is lumped to ground. A net that a
* loop takes as vcm gets its couplings at vcm. biquad2's wiring is the estimate of its schematic. The CMFB
* inside each OTA sits in the loop's own phase.
.include benches/stability_wiring.spice

.subckt bq1_ota1_transfer vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm vddd 0 0 vddd 0 vddd vbn vbp vbcn vbcp vdda 0 ota
xsidep gp op tp b1p b2p vcm vddd vdda first_transfer
+ ws12=4 ws3=10 wt12=8 wreset=2 cg={bq1_wire_g1} co={bq1_wire_v1} ct={bq1_wire_t12} cb1={bq1_wire_b1}
+ cb2={bq1_wire_b2}
xsiden gn on tn b1n b2n vcm vddd vdda first_transfer
+ ws12=4 ws3=10 wt12=8 wreset=2 cg={bq1_wire_g1} co={bq1_wire_v1} ct={bq1_wire_t12} cb1={bq1_wire_b1}
+ cb2={bq1_wire_b2}
xcap gp op cu23
xcan gn on cu23
xk1p tp b1p cu3
xk2p tp b2p cu3
xk1n tn b1n cu3
xk2n tn b2n cu3
xwiring tp tn b1p b1n b2p b2n gp gn op on vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm bq1_wiring
.ends

.subckt bq1_ota1_hold vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm 0 vddd vddd 0 0 vddd vbn vbp vbcn vbcp vdda 0 ota
xsidep gp op b3p t34p b4p vcm vddd vdda first_hold
+ ws3=10 ws4=8 wt12=8 wt34=20 wreset=2 cg={bq1_wire_g1} co={bq1_wire_v1} cb3={bq1_wire_b3} ct={bq1_wire_t34}
+ cb4={bq1_wire_b4}
xsiden gn on b3n t34n b4n vcm vddd vdda first_hold
+ ws3=10 ws4=8 wt12=8 wt34=20 wreset=2 cg={bq1_wire_g1} co={bq1_wire_v1} cb3={bq1_wire_b3} ct={bq1_wire_t34}
+ cb4={bq1_wire_b4}
xcap gp op cu23
xcan gn on cu23
xk3p t34p b3p cu9
xk4p t34p b4p cu7
xk3n t34n b3n cu9
xk4n t34n b4n cu7
xwiring vcm vcm vcm vcm vcm vcm gp gn op on t34p t34n b3p b3n b4p b4n vcm vcm vcm vcm bq1_wiring
.ends

.subckt bq1_ota2_transfer vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm 0 vddd vddd 0 0 vddd vbn vbp vbcn vbcp vdda 0 ota_fast
xsidep gp op t34p b3p b4p t12p b1p b2p vcm vddd vdda second_transfer
+ ws12=4 ws3=10 ws4=8 wt12=8 wt34=20 wreset=2 cg={bq1_wire_g2} co={bq1_wire_out} ct34={bq1_wire_t34}
+ cb3={bq1_wire_b3} cb4={bq1_wire_b4} ct12={bq1_wire_t12} cb1={bq1_wire_b1} cb2={bq1_wire_b2}
xsiden gn on t34n b3n b4n t12n b1n b2n vcm vddd vdda second_transfer
+ ws12=4 ws3=10 ws4=8 wt12=8 wt34=20 wreset=2 cg={bq1_wire_g2} co={bq1_wire_out} ct34={bq1_wire_t34}
+ cb3={bq1_wire_b3} cb4={bq1_wire_b4} ct12={bq1_wire_t12} cb1={bq1_wire_b1} cb2={bq1_wire_b2}
xcbp gp op cu9
xcbn gn on cu9
xk3p t34p b3p cu9
xk4p t34p b4p cu7
xk3n t34n b3n cu9
xk4n t34n b4n cu7
xk1p t12p b1p cu3
xk2p t12p b2p cu3
xk1n t12n b1n cu3
xk2n t12n b2n cu3
xnextp op nt12p nb1p nb2p vcm vddd vdda next_sample ws12=5 wt12=10 ct12=16f cb1=24f cb2=24f
xnextn on nt12n nb1n nb2n vcm vddd vdda next_sample ws12=5 wt12=10 ct12=16f cb1=24f cb2=24f
xnk1p nt12p nb1p cu4
xnk2p nt12p nb2p cu4
xnk1n nt12n nb1n cu4
xnk2n nt12n nb2n cu4
xwiring t12p t12n b1p b1n b2p b2n vcm vcm vcm vcm t34p t34n b3p b3n b4p b4n gp gn op on bq1_wiring
.ends

.subckt bq1_ota2_hold vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm vddd 0 0 vddd 0 vddd vbn vbp vbcn vbcp vdda 0 ota_fast
xsidep gp op vcm vddd vdda second_hold ws12=4 ws4=8 wt34=20 wreset=2
+ cg={bq1_wire_g2} co={bq1_wire_out}
xsiden gn on vcm vddd vdda second_hold ws12=4 ws4=8 wt34=20 wreset=2
+ cg={bq1_wire_g2} co={bq1_wire_out}
xcbp gp op cu9
xcbn gn on cu9
xns1p vcm op 0 vddd 0 vdda tgate wn=5 wp=18
xns1n vcm on 0 vddd 0 vdda tgate wn=5 wp=18
xwiring vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm gp gn op on bq1_wiring
.ends

.subckt bq2_ota1_transfer vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm vddd 0 0 vddd 0 vddd vbn vbp vbcn vbcp vdda 0 ota
xsidep gp op tp b1p b2p vcm vddd vdda first_transfer
+ ws12=5 ws3=12 wt12=10 wreset=2 cg=34f co=102f ct=16f cb1=24f cb2=24f
xsiden gn on tn b1n b2n vcm vddd vdda first_transfer
+ ws12=5 ws3=12 wt12=10 wreset=2 cg=34f co=102f ct=16f cb1=24f cb2=24f
xcap gp op cu17
xcan gn on cu17
xk1p tp b1p cu4
xk2p tp b2p cu4
xk1n tn b1n cu4
xk2n tn b2n cu4
.ends

.subckt bq2_ota1_hold vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm 0 vddd vddd 0 0 vddd vbn vbp vbcn vbcp vdda 0 ota
xsidep gp op b3p t34p b4p vcm vddd vdda first_hold
+ ws3=12 ws4=8 wt12=10 wt34=24 wreset=2 cg=34f co=102f cb3=72f ct=38f cb4=42f
xsiden gn on b3n t34n b4n vcm vddd vdda first_hold
+ ws3=12 ws4=8 wt12=10 wt34=24 wreset=2 cg=34f co=102f cb3=72f ct=38f cb4=42f
xcap gp op cu17
xcan gn on cu17
xk3p t34p b3p cu12
xk4p t34p b4p cu7
xk3n t34n b3n cu12
xk4n t34n b4n cu7
.ends

.subckt bq2_ota2_transfer vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm 0 vddd vddd 0 0 vddd vbn vbp vbcn vbcp vdda 0 ota_fast
xsidep gp op t34p b3p b4p t12p b1p b2p vcm vddd vdda second_transfer
+ ws12=5 ws3=12 ws4=8 wt12=10 wt34=24 wreset=2 cg=52f co=156f ct34=38f cb3=72f cb4=42f ct12=16f cb1=24f cb2=24f
xsiden gn on t34n b3n b4n t12n b1n b2n vcm vddd vdda second_transfer
+ ws12=5 ws3=12 ws4=8 wt12=10 wt34=24 wreset=2 cg=52f co=156f ct34=38f cb3=72f cb4=42f ct12=16f cb1=24f cb2=24f
xcbp gp op cu26
xcbn gn on cu26
xk3p t34p b3p cu12
xk4p t34p b4p cu7
xk3n t34n b3n cu12
xk4n t34n b4n cu7
xk1p t12p b1p cu4
xk2p t12p b2p cu4
xk1n t12n b1n cu4
xk2n t12n b2n cu4
xloadp op 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn on 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends

.subckt bq2_ota2_hold vcm vbn vbp vbcn vbcp vdda vddd
xamp gp gn ip in op on cmc vcm vbn looped
xota in ip op on cmc vcm vddd 0 0 vddd 0 vddd vbn vbp vbcn vbcp vdda 0 ota_fast
xsidep gp op vcm vddd vdda second_hold ws12=5 ws4=8 wt34=24 wreset=2 cg=52f co=156f
xsiden gn on vcm vddd vdda second_hold ws12=5 ws4=8 wt34=24 wreset=2 cg=52f co=156f
xcbp gp op cu26
xcbn gn on cu26
xloadp op 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn on 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
.ends

xbq1_ota1_transfer vcm vbn vbp vbcn vbcp vdda vddd bq1_ota1_transfer
xbq1_ota1_hold vcm vbn vbp vbcn vbcp vdda vddd bq1_ota1_hold
xbq1_ota2_transfer vcm vbn vbp vbcn vbcp vdda vddd bq1_ota2_transfer
xbq1_ota2_hold vcm vbn vbp vbcn vbcp vdda vddd bq1_ota2_hold
xbq2_ota1_transfer vcm vbn vbp vbcn vbcp vdda vddd bq2_ota1_transfer
xbq2_ota1_hold vcm vbn vbp vbcn vbcp vdda vddd bq2_ota1_hold
xbq2_ota2_transfer vcm vbn vbp vbcn vbcp vdda vddd bq2_ota2_transfer
xbq2_ota2_hold vcm vbn vbp vbcn vbcp vdda vddd bq2_ota2_hold

.options klu

.control
set wr_singlescale
set wr_vecnames

* voltage run
alterparam probe=1
reset
ac dec 40 10k 3G
set voltage_plot = $curplot
foreach loop bq1_ota1_transfer bq1_ota1_hold bq1_ota2_transfer bq1_ota2_hold bq2_ota1_transfer bq2_ota1_hold bq2_ota2_transfer bq2_ota2_hold
  let tv_{$loop} = -(v(x{$loop}.gp) - v(x{$loop}.gn))/(v(x{$loop}.ip) - v(x{$loop}.in))
end

* current run
alterparam probe=0
alterparam inject=1
reset
ac dec 40 10k 3G
foreach loop bq1_ota1_transfer bq1_ota1_hold bq1_ota2_transfer bq1_ota2_hold bq2_ota1_transfer bq2_ota1_hold bq2_ota2_transfer bq2_ota2_hold
  let returned = -(i(v.x{$loop}.xamp.vprobep) - i(v.x{$loop}.xamp.vproben))/2
  let ti = returned/(1 - returned)
  let tv = {$voltage_plot}.tv_{$loop}
  let gain = (tv*ti - 1)/(tv + ti + 2)
  let {$loop}_mag = mag(gain)
  let {$loop}_phase = 180/pi*cph(gain)
end
wrdata stability_loops.dat
+ bq1_ota1_transfer_mag bq1_ota1_transfer_phase bq1_ota1_hold_mag bq1_ota1_hold_phase
+ bq1_ota2_transfer_mag bq1_ota2_transfer_phase bq1_ota2_hold_mag bq1_ota2_hold_phase
+ bq2_ota1_transfer_mag bq2_ota1_transfer_phase bq2_ota1_hold_mag bq2_ota1_hold_phase
+ bq2_ota2_transfer_mag bq2_ota2_transfer_phase bq2_ota2_hold_mag bq2_ota2_hold_phase

.endc
.end
