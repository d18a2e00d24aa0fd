* ladder: 15 rppd segments in cosine ratio, 5% end resistors, end switch at refl

.subckt ladder refh refl bias_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vssa

* end resistors
* w = 16.5u for all 17 resistors so every half sees the same head and edge terms
* l = 20.690u gives 5% of the 6.6k span
xend_top refh tap15 vssa rppd w=16.5u l=20.690u
xend_bottom tap0 nswitch vssa rppd w=16.5u l=20.690u

* end switch
* 10u wide for about 20 ohm at the lowest reference, minimum length for least leakage at ff_hot
xswitch nswitch bias_en refl vssa sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* segments, span 6.6k, each as two equal halves in series
* the halves sit mirrored about the centre of the drawn row, so a linear gradient cancels in every segment
* each half is shortened for its own two heads at 27 C, and by half of the wire in series with its segment
* between the read-out points of its two taps (wire_ohm in model/ladder.py, from an rc extraction of the core)
* python3 model/ladder.py prints these lengths
* w = 16.5u so the four extracted head contacts, a constant in every segment, are a smaller share of
* segment 1 (1.09 ohm of 72 ohm); segment 1 then has 0.18% sigma with halves of 2.000u
xseg1a tap0 mid1 vssa rppd w=16.5u l=2.000u
xseg1b mid1 tap1 vssa rppd w=16.5u l=2.000u
xseg2a tap1 mid2 vssa rppd w=16.5u l=6.470u
xseg2b mid2 tap2 vssa rppd w=16.5u l=6.470u
xseg3a tap2 mid3 vssa rppd w=16.5u l=10.640u
xseg3b mid3 tap3 vssa rppd w=16.5u l=10.640u
xseg4a tap3 mid4 vssa rppd w=16.5u l=14.330u
xseg4b mid4 tap4 vssa rppd w=16.5u l=14.330u
xseg5a tap4 mid5 vssa rppd w=16.5u l=17.385u
xseg5b mid5 tap5 vssa rppd w=16.5u l=17.385u
xseg6a tap5 mid6 vssa rppd w=16.5u l=19.670u
xseg6b mid6 tap6 vssa rppd w=16.5u l=19.670u
xseg7a tap6 mid7 vssa rppd w=16.5u l=21.080u
xseg7b mid7 tap7 vssa rppd w=16.5u l=21.080u
xseg8a tap7 mid8 vssa rppd w=16.5u l=21.560u
xseg8b mid8 tap8 vssa rppd w=16.5u l=21.560u
xseg9a tap8 mid9 vssa rppd w=16.5u l=21.085u
xseg9b mid9 tap9 vssa rppd w=16.5u l=21.085u
xseg10a tap9 mid10 vssa rppd w=16.5u l=19.670u
xseg10b mid10 tap10 vssa rppd w=16.5u l=19.670u
xseg11a tap10 mid11 vssa rppd w=16.5u l=17.390u
xseg11b mid11 tap11 vssa rppd w=16.5u l=17.390u
xseg12a tap11 mid12 vssa rppd w=16.5u l=14.335u
xseg12b mid12 tap12 vssa rppd w=16.5u l=14.335u
xseg13a tap12 mid13 vssa rppd w=16.5u l=10.640u
xseg13b mid13 tap13 vssa rppd w=16.5u l=10.640u
xseg14a tap13 mid14 vssa rppd w=16.5u l=6.470u
xseg14b mid14 tap14 vssa rppd w=16.5u l=6.470u
xseg15a tap14 mid15 vssa rppd w=16.5u l=2.000u
xseg15b mid15 tap15 vssa rppd w=16.5u l=2.000u

.ends ladder
