beitone
=======

2 MHz sine stimulus generator for built-in self-test of 12-bit ADC channels, IHP SG13G2
-----------------------------------------------------------------------------------------

beitone makes a 2 MHz sine of about 84 mV peak around 0.28 V at the input of an ADC channel, with a total harmonic distortion below -55 dBc at every corner and without trim. It is an analog hard macro built from sg13_lv devices at 1.2 V, with a small sequencer in standard cells on a supply of its own.

A 60 MHz clock steps a 30-step sine out of one rppd ladder of 16 taps. Four switch arrays read the ladder at shifts of 0, 3, 5 and 8 steps, four unity-gain buffers copy the four readings, and four equal resistors add them into a two-pole RC low-pass that drives the ADC input. The equal sum is the comb (1 + z^-3)(1 + z^-5), which nulls the 3rd, 5th, 9th and 15th harmonics of whatever the ladder, the switches and the buffers add, and passes 0.8236 of the fundamental. The technique follows the thesis "A Low Distortion Sine-Wave Generator Based on Resistive DACs" (Delft University of Technology, 2017).

::

    refh ──R_end─┐                                      ┌─ buffer 0 ── R_sum ─┐
                 │ ladder   ┌── switch array 0 (shift 0)┘                     │
                 │ 16 taps ─┼── switch array 1 (shift 3) ── buffer 1 ── R_sum ┤ sum ── R_2 ── out
                 │ (rppd)   ├── switch array 2 (shift 5) ── buffer 2 ── R_sum ┤  │           │
    refl ──R_end─┘          └── switch array 3 (shift 8) ── buffer 3 ── R_sum ┘ C_1         2 pF (ADC)
                                ▲ 64 tap enables                ▲ bias
    clk, pd ── sequencer ───────┘  bias_en ── constant-gm bias ─┘

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.08 to 1.32 V: ladder end switch, gate drivers, buffers, bias
   * - vddd, vssd
     - supply
     - sequencer supply, 1.08 to 1.32 V
   * - refh
     - input
     - ladder top reference, 0.40 V from the chip's reference buffer
   * - refl
     - input
     - ladder bottom reference, 0.15 V
   * - clk
     - input
     - 60 MHz sample clock
   * - pd
     - input
     - power-down, high for off; asserted asynchronously, released through a two-clock synchroniser
   * - out
     - output
     - sine into the ADC input; high impedance in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdda and vddd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - refh, through up to 100 Ohm
     -
     - 0.40
     -
     - V
   * - refl, through up to 100 Ohm
     -
     - 0.15
     -
     - V
   * - clk
     -
     - 60
     -
     - MHz
   * - load at out
     -
     - 2
     -
     - pF

The corners of every figure below are tt (typical process, 1.2 V, 27 C), ss_cold (slow process, 1.08 V, -40 C, high-resistance and high-capacitance passives) and ff_hot (fast process, 1.32 V, 125 C, low-resistance and low-capacitance passives). The benches feed the references through 100 Ohm with 5 pF at each pin, and the clock and pd through 1 kOhm with 0.2 ns edges.

Electrical characteristics
--------------------------

Min and max are over the three corners and typ is at tt, unless a row names one corner. Each figure comes from one of three runs:

- sign-off: `make test` run by `.ci/run` on a clean clone of commit 0521ab5 (run again on commit 8e6a721, which changes only docs and a comment, with the same figures to the fourth digit), in which `signoff run` gave SIGNOFF PASS for signoff/beitone.toml, signoff/beitone_diff.toml, signoff/core.toml and signoff/crossings.toml, and SIGNOFF OPEN for signoff/core_diff.toml; beitone's benches are tone, powerdown, buffer_loop, bias_startup, buffer_dc, model and flow;
- views: `make views`, beitone's part on commit 4d3ebe9 and beitone_diff's on commit bebf679, the model bench at each corner with the extracted core and again with the schematic, and the tone benches with the cores' wire resistance extracted too (tables below);
- yield: `make yield` on commit 05bd536, the 1000-draw yield of both models at tt;
- flow: the flow bench of the same sign-off run, from OpenSTA at the typical library.

For distortion, min is the best corner and max the worst. The supply currents of the sequencer are estimates of OpenSTA with activities set by hand, and the noise is an estimate from .noise of the whole circuit held at one ring state, because ngspice has no periodic noise analysis and its devices make no noise in a transient.

