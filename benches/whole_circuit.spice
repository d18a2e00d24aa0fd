* whole circuit: the macro, its sources and adc load, and the sequencer

* clock, pd, sequencer and its output bridges
.include benches/sequencer_drive.spice
* routed arrival of each tap enable at the corner of {vddd}
.include benches/enable_delays.spice

.include benches/macro.spice
