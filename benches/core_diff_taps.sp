beitone_diff core taps: tap levels of the ladder at rest beside eight switch arrays, read through the comb

* analog supply
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5

* references through the reference buffer's 100 ohm
vrefh refh_source 0 {vrefh}
rrefh refh_source refh 100
vrefl refl_source 0 {vrefl}
rrefl refl_source refl 100

* end switch on, every tap switch off
venable enable_source 0 {vdd}
renable enable_source enable 1k
vhold off 0 0

xcore refh refl enable
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ colp0 colp1 colp2 colp3 coln0 coln1 coln2 coln3 vdda 0 core_diff

* columns held at mid-scale through 1 Mohm, as their buffers would keep them
vmiddle middle 0 {(vrefl + vrefh)/2}
rcolp0 colp0 middle 1meg
rcolp1 colp1 middle 1meg
rcolp2 colp2 middle 1meg
rcolp3 colp3 middle 1meg
rcoln0 coln0 middle 1meg
rcoln1 coln1 middle 1meg
rcoln2 coln2 middle 1meg
rcoln3 coln3 middle 1meg

.control
set num_threads=1
set filetype=binary
op
write core_taps.raw v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15)
.endc

.end
