* Whole-filter testbench fixture with the synthesised sequencer

.include benches/fixture.spice
.include build/rtl/sequencer.spice
