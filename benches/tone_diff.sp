beitone_diff tone at the two 2 pF adc inputs

.include benches/whole_circuit_diff.spice

* power-down released at 20 ns
vpd pd_source 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)

* klu factors this matrix about 20 times faster than the default solver, with the same figures
.options method=gear reltol=1e-4 klu
.save v(outp) v(outn) i(vdda) i(vrefh) i(vrefl)

.control
set num_threads=1
set filetype=binary
* the 0.2 ns step ceiling is that of tone.sp. the period ending at 1.02 us reads within 0.03 dB of THD
* of those ending at 1.27 and 1.52 us at ss_cold and ff_hot (extracted core)
tran 0.1n 1.02u 0 0.2n
write tone_diff.raw v(outp) v(outn)

* supply current over the last period
* a reference pin counts only while it sources current, so ladder current that returns through refl never cancels
let missing = 1e3
let idd_vdda = missing
let idd_refh = missing
let idd_refl = missing
meas tran idd_vdda avg i(vdda) from=0.52u to=1.02u
meas tran idd_refh avg i(vrefh) from=0.52u to=1.02u
meas tran idd_refl avg i(vrefl) from=0.52u to=1.02u
let sourced_vdda = -idd_vdda
let sourced_refh = -idd_refh * (-idd_refh gt 0)
let sourced_refl = -idd_refl * (-idd_refl gt 0)
let idd_ma = (sourced_vdda + sourced_refh + sourced_refl) * 1e3
if idd_vdda ne missing & idd_refh ne missing & idd_refl ne missing
  echo "idd_ma = $&idd_ma"
end
.endc

.end
