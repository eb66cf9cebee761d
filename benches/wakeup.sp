Wake-up from power-down release with a 0.5 V differential DC input

.include benches/harness.spice

vinputp inputp 0 {0.9 + 0.25}
vinputn inputn 0 {0.9 - 0.25}
* power-down until 0.5 us, released with a 1 ns edge
vpd pd 0 pwl(0 {vddd} 0.5u {vddd} 0.501u 0)

.save v(clk) v(pd) v(voutp) v(voutn) v(xdut.rst) v(ready)
.tran 0.5n 13u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let pd = v(pd)
let voutp = v(voutp)
let voutn = v(voutn)
let rst = v(xdut.rst)
let ready = v(ready)
wrdata wakeup.dat clk pd voutp voutn rst ready
.endc
.end
