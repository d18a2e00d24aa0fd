Design review
=============

The plan was reviewed against the requirements before any circuit was designed, and again later on a second reading of the plan. Each row is a failing case that was shown by working it through the plan, with its fix and the run that covers it in this project. The reviewers worked by reading and hand calculation, and the cases of the second reading were checked by the shortest simulation that shows each one.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In power-down the ladder stays across refh and refl and draws about 40 uA from the reference buffer at ff_hot, while a bench that reads vdda alone passes.
     - high
     - NMOS end switch in series at the refl end, on with bias_en. The supply figure counts vdda and the current sourced by refh and refl.
     - benches/powerdown.sp, idd_ua (row idd_powerdown)
   * - A power-down bench that starts with pd high cannot show state carried over from running.
     - medium
     - The bench runs until 1.2 us, then asserts pd with the clock running and averages over 200 ns from 300 ns after pd.
     - benches/powerdown.sp
   * - A plain shift ring never leaves an illegal state (no stage set, or two set after a runt clock or a short pd pulse).
     - high
     - Stage 0 loads NOR(stage 0 ... stage 28), so any state is one-hot within 30 clocks.
     - logic/tb_sequencer.cpp, recovery from all ones, all zeros and random states (row sequencer_bench)
   * - A bias stuck at zero current reads as settled at once, so the start-up row cannot fail.
     - high
     - settle_ns has no value unless the final current is within 30% of its design value, and a second start begins just below the start-up's turn-off point.
     - benches/bias_startup.sp (row bias_startup), planted fault tests/faults/bias_startup_cut.patch
   * - Buffer outputs pulled to vssa in power-down load the ADC input with 11.5 kOhm.
     - medium
     - Both output devices of each buffer are off in power-down, so out is high impedance.
     - benches/powerdown.sp, out_leak_na
   * - A -70 dBc median of HD3 and HD5 lets the worst of 16 mismatch samples pass -62 dBc with 18% probability.
     - high
     - Median target -73 dBc or lower, column capacitance at most 50 fF.
     - rows hd3_mismatch and hd5_mismatch (16 samples of benches/tone.sp), and the model's 1000-draw run (make yield, doc/yield.rst)
   * - CI time was undercounted once planted faults and a slower extracted corner are added.
     - medium
     - The tone run is 2.2 us with the spectrum over 1.7 to 2.2 us, at most 4 CPU minutes at tt. Circuit faults aim at short benches. With the extracted core the run ends at 1.7 us, with the spectrum over 1.2 to 1.7 us, because every later window reads the same THD to 0.01 dB (doc/failures.rst, Ci time). Since the review of the extracted macro below, the run ends at 1.02 us with a 0.2 ns step ceiling and takes about 2 CPU minutes at tt (doc/failures.rst, Tone bench).
     - CPU time of benches/tone.sp in the README's results table
   * - With the clock running in power-down about 38 flip-flops stay clocked and draw about 6 uA from vddd.
     - medium
     - Ring and counter clocked through kit clock-gate cells, with the flow's power estimate for vddd.
     - logic/sequencer.sv (one sg13g2_lgcp_1), flow bench vddd_powerdown_ua
   * - With stage 0 set in reset, taps 0, 3, 5 and 8 stay enabled in power-down.
     - low
     - Every tap enable is ANDed with the synchronised release.
     - logic/tb_sequencer_reset.sv (row sequencer_reset) and logic/tb_sequencer.cpp
   * - The wake-up sum left out the synchroniser and the filter's settling.
     - low
     - Budget carried as 1.17 us from pd release.
     - benches/tone.sp, wakeup_us (row wakeup)
   * - The distortion allotments summed short of the -65 dBc stretch goal, and uncorrected head resistance alone gives -71 dBc in harmonics that the comb keeps.
     - low
     - Segment lengths corrected for both heads at 27 C (model/ladder.py). Allotments tightened.
     - rows thd and thd_stretch

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - If the end switch stays on in power-down, 38 uA enters at refh and leaves at refl. A figure that adds the reference currents with their signs reads zero and passes, while the chip's reference buffer still supplies the current.
     - high
     - The supply figure adds vdda and only the current that each reference pin sources, in tone and powerdown alike. The case held: with the end switch bypassed, the signed sum reads 0.71 uA and passes, while the sourced sum reads 37.1 uA at ff_hot.
     - benches/powerdown.sp, idd_ua (row idd_powerdown), planted layout fault tests/faults/layout_end_switch_bypassed.patch
   * - A spread in routed arrival of the 64 tap enables moves each step edge with the tap voltage. A 1.4 ns spread gives a 2nd harmonic near -55 dBc at out, and 0.12 ns uses the whole -76 dBc switching allotment, while setup and hold still pass and d_cosim switches every enable at the same instant.
     - high
     - The routed arrival spread of the 64 enables, rising and falling, must stay below the least break-before-make gap, so that no column ever joins two taps, and the tone bench applies the routed delay of every enable at every corner, so that the THD rows include them. The enables leave flip-flops, which keeps the spread to the clock skew.
     - logic/flow (flow bench, rows flow_setup_slack, flow_hold_slack and enable_spread) and benches/enable_delays.spice; see the review of the sequencer below
   * - A wake-up taken as the first window within 1% of settled is met by the turn-on step before the ring starts, because a window that holds the step has a large fundamental that crosses the settled value.
     - medium
     - wakeup_us is the end of the first one-period window after which every later window stays within 1% of the settled amplitude.
     - model/measure/spectrum.py, tests/test_spectrum.py (a step at release followed by a late sine)

