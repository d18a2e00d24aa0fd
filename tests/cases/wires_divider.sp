divider with its wire scaled, for the wire scaling

vtop top 0 1
xdivider top 0 mid divider

.control
set num_threads=1
set filetype=binary
op
write core_taps.raw v(mid)
.endc

.end
