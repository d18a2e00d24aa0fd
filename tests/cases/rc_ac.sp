rc ac case for the complex raw-file reader and the pole fit

* one pole at 1 / (2 pi 1k 1.77p), about 89.9 MHz
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1.77p

.control
set num_threads=1
ac dec 20 10k 100meg
set filetype=binary
write rc_ac.raw v(in) v(out)
.endc
.end
