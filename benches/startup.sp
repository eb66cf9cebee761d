Bias start-up after power-down release (R), after a supply ramp (S), and from a forced start (F)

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

xbiasr pdr pdbr vbnr vbpr vbcnr vbcpr vddr 0 bias
xbiass pds pdbs vbns vbps vbcns vbcps vdds 0 bias
xbiasf pdf pdbf vbnf vbpf vbcnf vbcpf vddf 0 bias

* Gate load of four OTAs per line, as kit MIM, taken from an .ac of one OTA at tt:
* vbn 1.47 pF, vbp 3.43 pF, vbcn 0.10 pF and vbcp 0.24 pF each. NMOS lines load to vss,
* PMOS lines to their own supply, as the gates do.
xlnr vbnr 0 sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2
xlpr vbpr vddr sky130_fd_pr__cap_mim_m3_1 w=82.8 l=82.8
xlcnr vbcnr 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xlcpr vbcpr vddr sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xlns vbns 0 sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2
xlps vbps vdds sky130_fd_pr__cap_mim_m3_1 w=82.8 l=82.8
xlcns vbcns 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xlcps vbcps vdds sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xlnf vbnf 0 sky130_fd_pr__cap_mim_m3_1 w=54.2 l=54.2
xlpf vbpf vddf sky130_fd_pr__cap_mim_m3_1 w=82.8 l=82.8
xlcnf vbcnf 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xlcpf vbcpf vddf sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

* forced start near the tt operating point
.ic v(vbnf)=0.69 v(vbpf)={vdd-1.07} v(vbcnf)=0.92 v(vbcpf)={vdd-1.31}

.save v(pdr) v(vdds) i(vddr) i(vdds) i(vddf)
.tran 1n 3u

.control
set wr_singlescale
set wr_vecnames
run
let pdr = v(pdr)
let ir = -i(vddr)
let vs = v(vdds)
let is = -i(vdds)
let if = -i(vddf)
wrdata startup.dat pdr ir vs is if

meas tran final_if avg if from=2.8u to=3u
let bias_current_ua = final_if*1e6
echo "bias_current_ua = $&bias_current_ua"
.endc
.end
