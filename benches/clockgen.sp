pohlowpass clock generator and power-down gating

.param duty=0.5
.save v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) i(vsupd)

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* Clock through 50 ohm with 1 ns edges. pd is released during a clk high, asserted
* while p1 is high, and released again 2 ns before a clk fall to make a runt on clkg.
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n {duty*100n-1n} 100n)
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vddd} 130n {vddd} 131n 0 820n 0 821n {vddd} 1448n {vddd} 1449n 0)
rpd pdsrc pd 50
vrst rstsrc 0 pwl(0 {vddd} 250n {vddd} 251n 0)
rrst rstsrc rst 500

xgate clk pd rst clkg en pda pdab rsta rstab vddd 0 pdgate
xclock clkg en p1 p1b p1a p1ab p2 p2b p2a p2ab vddd 0 clockgen

* Sequencer clock pins and the kill inputs of bias, vcmgen and the OTAs
xseq clkg 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkill pda 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkillb pdab 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Phase loads as in the two biquads: every transmission gate that each phase
* drives, at its own size, and the CMFB switches of the four OTAs.

* integrator reset
xrst0 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst1 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst2 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst3 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst4 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst5 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst6 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2
xrst7 mid mid rsta rstab 0 vdda tgate wn=2 wp=7.2

* bottom-plate resets on p1
xs1_0 mid mid p1 p1b 0 vdda tgate wn=4 wp=14.4
xs1_1 mid mid p1 p1b 0 vdda tgate wn=4 wp=14.4
xs1_2 mid mid p1 p1b 0 vdda tgate wn=4 wp=14.4
xs1_3 mid mid p1 p1b 0 vdda tgate wn=4 wp=14.4
xs1_4 mid mid p1 p1b 0 vdda tgate wn=10 wp=36
xs1_5 mid mid p1 p1b 0 vdda tgate wn=10 wp=36
xs1_6 mid mid p1 p1b 0 vdda tgate wn=8 wp=28.8
xs1_7 mid mid p1 p1b 0 vdda tgate wn=8 wp=28.8
xs1_8 mid mid p1 p1b 0 vdda tgate wn=5 wp=18
xs1_9 mid mid p1 p1b 0 vdda tgate wn=5 wp=18
xs1_10 mid mid p1 p1b 0 vdda tgate wn=5 wp=18
xs1_11 mid mid p1 p1b 0 vdda tgate wn=5 wp=18
xs1_12 mid mid p1 p1b 0 vdda tgate wn=12 wp=43.2
xs1_13 mid mid p1 p1b 0 vdda tgate wn=12 wp=43.2
xs1_14 mid mid p1 p1b 0 vdda tgate wn=8 wp=28.8
xs1_15 mid mid p1 p1b 0 vdda tgate wn=8 wp=28.8
xc1_0 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_1 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_2 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_3 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_4 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_5 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_6 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_7 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_8 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_9 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_10 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_11 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_12 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_13 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_14 mid mid p1 p1b 0 vdda tgate wn=1 wp=1
xc1_15 mid mid p1 p1b 0 vdda tgate wn=1 wp=1

* input and output sampling on p2
xs2_0 mid mid p2 p2b 0 vdda tgate wn=4 wp=14.4
xs2_1 mid mid p2 p2b 0 vdda tgate wn=4 wp=14.4
xs2_2 mid mid p2 p2b 0 vdda tgate wn=4 wp=14.4
xs2_3 mid mid p2 p2b 0 vdda tgate wn=4 wp=14.4
xs2_4 mid mid p2 p2b 0 vdda tgate wn=10 wp=36
xs2_5 mid mid p2 p2b 0 vdda tgate wn=10 wp=36
xs2_6 mid mid p2 p2b 0 vdda tgate wn=8 wp=28.8
xs2_7 mid mid p2 p2b 0 vdda tgate wn=8 wp=28.8
xs2_8 mid mid p2 p2b 0 vdda tgate wn=5 wp=18
xs2_9 mid mid p2 p2b 0 vdda tgate wn=5 wp=18
xs2_10 mid mid p2 p2b 0 vdda tgate wn=5 wp=18
xs2_11 mid mid p2 p2b 0 vdda tgate wn=5 wp=18
xs2_12 mid mid p2 p2b 0 vdda tgate wn=12 wp=43.2
xs2_13 mid mid p2 p2b 0 vdda tgate wn=12 wp=43.2
xs2_14 mid mid p2 p2b 0 vdda tgate wn=8 wp=28.8
xs2_15 mid mid p2 p2b 0 vdda tgate wn=8 wp=28.8
xc2_0 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_1 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_2 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_3 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_4 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_5 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_6 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_7 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_8 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_9 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_10 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_11 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_12 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_13 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_14 mid mid p2 p2b 0 vdda tgate wn=1 wp=1
xc2_15 mid mid p2 p2b 0 vdda tgate wn=1 wp=1

