* the pseudo-differential macro for operating points at each ring state

.include benches/macro_diff.spice

* bias_en high; the model bench adds the tap enables and sets them for each ring state
vbias_en bias_en 0 {vddd}

* the bias start-up latch allows a dead state, so the operating point is steered to the live one
.nodeset v(xbeitone.xbias.vbn)=0.35 v(xbeitone.xbias.vbp)={vdd - 0.6} v(xbeitone.xbias.startup_sense)=0 v(xbeitone.xbias.startup_latch)={vdd}
