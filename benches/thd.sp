THD of a 1.2 Vpp differential 125 kHz tone over two coherent periods, and power in operation

* Every block of the macro, the synthesised sequencer too, for the power row.
.include benches/harness.spice
.include benches/edges.spice
.include build/rtl/sequencer_ready.ic
.include benches/start_state.spice
.include benches/thd_tone.spice
.end