Review of the first circuit
---------------------------

The first whole circuit was reviewed on its schematic runs before the core was drawn. Each case was shown by a run, and the figures after the fix are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - HD2 at the slow corner came from the switch timing, not the buffer. At ss_cold col0 alone carried HD2 of -58.2 dBc and out -67.6 dBc, because the slow rise of each NMOS gate made the mid-step crossing move from 0.87 ns after the clock edge at the lowest tap to 1.42 ns at the highest.
     - high
     - The turn-on delay now sits ahead of a sharp last inverter (a minimum NMOS discharging a PMOS gate capacitor), and the pass NMOS is 0.6/0.25 um, whose resistance varies less over the taps. The incoming switch's turn-on instant spreads over 0.11 ns of the taps at tt (core_steps, extracted). HD2 at out is -68.6 dBc at ss_cold, -74.2 dBc at tt and -77.1 dBc at ff_hot with the routed enable delays (tone, extracted core, the sign-off run of commit 65f330e), 1.4 dB short of the -70 dBc aimed for at ss_cold after three recorded attempts (doc/failures.rst), and stands in signoff/pending as hd2_ss_cold. The column's mid-step crossing still spreads over 1.39 ns at tt, set by turn-off kicks on the smallest steps, and stands in signoff/pending as step_spread.
     - benches/core_steps.sp (switch_spread_ns, step_spread_ns), rows thd and thd_stretch
   * - The break-before-make margin of the switch gate was about 0.1 ns at ff_hot, so an enable arriving 0.1 ns early joined two taps through a column.
     - medium
     - The gap is set by the delay ahead of the last inverter and is stated beside the cell. It is printed as break_ns, the least gap over all steps and columns, with a row of at least 0.05 ns at every corner. The routed enables of the sequencer will be held to it.
     - benches/core_steps.sp, row break_before_make in signoff/core.toml
   * - The tone figure was taken before the output was periodic. One-period windows at tt read -84.4, -81.0 and -79.2 dBc up to 2.2 us and -83.5 dBc from 2.45 us on.
     - medium
     - The time grid, not a slow node, drifted from period to period at a 0.25 ns step ceiling. At 0.125 ns the grid repeats from the first period and THD lies 0.28 dB from a run with reltol and the ceiling both halved on the first circuit, and 0.23 dB on the final circuit with the extracted core. The runs are listed in doc/failures.rst.
     - benches/tone.sp
   * - The buffer loop bench loaded the buffer with copies of the filter parts instead of the filter that follows it, at one column level.
     - low
     - The bench loads the buffer with circuits/filter.spice and the 2 pF ADC input, at the lowest and the highest column level (0.16 and 0.39 V), and prints the worse margin.
     - benches/buffer_loop.sp, rows buffer_stability and buffer_stability_crossing
   * - At ss with low-resistance passives, a crossing of the locked corners, the buffer loop rose back to +0.4 dB near 2.5 GHz, so the bench found two falling crossings and gave no margin.
     - medium
     - A 0.15 pF capacitor from the buffer's tail to vdda holds the tail still above 1 GHz. The case is kept as a row of its own at that crossing.
     - signoff/crossings.toml, doc/crossings.rst

