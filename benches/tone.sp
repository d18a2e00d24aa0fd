beitone tone at the 2 pF adc input

.include benches/whole_circuit.spice

* power-down released at 100 ns
vpd pd_source 0 pwl(0 {vddd} 100n {vddd} 100.2n 0)

* klu factors this matrix about 20 times faster than the default solver, with the same figures
.options method=gear reltol=1e-4 klu
.save v(out) i(vdda) i(vrefh) i(vrefl)

.control
set num_threads=1
set filetype=binary
* a 0.125 ns step ceiling keeps the time grid the same in every period from the first one;
* at 0.25 ns the grid still shifted until 2.45 us and moved THD of the last period by 4 dB.
* the ring starts stepping near 0.33 us. with the extracted core the one-period windows ending
* at 1.35, 1.60 and 1.85 us agree to 0.01 dB in THD at tt and ss_cold, while the one ending at
* 1.10 us is still 0.05 dB off at ss_cold, so the run ends at 1.35 us
tran 0.1n 1.35u 0 0.125n
write tone.raw v(out)

* supply current over the last period
* a reference pin counts only while it sources current, so ladder current that returns through refl never cancels
let missing = 1e3
let idd_vdda = missing
let idd_refh = missing
let idd_refl = missing
meas tran idd_vdda avg i(vdda) from=0.85u to=1.35u
meas tran idd_refh avg i(vrefh) from=0.85u to=1.35u
meas tran idd_refl avg i(vrefl) from=0.85u to=1.35u
let sourced_vdda = -idd_vdda
let sourced_refh = -idd_refh * (-idd_refh gt 0)
let sourced_refl = -idd_refl * (-idd_refl gt 0)
let idd_ma = (sourced_vdda + sourced_refh + sourced_refl) * 1e3
if idd_vdda ne missing & idd_refh ne missing & idd_refl ne missing
  echo "idd_ma = $&idd_ma"
end
.endc

.end
