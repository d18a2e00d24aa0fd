enable 0 through the generated delays, at the slow and the fast supply

.param vddd = 1.08

vin in 0 pulse(0 {vddd} 2n 0.01n 0.01n 5n 10n)
ain [in] [tap_en0_d] input_bridge
.model input_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p

.include enable_delays.spice

aout [tap_en0_routed] [en0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=1p t_fall=1p

.control
set num_threads=1
tran 1p 10n
meas tran in_rise when v(in)=0.54 rise=1
meas tran en_rise when v(en0)=0.54 rise=1
meas tran in_fall when v(in)=0.54 fall=1
meas tran en_fall when v(en0)=0.54 fall=1
let slow_rise = (en_rise - in_rise) * 1e9
let slow_fall = (en_fall - in_fall) * 1e9
echo "slow_rise_ns = $&slow_rise"
echo "slow_fall_ns = $&slow_fall"

alterparam vddd = 1.32
reset
tran 1p 10n
meas tran in_rise when v(in)=0.66 rise=1
meas tran en_rise when v(en0)=0.66 rise=1
meas tran in_fall when v(in)=0.66 fall=1
meas tran en_fall when v(en0)=0.66 fall=1
let fast_rise = (en_rise - in_rise) * 1e9
let fast_fall = (en_fall - in_fall) * 1e9
echo "fast_rise_ns = $&fast_rise"
echo "fast_fall_ns = $&fast_fall"
.endc

.end