* top plates on p1a
xs1a_0 mid mid p1a p1ab 0 vdda tgate wn=8 wp=28.8
xs1a_1 mid mid p1a p1ab 0 vdda tgate wn=8 wp=28.8
xs1a_2 mid mid p1a p1ab 0 vdda tgate wn=20 wp=72
xs1a_3 mid mid p1a p1ab 0 vdda tgate wn=20 wp=72
xs1a_4 mid mid p1a p1ab 0 vdda tgate wn=10 wp=36
xs1a_5 mid mid p1a p1ab 0 vdda tgate wn=10 wp=36
xs1a_6 mid mid p1a p1ab 0 vdda tgate wn=24 wp=86.4
xs1a_7 mid mid p1a p1ab 0 vdda tgate wn=24 wp=86.4

* top plates on p2a
xs2a_0 mid mid p2a p2ab 0 vdda tgate wn=8 wp=28.8
xs2a_1 mid mid p2a p2ab 0 vdda tgate wn=8 wp=28.8
xs2a_2 mid mid p2a p2ab 0 vdda tgate wn=20 wp=72
xs2a_3 mid mid p2a p2ab 0 vdda tgate wn=20 wp=72
xs2a_4 mid mid p2a p2ab 0 vdda tgate wn=10 wp=36
xs2a_5 mid mid p2a p2ab 0 vdda tgate wn=10 wp=36
xs2a_6 mid mid p2a p2ab 0 vdda tgate wn=24 wp=86.4
xs2a_7 mid mid p2a p2ab 0 vdda tgate wn=24 wp=86.4

* wire estimates
cw1 p1 0 60f
cw1b p1b 0 60f
cw2 p2 0 60f
cw2b p2b 0 60f
cw1a p1a 0 60f
cw1ab p1ab 0 60f
cw2a p2a 0 60f
cw2ab p2ab 0 60f

.tran 0.02n 1700n 0 0.1n

.meas tran ta_off when v(p1)='vddd/2' fall=1 td=420n
.meas tran ta_offb when v(p1b)='vddd/2' rise=1 td=420n
.meas tran ta_offa when v(p1a)='vddd/2' fall=1 td=420n
.meas tran ta_offab when v(p1ab)='vddd/2' rise=1 td=420n
.meas tran ta_on when v(p2)='vddd/2' rise=1 td=420n
.meas tran ta_onb when v(p2b)='vddd/2' fall=1 td=420n
.meas tran ta_ona when v(p2a)='vddd/2' rise=1 td=420n
.meas tran ta_onab when v(p2ab)='vddd/2' fall=1 td=420n
.meas tran nonoverlap_a param='min(min(ta_on,ta_onb),min(ta_ona,ta_onab))-max(max(ta_off,ta_offb),max(ta_offa,ta_offab))'
.meas tran advance_a param='min(ta_off,ta_offb)-max(ta_offa,ta_offab)'
.meas tran tb_off when v(p2)='vddd/2' fall=1 td=470n
.meas tran tb_offb when v(p2b)='vddd/2' rise=1 td=470n
.meas tran tb_offa when v(p2a)='vddd/2' fall=1 td=470n
.meas tran tb_offab when v(p2ab)='vddd/2' rise=1 td=470n
.meas tran tb_on when v(p1)='vddd/2' rise=1 td=470n
.meas tran tb_onb when v(p1b)='vddd/2' fall=1 td=470n
.meas tran tb_ona when v(p1a)='vddd/2' rise=1 td=470n
.meas tran tb_onab when v(p1ab)='vddd/2' fall=1 td=470n
.meas tran nonoverlap_b param='min(min(tb_on,tb_onb),min(tb_ona,tb_onab))-max(max(tb_off,tb_offb),max(tb_offa,tb_offab))'
.meas tran advance_b param='min(tb_off,tb_offb)-max(tb_offa,tb_offab)'
.meas tran nonoverlap_ns param='min(nonoverlap_a,nonoverlap_b)*1e9'
.meas tran advance_ns param='min(advance_a,advance_b)*1e9'
.meas tran skew_ns param='max(max(max(abs(ta_off-ta_offb),abs(ta_offa-ta_offab)),max(abs(ta_on-ta_onb),abs(ta_ona-ta_onab))),max(max(abs(tb_off-tb_offb),abs(tb_offa-tb_offab)),max(abs(tb_on-tb_onb),abs(tb_ona-tb_onab))))*1e9'

