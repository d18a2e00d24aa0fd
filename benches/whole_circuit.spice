* whole circuit: the macro, its sources and adc load, and the sequencer

* clock, pd, sequencer and its output bridges
.include benches/sequencer_drive.spice

.include benches/macro.spice
