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

- sign-off: `make test` run by `.ci/run` on a clean clone of commit 2e4185e, in which `signoff run` gave SIGNOFF PASS for signoff/beitone.toml, signoff/core.toml and signoff/crossings.toml; the benches are tone, powerdown, buffer_loop, bias_startup, buffer_dc, model and flow;
- views: `make views` on commit c975b1a, the model bench at each corner with the extracted core and again with the schematic, and the tone bench with the core's wire resistance extracted too (table below);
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
     - -76.2
     - -73.9
     - -68.8
     - dBc
     - sign-off
   * - THD, 2nd to 11th harmonic
     - extracted core with wires
     - -77.1
     - -74.8
     - -69.2
     - dBc
     - views
   * - THD, 2nd to 11th harmonic
     - schematic
     - -82.9
     - -82.9
     - -75.1
     - dBc
     - views
   * - THD, 2nd to 11th harmonic
     - model
     - -74.8
     - -72.8
     - -67.8
     - dBc
     - views
   * - HD2
     - extracted core
     - -77.3
     - -74.4
     - -68.9
     - dBc
     - sign-off
   * - HD3
     - extracted core
     - -89.6
     - -87.8
     - -85.8
     - dBc
     - sign-off
   * - HD5
     - extracted core
     - -94.6
     - -91.9
     - -89.3
     - dBc
     - sign-off
   * - worst HD3 of 16 fixed mismatch seeds, tt
     - extracted core
     -
     -
     - -78.5
     - dBc
     - sign-off
   * - worst HD5 of 16 fixed mismatch seeds, tt
     - extracted core
     -
     -
     - -85.1
     - dBc
     - sign-off
   * - largest spur, 28th to 32nd harmonic
     - extracted core
     - -66.0
     - -63.6
     - -60.7
     - dBc
     - sign-off
   * - fundamental at out, peak
     - extracted core
     - 82.0
     - 83.6
     - 84.6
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
     - 0.949
     - 1.217
     - mA
     - sign-off
   * - analog supply current, power-down, ff_hot
     - extracted core
     -
     -
     - 0.996
     - uA
     - sign-off
   * - current from out into a 0.6 V source in power-down, ff_hot
     - extracted core
     -
     - 36.3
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
     - 1.23
     - 1.48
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

On the two fixed mismatch seeds at tt the model reads -72.1 and -75.8 dBc of THD against -73.6 and -77.0 dBc of the whole circuit (sign-off run, thd_error_db 1.48 and 1.23 dB, row model_agreement at most 3 dB). Without mismatch it lies within 1.5 dB of the whole circuit at every corner with the extracted core, and within 1.1 dB with the schematic (views run). Step terms taken from the first period of the step bench, where the buffer outputs still drift by 110 to 150 uV, put the error at tt without mismatch at 1.13 dB, against 0.89 dB from the last period of a 1.3 us run of the same deck (scratch run of the model bench's own decks). A buffer output load typed with a tenth of its fingers (tests/faults/buffer_load_narrow.patch) moves the model's THD to -29.1 and -34.7 dBc on the two seeds and fails the row model_thd.

The yield below draws the ladder's half-segments and the summing resistors from the kit's rppd mismatch terms, the buffers' polynomial terms from the 16 fixed-seed samples of the buffer's dc bench, and a random area on every step from the spread that the switches' own mismatch showed on the two seeds of the model bench. It is the model's, with each step drawn on its own. `make yield` took about 8 minutes while other runs shared the machine, nearly all of it in the three model bench runs and the 16 buffer samples that it makes; the 1000 draws took about a second of CPU time. The 16 fixed seeds of the whole circuit (sign-off run) lie inside the model's distribution, with a worst HD3 of -78.5 dBc and HD5 of -85.1 dBc against the model's worst of 1000 at -77.3 and -80.7 dBc.

.. include:: yield.rst

.. image:: yield_hd3_hd5.png

Layout
------

The core, the ladder and its four switch arrays, is drawn by layout/core.py from the kit's PCells: 420.7 by 129.8 um (54,598 um2). The 17 ladder resistors lie in one row, each segment in two mirrored halves about the centre with a dummy at each end, the 16 taps run as a bus above the four arrays of 16 identical switch cells each. The straps and mids that join the halves carry the ladder current, and the wire in series with each segment between the read-out points of its two taps, 4.5 to 13.2 Ohm once the rppd head contacts are taken off, is taken off its two halves (model/ladder.py, from one extraction with wire resistance). It passes both of the kit's DRC decks and LVS against circuits/core.spice in the sign-off run named above. The bias, the buffers and the filter are not drawn yet.

.. image:: core_layout.png

Unmet and open items
--------------------

- HD2 at out at ss_cold is -68.9 dBc (THD -68.8 dBc, sign-off run, extracted core), short of the -70 dBc aimed for by the design after three recorded attempts (doc/failures.rst, Extracted core). The THD row of -55 dBc keeps 13.8 dB of margin. With the core's wires extracted too it reads -69.4 dBc (views run). It stands in signoff/pending as hd2_ss_cold.
- The column's mid-step crossing spreads over 1.54 ns of the taps at tt and 2.55 ns at ss_cold (core_steps, extracted with wire resistance), against an aim of 0.1 ns, because turn-off kicks of 10 to 30 mV cross the 2.4 mV steps at the ladder's ends. The switches' own turn-on spread is 0.11 and 0.16 ns. It stands in signoff/pending as step_spread.
- The THD stretch goal of -65 dBc at tt is met at -73.9 dBc. It gates nothing.
- The pseudo-differential output and the 3.3 V variant are later work and not built. They stand in signoff/pending, and the locked limits of the variant are kept in signoff/beitone_3v3.limits.toml.
- The bias, the buffers and the filter are simulated from their schematics with junction areas and estimated wire loads. Only the core is drawn. It is signed off with its wire resistance extracted, and the whole circuit holds its capacitance alone (Views).
- The sequencer's vddd currents are estimates of OpenSTA, and the output noise is an estimate from .noise.
- The flow's own DRC target reports only chip-level density and fill rules on a block this small, and its LVS target fails as installed, so neither is run. The routed block passes the router's own checks with no violation.
- The routed enable delays are taken at the library whose supply matches the corner, whose temperature is the other end of the range at ss_cold and ff_hot.