.. list-table::
   :header-rows: 1
   :widths: 38 16 9 9 9 8 11

   * - Parameter
     - View
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - THD, 2nd to 11th harmonic
     - extracted core
     - -72.9
     - -71.5
     - -67.6
     - dBc
     - sign-off
   * - THD, 2nd to 11th harmonic
     - extracted core with wires
     - -74.2
     - -72.8
     - -68.4
     - dBc
     - views
   * - THD, 2nd to 11th harmonic
     - schematic
     - -77.9
     - -77.9
     - -73.6
     - dBc
     - views
   * - THD, 2nd to 11th harmonic
     - model
     - -71.5
     - -70.0
     - -66.2
     - dBc
     - views
   * - HD2
     - extracted core
     - -73.3
     - -71.8
     - -67.7
     - dBc
     - sign-off
   * - HD3
     - extracted core
     - -87.4
     - -86.7
     - -85.4
     - dBc
     - sign-off
   * - HD5
     - extracted core
     - -94.7
     - -92.1
     - -89.8
     - dBc
     - sign-off
   * - worst HD3 of 16 fixed mismatch seeds, tt
     - extracted core
     -
     -
     - -79.3
     - dBc
     - sign-off
   * - worst HD5 of 16 fixed mismatch seeds, tt
     - extracted core
     -
     -
     - -84.5
     - dBc
     - sign-off
   * - largest spur, 28th to 32nd harmonic
     - extracted core
     - -66.1
     - -63.7
     - -60.9
     - dBc
     - sign-off
   * - fundamental at out, peak
     - extracted core
     - 82.1
     - 83.7
     - 84.7
     - mV
     - sign-off
   * - output noise, 1 kHz to 1 GHz, estimate from .noise
     - extracted core
     - 49.0
     - 56.4
     - 66.2
     - uV rms
     - views
   * - wake-up from pd falling, fundamental within 1%
     - extracted core
     - 0.734
     - 0.741
     - 0.742
     - us
     - sign-off
   * - analog supply current, running (vdda and the current sourced by refh and refl)
     - extracted core
     - 0.726
     - 0.948
     - 1.217
     - mA
     - sign-off
   * - analog supply current, power-down, ff_hot
     - extracted core
     -
     -
     - 1.000
     - uA
     - sign-off
   * - current from out into a 0.6 V source in power-down, ff_hot
     - extracted core
     -
     - 36.4
     -
     - nA
     - sign-off
   * - vddd current, running, estimate
     - routed sequencer
     -
     - 413
     -
     - uA
     - flow
   * - vddd current, power-down, estimate
     - routed sequencer
     -
     - 14.8
     -
     - uA
     - flow
   * - buffer loop phase margin
     - schematic
     - 61.4
     - 72.5
     - 74.8
     - deg
     - sign-off
   * - buffer unity-gain frequency
     - schematic
     - 86.9
     - 93.9
     - 93.9
     - MHz
     - sign-off
   * - buffer dc gain
     - schematic
     - 72.6
     - 79.2
     - 79.2
     - dB
     - sign-off
   * - bias start-up to within 5% after pd falling
     - schematic
     - 57.2
     - 57.2
     - 63.4
     - ns
     - sign-off
   * - model THD against the whole circuit, two fixed seeds, tt
     - model, extracted core
     -
     - 1.12
     - 1.93
     - dB
     - sign-off

Views
-----

Each figure names its view. The extracted core is the ladder and its switch arrays as drawn by layout/core.py, extracted with capacitance and put back into the whole circuit, with the bias, the buffers and the filter from their schematics and the sequencer through d_cosim with its routed enable delays. The ladder's segments are shortened for the wire that lies in series with each of them, so the core is signed off on its own with its wire resistance extracted too (signoff/core.toml). The whole circuit keeps the capacitance alone, because the wires make every tone run 2.5 times longer, so its tap levels carry the compensation as an error of about -77 dBc of comb THD, which makes its THD slightly pessimistic. The last view of the table is the tone bench with the wires extracted. The schematic view has every block from its schematic. The model is model/behaviour.py with parameters that its own bench takes, at the same corner, from operating points of the whole circuit at each ring state, an ac run of it and the core's step bench. The model agrees with the whole circuit within 3 dB of THD on each of two fixed mismatch seeds at tt (row model_agreement).

.. include:: views.rst

.. image:: thd_corners.png

Power-down and wake-up
----------------------

