OTA phase margin in its capacitor networks, and output common-mode step with the CMFB clocked

.include design/capbanks.spice

.param inject=0 probe=0 step=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vpdb pdb 0 {vddd}
xbias pd pdb vbn vbp vbcn vbcp vdda 0 bias
.nodeset v(vbn)=0.7 v(vbp)={vdd-1.1} v(vbcn)=0.9 v(vbcp)={vdd-1.4}

* vcm steps up 50 mV at 1 us; the .ac runs see it as DC
vcm vcm 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2 + 0.05})

* static phases for the .ac networks
vp1 p1s 0 {vddd}
vp1b p1bs 0 0
vp2 p2s 0 0
vp2b p2bs 0 {vddd}

* The CMFB capacitors and the summing nodes hold no DC level, so each OTA gets the level that its
* switched capacitors settle to (cmc = vbn + output common mode - vcm) and unity DC feedback, both
* through 10 Mohm, which is open well below the unity-gain frequencies (100 Mohm for the clocked
* OTA, so that it stays open over the transient). Inductors here stall the transient at its first
* step, and 1 Gohm lets the operating point settle on a false solution at ss_cold.
.nodeset v(hold1op)={vdd/2} v(hold1on)={vdd/2} v(transfer1op)={vdd/2} v(transfer1on)={vdd/2} v(transfer2op)={vdd/2} v(transfer2on)={vdd/2} v(hold2op)={vdd/2} v(hold2on)={vdd/2} v(cmop)={vdd/2} v(cmon)={vdd/2}

* Loop-break probe between each summing node (g) and the OTA input (i): a series source for the
* voltage run and a shunt current for the current run, combined as in Middlebrook's method.

* first section, second OTA, hold on p1: 9-unit feedback, outputs loaded by wiring and open switches only
xhold1 hold1in hold1ip hold1op hold1on vcm p1s p1bs p2s p2bs 0 vddd vbn vbp vbcn vbcp vdda 0 ota
ehold1cm hold1cm 0 vol='max(0, min({vdd}, v(vbn) + (v(hold1op) + v(hold1on))/2 - v(vcm)))'
rhold1cm hold1cm xhold1.cmc 10meg
rhold1dcp hold1op hold1ip 10meg
rhold1dcn hold1on hold1in 10meg
vhold1pp hold1gp hold1ip dc 0 ac {probe} pulse(0 {step} 0.5u 1n 1n 10u 20u)
vhold1pn hold1gn hold1in dc 0 ac {-probe} pulse(0 {-step} 0.5u 1n 1n 10u 20u)
ihold1pp 0 hold1ip dc 0 ac {inject}
ihold1pn 0 hold1in dc 0 ac {-inject}
xhold1fp hold1gp hold1op cu9
xhold1fn hold1gn hold1on cu9
chold1gp hold1gp 0 18f
chold1op hold1op 0 54f
chold1gn hold1gn 0 18f
chold1on hold1on 0 54f
xhold1qp hold1gp hold1op 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold1tp hold1tp hold1gp 0 vddd 0 vdda tgate wn=8 wp=28.8
xhold1cp hold1tp vcm vddd 0 0 vdda tgate wn=8 wp=28.8
xhold1k3p hold1tp vcm cu9
xhold1k4p hold1tp vcm cu7
xhold1s4p hold1b4p hold1op 0 vddd 0 vdda tgate wn=4 wp=14.4
xhold1s2p hold1b2p hold1on 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold1n1p hold1b1p hold1on 0 vddd 0 vdda tgate wn=2 wp=7.2
rhold1b4p hold1b4p vcm 1
rhold1b2p hold1b2p vcm 1
rhold1b1p hold1b1p vcm 1
xhold1qn hold1gn hold1on 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold1tn hold1tn hold1gn 0 vddd 0 vdda tgate wn=8 wp=28.8
xhold1cn hold1tn vcm vddd 0 0 vdda tgate wn=8 wp=28.8
xhold1k3n hold1tn vcm cu9
xhold1k4n hold1tn vcm cu7
xhold1s4n hold1b4n hold1on 0 vddd 0 vdda tgate wn=4 wp=14.4
xhold1s2n hold1b2n hold1op 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold1n1n hold1b1n hold1op 0 vddd 0 vdda tgate wn=2 wp=7.2
rhold1b4n hold1b4n vcm 1
rhold1b2n hold1b2n vcm 1
rhold1b1n hold1b1n vcm 1

