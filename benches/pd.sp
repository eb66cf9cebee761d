Power-down supply current with the bench clock running

.include benches/harness.spice

vinputp inputp 0 0.9
vinputn inputn 0 0.9
vpd pd 0 {vddd}

.save i(vdda) i(vddd)
.tran 1n 2u 0 1n

.control
run
* after the logic has settled, from both supplies
let supply = -(i(vdda) + i(vddd))
meas tran idd avg supply from=1u to=2u
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
