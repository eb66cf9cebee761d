THD of a 1.2 Vpp differential 125 kHz tone over two coherent periods, and power in operation

* The sequencer does not act in this run (it starts and stays ready), so its kit tie cell stands in for
* its flops, which cost more simulation time than every analog block together. Their clocked power, about
* 3 uW at tt, is not in the power figure. The clock generator still takes the clock-edge breakpoints.
.include benches/fixture.spice
.include benches/sequencer_held.spice
.include benches/edges.spice
.include benches/start_state.spice

vinputp inputp 0 sin(0.9 0.3 125k)
vinputn inputn 0 sin(0.9 -0.3 125k)
vpd pd 0 0

* half-differential states from scripts/zdesign.py --preload 125e3 0.6
.ic v(xdut.xbq1.v1p)={vdd/2 + 0.08023} v(xdut.xbq1.v1n)={vdd/2 - 0.08023}
+ v(xdut.midp)={vdd/2 + 0.12854} v(xdut.midn)={vdd/2 - 0.12854}
+ v(xdut.xbq2.v1p)={vdd/2 - 0.06991} v(xdut.xbq2.v1n)={vdd/2 + 0.06991}
+ v(voutp)={vdd/2 - 0.18638} v(voutn)={vdd/2 + 0.18638}
+ v(xdut.xbq1.g1p)={vdd/2} v(xdut.xbq1.g1n)={vdd/2} v(xdut.xbq1.g2p)={vdd/2} v(xdut.xbq1.g2n)={vdd/2}
+ v(xdut.xbq2.g1p)={vdd/2} v(xdut.xbq2.g1n)={vdd/2} v(xdut.xbq2.g2p)={vdd/2} v(xdut.xbq2.g2n)={vdd/2}
+ v(vcm)={vdd/2}

* preloaded differential output, read back to check that the .ic took hold
vpreload preload 0 -0.37276

.options klu
.save v(preload) v(xdut.rst) v(xdut.vbn) v(clk) v(inputp) v(inputn) v(voutp) v(voutn) v(vdda) v(vddd) i(vdda) i(vddd)
.tran 0.5n 19u 0 2n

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
  let vdda = v(vdda)
  let idda = i(vdda)
  let vddd = v(vddd)
  let iddd = i(vddd)
  wrdata thd.dat clk vinp vinn voutp voutn vdda idda vddd iddd
end
.endc
.end
