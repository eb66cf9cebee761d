pohlowpass switch on-resistance

* Each cell is tested in pairs at +5 mV and -5 mV across the switch, so junction
* leakage cancels in the difference of the two currents.

vdda vdda 0 {vdd}
von on 0 {vddd}
vonb onb 0 0
va a 0 0.9

* transmission gate
vtgp1 tgp a 0.005
vtgp2 tgp tgpb 0
xtgp a tgpb on onb 0 vdda tgate
vtgm1 tgm a -0.005
vtgm2 tgm tgmb 0
xtgm a tgmb on onb 0 vdda tgate

* NMOS switch
vnsp1 nsp a 0.005
vnsp2 nsp nspb 0
xnsp a nspb on 0 nswitch
vnsm1 nsm a -0.005
vnsm2 nsm nsmb 0
xnsm a nsmb on 0 nswitch

.options klu

.control
save i(vtgp2) i(vtgm2) i(vnsp2) i(vnsm2)
dc va 0.4 1.4 0.05
let rtgate = 0.01/(i(vtgp2) - i(vtgm2))
let rnswitch = 0.01/(i(vnsp2) - i(vnsm2))

foreach cell tgate nswitch
  let k = 0
  foreach level 0p4 0p6 0p8 1p0 1p2 1p4
    let r = r{$cell}[k]
    echo "{$cell}_ron_{$level}_ohm = $&r"
    let k = k + 4
  end
  let r = vecmax(r{$cell})
  echo "{$cell}_ron_max_ohm = $&r"
end
.endc

.end
