* cosine ladder of 1500 ohm between two end wires, with wire in series with segments 2 and 8;
* each segment is shortened for its wire, so the taps are exact at the wire as written
.subckt core refh refl
Rw0 refh tap15 20
Rw1 refl tap0 20
X1 tap0 tap1 fixed r=16.389299
Rw2 tap1 wire2 5
X2 wire2 tap2 fixed r=43.451607
X3 tap2 tap3 fixed r=78.396347
X4 tap3 tap4 fixed r=104.914791
X5 tap4 tap5 fixed r=126.847955
X6 tap5 tap6 fixed r=143.237254
X7 tap6 tap7 fixed r=153.366398
Rw3 tap7 wire8 10
X8 wire8 tap8 fixed r=146.792695
X9 tap8 tap9 fixed r=153.366398
X10 tap9 tap10 fixed r=143.237254
X11 tap10 tap11 fixed r=126.847955
X12 tap11 tap12 fixed r=104.914791
X13 tap12 tap13 fixed r=78.396347
X14 tap13 tap14 fixed r=48.451607
X15 tap14 tap15 fixed r=16.389299
.ends core