Review of the sequencer and the model
-------------------------------------

The gated and routed sequencer and the behavioural model were reviewed before they were built into the whole circuit. Each case was shown by a run, and the figures are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Enables taken from OR gates behind the ring reach the switches through gates and wires of their own, so their arrivals spread and the spread follows the tap, which adds 2nd harmonic at out that no ideal d_cosim output shows.
     - high
     - Each enable is a flip-flop output on the one gated clock, so the spread is the clock skew, and the tone bench delays each enable by its routed arrival at the corner's supply. The spread is 0.28 ns at the slow corner and 0.12 ns at the fast one with the 5% derate, below the least break-before-make gap.
     - flow bench (rows enable_spread, flow_setup_slack, flow_hold_slack), benches/enable_delays.spice held equal to the routed run by signoff's rebuilt check
   * - In power-down the clock still reaches the synchroniser, and the tree builder balanced it against the gated registers with five delay buffers ahead of the gate, which put 31.4 uA on vddd.
     - medium
     - The tree is built without that balancing (-no_insertion_delay). The estimate is 14.8 uA, with all hold slacks positive.
     - flow bench, vddd_powerdown_ua (no row, an estimate of OpenSTA at typical)
   * - The routed delays are chosen in the tone bench by the supply, while the kit's slow library sits at 125 C and the ss_cold corner at -40 C, and the fast library the other way round.
     - low
     - None. The slow library's delays are the longer, so ss_cold sees a spread a little wider than its own.
     - stated in doc/datasheet.rst
   * - A model whose step terms were fitted to the tone run that it is compared with would agree by construction.
     - high
     - The model takes its levels from operating points of the whole circuit held at each ring state, its poles and filter from an ac run of the same circuit, and its step terms from the core's own step bench. The tone run gives only the figure that the model is held to.
     - model bench (rows model_agreement and model_thd)
   * - A yield that draws only the ladder, the summing resistors and the buffers leaves out the switches' own mismatch, which sets HD3 and HD5 in the transistor runs.
     - medium
     - Each step of each column also gets a random area, with the rms that the switches' mismatch added in the two fixed seeds of the model bench.
     - make yield, doc/yield.rst


Review of the extracted macro
-----------------------------

The signed-off macro was reviewed on its extracted runs before the later work was started. Each case was shown by a run, and the figures after the fix are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The core was signed off with its capacitance alone, which hides the resistance of the straps that carry the ladder current. With the wires extracted, the tap levels read a comb THD of -78.6, -80.6 and -77.8 dBc at tt, ss_cold and ff_hot (7th harmonic -80.8 dBc at tt), against -100.3, -93.8 and -96.3 dBc with capacitance alone, so the row tap_levels failed at tt and ff_hot. The comb keeps the 7th, 11th and 13th harmonics that unequal wire adds.
     - medium
     - Each half of a segment is shortened by half of the wire in series with its segment between the read-out points of its two taps, 4.5 to 13.2 Ohm, from one extraction with wire resistance (model/ladder.py). signoff/core.toml extracts the core with its wire resistance. The whole circuit keeps the core's capacitance alone, because the wires make every tone run 2.5 times longer, so its tap levels carry the compensation as an error of about -77 dBc. make views records the tone bench with the wires at every corner.
     - signoff/core.toml, rows tap_levels, break_before_make and core_function with parasitics = "rc"; make views (doc/views.rst)
   * - CI took 119.5 CPU minutes, about an hour on a 2-core machine against the 120 minutes after which CI stops, before the later work adds whole-circuit runs with twice the devices and a second macro.
     - high
     - The shorter wake-up below, tone runs that end one period after out has settled with a 0.2 ns step ceiling, the core's step bench on the ring's first period, and a shorter power-down run. The run's CPU time is measured around .ci/run and given in the README.
     - CPU time of .ci/run in the README
   * - The ring waited 533 ns (32 clocks) after bias_en, while the bias settles within 64 ns and the buffers within about 140 ns, so wake-up read 1.07 us and every tone run simulated the wait.
     - low
     - The ring is released 12 clocks (200 ns) after bias_en. The buffer outputs are within 0.1 mV of their final level 104 to 108 ns after bias_en at ss_cold and 135 to 136 ns at ff_hot (tone, extracted core, scratch runs that saved the buffer outputs), so the release leaves 92 and 64 ns of margin.
     - row wakeup_fast (at most 0.8 us at every corner), logic/tb_sequencer.cpp, flow bench

