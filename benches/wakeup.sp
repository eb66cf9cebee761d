Wake-up from power-down release with a 0.5 V differential DC input, against a settled run of the same circuit

.include benches/harness.spice
.include benches/edges.spice
.include build/rtl/sequencer_ready.ic
.include benches/start_state.spice

.param vdm=0.5
vinputp inputp 0 {0.9 + vdm/2}
vinputn inputn 0 {0.9 - vdm/2}

* The wake-up run (settled = 0) holds pd high until it falls through half swing at 0.5675 us, 67 ns after
* a rising clk edge, over 1 ns. The settled run (settled = 1) has pd low from the start and the integrators
* preloaded to their ideal settled state (scripts/zdesign.py --preload 0 1 gives the factors), and its end is
* the output that the wake-up is judged against.
.param settled=0
vpd pd 0 pwl(0 {vddd*(1 - settled)} 0.567u {vddd*(1 - settled)} 0.568u 0)

* The .ic lines hold in both runs. In the wake-up run the preloads are zero, and pd resets the sequencer
* and closes the integrator resets from the start.
.ic v(xdut.xbq1.v1p)={vdd/2 - 0.38889*settled*vdm} v(xdut.xbq1.v1n)={vdd/2 + 0.38889*settled*vdm}
+ v(xdut.midp)={vdd/2 - 0.5*settled*vdm} v(xdut.midn)={vdd/2 + 0.5*settled*vdm}
+ v(xdut.xbq2.v1p)={vdd/2 + 0.29167*settled*vdm} v(xdut.xbq2.v1n)={vdd/2 - 0.29167*settled*vdm}
+ v(voutp)={vdd/2 + 0.5*settled*vdm} v(voutn)={vdd/2 - 0.5*settled*vdm}
+ v(xdut.xbq1.g1p)={vdd/2} v(xdut.xbq1.g1n)={vdd/2} v(xdut.xbq1.g2p)={vdd/2} v(xdut.xbq1.g2n)={vdd/2}
+ v(xdut.xbq2.g1p)={vdd/2} v(xdut.xbq2.g1n)={vdd/2} v(xdut.xbq2.g2p)={vdd/2} v(xdut.xbq2.g2n)={vdd/2}
+ v(vcm)={vdd/2}

* preloaded differential output, read back to check that the .ic took hold
vpreload preload 0 {settled*vdm}

.options klu
.save v(clk) v(pd) v(xdut.clkg) v(voutp) v(voutn) v(xdut.rst) v(ready) v(preload) v(xdut.vbn)

* A failed operating point falls back to a transient one, which ignores .ic and loses the preload. The
* settled run is then repeated from a slightly different CMFB start with a 1 Tohm shunt on every node (at
* most a few pA), and writes no data if all three tries fail. It comes second, so the shunt never reaches
* the wake-up run.
.control
set wr_singlescale
set wr_vecnames

tran 0.5n 7.5u 0 2n
let clk = v(clk)
let pd = v(pd)
let clkg = v(xdut.clkg)
let voutp = v(voutp)
let voutn = v(voutn)
let rst = v(xdut.rst)
let ready = v(ready)
wrdata wakeup.dat clk pd clkg voutp voutn rst ready

alterparam settled=1
reset
tran 0.5n 1n 0 1n
let vbn_op = v(xdut.vbn)[0]
set cmfb = $&vbn_op
repeat 3
  alterparam cmfb_start = $cmfb
  reset
  tran 0.5n 3u 0 2n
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
  let voutp = v(voutp)
  let voutn = v(voutn)
  let rst = v(xdut.rst)
  let ready = v(ready)
  wrdata settled.dat clk voutp voutn rst ready
end
.endc
.end