* first section, second OTA, transfer on p2: K3 and K4 on the summing node, K2 and the next K1 sampling
xtransfer1 transfer1in transfer1ip transfer1op transfer1on vcm p1s p1bs p2s p2bs 0 vddd vbn vbp vbcn vbcp vdda 0 ota
etransfer1cm transfer1cm 0 vol='max(0, min({vdd}, v(vbn) + (v(transfer1op) + v(transfer1on))/2 - v(vcm)))'
rtransfer1cm transfer1cm xtransfer1.cmc 10meg
rtransfer1dcp transfer1op transfer1ip 10meg
rtransfer1dcn transfer1on transfer1in 10meg
vtransfer1pp transfer1gp transfer1ip dc 0 ac {probe}
vtransfer1pn transfer1gn transfer1in dc 0 ac {-probe}
itransfer1pp 0 transfer1ip dc 0 ac {inject}
itransfer1pn 0 transfer1in dc 0 ac {-inject}
xtransfer1fp transfer1gp transfer1op cu9
xtransfer1fn transfer1gn transfer1on cu9
ctransfer1gp transfer1gp 0 18f
ctransfer1op transfer1op 0 54f
ctransfer1gn transfer1gn 0 18f
ctransfer1on transfer1on 0 54f
xtransfer1qp transfer1gp transfer1op 0 vddd 0 vdda tgate wn=2 wp=7.2
xtransfer1tp transfer1tp transfer1gp vddd 0 0 vdda tgate wn=8 wp=28.8
xtransfer1cp transfer1tp vcm 0 vddd 0 vdda tgate wn=8 wp=28.8
xtransfer1k3p transfer1tp transfer1b3p cu9
xtransfer1k4p transfer1tp transfer1b4p cu7
xtransfer1s3p transfer1b3p vcm vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1s4p transfer1b4p transfer1op vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1s2p transfer1b2p transfer1on vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer1k2p transfer1u2p transfer1b2p cu3
xtransfer1u2p transfer1u2p vcm vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1n1p transfer1b1p transfer1on vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer1k1p transfer1u1p transfer1b1p cu4
xtransfer1u1p transfer1u1p vcm vddd 0 0 vdda tgate wn=4 wp=14.4
ctransfer1w3p transfer1b3p 0 54f
ctransfer1w4p transfer1b4p 0 42f
ctransfer1wtp transfer1tp 0 32f
xtransfer1qn transfer1gn transfer1on 0 vddd 0 vdda tgate wn=2 wp=7.2
xtransfer1tn transfer1tn transfer1gn vddd 0 0 vdda tgate wn=8 wp=28.8
xtransfer1cn transfer1tn vcm 0 vddd 0 vdda tgate wn=8 wp=28.8
xtransfer1k3n transfer1tn transfer1b3n cu9
xtransfer1k4n transfer1tn transfer1b4n cu7
xtransfer1s3n transfer1b3n vcm vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1s4n transfer1b4n transfer1on vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1s2n transfer1b2n transfer1op vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer1k2n transfer1u2n transfer1b2n cu3
xtransfer1u2n transfer1u2n vcm vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer1n1n transfer1b1n transfer1op vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer1k1n transfer1u1n transfer1b1n cu4
xtransfer1u1n transfer1u1n vcm vddd 0 0 vdda tgate wn=4 wp=14.4
ctransfer1w3n transfer1b3n 0 54f
ctransfer1w4n transfer1b4n 0 42f
ctransfer1wtn transfer1tn 0 32f

