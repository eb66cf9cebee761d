* Supplies, bias and vcm of the stability decks (benches/stability.sp and benches/stability_cm.sp)

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
vpdb pdb 0 {vddd}
xbias pd pdb vbn vbp vbcn vbcp vdda 0 bias
.nodeset v(vbn)=0.72 v(vbp)={vdd-1.2} v(vbcn)=0.87 v(vbcp)={vdd-1.35}

* vcm steps up 50 mV at 1 us, which the .ac runs see as DC
vcm vcm 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u {vdd/2 + 0.05})

