* bias for the eight buffers of beitone_diff: one constant-gm core and eight mirrored outputs

.subckt bias_diff bias_en ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdda vssa

* enable inverter
xinv_p enable_n bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, it only drives gates
xinv_n1 enable_n bias_en inv_mid vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ two in series to halve the leakage while powered down
xinv_n2 inv_mid bias_en vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as inv_n1

* core
* the diode device is short and the degenerated one long, so their halo thresholds differ by
* about 60 mV and the current is that difference plus Vt ln K, over the resistor. it stays
* within 20% of 10 uA across the corners, where a matched pair moves from 0.6x to 1.7x.
xcopy vbn vbp vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2.5 uA/um
xdiode_p vbp vbp vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches copy
xdiode_n vbn vbn vssa vssa sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ short, its threshold sits about 60 mV above that of wide
xwide core_drain vbn core_source vssa sg13_lv_nmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u $ long, 1.5x the W/L of diode_n
xcore_switch vbp bias_en core_drain vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide alone leaks about 0.7 uA at ff_hot
xdegen core_source vssa vssa rppd w=1u l=36u $ 9.4 kOhm, 10 uA at tt

* outputs
xcopy_out vbo vbp vdda vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches copy
xdiode_out vbo vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ long, for output resistance
xout0 sink0 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout1 sink1 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout2 sink2 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout3 sink3 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout4 sink4 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout5 sink5 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout6 sink6 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout7 sink7 vbo vssa vssa sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u $ 1:1 with diode_out
xout_switch0 ibias0 bias_en sink0 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 3 nA of leakage at ff_hot, its 0.25 V drop leaves the mirror saturated
xout_switch1 ibias1 bias_en sink1 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch2 ibias2 bias_en sink2 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch3 ibias3 bias_en sink3 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch4 ibias4 bias_en sink4 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch5 ibias5 bias_en sink5 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch6 ibias6 bias_en sink6 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0
xout_switch7 ibias7 bias_en sink7 vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as out_switch0

* start-up
xsense_pull startup_mid vbn vdda vdda sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, fades as vbn rises
xsense_hold startup_sense startup_latch startup_mid vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cut by the latch once tripped
xsense sense_foot vbn vssa vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half of diode_n
xsense_switch startup_sense bias_en sense_foot vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sense alone leaks about 0.1 uA at ff_hot
xlatch_p startup_latch startup_sense vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ rail-to-rail input, no static current
xlatch_n startup_latch startup_sense vssa vssa sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as latch_p
xinject vbp startup_sense inject_mid vssa sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, starts the core in about 50 ns without driving it far past its operating point
xinject_enable inject_mid bias_en vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off while powered down

* power-down clamps
xclamp_bp vbp bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_bn vbn enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_bo vbo enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_sense startup_sense bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ arms the start-up
.ends bias_diff