* first section, first OTA, transfer on p1: K1 and K2 into the 23-unit integrator
xtransfer2 transfer2in transfer2ip transfer2op transfer2on vcm p1s p1bs p2s p2bs 0 vddd vbn vbp vbcn vbcp vdda 0 ota
etransfer2cm transfer2cm 0 vol='max(0, min({vdd}, v(vbn) + (v(transfer2op) + v(transfer2on))/2 - v(vcm)))'
rtransfer2cm transfer2cm xtransfer2.cmc 10meg
rtransfer2dcp transfer2op transfer2ip 10meg
rtransfer2dcn transfer2on transfer2in 10meg
vtransfer2pp transfer2gp transfer2ip dc 0 ac {probe}
vtransfer2pn transfer2gn transfer2in dc 0 ac {-probe}
itransfer2pp 0 transfer2ip dc 0 ac {inject}
itransfer2pn 0 transfer2in dc 0 ac {-inject}
xtransfer2fp transfer2gp transfer2op cu23
xtransfer2fn transfer2gn transfer2on cu23
ctransfer2gp transfer2gp 0 46f
ctransfer2op transfer2op 0 138f
ctransfer2gn transfer2gn 0 46f
ctransfer2on transfer2on 0 138f
xtransfer2qp transfer2gp transfer2op 0 vddd 0 vdda tgate wn=2 wp=7.2
xtransfer2tp transfer2tp transfer2gp vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer2cp transfer2tp vcm 0 vddd 0 vdda tgate wn=4 wp=14.4
xtransfer2k1p transfer2tp transfer2b1p cu3
xtransfer2k2p transfer2tp transfer2b2p cu3
xtransfer2r1p transfer2b1p vcm vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer2r2p transfer2b2p vcm vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer2s3p transfer2b3p transfer2on 0 vddd 0 vdda tgate wn=4 wp=14.4
rtransfer2b3p transfer2b3p vcm 1
ctransfer2wtp transfer2tp 0 12f
xtransfer2qn transfer2gn transfer2on 0 vddd 0 vdda tgate wn=2 wp=7.2
xtransfer2tn transfer2tn transfer2gn vddd 0 0 vdda tgate wn=4 wp=14.4
xtransfer2cn transfer2tn vcm 0 vddd 0 vdda tgate wn=4 wp=14.4
xtransfer2k1n transfer2tn transfer2b1n cu3
xtransfer2k2n transfer2tn transfer2b2n cu3
xtransfer2r1n transfer2b1n vcm vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer2r2n transfer2b2n vcm vddd 0 0 vdda tgate wn=2 wp=7.2
xtransfer2s3n transfer2b3n transfer2op 0 vddd 0 vdda tgate wn=4 wp=14.4
rtransfer2b3n transfer2b3n vcm 1
ctransfer2wtn transfer2tn 0 12f

* second section, second OTA, hold on p1: 26-unit feedback and the 1 pF output load
xhold2 hold2in hold2ip hold2op hold2on vcm p1s p1bs p2s p2bs 0 vddd vbn vbp vbcn vbcp vdda 0 ota
ehold2cm hold2cm 0 vol='max(0, min({vdd}, v(vbn) + (v(hold2op) + v(hold2on))/2 - v(vcm)))'
rhold2cm hold2cm xhold2.cmc 10meg
rhold2dcp hold2op hold2ip 10meg
rhold2dcn hold2on hold2in 10meg
vhold2pp hold2gp hold2ip dc 0 ac {probe}
vhold2pn hold2gn hold2in dc 0 ac {-probe}
ihold2pp 0 hold2ip dc 0 ac {inject}
ihold2pn 0 hold2in dc 0 ac {-inject}
xhold2fp hold2gp hold2op cu26
xhold2fn hold2gn hold2on cu26
chold2gp hold2gp 0 52f
chold2op hold2op 0 156f
chold2gn hold2gn 0 52f
chold2on hold2on 0 156f
xhold2qp hold2gp hold2op 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold2tp hold2tp hold2gp 0 vddd 0 vdda tgate wn=8 wp=28.8
xhold2cp hold2tp vcm vddd 0 0 vdda tgate wn=8 wp=28.8
xhold2k3p hold2tp vcm cu12
xhold2k4p hold2tp vcm cu7
xhold2s4p hold2b4p hold2op 0 vddd 0 vdda tgate wn=4 wp=14.4
xhold2s2p hold2b2p hold2on 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold2lp hold2op 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rhold2b4p hold2b4p vcm 1
rhold2b2p hold2b2p vcm 1
xhold2qn hold2gn hold2on 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold2tn hold2tn hold2gn 0 vddd 0 vdda tgate wn=8 wp=28.8
xhold2cn hold2tn vcm vddd 0 0 vdda tgate wn=8 wp=28.8
xhold2k3n hold2tn vcm cu12
xhold2k4n hold2tn vcm cu7
xhold2s4n hold2b4n hold2on 0 vddd 0 vdda tgate wn=4 wp=14.4
xhold2s2n hold2b2n hold2op 0 vddd 0 vdda tgate wn=2 wp=7.2
xhold2ln hold2on 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
rhold2b4n hold2b4n vcm 1
rhold2b2n hold2b2n vcm 1

