OTA open-loop gain, bandwidth, swing, tail headroom and supply current, one OTA of four on a shared bias

.param vicm=0 vdiff=0 off=0

vdda vdda 0 {vdd}
vddut vddut 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vdd/2}

* off=1 is power-down: bias and OTAs killed, every phase low
vpd pd 0 {off*vddd}
vpdb pdb 0 {(1 - off)*vddd}
vkill kill 0 {off*vddd}
vkillb killb 0 {(1 - off)*vddd}

* CMFB phase p1 held
vp1 p1 0 {(1 - off)*vddd}
vp1b p1b 0 {off*vddd}
vp2 p2 0 0
vp2b p2b 0 {vddd}

xbias pd pdb vbn vbp vbcn vbcp vdda 0 bias
.nodeset v(vbn)=0.7 v(vbp)={vdd-1.1} v(vbcn)=0.9 v(vbcp)={vdd-1.4}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(l1p)={vdd/2} v(l2p)={vdd/2} v(l3p)={vdd/2}

* device under test, 3 pF on each output
xdut inp inn outp outn vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vddut 0 ota
cloadp outp 0 3p
cloadn outn 0 3p

* DC servo: input common mode at vcm + vicm, output difference at vdiff; open above a few mHz
eservop servop 0 vol='max(0, min({vdd}, v(vcm) + {vicm} - (v(outp) - v(outn) - {vdiff})/2))'
eservon servon 0 vol='max(0, min({vdd}, v(vcm) + {vicm} + (v(outp) - v(outn) - {vdiff})/2))'
lservop servop inp 1T
lservon servon inn 1T
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1

* The CMFB capacitors hold no DC level in .op or .ac, so each OTA gets the level that its switched
* capacitors settle to (cmc = vbn + output common mode - vcm), through an inductor that opens above DC.
ecmdut cmdut 0 vol='max(0, min({vdd}, v(vbn) + (v(outp) + v(outn))/2 - v(vcm)))'
lcmdut cmdut xdut.cmc 1G

* three more OTAs on the bias lines, each as a unity-gain buffer
xload1 l1n l1p l1p l1n vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda 0 ota
xload2 l2n l2p l2p l2n vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda 0 ota
xload3 l3n l3p l3p l3n vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda 0 ota
ecm1 cm1 0 vol='max(0, min({vdd}, v(vbn) + (v(l1p) + v(l1n))/2 - v(vcm)))'
lcm1 cm1 xload1.cmc 1G
ecm2 cm2 0 vol='max(0, min({vdd}, v(vbn) + (v(l2p) + v(l2n))/2 - v(vcm)))'
lcm2 cm2 xload2.cmc 1G
ecm3 cm3 0 vol='max(0, min({vdd}, v(vbn) + (v(l3p) + v(l3n))/2 - v(vcm)))'
lcm3 cm3 xload3.cmc 1G

.control
* supply current and gain at the input common mode of vcm
op
let supply_ua = -i(vddut)*1e6
echo "ota_supply_ua = $&supply_ua"

ac dec 20 10 3G
let gain = vdb(outp, outn)
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac dc_gain find gain at=10
meas ac ugf when gain=0
echo "ota_dc_gain_db = $&dc_gain"
set gain_ref = "$&dc_gain"
let ugf_mhz = ugf/1e6
echo "ota_ugf_mhz = $&ugf_mhz"
meas ac phase_ugf find phase at=$&ugf
let pm = 180 + phase_ugf
echo "ota_pm_deg = $&pm"

* tail headroom with the inputs 50 mV above vcm
alterparam vicm=0.05
reset
op
let tail_vds = v(xdut.tail)
echo "ota_tail_vds_v = $&tail_vds"

* Swing label: the per-side output excursion from vcm at which the open-loop gain at 10 Hz has
* fallen 6 dB below its balanced value, from a sweep of the output difference in 50 mV steps.
alterparam vicm=0
set spread = 0
set swing = 0
set found = 0
repeat 32
  alterparam vdiff = $spread
  reset
  ac lin 1 10 10
  let fall = $gain_ref - vdb(outp, outn)
  if fall > 6
    set found = 1
    break
  end
  let half = $spread/2
  set swing = "$&half"
  let next = $spread + 0.05
  set spread = "$&next"
end
if $found = 1
  echo "ota_swing_v = $swing"
else
  echo "swing sweep ended without a 6 dB fall"
end

* power-down current of the bias and all four OTAs
alterparam vdiff=0
alterparam off=1
reset
op
let pd_ua = -(i(vdda) + i(vddut))*1e6
echo "ota_pd_ua = $&pd_ua"
.endc
.end
