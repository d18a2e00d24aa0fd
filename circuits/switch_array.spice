* switch array: 16 transmission gates onto one column, two driver inverters a gate

.subckt switch_array tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 col vdda vssa
xgate0 tap0 col en0 vdda vssa switch_gate
xgate1 tap1 col en1 vdda vssa switch_gate
xgate2 tap2 col en2 vdda vssa switch_gate
xgate3 tap3 col en3 vdda vssa switch_gate
xgate4 tap4 col en4 vdda vssa switch_gate
xgate5 tap5 col en5 vdda vssa switch_gate
xgate6 tap6 col en6 vdda vssa switch_gate
xgate7 tap7 col en7 vdda vssa switch_gate
xgate8 tap8 col en8 vdda vssa switch_gate
xgate9 tap9 col en9 vdda vssa switch_gate
xgate10 tap10 col en10 vdda vssa switch_gate
xgate11 tap11 col en11 vdda vssa switch_gate
xgate12 tap12 col en12 vdda vssa switch_gate
xgate13 tap13 col en13 vdda vssa switch_gate
xgate14 tap14 col en14 vdda vssa switch_gate
xgate15 tap15 col en15 vdda vssa switch_gate
.ends switch_array

* the gate turns off before the next one turns on, so a column never joins two taps
* the least gap is 0.53 ns at tt, 0.80 ns at ss_cold and 0.48 ns at ff_hot (core_steps, extracted with wire resistance),
* more than the 0.28 ns and 0.11 ns over which the routed enables spread at the slow and fast corners
.subckt switch_gate tap col en vdda vssa

* transmission gate
xnsw tap gate col vssa sg13_lv_nmos w=0.6u l=0.25u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ l = 0.25 has a lower threshold than minimum length, 2.5 to 6.9 kohm over the taps at ss_cold where l = 0.13 gives 2.7 to 13.5
xpsw tap gate_b col vdda sg13_lv_pmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ minimum, it hardly conducts at 0.15 to 0.4 V and its drain loads the column

* first inverter and delay, drives the pmos gate
xinv1p gate_b en vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, so the turn-off stays fast with the delay capacitor on gate_b
xinv1n gate_b en vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ slow discharge sets the turn-on delay, a longer nmos leaks more at ff_hot
xdelay vdda gate_b vdda vdda sg13_lv_pmos w=2u l=2.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate capacitor, unbiased while the switch is off, so it adds no leakage in power-down; 2.5 um gave 0.2 dB lower HD2 at ss_cold than 2 um, 1.6 um 0.6 dB higher

* second inverter, drives the nmos gate with a sharp edge
xinv2p gate gate_b vdda vdda sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ l = 0.3 keeps its leakage near 1 nA at ff_hot
xinv2n gate gate_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast turn-off
.ends switch_gate
