cosine ladder at rest, for the wire-spread bench

vrefh refh 0 0.4
vrefl refl 0 0.15
xcore refh refl core

.control
set num_threads=1
set filetype=binary
op
write core_taps.raw v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15)
.endc

.end
