* the pseudo-differential macro with its supplies, references and adc loads, shared by the benches

.include circuits/core_diff.spice
.include circuits/beitone_diff.spice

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

* macro and the two adc inputs
xbeitone vdda 0 refh refl outp outn bias_en
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ beitone_diff
cadcp outp 0 2p
cadcn outn 0 2p
