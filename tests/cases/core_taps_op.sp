cosine taps at rest, for the tap reader

* an operating-point plot takes the first node as its scale, so a supply comes first
vsupply supply 0 1.2

* tap j at 0.166 + 0.218 (1 - cos(pi j / 15)) / 2, written by the operating point
.subckt taps
v0 tap0 0 0.166
v1 tap1 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 1 / 15))}
v2 tap2 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 2 / 15))}
v3 tap3 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 3 / 15))}
v4 tap4 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 4 / 15))}
v5 tap5 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 5 / 15))}
v6 tap6 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 6 / 15))}
v7 tap7 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 7 / 15))}
v8 tap8 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 8 / 15))}
v9 tap9 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 9 / 15))}
v10 tap10 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 10 / 15))}
v11 tap11 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 11 / 15))}
v12 tap12 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 12 / 15))}
v13 tap13 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 13 / 15))}
v14 tap14 0 {0.166 + 0.109 * (1 - cos(3.141592653589793 * 14 / 15))}
v15 tap15 0 0.384
.ends taps
xcore taps

.control
set num_threads=1
set filetype=binary
op
write core_taps.raw v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.tap8) v(xcore.tap9) v(xcore.tap10) v(xcore.tap11) v(xcore.tap12) v(xcore.tap13) v(xcore.tap14) v(xcore.tap15)
.endc
.end
