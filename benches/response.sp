Gain at 500 kHz from a transient tone, output sampled at each falling edge of clk

.include benches/fixture.spice
.include benches/sequencer_held.spice
.include benches/edges.spice
.include benches/start_state.spice

* 1.2 Vpp differential at 500 kHz, starting at phase zero with the filter preloaded to its steady state
vinputp inputp 0 sin(0.9 0.3 500k)
vinputn inputn 0 sin(0.9 -0.3 500k)
vpd pd 0 0

* half-differential states from scripts/zdesign.py --preload 500e3 0.6
.ic v(xdut.xbq1.v1p)={vdd/2 + 0.13568} v(xdut.xbq1.v1n)={vdd/2 - 0.13568}
+ v(xdut.midp)={vdd/2 + 0.16272} v(xdut.midn)={vdd/2 - 0.16272}
+ v(xdut.xbq2.v1p)={vdd/2 - 0.13429} v(xdut.xbq2.v1n)={vdd/2 + 0.13429}
+ v(voutp)={vdd/2 + 0.01117} v(voutn)={vdd/2 - 0.01117}
+ v(xdut.xbq1.g1p)={vdd/2} v(xdut.xbq1.g1n)={vdd/2} v(xdut.xbq1.g2p)={vdd/2} v(xdut.xbq1.g2n)={vdd/2}
+ v(xdut.xbq2.g1p)={vdd/2} v(xdut.xbq2.g1n)={vdd/2} v(xdut.xbq2.g2p)={vdd/2} v(xdut.xbq2.g2n)={vdd/2}
+ v(vcm)={vdd/2}

* preloaded differential output, read back to check that the .ic took hold
vpreload preload 0 0.02234

.options klu
.save v(preload) v(xdut.rst) v(xdut.vbn) v(clk) v(inputp) v(inputn) v(voutp) v(voutn)
.tran 0.5n 7u 0 2n

* A failed operating point falls back to a transient one, which ignores .ic, so the preload is lost and
* the sequencer can start in reset. Such a run is repeated from a slightly different CMFB start, with
* a 1 Tohm shunt on every node to help the operating point (at most a few pA), and writes no data if
* all three tries fail.
* Each try first checks its start in a 1 ns run from the same operating point, so a missed start costs
* no long run; the whole run is checked again.
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1n 0 1n
let vbn_op = v(xdut.vbn)[0]
set cmfb = $&vbn_op
repeat 3
  alterparam cmfb_start = $cmfb
  reset
  tran 0.5n 1n 0 1n
  let reset_seen = vecmax(v(xdut.rst))
  let preload_error = abs(v(voutp)[0] - v(voutn)[0] - v(preload)[0])
  let missed = (reset_seen gt 0.5) or (preload_error gt 1e-3)
  if missed = 0
    run
    let reset_seen = vecmax(v(xdut.rst))
    let preload_error = abs(v(voutp)[0] - v(voutn)[0] - v(preload)[0])
    let missed = (reset_seen gt 0.5) or (preload_error gt 1e-3)
  end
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
  wrdata response.dat clk vinp vinn voutp voutn
end
.endc
.end
