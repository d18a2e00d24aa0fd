bias start-up from rest and from just below the start-up trip point, four buffers as loads

.param ibias_design = 10u
.csparam ibias_design = {ibias_design}
.param vmid = {(vrefl + vrefh)/2}
.option method=gear reltol=1e-4 rshunt=1e12
* the buffers' tails float while they are powered down. with the tail capacitor, points of the
* trip-point sweep at ss_cold failed gmin and source stepping one after another and fell back to the
* transient operating point, and the run had not ended after 7 minutes. 1 TOhm from every node to
* ground (1 pA per volt) gives the tails a level, and the run takes about a minute.

vsupply vdda 0 {vdd}
vcolumn column_source 0 {vmid}
rcolumn column_source column 4.6k

* start a: everything at rest with bias_en low, bias_en rises at 100 ns
venable_a enable_source_a 0 pwl(0 0 100n 0 100.2n {vdd})
renable_a enable_source_a enable_a 1k
xbias_a enable_a ibias_a0 ibias_a1 ibias_a2 ibias_a3 vdda 0 bias
vsense_a ibias_a0 load_a0 0
xbuffer_a0 column output_a0 load_a0 enable_a vdda 0 buffer
xbuffer_a1 column output_a1 ibias_a1 enable_a vdda 0 buffer
xbuffer_a2 column output_a2 ibias_a2 enable_a vdda 0 buffer
xbuffer_a3 column output_a3 ibias_a3 enable_a vdda 0 buffer
xsum_a0 output_a0 sum_a 0 rppd w=1u l=23u
xsum_a1 output_a1 sum_a 0 rppd w=1u l=23u
xsum_a2 output_a2 sum_a 0 rppd w=1u l=23u
xsum_a3 output_a3 sum_a 0 rppd w=1u l=23u
xcsum_a sum_a 0 cap_cmim w=89.44u l=89.44u

* start b: bias_en high throughout, the core held just below the trip point until 100 ns
venable_b enable_source_b 0 {vdd}
renable_b enable_source_b enable_b 1k
xbias_b enable_b ibias_b0 ibias_b1 ibias_b2 ibias_b3 vdda 0 bias
vsense_b ibias_b0 load_b0 0
xbuffer_b0 column output_b0 load_b0 enable_b vdda 0 buffer
xbuffer_b1 column output_b1 ibias_b1 enable_b vdda 0 buffer
xbuffer_b2 column output_b2 ibias_b2 enable_b vdda 0 buffer
xbuffer_b3 column output_b3 ibias_b3 enable_b vdda 0 buffer
xsum_b0 output_b0 sum_b 0 rppd w=1u l=23u
xsum_b1 output_b1 sum_b 0 rppd w=1u l=23u
xsum_b2 output_b2 sum_b 0 rppd w=1u l=23u
xsum_b3 output_b3 sum_b 0 rppd w=1u l=23u
xcsum_b sum_b 0 cap_cmim w=89.44u l=89.44u

* pre-charge of start b
* power-down clears every node, so start b cannot come through one. instead two bench
* clamps hold its core gate line at v(target) and its start-up latch armed through the
* operating point and until 100 ns, then let go with a 0.2 ns edge. v(target) is set
* 3 mV below the trip point found on a third bias below, where the start-up still injects.
vtarget target 0 dc 0.27
vhold hold 0 pwl(0 1 100n 1 100.2n 0)
bclamp_core xbias_b.vbn 0 i = 10m*(v(xbias_b.vbn) - v(target))*v(hold)
bclamp_latch xbias_b.startup_latch 0 i = 10m*v(xbias_b.startup_latch)*v(hold)

* trip point finder: a third bias, gate line swept, latch held armed
venable_c enable_source_c 0 {vdd}
renable_c enable_source_c enable_c 1k
xbias_c enable_c vdda vdda vdda vdda vdda 0 bias
vsweep sweep 0 dc 0.27
bsweep_core xbias_c.vbn 0 i = 10m*(v(xbias_c.vbn) - v(sweep))
bsweep_latch xbias_c.startup_latch 0 i = 10m*v(xbias_c.startup_latch)

.control
set num_threads=1

* trip point: first gate line level at which the sense node falls below half supply
dc vsweep 0.1 0.5 2m
let supply = v(vdda)
let armed = v(xbias_c.startup_sense) gt supply[0]/2
let candidates = v(sweep) + 10*armed
let trip = minimum(candidates)
let start_b = trip - 3m
alter vtarget dc = $&start_b

tran 0.1n 1.2u 0 0.5n
let current_a = -i(vsense_a)
let current_b = -i(vsense_b)
let last = length(time) - 1
let final_a = current_a[last]
let final_b = current_b[last]
let window = (time gt 1.0u) * (time lt 1.1u)
let earlier_a = mean(current_a*window)/mean(window)
let earlier_b = mean(current_b*window)/mean(window)

* last time outside 5% of the final current, from the 100 ns edge
let outside_a = abs(current_a - final_a) gt 0.05*abs(final_a)
let outside_b = abs(current_b - final_b) gt 0.05*abs(final_b)
let settle_a = 1e9*(maximum(time*outside_a) - 100n)
let settle_b = 1e9*(maximum(time*outside_b) - 100n)

let ratio_a = final_a/ibias_design
let ratio_b = final_b/ibias_design
let drift_a = abs(final_a - earlier_a)/abs(final_a)
let drift_b = abs(final_b - earlier_b)/abs(final_b)
let valid = (ratio_a gt 0.7) * (ratio_a lt 1.3) * (ratio_b gt 0.7) * (ratio_b lt 1.3)
let steady = (drift_a lt 0.01) * (drift_b lt 0.01)
if valid * steady * (dc1.trip lt 1)
  let settle_ns = settle_a
  if settle_b > settle_a
    let settle_ns = settle_b
  end
  echo "settle_ns = $&settle_ns"
else
  echo "settle_final_ratio_a = $&ratio_a"
  echo "settle_final_ratio_b = $&ratio_b"
end
.endc
.end
