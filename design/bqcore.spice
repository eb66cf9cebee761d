* Low-pass biquad core: two OTAs, the bottom-plate switch network and the integrator reset switches

* Nodes brought out for the section's capacitor banks, per side (p feeds outp, n feeds outn):
*   t12  top plate shared by K1 and K2       b1, b2  their bottom plates
*   g1   first virtual ground (C_A to v1)    v1      first integrator output
*   t34  top plate shared by K3 and K4       b3, b4  their bottom plates
*   g2   second virtual ground (C_B to out)
* Switch widths are the NMOS widths set by the section (ws12 for b1/b2, ws3 for b3, ws4 for b4, wt12 and wt34
* for the top plates). Each PMOS is 3.6 times its NMOS, which evens the on-resistance around vcm at ss_cold.

.subckt bqcore inp inn outp outn vcm p1 p1b p1a p1ab p2 p2b p2a p2ab rst rstb kill killb
+ vbn vbp vbcn vbcp vdda vss
+ t12p t12n b1p b1n b2p b2n g1p g1n v1p v1n t34p t34n b3p b3n b4p b4n g2p g2n cmc1 cmc2
+ ws12=2 ws3=4 ws4=2 wt12=4 wt34=8 wreset=2

* amplifiers, feedback from outp to inn
xota1 g1n g1p v1p v1n cmc1 vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda vss ota
xota2 g2n g2p outp outn cmc2 vcm p1 p1b p2 p2b kill killb vbn vbp vbcn vbcp vdda vss ota_fast

* first integrator, delayed branches: K1 samples the input and K2 the output on p2, both dump on p1
* The bottom plates sample the opposite side, which gives -K1 Vin and -K2 Vout.
xs1p b1p inn p2 p2b vss vdda tgate wn={ws12} wp={3.6*ws12}
xs1n b1n inp p2 p2b vss vdda tgate wn={ws12} wp={3.6*ws12}
xs2p b2p outn p2 p2b vss vdda tgate wn={ws12} wp={3.6*ws12}
xs2n b2n outp p2 p2b vss vdda tgate wn={ws12} wp={3.6*ws12}
xr1p b1p vcm p1 p1b vss vdda tgate wn={ws12} wp={3.6*ws12}
xr1n b1n vcm p1 p1b vss vdda tgate wn={ws12} wp={3.6*ws12}
xr2p b2p vcm p1 p1b vss vdda tgate wn={ws12} wp={3.6*ws12}
xr2n b2n vcm p1 p1b vss vdda tgate wn={ws12} wp={3.6*ws12}
xt12cp t12p vcm p2a p2ab vss vdda tgate wn={wt12} wp={3.6*wt12}
xt12cn t12n vcm p2a p2ab vss vdda tgate wn={wt12} wp={3.6*wt12}
xt12gp t12p g1p p1a p1ab vss vdda tgate wn={wt12} wp={3.6*wt12}
xt12gn t12n g1n p1a p1ab vss vdda tgate wn={wt12} wp={3.6*wt12}

* second integrator, direct branches on p2: K3 from the opposite side of v1 (+K3 V1), K4 damping (-K4 Vout)
xs3p b3p v1n p2 p2b vss vdda tgate wn={ws3} wp={3.6*ws3}
xs3n b3n v1p p2 p2b vss vdda tgate wn={ws3} wp={3.6*ws3}
xs4p b4p outp p2 p2b vss vdda tgate wn={ws4} wp={3.6*ws4}
xs4n b4n outn p2 p2b vss vdda tgate wn={ws4} wp={3.6*ws4}
xr3p b3p vcm p1 p1b vss vdda tgate wn={ws3} wp={3.6*ws3}
xr3n b3n vcm p1 p1b vss vdda tgate wn={ws3} wp={3.6*ws3}
xr4p b4p vcm p1 p1b vss vdda tgate wn={ws4} wp={3.6*ws4}
xr4n b4n vcm p1 p1b vss vdda tgate wn={ws4} wp={3.6*ws4}
xt34cp t34p vcm p1a p1ab vss vdda tgate wn={wt34} wp={3.6*wt34}
xt34cn t34n vcm p1a p1ab vss vdda tgate wn={wt34} wp={3.6*wt34}
xt34gp t34p g2p p2a p2ab vss vdda tgate wn={wt34} wp={3.6*wt34}
xt34gn t34n g2n p2a p2ab vss vdda tgate wn={wt34} wp={3.6*wt34}

* integrator reset, closed while rst is high
xq1p g1p v1p rst rstb vss vdda tgate wn={wreset} wp={3.6*wreset}
xq1n g1n v1n rst rstb vss vdda tgate wn={wreset} wp={3.6*wreset}
xq2p g2p outp rst rstb vss vdda tgate wn={wreset} wp={3.6*wreset}
xq2n g2n outn rst rstb vss vdda tgate wn={wreset} wp={3.6*wreset}
.ends
