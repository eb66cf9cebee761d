* Two OTAs of four on a shared bias, each in a DC servo, for the OTA and model testbenches

.param vicm=0 vdiff=0 off=0 steer=0 closed=1 hold=1e12

vdda vdda 0 {vdd}
vddut vddut 0 {vdd}
vddfast vddfast 0 {vdd}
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

* Starting point of every operating point. The bias levels start near tt and are replaced by
* those of the first operating point, because the four servo loops converge poorly from afar.
.param guess_vbn=0.72 guess_vbp={vdd-1.2} guess_vbcn=0.87 guess_vbcp={vdd-1.35}
.nodeset v(vbn)={guess_vbn} v(vbp)={guess_vbp} v(vbcn)={guess_vbcn} v(vbcp)={guess_vbcp}
.nodeset v(outp)={vdd/2 + vdiff/2} v(outn)={vdd/2 - vdiff/2} v(inp)={vdd/2 + vicm} v(inn)={vdd/2 + vicm}
.nodeset v(fastoutp)={vdd/2 + vdiff/2} v(fastoutn)={vdd/2 - vdiff/2} v(fastinp)={vdd/2 + vicm}
+ v(fastinn)={vdd/2 + vicm}
.nodeset v(l1p)={vdd/2} v(l1n)={vdd/2} v(l2p)={vdd/2} v(l2n)={vdd/2}

* devices under test, 3 pF on each output
xdut inp inn outp outn cmc vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vddut 0 ota
cloadp outp 0 3p
cloadn outn 0 3p
xfast fastinp fastinn fastoutp fastoutn fastcmc vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vddfast 0 ota_fast
cfastloadp fastoutp 0 3p
cfastloadn fastoutn 0 3p

* Outputs held at vcm for the full-steering runs (hold=1), as in slewing into a large load; open otherwise
rholdp outp vcm {hold}
rholdn outn vcm {hold}
rfastholdp fastoutp vcm {hold}
rfastholdn fastoutn vcm {hold}

* DC servo: input common mode at vcm + vicm, output difference at vdiff; open above a few mHz. closed=0
* breaks it for the full-steering runs, which drive the inputs steer apart.
eservop servop 0 vol='max(0, min({vdd}, v(vcm) + {vicm} + ({steer})/2 - {closed}*(v(outp) - v(outn) - {vdiff})/2))'
eservon servon 0 vol='max(0, min({vdd}, v(vcm) + {vicm} - ({steer})/2 + {closed}*(v(outp) - v(outn) - {vdiff})/2))'
lservop servop inp 1T
lservon servon inn 1T
efastservop fastservop 0
+ vol='max(0, min({vdd}, v(vcm) + {vicm} + ({steer})/2 - {closed}*(v(fastoutp) - v(fastoutn) - {vdiff})/2))'
efastservon fastservon 0
+ vol='max(0, min({vdd}, v(vcm) + {vicm} - ({steer})/2 + {closed}*(v(fastoutp) - v(fastoutn) - {vdiff})/2))'
lfastservop fastservop fastinp 1T
lfastservon fastservon fastinn 1T
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp inp 1
cacn acn inn 1
cfastacp acp fastinp 1
cfastacn acn fastinn 1

* The CMFB capacitors hold no DC level in .op or .ac, so each OTA gets the level that its switched
* capacitors settle to (cmc = vbn + output common mode - vcm), through an inductor that opens above DC.
ecmdut cmdut 0 vol='max(0, min({vdd}, v(vbn) + (v(outp) + v(outn))/2 - v(vcm)))'
lcmdut cmdut cmc 1G
ecmfast cmfast 0 vol='max(0, min({vdd}, v(vbn) + (v(fastoutp) + v(fastoutn))/2 - v(vcm)))'
lcmfast cmfast fastcmc 1G

* one more OTA of each kind on the bias lines, each as a unity-gain buffer, as in the filter
xload1 l1n l1p l1p l1n cmc1 vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda 0 ota
xload2 l2n l2p l2p l2n cmc2 vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda 0 ota_fast
ecm1 cm1 0 vol='max(0, min({vdd}, v(vbn) + (v(l1p) + v(l1n))/2 - v(vcm)))'
lcm1 cm1 cmc1 1G
ecm2 cm2 0 vol='max(0, min({vdd}, v(vbn) + (v(l2p) + v(l2n))/2 - v(vcm)))'
lcm2 cm2 cmc2 1G
