Power-down supply current with the bench clock running

.include benches/harness.spice

vinputp inputp 0 0.9
vinputn inputn 0 0.9
vpd pd 0 {vddd}

.options klu

.save i(vdda) i(vddd)
.tran 1n 2u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
let ivdda = i(vdda)
let ivddd = i(vddd)
wrdata pd.dat ivdda ivddd
.endc
.end
