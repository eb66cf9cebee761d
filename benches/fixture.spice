* Whole-filter testbench fixture: the macro, its supplies, clock, source and load; the sequencer comes from the deck

* signoff drops the biquad1 line below and puts biquad1's extracted netlist ahead of the deck, while
* biquad2 still needs bqcore and the banks. A run on the schematics (signoff sim --schematic) brings those
* twice, and ngspice warns and keeps the first of the two equal copies.
.include design/capbanks.spice
.include design/bqcore.spice
.include design/biquad1.spice
.include design/biquad2.spice
.include design/pohlowpass.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 10 MHz clock with 1 ns edges through 50 ohm, rising through half swing at 0.5 ns + k 100 ns and
* falling at duty x 100 ns. A corner may set duty within the port table's 45 to 55%.
.param duty=0.5
vclk clksource 0 pulse(0 {vddd} 0 1n 1n {duty*100n - 1n} 100n)
rclk clksource clk 50

* the testbench drives inputp and inputn, each through 1 kohm
rinp inputp vinp 1k
rinn inputn vinn 1k

* hold[4:0] = 20
xdut vinp vinn voutp voutn vcm clk pd vddd 0 vddd 0 0 ready vdda vddd 0 pohlowpass

* 1 pF of kit MIM on each output
xloadp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xloadn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
