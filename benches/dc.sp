DC gain and output offset from +0.5 V and -0.5 V differential inputs

.include benches/harness.spice
.include build/rtl/sequencer_ready.ic
.include benches/start_state.spice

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

* preloaded differential output, read back to check that the .ic took hold
vpreload preload 0 {vdm}

.save v(preload) v(xdut.rst) v(xdut.vbn) v(clk) v(inputp) v(inputn) v(voutp) v(voutn)
.tran 0.5n 5u 0 1n

* A failed operating point falls back to a transient one, which ignores .ic, so the preload is lost and
* the sequencer can start in reset. Such a run is repeated from a slightly different CMFB start, with
* a 1 Tohm shunt on every node to help the operating point (at most a few pA), and writes no data if
* all three tries fail.
.control
set wr_singlescale
set wr_vecnames
op
let vbn_op = v(xdut.vbn)
set cmfb = $&vbn_op
repeat 3
  alterparam cmfb_start = $cmfb
  reset
  run
  let reset_seen = vecmax(v(xdut.rst))
  let preload_error = abs(v(voutp)[0] - v(voutn)[0] - v(preload)[0])
  let missed = (reset_seen gt 0.5) or (preload_error gt 1e-3)
  if missed = 0
    break
  end
  echo "the operating point missed the preload; repeating with a 1 Tohm shunt on every node"
  option rshunt=1e12
  let cmfb_next = $cmfb + 0.002
  set cmfb = $&cmfb_next
end
if missed = 0
  let clk = v(clk)
  let vinp = v(inputp)
  let vinn = v(inputn)
  let voutp = v(voutp)
  let voutn = v(voutn)
  wrdata dc_pos.dat clk vinp vinn voutp voutn
end

alterparam vdm=-0.5
repeat 3
  alterparam cmfb_start = $cmfb
  reset
  run
  let reset_seen = vecmax(v(xdut.rst))
  let preload_error = abs(v(voutp)[0] - v(voutn)[0] - v(preload)[0])
  let missed = (reset_seen gt 0.5) or (preload_error gt 1e-3)
  if missed = 0
    break
  end
  echo "the operating point missed the preload; repeating with a 1 Tohm shunt on every node"
  option rshunt=1e12
  let cmfb_next = $cmfb + 0.002
  set cmfb = $&cmfb_next
end
if missed = 0
  let clk = v(clk)
  let vinp = v(inputp)
  let vinn = v(inputn)
  let voutp = v(voutp)
  let voutn = v(voutn)
  wrdata dc_neg.dat clk vinp vinn voutp voutn
end
.endc
.end
