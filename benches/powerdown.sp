beitone power-down current after running

.include benches/whole_circuit.spice

* power-down released at 100 ns and asserted at 0.85 us, one period after the ring starts
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0 0.85u 0 0.8502u {vddd})

* out held at 0.6 V through 100 ohm from 1.35 us, after the supply current is taken
vhold hold_source 0 0.6
vconnect connect 0 pwl(0 0 1.35u 0 1.3502u 1)
shold hold_source out connect 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=100 roff=1e12)

* klu factors this matrix about 20 times faster than the default solver, with the same figures
.options method=gear reltol=1e-4 klu
.save v(out) i(vdda) i(vrefh) i(vrefl) i(vhold)

.control
set num_threads=1
tran 0.1n 2.85u 0 0.5n

* supply current from 300 to 500 ns after pd
* a reference pin counts only while it sources current, so ladder current that returns through refl never cancels
let missing = 1e3
let idd_vdda = missing
let idd_refh = missing
let idd_refl = missing
meas tran idd_vdda avg i(vdda) from=1.15u to=1.35u
meas tran idd_refh avg i(vrefh) from=1.15u to=1.35u
meas tran idd_refl avg i(vrefl) from=1.15u to=1.35u
let sourced_vdda = -idd_vdda
let sourced_refh = -idd_refh * (-idd_refh gt 0)
let sourced_refl = -idd_refl * (-idd_refl gt 0)
let idd_ua = (sourced_vdda + sourced_refh + sourced_refl) * 1e6
if idd_vdda ne missing & idd_refh ne missing & idd_refl ne missing
  echo "idd_ua = $&idd_ua"
end

* current into out held at 0.6 V
* c1 recharges through r2 with a 120 ns time constant once out is held, so it is taken 1.3 us later
let out_hold = missing
meas tran out_hold avg i(vhold) from=2.65u to=2.85u
let out_leak_na = -out_hold * 1e9
if out_hold ne missing
  echo "out_leak_na = $&out_leak_na"
end
.endc

.end
