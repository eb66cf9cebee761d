Output common-mode step with the CMFB clocked, on each OTA type

.include design/capbanks.spice
.include benches/stability_common.spice
.include benches/stability_wiring.spice

* Common-mode step with the CMFB clocked, on each OTA in biquad1's integrator that it serves, with the
* section's wiring to ground. ota has C_A (23 units) as feedback and K3 (9 units) as load, ota_fast C_B
* (9 units) and biquad2's K1 (4 units). The couplings between the sides carry no common-mode current.
* 100 Mohm keeps the DC paths open over the transient.
vclk clksource 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clksource clk 50
xclock clk vddd p1 p1b p1a p1ab p2 p2b p2a p2ab vddd 0 clockgen

xcm cmin cmip cmop cmon cmcmc vcm p1 p1b p2 p2b 0 vddd vbn vbp vbcn vbcp vdda 0 ota
ecmcm cmcm 0 vol='max(0, min({vdd}, v(vbn) + (v(cmop) + v(cmon))/2 - v(vcm)))'
rcmcm cmcm cmcmc 100meg
rcmdcp cmop cmip 100meg
rcmdcn cmon cmin 100meg
xcmfp cmip cmop cu23
xcmfn cmin cmon cu23
xcmlp cmop 0 cu9
xcmln cmon 0 cu9
ccmgp cmip 0 {bq1_wire_g1}
ccmgn cmin 0 {bq1_wire_g1}
ccmop cmop 0 {bq1_wire_v1}
ccmon cmon 0 {bq1_wire_v1}
.nodeset v(cmop)={vdd/2} v(cmon)={vdd/2}

xfast fastin fastip fastop faston fastcmc vcm p1 p1b p2 p2b 0 vddd vbn vbp vbcn vbcp vdda 0 ota_fast
efastcm fastcm 0 vol='max(0, min({vdd}, v(vbn) + (v(fastop) + v(faston))/2 - v(vcm)))'
rfastcm fastcm fastcmc 100meg
rfastdcp fastop fastip 100meg
rfastdcn faston fastin 100meg
xfastfp fastip fastop cu9
xfastfn fastin faston cu9
xfastlp fastop 0 cu4
xfastln faston 0 cu4
cfastgp fastip 0 {bq1_wire_g2}
cfastgn fastin 0 {bq1_wire_g2}
cfastop fastop 0 {bq1_wire_out}
cfaston faston 0 {bq1_wire_out}
.nodeset v(fastop)={vdd/2} v(faston)={vdd/2}

* The clock generator's latches can settle anywhere in the operating point, with p2 half on. clk is low
* at t = 0, so the transient starts them in p2.
.ic v(xclock.armed1)={vddd} v(xclock.armed2)={vddd} v(xclock.hold1)=0 v(xclock.hold2)=0
+ v(xclock.start1)={vddd} v(xclock.start2)=0 v(xclock.early1)=0 v(xclock.early2)={vddd}
+ v(xclock.late1)=0 v(xclock.late2)={vddd} v(xclock.done1)={vddd} v(xclock.done2)=0
+ v(xclock.off1)={vddd} v(xclock.off2)=0
+ v(p1)=0 v(p1a)=0 v(p1b)={vddd} v(p1ab)={vddd} v(p2)={vddd} v(p2a)={vddd} v(p2b)=0 v(p2ab)=0

.options klu

.control
set wr_singlescale
set wr_vecnames

save v(p2) v(vcm) v(cmop) v(cmon) v(fastop) v(faston)
tran 0.2n 2.5u
let phase2 = v(p2)
let reference = v(vcm)
let outp = v(cmop)
let outn = v(cmon)
let fast_outp = v(fastop)
let fast_outn = v(faston)
wrdata stability_cm.dat phase2 reference outp outn fast_outp fast_outn
.endc
.end