While pd is high every tap enable is low, the ladder's end switch is open, the buffers' output devices are off and the bias is off, so out is high impedance. The ring, its hold counter and the 64 enable registers are clocked through one sg13g2_lgcp_1 that is closed, and only the two synchroniser flip-flops and the clock tree ahead of the gate see the clock.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Time from pd falling
     - Event
     - Note
   * - 0 to 2 clocks
     - synchroniser
     - bias_en rises on the second clock
   * - 2 to 14 clocks
     - bias starts, ring held at state 0
     - enables of state 0 from the third clock; the bias settles within 64 ns and the buffers within 140 ns
   * - 14 clocks (233 ns)
     - ring released
     - one step every clock
   * - 0.734 to 0.742 us
     - fundamental within 1% of settled
     - over a one-period window

The wake-up time runs from pd falling to the end of the first one-period window after which every later window holds the fundamental within 1% of its settled amplitude (sign-off run, tone, extracted core). A rising pd resets the sequencer at once, so every enable falls and the bias stops. The power-down supply figure above is the average over 200 ns that start 300 ns after pd rises, with the clock still running (powerdown bench).

.. image:: wakeup_tt.png

Spectrum
--------

.. image:: tone_tt.png

Sequencer
---------

The sequencer is logic/sequencer.sv: a 30-stage one-hot ring with a start cell, a 4-bit hold counter that releases the ring 12 clocks after bias_en, a two-stage release synchroniser and 64 enable registers, 100 flip-flops in all. Stage 0 loads the NOR of stages 0 to 28, so any state becomes one-hot within 30 clocks. Each enable register loads the OR of the two ring stages that map to its tap, ANDed with the release, so every enable leaves a flip-flop on the one gated clock. It is routed by the kit's stock OpenROAD flow (make flow) at 60 MHz with the slow and fast libraries and a 5% derate. The figures below are from the flow bench of the sign-off run named above.

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - Figure
     - slow
     - typical
     - fast
   * - setup slack (ns), 5% derate
     - 2.766
     - 3.494
     - 3.931
   * - hold slack (ns), 5% derate
     - 0.295
     - 0.187
     - 0.124
   * - spread of the 64 enables' arrivals, rise and fall, latest late minus earliest early (ns)
     - 0.280
     -
     - 0.114
   * - enable arrival after the clock at clk, no derate (ns)
     - 1.63 to 1.74
     - 1.04 to 1.11
     - 0.71 to 0.75
   * - routing DRC, antenna, slew, capacitance and fanout violations
     - 0
     -
     - 0

The block holds 433 cells (7,945 um2 of cells) in a 187 by 187 um die. vddd draws an estimated 14.8 uA in power-down and 413 uA while running, from OpenSTA's power report at typical with activities set by hand (logic/flow/sta.tcl), so both are estimates. In power-down only the two synchroniser flip-flops, the clock gate and three clock buffers ahead of it switch. The tone bench delays each enable by its routed arrival at the library whose supply matches the corner's (benches/enable_delays.spice, generated by logic/enable_delays.py and held equal to the routed run by signoff). The kit's slow library is characterised at 125 C and its fast one at -40 C, so ss_cold and ff_hot take delays of the other temperature; the slow library's are the longer. Every enable is loaded with 40 fF in the flow, for 300 um of wire and the first inverter of a switch cell, whatever its real length.

Behavioural model and yield
---------------------------

model/behaviour.py holds the model as its equations. The 16 tap levels follow from the segment resistances. Each column steps through its levels and settles, every step leaving an error area made of a lag of the switch that grows with the tap and the step, and the kick of the switches' charge, plus a residual that is each step's own. Each buffer applies its dc polynomial (level, a1, a2, a3 about the middle of the span), its own step error from its input pair's response to the kicks, and its closed-loop pole. The four paths are summed with their weights and pass the two-pole filter, and the spectrum of one period is taken with the same code as the tone bench's. Its bench (model/bench.py) runs three decks of its own through signoff's header and netlist at the corner and seed: operating points of the whole circuit held at each of the 30 ring states, with an ac and a noise analysis at the last, the core's step bench, whose first period after the ring's hold gives the step terms, and the tone run that the model is held to.

