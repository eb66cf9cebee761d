* Sequencer held in its ready state (rst low, ready high) by one kit tie cell

* For the preloaded benches, in which the sequencer never acts: its flops cost more simulation time than every
* analog block together. The wakeup, pd and sequencer benches keep the synthesised netlist.
.subckt sequencer clk pd hold4 hold3 hold2 hold1 hold0 rst ready vddd vss
xtie vss vss vddd vddd ready rst sky130_fd_sc_hd__conb_1
.ends