Later work
----------

The pseudo-differential output and the 3.3 V variant were reviewed by reading and hand calculation before any of either was built, against the requirements and the figures of the signed-off macro. The first cases are from that reading. The pseudo-differential output has since been built as a macro of its own, beitone_diff, and its cases are in the next section. The cases of the 3.3 V variant stand until the variant is built.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix in the plan
     - To be covered by
   * - In single-ended mode the negative arrays would still switch if they shared the 64 enables. That puts 32 more kick coincidences a period on the taps that the positive columns read, which the comb does not null, into powered-down buffers whose floating tails can triple the column capacitance, and raises the fixed HD3 toward -73 dBc.
     - medium
     - The negative arrays get 64 enables of their own on the same gated clock, ANDed with a synchronised bias_en_n, so they never switch while diff is low. The gating stays out of the switch cell.
     - superseded: beitone_diff is a macro of its own with no single-ended mode, and beitone keeps its four arrays and its locked rows (next section)
   * - A differential budget that treats each half's HD2 as systematic is optimistic. Each half's random HD2 is about -77 dBc rms, mostly from the buffers' step error, and the random parts of the two halves add, so the difference reads about -80 dBc for a typical draw and -75 dBc for the worst of 16.
     - medium
     - The differential even harmonics are budgeted from the halves' random HD2, and the model draws the two halves on their own.
     - tone_diff at every corner and the whole circuit on the model bench's two fixed seeds at tt (row thd_aim_mismatch, -74.1 and -76.3 dBc, ci sign-off run of commit 0521ab5); the model's differential yield (make yield on commit 05bd536, doc/yield.rst), whose HD2 of the difference has a median worst of 16 of -79.0 dBc and a worst of 1000 of -75.5 dBc
   * - In the 3.3 V variant, a bias_en taken straight from the 1.2 V sequencer leaves every PMOS clamp of the 3.3 V bias and buffers on, so nothing runs. Shifting bias_en for the whole macro instead puts 3.3 V on the 1.2 V end switch.
     - high
     - One level shifter for bias_en, low while pd is high, and every device on the 3.3 V side an hv device, the end switch included.
     - tone and bias_startup of the variant at every corner; the largest voltage across each device type at 3.63 V, from a run
   * - The variant's corners never pair vddd at 1.08 V with 3.63 V at ss and -40 C, where the level shifters are slowest and their spread eats the break-before-make gap, and its draft limits lacked the model's agreement row.
     - high
     - The model's agreement row is locked for the variant, and the level shifters are run at that crossing on a short bench, kept as a row of the project's own if it misses.
     - the model bench of the variant; a step bench of the variant's switch array at that crossing
   * - Both later works were estimated at 320 to 400 CPU minutes of CI, 160 to 200 minutes on a 2-core machine.
     - high
     - CI is budgeted in CPU minutes, each new netlist's tone run is timed at ss_cold before its corner and sample counts are fixed, and sweeps beyond the rows are make targets with recorded results.
     - CPU time of .ci/run in the README, for each of the later works

Pseudo-differential macro
-------------------------

