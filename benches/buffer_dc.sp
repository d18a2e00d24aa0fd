beitone buffer dc transfer over the column range, loaded by the summing filter

.include circuits/bias.spice
.include circuits/buffer.spice
.include circuits/filter.spice

* the start-up latch also allows a dead state at dc, so the solver starts from the running one
.nodeset v(xbias.vbn)=0.35 v(xbias.vbp)={vdd - 0.6} v(xbias.startup_sense)=0 v(xbias.startup_latch)={vdd}

vsupply vdda 0 {vdd}
venable enable_source 0 {vddd}
renable enable_source enable 1k

* column under test, swept over the span of the taps, and the middle level of the others
.param column_low = {vrefl + 0.016}
.param column_high = {vrefh - 0.016}
.csparam column_low = {column_low}
.csparam column_high = {column_high}
vcolumn column 0 {(vrefl + vrefh)/2}
vmiddle middle 0 {(vrefl + vrefh)/2}

xbias enable ibias0 ibias1 ibias2 ibias3 vdda 0 bias
xbuffer0 column buf0 ibias0 enable vdda 0 buffer
xbuffer1 middle buf1 ibias1 enable vdda 0 buffer
xbuffer2 middle buf2 ibias2 enable vdda 0 buffer
xbuffer3 middle buf3 ibias3 enable vdda 0 buffer
xfilter buf0 buf1 buf2 buf3 out 0 filter
cadc out 0 2p

.control
set num_threads=1
set filetype=binary
dc vcolumn $&column_low $&column_high 2m
write buffer_dc.raw v(column) v(buf0)
.endc

.end