On the two fixed mismatch seeds at tt the model reads -69.7 and -69.2 dBc of THD against -71.6 and -70.3 dBc of the whole circuit (sign-off run, thd_error_db 1.93 and 1.12 dB, row model_agreement at most 3 dB). Without mismatch it lies within 1.5 dB of the whole circuit at every corner with the extracted core (1.47, 1.35 and 1.44 dB at tt, ss_cold and ff_hot), and within 1.9 dB with the schematic (1.79, 1.26 and 1.84 dB, views run). Step terms taken from the first period of the step bench, where the buffer outputs still drift by 110 to 150 uV, put the error at tt without mismatch at 1.13 dB, against 0.89 dB from the last period of a 1.3 us run of the same deck (scratch run of the model bench's own decks). A buffer output load typed with a tenth of its fingers (tests/faults/buffer_load_narrow.patch) moves the model's THD to -29.2 and -34.9 dBc on the two seeds (sign-off run) and fails the row model_thd.

The yield below draws the ladder's half-segments and the summing resistors from the kit's rppd mismatch terms, the buffers' polynomial terms from the 16 fixed-seed samples of the buffer's dc bench, and a random area on every step from the spread that the switches' own mismatch showed on the two seeds of the model bench. It is the model's, with each step drawn on its own. The same run gives beitone_diff's yield beside beitone's (beitone_diff, below). `make yield` took 16 minutes while other runs shared the machine, nearly all of it in the six model bench runs and the 16 buffer samples that it makes, and the 2000 draws took 3 s of CPU time. The 16 fixed seeds of the whole circuit lie inside the model's distribution, with a worst HD3 of -79.3 dBc and HD5 of -84.5 dBc (sign-off run) against the model's worst of 1000 at -76.2 and -80.2 dBc, and a median worst of 16 at -78.3 and -83.8 dBc (yield run).

.. include:: yield.rst

.. image:: yield.png

Layout
------

The core, the ladder and its four switch arrays, is drawn by layout/core.py from the kit's PCells: 597.6 by 243.4 um (145,449 um2). The 17 ladder resistors are rppd 16.5 um wide and lie in one row, each segment in two mirrored halves about the centre with a dummy at each end, and the 16 taps run as a bus above the four arrays of 16 identical switch cells each. Metal 1 runs on past each rppd head under via arrays, the columns under the heads are metals 2 to 5 stacked, and the chain straps, end straps and mids are metals 3 to 5. The wire in series with each segment between the read-out points of its two taps is 0.62 to 2.45 Ohm once the rppd head contacts are taken off, and each half is shortened by half of it (model/ladder.py, from the extraction with wire resistance, layout/wire_ohm.py). The mids are sized so that each segment's metal is the same share of its resistance, so a change of sheet resistance scales the taps without distortion. The 16.5 um width keeps the head contacts, which no strap can change, to a small share of the end segments. The core passes both of the kit's DRC decks and LVS against circuits/core.spice in the sign-off run named above. The bias, the buffers and the filter are not drawn yet.

The process specification gives the metals 0.6 to 1.65 times Magic's typical sheet over temperature and process, and vias and contacts a wider range, so the wires bench scales every extracted wire resistor to 0.55 and 2.2 and takes the tap levels at rest at each corner (row wires_spread, at most -80 dBc, aim -88 dBc). Both cores share the ladder drawing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 15 15 14

   * - Comb THD of the tap levels at rest
     - Wire resistors scaled by
     - tt
     - ss_cold
     - ff_hot
   * - core
     - 1.0
     - -104.1
     - -97.4
     - -105.4
   * - core
     - 0.55
     - -90.9
     - -88.6
     - -90.9
   * - core
     - 2.2
     - -83.2
     - -85.6
     - -82.2
   * - core_diff
     - 1.0
     - -104.1
     - -97.4
     - -105.4
   * - core_diff
     - 0.55
     - -90.9
     - -88.6
     - -91.1
   * - core_diff
     - 2.2
     - -83.2
     - -85.6
     - -82.1

The figures are in dBc, from the wires bench of the sign-off run named above. The aim of -88 dBc is met at 0.55 and missed at 2.2, where the head contacts still set the figure.

.. image:: core_layout.png

beitone_diff, the pseudo-differential macro
-------------------------------------------

beitone_diff gives the same 2 MHz sine as a pseudo-differential pair, outp and outn, for ADC channels with a differential input. Its core, core_diff, is beitone's ladder with eight arrays of beitone's switch cell: the positive arrays read the taps in order at shifts of 0, 3, 5 and 8 steps, and the negative arrays read them in reverse order at the same shifts. Half a period maps tap j to tap 15 - j, so each negative column carries the antiphase of its positive twin, and the difference outp - outn cancels the even harmonics that both halves share. Each half has four buffers and a summing filter as in beitone. One bias (bias_diff) feeds all eight buffers, and the buffers (buffer_diff) clamp their tails while pd is high. The sequencer is beitone's, routed again for twice the enable load (logic/flow_diff), and each enable drives a positive gate and its negative twin. Both outputs are always on, and beitone_diff has no single-ended mode.

The pins are beitone's, with out replaced by the pair below. The operating conditions are beitone's, with 2 pF at each output.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - outp
     - output
     - positive half of the sine into the ADC's positive input, high impedance in power-down
   * - outn
     - output
     - negative half, the antiphase of outp, into the ADC's negative input, high impedance in power-down

The figures below are from the sign-off run named above (signoff/beitone_diff.toml and signoff/core_diff.toml). In the whole circuit core_diff is extracted with capacitance, bias_diff, buffer_diff and the filters come from their schematics, and the sequencer runs through d_cosim with beitone_diff's own routed enable delays. Every distortion figure is of the difference outp - outn.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 8 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Bench
   * - THD, 2nd to 11th harmonic (rows thd and thd_aim)
     - -55, aim -70
     - -76.6
     - -75.9
     - -77.3
     - dBc
     - tone_diff
   * - HD2
     -
     - -98.6
     - -98.6
     - -96.5
     - dBc
     - tone_diff
   * - HD3
     -
     - -77.0
     - -76.5
     - -77.7
     - dBc
     - tone_diff
   * - HD5
     -
     - -96.4
     - -95.3
     - -96.9
     - dBc
     - tone_diff
   * - HD7
     -
     - -120.1
     - -106.7
     - -103.3
     - dBc
     - tone_diff
   * - largest spur, 28th to 32nd harmonic (spur)
     - -50
     - -63.5
     - -65.9
     - -60.7
     - dBc
     - tone_diff
   * - differential fundamental, peak (fundamental)
     - 140 to 220
     - 167.4
     - 164.2
     - 169.4
     - mV
     - tone_diff
   * - common-mode fundamental, peak
     -
     - 0.0037
     - 0.0039
     - 0.0045
     - mV
     - tone_diff
   * - wake-up from pd release (wakeup)
     - 1.5
     - 0.737
     - 0.746
     - 0.730
     - us
     - tone_diff
   * - active supply current (idd_active, at tt)
     - 3.8
     - 1.836
     - 1.396
     - 2.365
     - mA
     - tone_diff
   * - power-down supply current (idd_powerdown, at ff_hot)
     - 2
     -
     -
     - 1.431
     - uA
     - powerdown_diff
   * - current into outp and outn held at 0.6 V in power-down
     -
     -
     -
     - -29.9, -30.0
     - nA
     - powerdown_diff
   * - buffer_diff loop phase margin (buffer_stability_diff)
     - at least 50
     - 73.0
     - 75.2
     - 62.0
     - deg
     - buffer_diff_loop, schematic
   * - bias_diff start-up (bias_startup_diff)
     - 500
     - 111.5
     - 108.5
     - 122.3
     - ns
     - bias_diff_startup, schematic

The common mode carries almost none of the fundamental, because the two halves swing in antiphase about the same level. The distortion of the difference is set by its odd harmonics (HD3 near -77 dBc), which the kicks between the halves and the enables' arrival errors leave in it (core_diff below). The current into a held output is negative, so it flows out of the pin into the 0.6 V source.

The buffer_diff loop bench also carries beitone_diff's own planted fault, the Miller capacitor typed with a tenth of its length (tests/faults/buffer_diff_miller_short.patch), which leaves phase margins of -43.2, -30.1 and -46.2 degrees at tt, ss_cold and ff_hot and fails buffer_stability_diff.

The views of beitone_diff are its tone_diff run at each corner with core_diff extracted with capacitance alone, as in the sign-off, and again with its wire resistance. The wire moves THD by 0.4 dB at most.

.. include:: views_diff.rst

.. image:: tone_diff_tt.png

The spectrum above is of outp - outn at tt with core_diff extracted with capacitance, from the views run (model/plot_views_diff.py).

model/differential.py holds beitone_diff's model. Its two halves are beitone's paths: the positive half reads the 16 tap levels of the one ladder, and the negative half reads them in reverse order, so it sees the same ladder upside down. Each half has its own four columns, buffers and summing filter, with the terms of beitone's model. A step's error is its area against the step's end level, so a kick counts by its area as in the step means of core_diff's kicks row, and the kicks between the halves enter through each column's residual. The enables' arrivals are a term of their own: a step arrives late by the routed rise delay of the enable that turns it on, less the mean of the 64, and a positive path and its negative twin take the same arrivals, because one enable drives both gates. Its bench (model/bench_diff.py) takes the parameters at the corner and seed from operating points of beitone_diff's whole circuit at each of the 30 ring states with an ac run at the last, core_diff's step bench with beitone_diff's buffers, bias and filters as the load, and the rise delays of benches/enable_delays_diff.spice, and runs the whole circuit's tone_diff deck beside them on the same seed.

.. list-table::
   :header-rows: 1
   :widths: 44 12 14 14 8 8

   * - Figure of outp - outn, tt (sign-off run, model bench)
     - Limit
     - seed 1
     - seed 2
     - Unit
     - Row
   * - THD, model
     -
     - -73.2
     - -75.1
     - dBc
     -
   * - THD, whole circuit
     - at most -70
     - -74.1
     - -76.3
     - dBc
     - thd_aim_mismatch
   * - model against the whole circuit
     - at most 3
     - 0.94
     - 1.19
     - dB
     - model_agreement
   * - HD2, model and whole circuit
     -
     - -78.6, -81.9
     - -78.0, -80.1
     - dBc
     -
   * - HD3, model and whole circuit
     -
     - -75.3, -75.7
     - -79.2, -79.7
     - dBc
     -
   * - HD5, model and whole circuit
     -
     - -87.4, -87.2
     - -89.0, -88.9
     - dBc
     -
   * - worst HD3 of 16 model draws about the seed
     - at most -62
     - -73.5
     - -76.6
     - dBc
     - hd3_mismatch_model
   * - worst HD5 of 16 model draws about the seed
     - at most -62
     - -80.3
     - -81.1
     - dBc
     - hd5_mismatch_model
   * - noise of outp - outn, 1 kHz to 1 GHz, estimate
     -
     - 79.6
     - 79.0
     - uV rms
     -

Without mismatch the model reads -75.96 dBc of THD against -76.62 dBc of the whole circuit at tt (0.66 dB apart, yield run). Its HD3 is within 0.4 dB of the circuit's, while its HD2 without mismatch reads -87.3 against -98.6 dBc, below the THD by 11 dB either way. The rows on the two seeds are the project's: the model within 3 dB of the whole circuit (model_agreement), the whole circuit within the -70 dBc aim (thd_aim_mismatch), and the worst HD3 and HD5 of 16 model draws at most -62 dBc (hd3_mismatch_model, hd5_mismatch_model). Those draws are taken about each seed's own parameters with the spread of model/spread.json, which make yield writes, so every draw carries the seed's mismatch and a drawn one on top, a pessimistic figure.

The yield run draws both halves from one ladder, with each half's arrays, buffers and summing resistors on their own and the routed arrivals kept (doc/yield.rst, above). The difference's worst of 1000 draws reads -75.5 dBc of HD2, -72.4 dBc of HD3, -82.4 dBc of HD5 and -71.6 dBc of THD, and a run of 16 draws has a median worst of -79.0, -74.1, -86.1 and -73.2 dBc. The halves' random HD2 therefore sits near -79 dBc for the worst of 16, below the systematic HD3 of about -77 dBc that the kicks leave, and every draw meets the -70 dBc aim.

The output noise of outp - outn is 79.3 uV rms from 1 kHz to 1 GHz at tt, against a differential fundamental of 118.4 mV rms, from a .noise run of the whole circuit held at the ring's last state (yield run, model bench without mismatch). It is an estimate, because the ring's switching is not in it. beitone's out reads 56.4 uV rms against 59.2 mV rms in the same run.

core_diff's own rows are judged on its drawn layout extracted with capacitance and wire resistance (signoff/core_diff.toml), with beitone_diff's buffers, bias and filters as the columns' load. The step means are each column's average over each clock period, so that a switch's kick counts by its area.

.. list-table::
   :header-rows: 1
   :widths: 44 12 10 10 10 6

   * - Row of core_diff
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - differential comb THD of the columns at the step ends (core_function)
     - -55
     - -112.7
     - -97.4
     - -109.1
     - dBc
   * - differential comb THD of the columns' step means (kicks, unmet)
     - -75
     - -71.1
     - -69.4
     - -72.0
     - dBc
   * - differential fundamental over twice the positive one (halves_ratio, at tt)
     - 0.95 to 1.05
     - 1.0000
     - 1.0000
     - 1.0000
     -
   * - least break-before-make gap over the eight columns (break_before_make)
     - at least 0.05
     - 0.548
     - 0.827
     - 0.503
     - ns
   * - comb THD of the tap levels at rest, the wires bench's run at the extracted wire (tap_levels)
     - -80
     - -104.1
     - -97.4
     - -105.4
     - dBc
   * - the same with every wire resistor scaled, worse of 0.55 and 2.2 (wires_spread)
     - -80
     - -83.2
     - -85.6
     - -82.1
     - dBc

The kicks row is unmet and stands in signoff/pending. About half of it is the kicks of the negative arrays on taps that the positive columns read, which the comb does not null because they depend on the two arrays' relative shift, and half is the columns' lag behind their taps, which follows the enables' arrival errors. Because outp's step k + 15 and outn's step k come from different enables, the difference keeps those errors. doc/failures.rst gives the attempts and the two changes that reaching -75 dBc needs. The planted fault, one negative array drawn on the taps in forward order in both the layout script and the schematic, passes LVS and reads a halves ratio of 0.8282 at tt.

beitone_diff's sequencer is routed by the same flow with 80 fF on every enable, twice beitone's (flow bench of signoff/beitone_diff.toml). It has no routing violation, its worst setup and hold slack at the slow and fast corners with the 5% derate are 2.785 and 0.124 ns, and its enables arrive within 0.329 ns of each other (row enable_spread_diff, at most 0.48 ns, below the least break-before-make gap of either core).

core_diff is 842.8 by 261.1 um (220,075 um2), drawn by layout/core.py from the same ladder code as beitone's core. The eight arrays sit in twin pairs (p0, n0, p1, n1 and so on) under one tap bus of 0.9 um lines, the negative arrays take the bus in reverse order, and each enable's two gates are joined under the row, so every column sees the same tap wiring and load. It passes both DRC decks and LVS against circuits/core_diff.spice.

.. image:: core_diff_layout.png

Unmet and open items
--------------------

- HD2 at out at ss_cold is -67.7 dBc (THD -67.6 dBc, sign-off run, extracted core), short of the -70 dBc aimed for by the design after three recorded attempts on the switches and two on the straps' capacitance (doc/failures.rst, Extracted core and Ladder straps). It read -68.9 dBc before the ladder was drawn again for the wires' spread. The THD row of -55 dBc keeps 12.4 dB of margin. It stands in signoff/pending as hd2_ss_cold.
- The column's mid-step crossing spreads over 1.33 ns of the taps at tt and 2.05 ns at ss_cold (core_steps, extracted with wire resistance, sign-off run), against an aim of 0.1 ns, because turn-off kicks of 10 to 30 mV cross the 2.4 mV steps at the ladder's ends. The switches' own turn-on spread is 0.11 and 0.16 ns. It stands in signoff/pending as step_spread.
- The THD stretch goal of -65 dBc at tt is met at -71.5 dBc. It gates nothing.
- core_diff's differential comb THD of the columns' step means misses the project's -75 dBc row (kicks) at every corner after three recorded attempts. It stands in signoff/pending as core_diff:spec:kicks, and the difference at beitone_diff's outputs meets its -70 dBc aim at every corner without mismatch and on the two fixed seeds at tt (row thd_aim_mismatch).
- The 3.3 V variant is later work and not built. It stands in signoff/pending, and the locked limits of the variant are kept in signoff/beitone_3v3.limits.toml.
- The bias, the buffers and the filter are simulated from their schematics with junction areas and estimated wire loads. Only the cores are drawn. It is signed off with its wire resistance extracted, and the whole circuit holds its capacitance alone (Views).
- The sequencer's vddd currents are estimates of OpenSTA, and the output noise is an estimate from .noise.
- The flow's own DRC target reports only chip-level density and fill rules on a block this small, and its LVS target fails as installed, so neither is run. The routed block passes the router's own checks with no violation.
- The routed enable delays are taken at the library whose supply matches the corner, whose temperature is the other end of the range at ss_cold and ff_hot.
