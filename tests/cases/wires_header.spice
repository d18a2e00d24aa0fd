* stands for the kit's models: a resistor that is a subcircuit, which the wire scaling leaves alone
.subckt fixed a b r=100
r1 a b {r}
.ends fixed