The plan for the pseudo-differential output was read a second time once runs of the signed-off core with its wire resistors scaled, a small charge-sharing computation and a copy of the whole circuit with the negative half added were to hand. The first cases below come from those runs, the later ones from a reading of the plan for a macro of its own. Each row names the run that covers it here.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The straps' compensation held only at the extracted wire. Magic takes each metal's typical sheet at 27 C, while the process specification puts Metal1 at 85 to 135 mOhm/sq and Metal2 to Metal5 at 73 to 103 mOhm/sq, with about 3500 ppm/K, so the wire lies between 0.6 and 1.65 times the extracted value. With the signed-off core's wire resistors scaled, the tap levels read -77.1 dBc of comb THD at ff_hot with 1.64, and -80.3 dBc at ss_cold with 0.6.
     - medium
     - The ladder of both cores is drawn again with the wire in series with each segment at most a quarter of before, and the compensation of the rest is kept.
     - The wire per segment, less the head contacts, is 0.62 to 2.45 Ohm against 4.5 to 13.2 Ohm before (layout/wire_ohm.py). The project's row wires_spread in signoff/core.toml and signoff/core_diff.toml (at most -80 dBc with every wire resistor scaled to 0.55 and 2.2) first missed at ff_hot because of the rppd head contacts (next row), and is met with the ladder's rppd at 16.5 um: -83.2, -85.6 and -82.2 dBc at tt, ss_cold and ff_hot on both cores (ci sign-off run of commit c6e42fb). The wider ladder costs beitone 1.2 to 4 dB of HD2, within its locked rows (doc/failures.rst, Ladder straps).
   * - The bench for the metal's spread found the wire resistors by name, so on a capacitance-only or renamed netlist it scaled nothing and passed. It also scaled vias and contacts with the metal's 0.6 to 1.65, although vias range from 5 to 20 Ohm (typical 9) and contacts to poly from 8 to 20 Ohm (typical 15).
     - low
     - model/measure/wires.py scales every wire resistor to 0.55 and 2.2, prints the figure at 1.0 beside the worse extreme, and fails when it scales no resistor or the netlist holds none.
     - tests/test_wires.py (a known divider, a netlist without wire resistors that must fail, the worse-of-two pick in both orders). The bench showed that the head contacts of the rppd, about 1.6 Ohm in every segment at 11 um, read -78.25 dBc at ff_hot alone when scaled by 2.2. The straps cannot change them, so after four attempts on the straps the ladder's rppd were widened to 16.5 um with their bodies as much longer (doc/failures.rst, Ladder straps).
   * - Kicks between the halves. A negative array's kick on a tap that a positive column reads depends on the two arrays' relative shift, so the comb does not null it and its odd part survives the difference. A copy of the whole circuit with a schematic negative half read outp's HD3 at -78.3 dBc (-87.8 dBc with four arrays) and the difference at -75.3 dBc THD.
     - high
     - core_diff is run in its step bench on its schematic before the drawing. Column capacitance times the ladder's resistance at the taps is cut if the kicks show.
     - core_diff's row kicks (at most -75 dBc) reads -73.0 dBc on the schematic at tt and -71.1, -69.4 and -72.0 dBc extracted with wire resistance at tt, ss_cold and ff_hot (ci sign-off run of commit 0521ab5). Three smaller switch cells did not help, because the enables' arrival errors weigh as much as the kicks (doc/failures.rst, Pseudo-differential macro), so the row stands in signoff/pending. The difference at the outputs reads -76.6, -75.9 and -77.3 dBc of THD (tone_diff, extracted core_diff, the same run). The model carries the kicks through each column's step residual from core_diff's step bench (model/differential.py).
   * - A wrongly wired negative half passed every check. Read as the mirror of the positive enables, the negative gates reverse a second time on top of the core's reversed tap wiring, so outn equals outp while LVS and the core's function row pass. A fault patched into a core's schematic alone never reaches a bench, because the whole circuit simulates the extracted core.
     - medium
     - Each negative gate takes its positive twin's enable, so the reversal lies in core_diff's tap wiring alone. A core fault is patched into the layout script and the schematic together.
     - circuits/core_diff.spice; beitone_diff's fundamental row (140 to 220 mV); core_diff's fault tests/faults/layout_diff_forward_array.patch, caught by halves_ratio (0.83 under the fault at tt)
   * - A ladder of higher resistance was listed as a way to shrink the wire's share, but the kick area grows with column capacitance times the ladder's resistance at the taps, so four times the resistance gives about -61 dBc of differential HD3.
     - medium
     - Struck from the options. Column capacitance times the ladder's resistance at the taps stays at or below beitone's.
     - core_diff keeps beitone's ladder and switch cell (circuits/core_diff.spice); core_diff's kicks row
   * - CI time with eight arrays. Every locked single-ended tone run would carry about twice the devices, and a copy of the whole circuit with the negative half took 2.75 times the CPU of one of beitone (matrix load 303 against 102 s, the same 12,168 timepoints).
     - high
     - The pseudo-differential output is a macro of its own, with few whole-circuit runs in CI: its three corners and its power-down run.
     - The README's table of CPU time per bench and run count, from the timed run named there
   * - A diff mode pin on beitone made the single-ended product pay for the differential one. With the negative half idle, outp lost 1.8 dB of HD2 at tt, every locked tone run took 2.75 times the CPU, and the mode logic added states to verify.
     - high
     - beitone_diff is a macro of its own: core_diff with eight arrays, eight buffers, two filters, both outputs always on, and the shared sequencer driving each gate and its negative twin. beitone stays as signed off.
     - signoff/beitone_diff.toml and signoff/core_diff.toml; beitone's locked rows on the redrawn core (signoff/beitone.toml)
   * - The kicks row could not fail on kicks. A step bench that reads each column at the step's end, 16.7 ns after the edge, misses a kick that dies in about 0.3 ns, while what reaches the outputs is its area.
     - high
     - The differential comb THD of the columns is taken from each step's mean over its clock period.
     - core_diff's kicks row (model/measure/steps.py and its tests); the model's step areas against each step's end level, which count a kick by its area, held to the whole circuit by beitone_diff's model_agreement row (0.94 and 1.19 dB on the two seeds)
   * - Twins switch on one edge, while outp's step k + 15 comes from another enable than outn's step k, so the difference keeps the enables' arrival errors, even orders included. The doubled load made a second routed sequencer with no row of its own.
     - medium
     - beitone_diff gets its own flow run with the doubled load (logic/flow_diff), held to the flow's rows and to an enable spread below core_diff's break-before-make gap, and its arrivals go into beitone_diff's whole circuit and core_diff's step bench.
     - beitone_diff's rows flow_diff_violations, flow_diff_setup_slack, flow_diff_hold_slack and enable_spread_diff (0.329 ns against 0.48 ns); core_diff's break_before_make. The arrival errors set half of the kicks figure (above). The model gives each step the routed rise delay of its enable, the same for a positive path and its negative twin (model/differential.py, tests/test_differential.py).
   * - The power-down current of eight arrays, eight buffers and two biases sat at the 2 uA row: a copy through beitone's power-down bench read 2.003 uA at ff_hot.
     - medium
     - One bias for the eight buffers (bias_diff), and buffers whose tails are clamped while pd is high (buffer_diff), because the floating tails drew current from vdda and from refh through the columns.
     - beitone_diff's idd_powerdown row, 1.431 uA at ff_hot (powerdown_diff, extracted core_diff, ci sign-off run of commit 0521ab5); buffer_diff's loop and bias_diff's start-up rows
   * - A negative array read in forward order scales the differential fundamental by 0.71 to 0.83, which the 140 mV floor catches by 6 mV at best, on a long bench.
     - medium
     - A row on the columns' differential fundamental over twice the positive one, within 1 +/- 0.05, in core_diff's step bench.
     - core_diff's halves_ratio row and its layout fault (above); beitone_diff's own planted fault, buffer_diff's Miller capacitor a tenth of its length, fails buffer_stability_diff on the short loop bench
   * - CPU of beitone_diff's runs, its fault, a second flow and core_diff's benches brought CI to 160 to 170 CPU minutes, against 170.
     - high
     - The model bench's two seeds carry the -70 dBc aim over mismatch, core_diff's fault aims at its step bench and beitone_diff's at the loop bench.
     - beitone_diff's rows model_agreement, thd_aim_mismatch, hd3_mismatch_model and hd5_mismatch_model; the README's CPU table (150.2 CPU minutes for the whole of CI, ci run of commit 8e6a721)