* clocked OTA for the common-mode step: 9-unit feedback, a 4-unit load on each output
vclk clksource 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clksource clk 50
xclock clk vddd p1 p1b p1a p1ab p2 p2b p2a p2ab vddd 0 clockgen
xcm cmin cmip cmop cmon vcm p1 p1b p2 p2b 0 vddd vbn vbp vbcn vbcp vdda 0 ota
ecmcm cmcm 0 vol='max(0, min({vdd}, v(vbn) + (v(cmop) + v(cmon))/2 - v(vcm)))'
rcmcm cmcm xcm.cmc 100meg
rcmdcp cmop cmip 100meg
rcmdcn cmon cmin 100meg
xcmfp cmip cmop cu9
xcmfn cmin cmon cu9
xcmlp cmop 0 cu4
xcmln cmon 0 cu4
ccmgp cmip 0 18f
ccmgn cmin 0 18f
ccmop cmop 0 54f
ccmon cmon 0 54f

.control
* voltage run
alterparam probe=1
reset
ac dec 40 10k 3G
set voltage_plot = $curplot
foreach case hold1 transfer1 transfer2 hold2
  let tv_{$case} = -v({$case}gp)/v({$case}ip)
end

* current run
alterparam probe=0
alterparam inject=1
reset
ac dec 40 10k 3G
foreach case hold1 transfer1 transfer2 hold2
  let ia = -i(v{$case}pp)
  let ti = ia/(1 - ia)
  let tv = {$voltage_plot}.tv_{$case}
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugf_{$case} when loop_db=0 fall=1
  meas ac phase_{$case} find loop_phase when loop_db=0 fall=1
  let pm_{$case} = 180 + phase_{$case}
  let pm = pm_{$case}
  let mhz = ugf_{$case}/1e6
  echo "pm_{$case}_deg = $&pm"
  echo "ugf_{$case}_mhz = $&mhz"
end
let pm_deg = pm_hold1
if pm_transfer1 < pm_deg
  let pm_deg = pm_transfer1
end
if pm_transfer2 < pm_deg
  let pm_deg = pm_transfer2
end
if pm_hold2 < pm_deg
  let pm_deg = pm_hold2
end
echo "pm_deg = $&pm_deg"

* Transient: a 2 mV differential step in series with the hold1 inputs at 0.5 us as a cross-check,
* then the vcm step at 1 us with the CMFB clocked
alterparam inject=0
alterparam step=1m
reset
save v(hold1op) v(hold1on) v(cmop) v(cmon)
tran 0.2n 2.5u
let diff = v(hold1op) - v(hold1on)
meas tran before find diff at=0.49u
meas tran after avg diff from=0.56u to=0.6u
meas tran peak max diff from=0.5u to=0.6u
meas tran trough min diff from=0.5u to=0.6u
let rise = after - before
if rise > 0
  let excess = (peak - after)/rise*100
else
  let excess = (after - trough)/(-rise)*100
end
echo "step_overshoot_pct = $&excess"

* output common mode sampled 3 ns before each rising clock edge, at the end of p2
let common = (v(cmop) + v(cmon))/2
meas tran start find common at=0.997u
meas tran settled find common at=2.497u
let span = settled - start
if span > 0.025
  let worst = 0
  let k = 11
  while k < 25
    let when = k*100e-9 - 3e-9
    meas tran sample find common at=$&when
    let excess = (sample - settled)/span*100
    if excess > worst
      let worst = excess
    end
    let k = k + 1
  end
  echo "cm_overshoot_pct = $&worst"
else
  echo "output common mode moved less than half the vcm step"
end
.endc
.end
