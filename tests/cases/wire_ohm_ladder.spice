* two segments of two halves between end resistors, with the wire of each in ohm
.subckt ladder tap0 tap1 tap2 en0 en1 en2 col vssa
xend_bottom bottom tap0_end vssa rppd w=11u l=13.7u
rend0 tap0_end tap0_joint 1.0
rseg1_below tap0_joint seg1_low 0.2
rread0 tap0_joint tap0 5.0
xsw0 col en0 tap0 vssa sg13_lv_nmos w=0.6u l=0.25u

xseg1a seg1_low mid1_a vssa rppd w=11u l=1u
rmid1_a mid1_a mid1_b 0.6
rmid1_b mid1_a mid1_b 0.6
xseg1b mid1_b seg1_high vssa rppd w=11u l=1u

rseg1_above seg1_high tap1 0.1
rseg2_below tap1 seg2_low 0.4
xsw1 col en1 tap1 vssa sg13_lv_nmos w=0.6u l=0.25u

xseg2a seg2_low mid2_a vssa rppd w=11u l=4u
rmid2 mid2_a mid2_b 0.6
xseg2b mid2_b seg2_high vssa rppd w=11u l=4u

rseg2_above seg2_high tap2_joint 0.25
rend2 tap2_joint tap2_end 2.0
rread2 tap2_joint tap2 3.0
xsw2 col en2 tap2 vssa sg13_lv_nmos w=0.6u l=0.25u
xend_top tap2_end top vssa rppd w=11u l=13.7u
.ends ladder
