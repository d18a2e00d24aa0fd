beitone_diff core steps: ladder and eight switch arrays driven by the sequencer, each column into its buffer

.include circuits/bias_diff.spice
.include circuits/buffer_diff.spice
.include circuits/filter.spice
.include benches/sequencer_drive.spice
* routed arrival of each tap enable at the corner of {vddd}, from beitone_diff's own flow
.include benches/enable_delays_diff.spice

* analog supply
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5

* references through the reference buffer's 100 ohm, 5 pF at each pin
vrefh refh_source 0 {vrefh}
rrefh refh_source refh 100
crefh refh 0 5p
vrefl refl_source 0 {vrefl}
rrefl refl_source refl 100
crefl refl 0 5p

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)

* core
xcore refh refl bias_en
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ colp0 colp1 colp2 colp3 coln0 coln1 coln2 coln3 vdda 0 core_diff

* buffers, summing filters and adc inputs as the columns' load
xbias bias_en ibiasp0 ibiasp1 ibiasp2 ibiasp3 ibiasn0 ibiasn1 ibiasn2 ibiasn3 vdda 0 bias_diff
xbufferp0 colp0 bufp0 ibiasp0 bias_en vdda 0 buffer_diff
xbufferp1 colp1 bufp1 ibiasp1 bias_en vdda 0 buffer_diff
xbufferp2 colp2 bufp2 ibiasp2 bias_en vdda 0 buffer_diff
xbufferp3 colp3 bufp3 ibiasp3 bias_en vdda 0 buffer_diff
xbuffern0 coln0 bufn0 ibiasn0 bias_en vdda 0 buffer_diff
xbuffern1 coln1 bufn1 ibiasn1 bias_en vdda 0 buffer_diff
xbuffern2 coln2 bufn2 ibiasn2 bias_en vdda 0 buffer_diff
xbuffern3 coln3 bufn3 ibiasn3 bias_en vdda 0 buffer_diff
xfilterp bufp0 bufp1 bufp2 bufp3 outp 0 filter
xfiltern bufn0 bufn1 bufn2 bufn3 outn 0 filter
cadcp outp 0 2p
cadcn outn 0 2p

