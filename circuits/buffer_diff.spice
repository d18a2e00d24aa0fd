* buffer_diff: beitone's buffer with its tail clamped in power-down

.subckt buffer_diff_amplifier inp inn out ibias bias_en vdda vssa

* enable inverter
xinv_p enable_n bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, it only drives gates
xinv_n1 enable_n bias_en inv_mid vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ two in series to halve the leakage while powered down
xinv_n2 inv_mid bias_en vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as inv_n1

* reference
xref ibias ibias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ 1 uA/um, the tail density

* input pair
xtail tail ibias vdda vdda sg13_lv_pmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u $ 3x ref, low density keeps V_SD,sat near 0.1 V at ss_cold
xin_p fold_out inp tail tail sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ moderate inversion, V_SG under 0.55 V at ss_cold
xin_n fold_mirror inn tail tail sg13_lv_pmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ matches in_p
xtail_cap tail vdda cap_cmim w=10u l=10u $ 0.15 pF, holds the tail still above 1 GHz, where inn otherwise reached fold_out through in_p and the loop rose back to +0.4 dB at 2.5 GHz (ss, bcs passives)

* folded cascode
xsink_out sink_out vbn vssa vssa sg13_lv_nmos w=35u l=2u ng=7 as=7.4p ad=7.4p ps=43u pd=43u $ 3.5x dio_bn, half the tail plus 20 uA of cascode branch
xsink_mirror sink_mirror vbn vssa vssa sg13_lv_nmos w=35u l=2u ng=7 as=7.4p ad=7.4p ps=43u pd=43u $ matches sink_out
xsink_switch_out fold_out bias_en sink_out vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ narrowest that carries 35 uA at ss_cold
xsink_switch_mirror fold_mirror bias_en sink_mirror vssa sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ matches sink_switch_out
xcasn_out stage1 gate_out fold_out vssa sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ low density, leaves room below stage1 at ff_hot
xcasn_mirror mirror gate_mirror fold_mirror vssa sg13_lv_nmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u $ matches casn_out
xaux_out gate_out fold_out vssa vssa sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ gain booster, holds fold_out at its own V_GS, 0.2 to 0.4 V
xaux_mirror gate_mirror fold_mirror vssa vssa sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ matches aux_out
xsrc_out gate_out vbp2 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 uA for aux_out
xsrc_mirror gate_mirror vbp2 vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches src_out
xcasp_out stage1 vcp top_out vdda sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ low density, leaves room above stage1 at ss_cold
xcasp_mirror mirror vcp top_mirror vdda sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ matches casp_out
xtop_out top_out mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ 20 uA at low density for headroom
xtop_mirror top_mirror mirror vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u $ matches top_out

* bias lines
xgen_bn gen_bn ibias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copies ref
xswitch_bn gen_bn bias_en vbn vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries 10 uA at ss_cold with its source at vbn
xdio_bn vbn vbn vssa vssa sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ sets the sink density
xgen_bp2 gen_bp2 vbn vssa vssa sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copies dio_bn
xswitch_bp2 vbp2 bias_en gen_bp2 vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ carries 10 uA at ss_cold, small to leak little
xdio_bp2 vbp2 vbp2 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 5 uA/um, the output load density
xgen_cp gen_cp vbn vssa vssa sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ copies dio_bn
xswitch_cp vcp bias_en gen_cp vssa sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as switch_bp2
xdio_cp vcp vcp vdda vdda sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ narrow, so vcp leaves about 0.2 V across the top mirror

* output stage
xhead out_source enable_n vdda vdda sg13_lv_pmos w=24u l=0.3u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u $ 20 mV at 90 uA
xload out vbp2 out_source vdda sg13_lv_pmos w=20u l=0.5u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u $ 10x dio_bp2, about 90 uA
xdrive out stage1 out_foot vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ moderate inversion keeps it saturated down to 0.16 V at ff_hot
xfoot out_foot bias_en vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 to 20 mV at 90 uA, a few nA of leakage at ff_hot
xrz stage1 compensation vssa rppd w=1u l=8u $ 2.1 kOhm, moves the zero into the left half-plane
xcc compensation out cap_cmim w=17u l=17u $ 0.43 pF, about 90 MHz of unity-gain bandwidth

* power-down clamps
xclamp_bp ibias bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_bp2 vbp2 bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_cp vcp bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_mirror mirror bias_en vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_bn vbn enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_gate_out gate_out enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
xclamp_gate_mirror gate_mirror enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ gate line only
* the tail is pulled to vssa while powered down. left floating, it discharged through the input pair for
* microseconds, and tail_cap and the pair's gates drew about 70 nA a buffer from vdda and refh 300 to 500 ns after pd at ff_hot
xclamp_tail tail enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sinks the tail device's 33 nA of leakage at ff_hot
xclamp_stage1 stage1 enable_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turns the driver off
.ends buffer_diff_amplifier

.subckt buffer_diff inp out ibias bias_en vdda vssa

* unity-gain connection
xamplifier inp out out ibias bias_en vdda vssa buffer_diff_amplifier
.ends buffer_diff
