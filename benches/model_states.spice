* the macro with its tap enables held by sources, for operating points at each ring state

.include benches/macro.spice

* enables, set by the analyses
vbias_en bias_en 0 {vddd}
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ven8 en8 0 0
ven9 en9 0 0
ven10 en10 0 0
ven11 en11 0 0
ven12 en12 0 0
ven13 en13 0 0
ven14 en14 0 0
ven15 en15 0 0
ven16 en16 0 0
ven17 en17 0 0
ven18 en18 0 0
ven19 en19 0 0
ven20 en20 0 0
ven21 en21 0 0
ven22 en22 0 0
ven23 en23 0 0
ven24 en24 0 0
ven25 en25 0 0
ven26 en26 0 0
ven27 en27 0 0
ven28 en28 0 0
ven29 en29 0 0
ven30 en30 0 0
ven31 en31 0 0
ven32 en32 0 0
ven33 en33 0 0
ven34 en34 0 0
ven35 en35 0 0
ven36 en36 0 0
ven37 en37 0 0
ven38 en38 0 0
ven39 en39 0 0
ven40 en40 0 0
ven41 en41 0 0
ven42 en42 0 0
ven43 en43 0 0
ven44 en44 0 0
ven45 en45 0 0
ven46 en46 0 0
ven47 en47 0 0
ven48 en48 0 0
ven49 en49 0 0
ven50 en50 0 0
ven51 en51 0 0
ven52 en52 0 0
ven53 en53 0 0
ven54 en54 0 0
ven55 en55 0 0
ven56 en56 0 0
ven57 en57 0 0
ven58 en58 0 0
ven59 en59 0 0
ven60 en60 0 0
ven61 en61 0 0
ven62 en62 0 0
ven63 en63 0 0

* the bias start-up latch allows a dead state, so the operating point is steered to the live one
.nodeset v(xbeitone.xbias.vbn)=0.35 v(xbeitone.xbias.vbp)={vdd - 0.6} v(xbeitone.xbias.startup_sense)=0 v(xbeitone.xbias.startup_latch)={vdd}
