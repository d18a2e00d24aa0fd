beitone_diff power-down current after running

.include benches/whole_circuit_diff.spice

* power-down released at 100 ns and asserted at 0.85 us, one period after the ring starts
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0 0.85u 0 0.8502u {vddd})

* outp and outn each held at 0.6 V through 100 ohm from 1.35 us, after the supply current is taken
vconnect connect 0 pwl(0 0 1.35u 0 1.3502u 1)
vholdp holdp_source 0 0.6
sholdp holdp_source outp connect 0 hold_switch
vholdn holdn_source 0 0.6
sholdn holdn_source outn connect 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=100 roff=1e12)

* klu factors this matrix about 20 times faster than the default solver, with the same figures
.options method=gear reltol=1e-4 klu
.save v(outp) v(outn) i(vdda) i(vrefh) i(vrefl) i(vholdp) i(vholdn)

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

* current into each output held at 0.6 V
* c1 recharges through r2 with a 120 ns time constant once the outputs are held, so it is taken 1.3 us later
let outp_hold = missing
let outn_hold = missing
meas tran outp_hold avg i(vholdp) from=2.65u to=2.85u
meas tran outn_hold avg i(vholdn) from=2.65u to=2.85u
let outp_leak_na = -outp_hold * 1e9
let outn_leak_na = -outn_hold * 1e9
if outp_hold ne missing
  echo "outp_leak_na = $&outp_leak_na"
end
if outn_hold ne missing
  echo "outn_leak_na = $&outn_leak_na"
end
.endc

.end
