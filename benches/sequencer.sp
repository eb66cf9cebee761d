Wake-up sequencer on transistors: clock edges from power-down release to ready, at five release phases

.include build/rtl/sequencer.spice
.include benches/edges.spice

vddd vddd 0 {vddd}

* The filter benches' clock: 10 MHz, 1 ns edges through 50 ohm, rising through half swing at 0.5 ns + k 100 ns.
* duty places the clock-edge breakpoints of benches/edges.spice as well.
.param duty=0.5
vclk clksource 0 pulse(0 {vddd} 0 1n 1n {duty*100n - 1n} 100n)
rclk clksource clk 50

* The filter's gate and sequencer, hold = 20. The clock generator's input, 2.5 fF at typical, stands in
* for the clock generator itself, which would double the run time.
xgate clk pd rst clkg en pda pdab rsta rstab vddd 0 pdgate
xseq clkg pd vddd 0 vddd 0 0 rst ready vddd 0 sequencer
cclockgen clkg 0 2.5f

* pd falls through half swing at release_ns, over 1 ns
.param release_ns=55.5
vpd pd 0 pwl(0 {vddd} {(release_ns - 0.5) * 1e-9} {vddd} {(release_ns + 0.5) * 1e-9} 0)

.options klu

* ready is due on the edge at 2.2005 us; each run goes two edges further, so a late count still reads
.save v(pd) v(clkg) v(ready)
.tran 0.5n 2.45u 0 2n

* The releases come 5 to 45 ns after the falling clock edge. A release while clk is high raises clkg at
* once, within the flops' recovery time of that edge, so every release lies in the low half, at least 5 ns
* before the next rising edge.
.control
set wr_singlescale
set wr_vecnames
let number = 0
foreach release 55.5 65.5 75.5 85.5 95.5
  alterparam release_ns = $release
  reset
  run
  let number = number + 1
  set file = "sequencer{$&number}.dat"
  let pd = v(pd)
  let clkg = v(clkg)
  let ready = v(ready)
  wrdata $file pd clkg ready
end
.endc
.end
