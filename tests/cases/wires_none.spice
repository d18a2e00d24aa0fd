* a capacitance-only extraction: kit resistors and capacitors, no wire resistor
.subckt divider top bottom mid
X0 top mid fixed r=100
X1 mid bottom fixed r=900
C0 mid bottom 1f
.ends divider
