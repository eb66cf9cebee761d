THD of a 1.2 Vpp differential 125 kHz tone over two coherent periods, and power in operation

.include benches/harness.spice
.include build/rtl/sequencer_ready.ic
.include benches/cmfb_start.spice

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

.save v(xdut.rst) v(xdut.vbn) v(clk) v(inputp) v(inputn) v(voutp) v(voutn) v(vdda) v(vddd) i(vdda) i(vddd)
.tran 0.5n 23u 0 1n

* A failed operating point falls back to a transient one, which ignores .ic, so the sequencer can start
* in reset and clear the preload. Such a run is repeated from a slightly different CMFB start, and
* writes no data if all three tries fail.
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
  if reset_seen < 0.5
    break
  end
  echo "rst rose during the run, so the operating point missed the preload; repeating"
  let cmfb_next = $cmfb + 0.002
  set cmfb = $&cmfb_next
end
if reset_seen < 0.5
  let clk = v(clk)
  let vinp = v(inputp)
  let vinn = v(inputn)
  let voutp = v(voutp)
  let voutn = v(voutn)
  wrdata thd.dat clk vinp vinn voutp voutn

  * supply power over the fitted record
  let supply = -(v(vdda)*i(vdda) + v(vddd)*i(vddd))
  meas tran supply_mean avg supply from=7u to=23u
  let power_mw = supply_mean*1000
  echo "power_mw = $&power_mw"
end
.endc
.end
