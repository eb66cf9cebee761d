DC gain and output offset from +0.5 V and -0.5 V differential inputs

.include benches/fixture.spice
.include benches/sequencer_held.spice
.include benches/start_state.spice

.param sign=1 vdm={0.5*sign}
vinputp inputp 0 {0.9 + vdm/2}
vinputn inputn 0 {0.9 - vdm/2}
vpd pd 0 0

* The outputs of both sections start at 98% of their settled state (scripts/zdesign.py --preload 0 1 gives the
* factors). A working filter closes the 2% within the run, while a filter that holds its preload reads -0.18 dB
* and shows the post no movement. The first integrators start at 98.800% and 100.591%, where the start error
* sets off none of the Q 1.31 section's slow ring, only biquad1's faster modes (doc/corners.rst).
.param preload=0.98 preload1=0.98800 preload2=1.00591
.ic v(xdut.xbq1.v1p)={vdd/2 - 0.38889*preload1*vdm} v(xdut.xbq1.v1n)={vdd/2 + 0.38889*preload1*vdm}
+ v(xdut.midp)={vdd/2 - 0.5*preload*vdm} v(xdut.midn)={vdd/2 + 0.5*preload*vdm}
+ v(xdut.xbq2.v1p)={vdd/2 + 0.29167*preload2*vdm} v(xdut.xbq2.v1n)={vdd/2 - 0.29167*preload2*vdm}
+ v(voutp)={vdd/2 + 0.5*preload*vdm} v(voutn)={vdd/2 - 0.5*preload*vdm}
+ v(xdut.xbq1.g1p)={vdd/2} v(xdut.xbq1.g1n)={vdd/2} v(xdut.xbq1.g2p)={vdd/2} v(xdut.xbq1.g2n)={vdd/2}
+ v(xdut.xbq2.g1p)={vdd/2} v(xdut.xbq2.g1n)={vdd/2} v(xdut.xbq2.g2p)={vdd/2} v(xdut.xbq2.g2n)={vdd/2}
+ v(vcm)={vdd/2}

* preloaded differential output, read back to check that the .ic took hold
vpreload preload 0 {preload*vdm}

.options klu
.save v(preload) v(xdut.rst) v(xdut.vbn) v(clk) v(inputp) v(inputn) v(voutp) v(voutn)
.tran 0.5n 4u 0 2n

* A failed operating point falls back to a transient one, which ignores .ic and loses the preload. Such a
* run is repeated from a slightly different CMFB start with a 1 Tohm shunt on every node (at most a few pA),
* and writes no data if all three tries fail. The shunt is opened again (1e30 ohm) before the other polarity.
* Each whole run is checked after it ends, so a missed start costs a second whole run; none was seen in CI's
* runs.
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1n 0 1n
let vbn_op = v(xdut.vbn)[0]
set cmfb_op = $&vbn_op
foreach sign 1 -1
  alterparam sign=$sign
  set polarity = pos
  if $sign < 0
    set polarity = neg
  end
  set cmfb = $cmfb_op
  option rshunt=1e30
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
    wrdata dc_{$polarity}.dat clk vinp vinn voutp voutn
  end
end
.endc
.end
