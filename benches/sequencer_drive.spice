* sequencer drive: clock, d_cosim sequencer, routed enable delays and output bridges onto the 64 tap enables and bias_en

* clock, and pd from the deck's pd_source
vclk clk_source 0 pulse(0 {vddd} {0.5 / fclk} 0.2n 0.2n {0.5 / fclk - 0.2n} {1 / fclk})
rclk clk_source clk 1k
rpd pd_source pd 1k

* sequencer through d_cosim
* adc_bridge thresholds at half the logic supply, every xspice delay given because they default to 1 ns
ainputs [pd clk] [pd_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p

asequencer [pd_d clk_d]
+ [
+ bias_en_d tap_en63_d tap_en62_d tap_en61_d tap_en60_d tap_en59_d tap_en58_d tap_en57_d
+ tap_en56_d tap_en55_d tap_en54_d tap_en53_d tap_en52_d tap_en51_d tap_en50_d tap_en49_d
+ tap_en48_d tap_en47_d tap_en46_d tap_en45_d tap_en44_d tap_en43_d tap_en42_d tap_en41_d
+ tap_en40_d tap_en39_d tap_en38_d tap_en37_d tap_en36_d tap_en35_d tap_en34_d tap_en33_d
+ tap_en32_d tap_en31_d tap_en30_d tap_en29_d tap_en28_d tap_en27_d tap_en26_d tap_en25_d
+ tap_en24_d tap_en23_d tap_en22_d tap_en21_d tap_en20_d tap_en19_d tap_en18_d tap_en17_d
+ tap_en16_d tap_en15_d tap_en14_d tap_en13_d tap_en12_d tap_en11_d tap_en10_d tap_en9_d
+ tap_en8_d tap_en7_d tap_en6_d tap_en5_d tap_en4_d tap_en3_d tap_en2_d tap_en1_d
+ tap_en0_d
+ ] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/logic/sequencer_cosim.so" delay=10p

* each tap enable's routed arrival, tap_enN_d to tap_enN_routed, comes from the deck's own include

aoutputs
+ [
+ bias_en_d tap_en63_routed tap_en62_routed tap_en61_routed tap_en60_routed tap_en59_routed tap_en58_routed
+ tap_en57_routed tap_en56_routed tap_en55_routed tap_en54_routed tap_en53_routed tap_en52_routed tap_en51_routed
+ tap_en50_routed tap_en49_routed tap_en48_routed tap_en47_routed tap_en46_routed tap_en45_routed tap_en44_routed
+ tap_en43_routed tap_en42_routed tap_en41_routed tap_en40_routed tap_en39_routed tap_en38_routed tap_en37_routed
+ tap_en36_routed tap_en35_routed tap_en34_routed tap_en33_routed tap_en32_routed tap_en31_routed tap_en30_routed
+ tap_en29_routed tap_en28_routed tap_en27_routed tap_en26_routed tap_en25_routed tap_en24_routed tap_en23_routed
+ tap_en22_routed tap_en21_routed tap_en20_routed tap_en19_routed tap_en18_routed tap_en17_routed tap_en16_routed
+ tap_en15_routed tap_en14_routed tap_en13_routed tap_en12_routed tap_en11_routed tap_en10_routed tap_en9_routed
+ tap_en8_routed tap_en7_routed tap_en6_routed tap_en5_routed tap_en4_routed tap_en3_routed tap_en2_routed
+ tap_en1_routed tap_en0_routed
+ ]
+ [
+ bias_en_q tap_en63_q tap_en62_q tap_en61_q tap_en60_q tap_en59_q tap_en58_q tap_en57_q
+ tap_en56_q tap_en55_q tap_en54_q tap_en53_q tap_en52_q tap_en51_q tap_en50_q tap_en49_q
+ tap_en48_q tap_en47_q tap_en46_q tap_en45_q tap_en44_q tap_en43_q tap_en42_q tap_en41_q
+ tap_en40_q tap_en39_q tap_en38_q tap_en37_q tap_en36_q tap_en35_q tap_en34_q tap_en33_q
+ tap_en32_q tap_en31_q tap_en30_q tap_en29_q tap_en28_q tap_en27_q tap_en26_q tap_en25_q
+ tap_en24_q tap_en23_q tap_en22_q tap_en21_q tap_en20_q tap_en19_q tap_en18_q tap_en17_q
+ tap_en16_q tap_en15_q tap_en14_q tap_en13_q tap_en12_q tap_en11_q tap_en10_q tap_en9_q
+ tap_en8_q tap_en7_q tap_en6_q tap_en5_q tap_en4_q tap_en3_q tap_en2_q tap_en1_q
+ tap_en0_q
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=0.2n t_fall=0.2n

* standard-cell output resistance
rbias_en bias_en_q bias_en 2k
ren0 tap_en0_q en0 2k
ren1 tap_en1_q en1 2k
ren2 tap_en2_q en2 2k
ren3 tap_en3_q en3 2k
ren4 tap_en4_q en4 2k
ren5 tap_en5_q en5 2k
ren6 tap_en6_q en6 2k
ren7 tap_en7_q en7 2k
ren8 tap_en8_q en8 2k
ren9 tap_en9_q en9 2k
ren10 tap_en10_q en10 2k
ren11 tap_en11_q en11 2k
ren12 tap_en12_q en12 2k
ren13 tap_en13_q en13 2k
ren14 tap_en14_q en14 2k
ren15 tap_en15_q en15 2k
ren16 tap_en16_q en16 2k
ren17 tap_en17_q en17 2k
ren18 tap_en18_q en18 2k
ren19 tap_en19_q en19 2k
ren20 tap_en20_q en20 2k
ren21 tap_en21_q en21 2k
ren22 tap_en22_q en22 2k
ren23 tap_en23_q en23 2k
ren24 tap_en24_q en24 2k
ren25 tap_en25_q en25 2k
ren26 tap_en26_q en26 2k
ren27 tap_en27_q en27 2k
ren28 tap_en28_q en28 2k
ren29 tap_en29_q en29 2k
ren30 tap_en30_q en30 2k
ren31 tap_en31_q en31 2k
ren32 tap_en32_q en32 2k
ren33 tap_en33_q en33 2k
ren34 tap_en34_q en34 2k
ren35 tap_en35_q en35 2k
ren36 tap_en36_q en36 2k
ren37 tap_en37_q en37 2k
ren38 tap_en38_q en38 2k
ren39 tap_en39_q en39 2k
ren40 tap_en40_q en40 2k
ren41 tap_en41_q en41 2k
ren42 tap_en42_q en42 2k
ren43 tap_en43_q en43 2k
ren44 tap_en44_q en44 2k
ren45 tap_en45_q en45 2k
ren46 tap_en46_q en46 2k
ren47 tap_en47_q en47 2k
ren48 tap_en48_q en48 2k
ren49 tap_en49_q en49 2k
ren50 tap_en50_q en50 2k
ren51 tap_en51_q en51 2k
ren52 tap_en52_q en52 2k
ren53 tap_en53_q en53 2k
ren54 tap_en54_q en54 2k
ren55 tap_en55_q en55 2k
ren56 tap_en56_q en56 2k
ren57 tap_en57_q en57 2k
ren58 tap_en58_q en58 2k
ren59 tap_en59_q en59 2k
ren60 tap_en60_q en60 2k
ren61 tap_en61_q en61 2k
ren62 tap_en62_q en62 2k
ren63 tap_en63_q en63 2k
