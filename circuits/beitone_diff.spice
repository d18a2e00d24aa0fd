* beitone_diff: pseudo-differential analog top, the sequencer is added by the benches

.subckt beitone_diff vdda vssa refh refl outp outn bias_en
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
xcore refh refl bias_en
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ colp0 colp1 colp2 colp3 coln0 coln1 coln2 coln3 vdda vssa core_diff

* one bias for all eight buffers, which leaks 22 nA less at ff_hot than two of beitone's
xbias bias_en ibiasp0 ibiasp1 ibiasp2 ibiasp3 ibiasn0 ibiasn1 ibiasn2 ibiasn3 vdda vssa bias_diff

* unity-gain buffers
xbufferp0 colp0 bufp0 ibiasp0 bias_en vdda vssa buffer_diff
xbufferp1 colp1 bufp1 ibiasp1 bias_en vdda vssa buffer_diff
xbufferp2 colp2 bufp2 ibiasp2 bias_en vdda vssa buffer_diff
xbufferp3 colp3 bufp3 ibiasp3 bias_en vdda vssa buffer_diff
xbuffern0 coln0 bufn0 ibiasn0 bias_en vdda vssa buffer_diff
xbuffern1 coln1 bufn1 ibiasn1 bias_en vdda vssa buffer_diff
xbuffern2 coln2 bufn2 ibiasn2 bias_en vdda vssa buffer_diff
xbuffern3 coln3 bufn3 ibiasn3 bias_en vdda vssa buffer_diff

xfilterp bufp0 bufp1 bufp2 bufp3 outp vssa filter
xfiltern bufn0 bufn1 bufn2 bufn3 outn vssa filter
.ends beitone_diff