* 10 to 90% edges
.meas tran p1_rise trig v(p1) val='0.1*vddd' rise=1 td=420n targ v(p1) val='0.9*vddd' rise=1 td=420n
.meas tran p1_fall trig v(p1) val='0.9*vddd' fall=1 td=420n targ v(p1) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p1_ns param='max(p1_rise,p1_fall)*1e9'
.meas tran p1b_rise trig v(p1b) val='0.1*vddd' rise=1 td=420n targ v(p1b) val='0.9*vddd' rise=1 td=420n
.meas tran p1b_fall trig v(p1b) val='0.9*vddd' fall=1 td=420n targ v(p1b) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p1b_ns param='max(p1b_rise,p1b_fall)*1e9'
.meas tran p1a_rise trig v(p1a) val='0.1*vddd' rise=1 td=420n targ v(p1a) val='0.9*vddd' rise=1 td=420n
.meas tran p1a_fall trig v(p1a) val='0.9*vddd' fall=1 td=420n targ v(p1a) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p1a_ns param='max(p1a_rise,p1a_fall)*1e9'
.meas tran p1ab_rise trig v(p1ab) val='0.1*vddd' rise=1 td=420n targ v(p1ab) val='0.9*vddd' rise=1 td=420n
.meas tran p1ab_fall trig v(p1ab) val='0.9*vddd' fall=1 td=420n targ v(p1ab) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p1ab_ns param='max(p1ab_rise,p1ab_fall)*1e9'
.meas tran p2_rise trig v(p2) val='0.1*vddd' rise=1 td=420n targ v(p2) val='0.9*vddd' rise=1 td=420n
.meas tran p2_fall trig v(p2) val='0.9*vddd' fall=1 td=420n targ v(p2) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p2_ns param='max(p2_rise,p2_fall)*1e9'
.meas tran p2b_rise trig v(p2b) val='0.1*vddd' rise=1 td=420n targ v(p2b) val='0.9*vddd' rise=1 td=420n
.meas tran p2b_fall trig v(p2b) val='0.9*vddd' fall=1 td=420n targ v(p2b) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p2b_ns param='max(p2b_rise,p2b_fall)*1e9'
.meas tran p2a_rise trig v(p2a) val='0.1*vddd' rise=1 td=420n targ v(p2a) val='0.9*vddd' rise=1 td=420n
.meas tran p2a_fall trig v(p2a) val='0.9*vddd' fall=1 td=420n targ v(p2a) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p2a_ns param='max(p2a_rise,p2a_fall)*1e9'
.meas tran p2ab_rise trig v(p2ab) val='0.1*vddd' rise=1 td=420n targ v(p2ab) val='0.9*vddd' rise=1 td=420n
.meas tran p2ab_fall trig v(p2ab) val='0.9*vddd' fall=1 td=420n targ v(p2ab) val='0.1*vddd' fall=1 td=420n
.meas tran edge_p2ab_ns param='max(p2ab_rise,p2ab_fall)*1e9'

* supply current, running and in power-down
.meas tran idd_avg avg i(vsupd) from=400n to=800n
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran idd_pd_avg avg i(vsupd) from=1000n to=1400n
.meas tran idd_pd_ua param='abs(idd_pd_avg)*1e6'

* phases held in power-down, and no p1 runt after the late release
.meas tran hold_p1 max v(p1) from=850n to=1440n
.meas tran hold_p2 max v(p2) from=850n to=1440n
.meas tran hold_p1a max v(p1a) from=850n to=1440n
.meas tran hold_p2a max v(p2a) from=850n to=1440n
.meas tran hold_p1b min v(p1b) from=850n to=1440n
.meas tran hold_p2b min v(p2b) from=850n to=1440n
.meas tran hold_p1ab min v(p1ab) from=850n to=1440n
.meas tran hold_p2ab min v(p2ab) from=850n to=1440n
.meas tran pd_phase_max_v param='max(max(hold_p1,hold_p2),max(hold_p1a,hold_p2a))'
.meas tran pd_inverse_min_v param='min(min(hold_p1b,hold_p2b),min(hold_p1ab,hold_p2ab))'
.meas tran runt_p1_max_v max v(p1) from=1440n to=1495n
.meas tran restart_at when v(p1)='vddd/2' rise=1 td=1440n
.meas tran restart_ns param='(restart_at-1449n)*1e9'

.end