.options method=gear reltol=1e-4 klu
.save v(clk) v(colp0) v(colp1) v(colp2) v(colp3) v(coln0) v(coln1) v(coln2) v(coln3)
+ v(bufp0) v(bufp1) v(bufp2) v(bufp3) v(bufn0) v(bufn1) v(bufn2) v(bufn3)
+ v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15)
+ v(xcore.xarray0.xgate0.gate) v(xcore.xarray0.xgate1.gate) v(xcore.xarray0.xgate2.gate) v(xcore.xarray0.xgate3.gate) v(xcore.xarray0.xgate4.gate) v(xcore.xarray0.xgate5.gate) v(xcore.xarray0.xgate6.gate) v(xcore.xarray0.xgate7.gate) v(xcore.xarray0.xgate8.gate) v(xcore.xarray0.xgate9.gate) v(xcore.xarray0.xgate10.gate) v(xcore.xarray0.xgate11.gate) v(xcore.xarray0.xgate12.gate) v(xcore.xarray0.xgate13.gate) v(xcore.xarray0.xgate14.gate) v(xcore.xarray0.xgate15.gate)
+ v(xcore.xarray1.xgate0.gate) v(xcore.xarray1.xgate1.gate) v(xcore.xarray1.xgate2.gate) v(xcore.xarray1.xgate3.gate) v(xcore.xarray1.xgate4.gate) v(xcore.xarray1.xgate5.gate) v(xcore.xarray1.xgate6.gate) v(xcore.xarray1.xgate7.gate) v(xcore.xarray1.xgate8.gate) v(xcore.xarray1.xgate9.gate) v(xcore.xarray1.xgate10.gate) v(xcore.xarray1.xgate11.gate) v(xcore.xarray1.xgate12.gate) v(xcore.xarray1.xgate13.gate) v(xcore.xarray1.xgate14.gate) v(xcore.xarray1.xgate15.gate)
+ v(xcore.xarray2.xgate0.gate) v(xcore.xarray2.xgate1.gate) v(xcore.xarray2.xgate2.gate) v(xcore.xarray2.xgate3.gate) v(xcore.xarray2.xgate4.gate) v(xcore.xarray2.xgate5.gate) v(xcore.xarray2.xgate6.gate) v(xcore.xarray2.xgate7.gate) v(xcore.xarray2.xgate8.gate) v(xcore.xarray2.xgate9.gate) v(xcore.xarray2.xgate10.gate) v(xcore.xarray2.xgate11.gate) v(xcore.xarray2.xgate12.gate) v(xcore.xarray2.xgate13.gate) v(xcore.xarray2.xgate14.gate) v(xcore.xarray2.xgate15.gate)
+ v(xcore.xarray3.xgate0.gate) v(xcore.xarray3.xgate1.gate) v(xcore.xarray3.xgate2.gate) v(xcore.xarray3.xgate3.gate) v(xcore.xarray3.xgate4.gate) v(xcore.xarray3.xgate5.gate) v(xcore.xarray3.xgate6.gate) v(xcore.xarray3.xgate7.gate) v(xcore.xarray3.xgate8.gate) v(xcore.xarray3.xgate9.gate) v(xcore.xarray3.xgate10.gate) v(xcore.xarray3.xgate11.gate) v(xcore.xarray3.xgate12.gate) v(xcore.xarray3.xgate13.gate) v(xcore.xarray3.xgate14.gate) v(xcore.xarray3.xgate15.gate)
+ v(xcore.xarrayn0.xgate0.gate) v(xcore.xarrayn0.xgate1.gate) v(xcore.xarrayn0.xgate2.gate) v(xcore.xarrayn0.xgate3.gate) v(xcore.xarrayn0.xgate4.gate) v(xcore.xarrayn0.xgate5.gate) v(xcore.xarrayn0.xgate6.gate) v(xcore.xarrayn0.xgate7.gate) v(xcore.xarrayn0.xgate8.gate) v(xcore.xarrayn0.xgate9.gate) v(xcore.xarrayn0.xgate10.gate) v(xcore.xarrayn0.xgate11.gate) v(xcore.xarrayn0.xgate12.gate) v(xcore.xarrayn0.xgate13.gate) v(xcore.xarrayn0.xgate14.gate) v(xcore.xarrayn0.xgate15.gate)
+ v(xcore.xarrayn1.xgate0.gate) v(xcore.xarrayn1.xgate1.gate) v(xcore.xarrayn1.xgate2.gate) v(xcore.xarrayn1.xgate3.gate) v(xcore.xarrayn1.xgate4.gate) v(xcore.xarrayn1.xgate5.gate) v(xcore.xarrayn1.xgate6.gate) v(xcore.xarrayn1.xgate7.gate) v(xcore.xarrayn1.xgate8.gate) v(xcore.xarrayn1.xgate9.gate) v(xcore.xarrayn1.xgate10.gate) v(xcore.xarrayn1.xgate11.gate) v(xcore.xarrayn1.xgate12.gate) v(xcore.xarrayn1.xgate13.gate) v(xcore.xarrayn1.xgate14.gate) v(xcore.xarrayn1.xgate15.gate)
+ v(xcore.xarrayn2.xgate0.gate) v(xcore.xarrayn2.xgate1.gate) v(xcore.xarrayn2.xgate2.gate) v(xcore.xarrayn2.xgate3.gate) v(xcore.xarrayn2.xgate4.gate) v(xcore.xarrayn2.xgate5.gate) v(xcore.xarrayn2.xgate6.gate) v(xcore.xarrayn2.xgate7.gate) v(xcore.xarrayn2.xgate8.gate) v(xcore.xarrayn2.xgate9.gate) v(xcore.xarrayn2.xgate10.gate) v(xcore.xarrayn2.xgate11.gate) v(xcore.xarrayn2.xgate12.gate) v(xcore.xarrayn2.xgate13.gate) v(xcore.xarrayn2.xgate14.gate) v(xcore.xarrayn2.xgate15.gate)
+ v(xcore.xarrayn3.xgate0.gate) v(xcore.xarrayn3.xgate1.gate) v(xcore.xarrayn3.xgate2.gate) v(xcore.xarrayn3.xgate3.gate) v(xcore.xarrayn3.xgate4.gate) v(xcore.xarrayn3.xgate5.gate) v(xcore.xarrayn3.xgate6.gate) v(xcore.xarrayn3.xgate7.gate) v(xcore.xarrayn3.xgate8.gate) v(xcore.xarrayn3.xgate9.gate) v(xcore.xarrayn3.xgate10.gate) v(xcore.xarrayn3.xgate11.gate) v(xcore.xarrayn3.xgate12.gate) v(xcore.xarrayn3.xgate13.gate) v(xcore.xarrayn3.xgate14.gate) v(xcore.xarrayn3.xgate15.gate)

.control
set num_threads=1
set filetype=binary

* the measure reads the ring's first period alone, 0.242 to 0.742 us, and steps at the tone bench's 0.2 ns ceiling
tran 0.1n 0.75u 0 0.2n
write core_steps.raw all
.endc

.end
