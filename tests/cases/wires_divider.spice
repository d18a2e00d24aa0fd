* one wire resistor in series with a fixed resistor: mid = 900 / (900 + 100 k) of top
.subckt divider top bottom mid
Rw0 top mid 100
X0 mid bottom fixed r=900
.ends divider
