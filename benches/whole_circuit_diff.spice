* whole circuit of beitone_diff: the macro, its sources and adc loads, and the sequencer

* clock, pd, sequencer and its output bridges
.include benches/sequencer_drive.spice
* routed arrival of each tap enable at the corner of {vddd}, from beitone_diff's own flow
.include benches/enable_delays_diff.spice

.include benches/macro_diff.spice
