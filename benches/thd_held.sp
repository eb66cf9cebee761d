THD of a 1.2 Vpp differential 125 kHz tone over two coherent periods, sequencer held in its ready state

* For the crossings, which judge no power: the sequencer does not act in this run (it starts and stays
* ready), so its kit tie cell stands in for its flops, which cost more simulation time than every analog
* block together. The clock generator still takes the clock-edge breakpoints.
.include benches/fixture.spice
.include benches/sequencer_held.spice
.include benches/edges.spice
.include benches/start_state.spice
.include benches/thd_tone.spice
.end
