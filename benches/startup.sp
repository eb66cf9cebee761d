Bias start-up after power-down release (R) and after a supply ramp (S), against the core alone from a forced start (F)

* each bias on its own supply
vddr vddr 0 {vdd}
vdds vdds 0 pwl(0 0 0.1u 0 1.1u {vdd})
vddf vddf 0 {vdd}

* R released at 0.2 us with 1 ns edges; S and F never powered down
vpdr pdr 0 pwl(0 {vddd} 0.2u {vddd} 0.201u 0)
vpdbr pdbr 0 pwl(0 0 0.2u 0 0.201u {vddd})
vpds pds 0 0
vpdbs pdbs 0 {vddd}
vpdf pdf 0 0
vpdbf pdbf 0 {vddd}

* F has no start-up, so its settled currents are those of the bias with the start-up let go
xbiasr pdr pdbr vbnr vbpr vbcnr vbcpr vddr 0 bias
xbiass pds pdbs vbns vbps vbcns vbcps vdds 0 bias
xbiasf pdf pdbf vbnf vbpf vbcnf vbcpf vddf 0 bias_core

* Gate load of four OTAs per line, as kit MIM, taken from a 1 MHz .ac of the four OTAs of the
* OTA testbench at tt: vbn 5.6 pF, vbp 21.8 pF, vbcn 3.4 pF and vbcp 3.2 pF. NMOS lines load
* to vss, PMOS lines to their own supply, as the gates do.
xlnr vbnr 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xlpr vbpr vddr sky130_fd_pr__cap_mim_m3_1 w=104.2 l=104.2
xlcnr vbcnr 0 sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8
xlcpr vbcpr vddr sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xlns vbns 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xlps vbps vdds sky130_fd_pr__cap_mim_m3_1 w=104.2 l=104.2
xlcns vbcns 0 sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8
xlcps vbcps vdds sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xlnf vbnf 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xlpf vbpf vddf sky130_fd_pr__cap_mim_m3_1 w=104.2 l=104.2
xlcnf vbcnf 0 sky130_fd_pr__cap_mim_m3_1 w=40.8 l=40.8
xlcpf vbcpf vddf sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Probes: one cascoded OTA sink unit and one cascoded source unit on each bias. Their
* currents are what the OTAs get, without the start-up's own pull-up current.
xqnr dnr vbnr 0 0 sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xqncr qnr vbcnr dnr 0 sky130_fd_pr__nfet_01v8 w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58
vqnr vddr qnr 0
xqpr dpr vbpr vddr vddr sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xqpcr qpr vbcpr dpr vddr sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
vqpr qpr 0 0
xqns dns vbns 0 0 sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xqncs qns vbcns dns 0 sky130_fd_pr__nfet_01v8 w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58
vqns vdds qns 0
xqps dps vbps vdds vdds sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xqpcs qps vbcps dps vdds sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
vqps qps 0 0
xqnf dnf vbnf 0 0 sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xqncf qnf vbcnf dnf 0 sky130_fd_pr__nfet_01v8 w=27 l=0.75 ad=7.83 as=7.83 pd=54.58 ps=54.58
vqnf vddf qnf 0
xqpf dpf vbpf vddf vddf sky130_fd_pr__pfet_01v8 w=37.5 l=0.75 ad=10.875 as=10.875 pd=75.58 ps=75.58
xqpcf qpf vbcpf dpf vddf sky130_fd_pr__pfet_01v8 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
vqpf qpf 0 0

* forced start near the tt operating point
.ic v(vbnf)=0.72 v(vbpf)={vdd-1.2} v(vbcnf)=0.87 v(vbcpf)={vdd-1.35}

.options klu

.save v(pdr) v(vdds) v(xbiasr.xstart.st) v(xbiass.xstart.st)
.save i(vqnr) i(vqpr) i(vqns) i(vqps) i(vqnf) i(vqpf) i(vddf)
.tran 1n 3u

.control
set wr_singlescale
set wr_vecnames
run
let pdr = v(pdr)
let vs = v(vdds)
let inr = i(vqnr)
let ipr = i(vqpr)
let ins = i(vqns)
let ips = i(vqps)
let inf = i(vqnf)
let ipf = i(vqpf)
let str = v(xbiasr.xstart.st)
let sts = v(xbiass.xstart.st)
wrdata startup.dat pdr vs inr ipr ins ips inf ipf str sts

* supply current of the core alone, probes left out
let core = -i(vddf) - i(vqnf) - i(vqpf)
meas tran final_core avg core from=2.8u to=3u
let bias_current_ua = final_core*1e6
echo "bias_current_ua = $&bias_current_ua"
.endc
.end
