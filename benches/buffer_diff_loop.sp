buffer_diff loop gain by Tian's double injection at the output, at the lowest and highest column level

* the columns span 0.16 to 0.39 V, 10 mV inside the references
.param vcol_low = {vrefl + 0.01}
.param vcol_high = {vrefh - 0.01}
.csparam vcol_low = {vcol_low}
.csparam vcol_high = {vcol_high}
.param vmid = {(vrefl + vrefh)/2}
.option method=gear reltol=1e-4
* the start-up latch also allows a dead state at dc, so the solver starts from the running one
.nodeset v(xvoltage.xbias.vbn)=0.35 v(xvoltage.xbias.vbp)={vdd - 0.6} v(xvoltage.xbias.startup_sense)=0 v(xvoltage.xbias.startup_latch)={vdd}
.nodeset v(xcurrent.xbias.vbn)=0.35 v(xcurrent.xbias.vbp)={vdd - 0.6} v(xcurrent.xbias.startup_sense)=0 v(xcurrent.xbias.startup_latch)={vdd}

vsupply vdda 0 {vdd}
venable enable_source 0 {vddd}
renable enable_source enable 1k

* column under test and the middle level of the others
vinput source 0 {vcol_low}
vmiddle middle 0 {vmid}

* both injections run in one ac analysis, on two equal copies
xvoltage source middle enable vdda loop_fixture inject_v=1 inject_i=0
xcurrent source middle enable vdda loop_fixture inject_v=0 inject_i=1

.subckt loop_fixture source middle enable vdda inject_v=0 inject_i=0
* the other half's four outputs sink into vdda
xbias enable ibias0 ibias1 ibias2 ibias3 vdda vdda vdda vdda vdda 0 bias_diff

* columns: ladder thevenin, tap, transmission gate, wire and gates
rladder0 source tap0 1.6k
ctap0 tap0 0 0.3p $ core_diff's taps, 0.22 to 0.31 pF extracted with eight arrays on each
rgate0 tap0 column0 3k
ccolumn0 column0 0 40f
rladder1 middle tap1 1.6k
ctap1 tap1 0 0.3p
rgate1 tap1 column1 3k
ccolumn1 column1 0 40f
rladder2 middle tap2 1.6k
ctap2 tap2 0 0.3p
rgate2 tap2 column2 3k
ccolumn2 column2 0 40f
rladder3 middle tap3 1.6k
ctap3 tap3 0 0.3p
rgate3 tap3 column3 3k
ccolumn3 column3 0 40f

* buffer under test, opened between its output and its inverting input
xamplifier column0 feedback output0 ibias0 enable vdda 0 buffer_diff_amplifier
vprobe feedback output0 dc 0 ac {inject_v}
iprobe 0 output0 dc 0 ac {inject_i}

* the other three buffers of the half
xbuffer1 column1 output1 ibias1 enable vdda 0 buffer_diff
xbuffer2 column2 output2 ibias2 enable vdda 0 buffer_diff
xbuffer3 column3 output3 ibias3 enable vdda 0 buffer_diff

* the half's filter into its 2 pF
xfilter output0 output1 output2 output3 out 0 filter
cout out 0 2p
.ends loop_fixture

.control
set num_threads=1
set worst_margin = 1e3
set least_unity = 1e3
set least_gain = 1e3
set failures = 0

foreach level $&vcol_low $&vcol_high
  alter vinput dc = $level
  op
  let offset_mv = 1000*(v(xvoltage.output0) - v(xvoltage.column0))
  let follows = abs(offset_mv) lt 10
  set offset_mv = "$&offset_mv"
  set follows = $&follows

  ac dec 40 1 3g

  * voltage ratio from one copy, current ratio from the other
  let tv = -v(xvoltage.output0)/v(xvoltage.feedback)
  let ti = (1 + i(v.xcurrent.vprobe))/(-i(v.xcurrent.vprobe))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * a loop that comes back above 0 dB gets no margin
  let above = loop_db gt 0
  let points = length(above)
  let steps = above[1,points-1] - above[0,points-2]
  let falls = mean(steps lt 0)*(points-1)

  let missing = 1e3
  let gain_low = missing
  let crossing = missing
  let crossing_phase = missing
  meas ac gain_low find loop_db at=1
  meas ac crossing when loop_db=0 fall=1
  meas ac crossing_phase find loop_deg when loop_db=0 fall=1

  * a buffer that does not follow its input, or crosses 0 dB more than once, has no figures
  let margin = 180 + crossing_phase
  let unity_mhz = crossing/1e6
  let measured = (gain_low ne missing) * (crossing ne missing) * (crossing_phase ne missing)
  if $follows * (falls eq 1) * measured
    echo "level $level V: gain $&gain_low dB, unity $&unity_mhz MHz, margin $&margin deg"
    let previous = $worst_margin
    if margin < previous
      set worst_margin = "$&margin"
    end
    let previous = $least_unity
    if unity_mhz < previous
      set least_unity = "$&unity_mhz"
    end
    let previous = $least_gain
    if gain_low < previous
      set least_gain = "$&gain_low"
    end
  else
    echo "level $level V: offset $offset_mv mV, $&falls falling crossings, measured $&measured"
    set failures = 1
  end
end

if $failures = 0
  echo "phase_margin_deg = $worst_margin"
  echo "unity_gain_mhz = $least_unity"
  echo "dc_gain_db = $least_gain"
else
  echo "unstable_or_offset_levels = 1"
end
.endc
.end
