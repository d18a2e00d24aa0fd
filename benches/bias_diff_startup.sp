bias_diff start-up from rest and from just below the start-up trip point, eight buffers and two filters as loads

.param ibias_design = 10u
.csparam ibias_design = {ibias_design}
.param vmid = {(vrefl + vrefh)/2}
.option method=gear reltol=1e-4

vsupply vdda 0 {vdd}
vcolumn column_source 0 {vmid}
rcolumn column_source column 4.6k

* bias_diff with both halves of beitone_diff as its load
.subckt startup_fixture column enable ibias0 load0 vdda
xbias enable ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 vdda 0 bias_diff
xbufferp0 column outp0 load0 enable vdda 0 buffer_diff
xbufferp1 column outp1 ibias1 enable vdda 0 buffer_diff
xbufferp2 column outp2 ibias2 enable vdda 0 buffer_diff
xbufferp3 column outp3 ibias3 enable vdda 0 buffer_diff
xbuffern0 column outn0 ibias4 enable vdda 0 buffer_diff
xbuffern1 column outn1 ibias5 enable vdda 0 buffer_diff
xbuffern2 column outn2 ibias6 enable vdda 0 buffer_diff
xbuffern3 column outn3 ibias7 enable vdda 0 buffer_diff
xfilterp outp0 outp1 outp2 outp3 outp 0 filter
xfiltern outn0 outn1 outn2 outn3 outn 0 filter
coutp outp 0 2p
coutn outn 0 2p
.ends startup_fixture

* start a: everything at rest with bias_en low, bias_en rises at 100 ns
venable_a enable_source_a 0 pwl(0 0 100n 0 100.2n {vddd})
renable_a enable_source_a enable_a 1k
xstart_a column enable_a ibias_a0 load_a0 vdda startup_fixture
vsense_a ibias_a0 load_a0 0

* start b: bias_en high throughout, the core held just below the trip point until 100 ns
venable_b enable_source_b 0 {vddd}
renable_b enable_source_b enable_b 1k
xstart_b column enable_b ibias_b0 load_b0 vdda startup_fixture
vsense_b ibias_b0 load_b0 0

* pre-charge of start b
* power-down clears every node, so start b cannot come through one. bench clamps hold its
* core gate line at v(target) and its start-up latch armed through the operating point and
* until 100 ns, then let go with a 0.2 ns edge. v(target) is set 3 mV below the trip point
* found on a third bias below, where the start-up still injects.
vtarget target 0 dc 0.27
vhold hold 0 pwl(0 1 100n 1 100.2n 0)
bclamp_core xstart_b.xbias.vbn 0 i = 10m*(v(xstart_b.xbias.vbn) - v(target))*v(hold)
bclamp_latch xstart_b.xbias.startup_latch 0 i = 10m*v(xstart_b.xbias.startup_latch)*v(hold)

* trip point finder: a third bias, gate line swept, latch held armed
venable_c enable_source_c 0 {vddd}
renable_c enable_source_c enable_c 1k
xbias_c enable_c vdda vdda vdda vdda vdda vdda vdda vdda vdda 0 bias_diff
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
