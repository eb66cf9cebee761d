DC gain and output offset from +0.5 V and -0.5 V differential inputs

.include benches/harness.spice
.include build/rtl/sequencer_ready.ic

.param vdm=0.5
vinputp inputp 0 {0.9 + vdm/2}
vinputn inputn 0 {0.9 - vdm/2}
vpd pd 0 0

* Start each run near its settled state (scripts/zdesign.py --preload 0 1 gives the factors), so that the last
* ten cycles move by less than 0.01% within 5 us.
.ic v(xdut.xbq1.v1p)={vdd/2 - 0.38889*vdm} v(xdut.xbq1.v1n)={vdd/2 + 0.38889*vdm}
+ v(xdut.midp)={vdd/2 - 0.5*vdm} v(xdut.midn)={vdd/2 + 0.5*vdm}
+ v(xdut.xbq2.v1p)={vdd/2 + 0.29167*vdm} v(xdut.xbq2.v1n)={vdd/2 - 0.29167*vdm}
+ v(voutp)={vdd/2 + 0.5*vdm} v(voutn)={vdd/2 - 0.5*vdm}
+ v(xdut.xbq1.g1p)={vdd/2} v(xdut.xbq1.g1n)={vdd/2} v(xdut.xbq1.g2p)={vdd/2} v(xdut.xbq1.g2n)={vdd/2}
+ v(xdut.xbq2.g1p)={vdd/2} v(xdut.xbq2.g1n)={vdd/2} v(xdut.xbq2.g2p)={vdd/2} v(xdut.xbq2.g2n)={vdd/2}
+ v(vcm)={vdd/2}

.save v(clk) v(inputp) v(inputn) v(voutp) v(voutn)
.tran 0.5n 5u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let vinp = v(inputp)
let vinn = v(inputn)
let voutp = v(voutp)
let voutn = v(voutn)
wrdata dc_pos.dat clk vinp vinn voutp voutn
alterparam vdm=-0.5
reset
run
let clk = v(clk)
let vinp = v(inputp)
let vinn = v(inputn)
let voutp = v(voutp)
let voutn = v(voutn)
wrdata dc_neg.dat clk vinp vinn voutp voutn
.endc
.end
