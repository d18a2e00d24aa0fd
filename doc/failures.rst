Design failures
===============

Each failure met while designing beitone, with its cause and its fix. Rows that are still unmet are listed in signoff/pending with their figures.

Sequencer cosimulation
----------------------

The d_cosim library would not build with one 65-bit output vector.
   Cause: the glue that ``ngspice -- vlnggen`` generates fails to compile for a port wider than 64 bits, and a port of 33 to 64 bits gets wrong bits above bit 31.
   Fix: logic/sequencer_cosim.sv splits the enables into four 16-bit ports, one per array, behind the 1-bit bias_en. Verilator lists ports by width and then in declaration order, so the d_cosim node order stays {bias_en, tap_en[63:0]}. logic/logic.mk deletes the library if that order ever changes.

The library was missing although the build reported success.
   Cause: vlnggen names its output after the first source ending in .v, and ngspice exits 0 when Verilator fails.
   Fix: the wrapper is linked under a .v name in build/logic, and the rule checks that the library exists.

Routed sequencer
----------------

The clock tree broke the Liberty fanout limit of 8.
   Cause: with 100 um between buffers (CTS_BUF_DISTANCE) the root buffer of the gated tree drove all 16 leaf buffers.
   Fix: 50 um between buffers, which adds a level of branches. The flow reports no violation.

The timing script stopped with signal 11 in its count of fanout violations.
   Cause: this OpenSTA needs report_check_types to run before sta::max_fanout_violation_count.
   Fix: logic/flow/sta.tcl runs it first. A crash still fails the flow bench, through the exit status and the incomplete report.

The routed sequencer drew an estimated 55 uA of vddd in power-down.
   Cause: the clock tree ahead of the gate, which is all that switches in power-down, was built from 8x and 16x buffers.
   Fix: the tree takes sg13g2_buf_2 and sg13g2_buf_4 alone, which gives 31.4 uA. The active estimate fell from 561 to 436 uA, and the enable spread rose by 0.01 ns.

About half of those 31.4 uA went to five delay buffers and the branch that carried them, ahead of the gate.
   Cause: the tree builder balances the latency of the two synchroniser flip-flops against that of the registers behind the gate, and does it with delay buffers on the ungated branch.
   Fix: the tree is built with -no_insertion_delay. The estimate falls to 14.8 uA, the two synchroniser flip-flops and three clock buffers ahead of the gate making most of it, and the hold slack at the fast corner rises from 0.116 to 0.122 ns.

Measurement code
----------------

The first wake-up test with a turn-on step did not test the step.
   Cause: the step sat 40 ns after release, at the edge of the first window, so no sliding window came near the settled amplitude before the sine started.
   Fix: the step was moved to 350 ns, and the test now checks that a window holding the step passes through the 1% band before the sine starts, which is the case that the measure must reject.

Buffer
------

Mirrors built from one wide PMOS finger carried a tenth of the current of the same width in narrow fingers.
   Cause: in the kit's model the current depends on the finger width, not only on W/L.
   Fix: matched devices share a finger width of 6 um or less, and ratios are set by the number of fingers.

A plain folded cascode gave only 51 to 60 dB of DC gain.
   Cause: gm/gds of sg13_lv devices is 15 to 45 here, even at L = 4 um.
   Fix: each NMOS cascode has a one-transistor gain booster, which gives 72 to 83 dB.

HD2 of one buffer was -58 dBc at ff_hot.
   Cause: the 5 um common-source driver ran in strong inversion with V_DS,sat of 0.22 to 0.25 V and entered triode at the lowest output of 0.166 V.
   Fix: a 20 um driver in moderate inversion, which gives -67 dBc at ff_hot (scratch deck, schematic).

A buffer drew 0.97 uA in power-down at ff_hot.
   Cause: the gate clamps put the whole supply across NMOS copies and the mirror-side cascode, which leak 7 to 45 nA/um at ff_hot.
   Fix: series switches in those branches, which leave 86 to 92 nA a buffer. A shared foot switch was tried and dropped because the sinks then conducted in reverse (0.2 to 0.3 uA).

The buffer current fell 35% at ss_cold.
   Cause: a 0.3 um switch in the vbn line could carry only about 8 uA there.
   Fix: the switch was widened to 1 um.

Bias
----

The constant-gm core with matched lengths moved from 0.61 to 1.69 times its typical current over the corners, so no design value fits the 30% window of the start-up measure.
   Cause: the kit's halo implants shift the threshold with length, and the core's current follows the rppd sheet resistance and the mobility.
   Fix: the diode device is short (L = 0.5 um) and the degenerated device long (L = 2 um), so a threshold difference of about 60 mV adds to V_T ln(1.5). The current now stays within 0.80 to 1.21 times its 10 uA design value. The block is still a beta-multiplier with rppd degeneration, but its gm is no longer constant over temperature, and the buffers' gm falls roughly as 1/T.

The start-up bench took over 15 minutes at ss_cold, with every point of the trip-point sweep failing Newton.
   Cause: the strong injector drove the held loads to extreme currents.
   Fix: a weaker injector (0.3/1 um) and an unloaded third bias for the sweep, which brought the bench to about 60 s.

The start-up latch allows a dead DC state.
   Cause: a latched start-up has two stable DC solutions by design.
   Fix: the loop bench steers its operating point with a nodeset and prints nothing if the output is more than 10 mV off its input. The start-up itself is shown in the transient of benches/bias_startup.sp.

Switch arrays
-------------

Step timing at ss_cold followed the tap voltage, which gave HD2 of -58 dBc at a column and -67.6 dBc at out.
   Cause: the NMOS gate of each transmission gate rose slowly through a long, weak pull-up, so the instant at which it passed its tap voltage plus a threshold moved with the tap (0.87 ns after the clock edge at the lowest tap, 1.42 ns at the highest).
   Fix: the turn-on delay now comes from a slow first stage (a minimum NMOS discharging a 2 x 2 um PMOS gate capacitor), and the last inverter drives the NMOS gate with a sharp edge. The instant at which the incoming switch conducts moves by 0.06 to 0.07 ns over the taps (core_steps, schematic).

Sharp gate edges alone left the step timing tied to the tap at ss_cold.
   Cause: the transmission gate's resistance rose from 2.7 kOhm at the lowest tap to 13.5 kOhm at the highest (NMOS 0.6/0.13 um with body effect, PMOS off at 0.4 V), which moved the column settling by about 0.4 ns.
   Fix: NMOS 0.6/0.25 um, whose threshold is lower at that length in this kit, giving 2.5 to 6.9 kOhm. The PMOS went to 0.15 um to keep the column under 50 fF.

A four-inverter driver leaked 0.45 uA over the 64 cells at ff_hot.
   Cause: every inverter whose input is low in power-down leaves an NMOS off. Minimum size leaks 2.2 nA, and a longer NMOS leaks more (18 nA at 0.5 to 1 um).
   Fix: two inverters, with a PMOS gate capacitor for the delay. The 64 cells leak 238 nA.

With a stacked pull-down, the four-inverter cell doubled the simulation time and the tone bench ran past its 20 minutes.
   Cause: the node between the stacked NMOS pair raised the Newton iterations by about 30%, and the charge kick of the larger switch excited the buffers.
   Fix: no stack. The delay comes from a minimum NMOS discharging the gate capacitor.

An NMOS of 1.0/0.25 um put the column at 51 fF and raised HD2 at tt and ff_hot.
   Cause: the kick from its channel charge grows with W x L, and its quadratic part grows with the break-before-make gap.
   Fix: 0.6/0.25 um, giving 45 to 46 fF and HD2 at out of -75.9 dBc at ss_cold and -93.7 dBc at tt (tone, schematic).

A delay capacitor on the PMOS gate closed the break-before-make gap.
   Cause: the capacitor slowed the turn-off edge as well.
   Fix: a 3 um first-stage PMOS recharges it quickly.

The spread of the column's mid-step crossing over the taps stays at 0.65 to 1.26 ns, against an aim of 0.1 ns.
   Cause: each turn-off kicks the column by 10 to 30 mV, while the steps at the ends of the ladder are 2.4 mV, so on those steps the crossing times the kick and not the switch. Rising steps alone span 0.15 to 0.24 ns.
   Fix: none in the circuit. The core bench also prints switch_spread_ns, the spread of the incoming switch's turn-on instant over the taps, which is the timing that moves the step, and HD2 at out is judged by the thd row.

Core bench
----------

The step measure failed on the extracted core.
   Cause: signoff names an inner net of an extracted cell by its flat name (v(xcore.xarray0_xgate5_gate)), not by the schematic's hierarchy.
   Fix: model/measure/steps.py reads either name.

A core_steps run on the extracted core took 27 minutes on a loaded machine, too long to rerun under a planted layout fault at every corner.
   Cause: the bench holds the buffers and the filter as the columns' load, and the default sparse solver spent most of the run factoring the matrix.
   Fix: KLU, and power-down released at 20 ns so the run ends at 1.75 us. The layout fault is aimed at core_taps, an operating point of the core that reads the tap levels through the comb (tap_levels row).

With the core's wire resistance extracted, one core_steps run took 478 s of CPU time at tt, against 199 s with capacitance alone, and ci runs it at three corners.
   Cause: the extraction adds 3682 resistors. In a 0.5 us run of the same deck, KLU's factor time grew from 3.1 to 64.5 s and the device load from 47 to 73 s, with the same number of Newton iterations (ngspice rusage). The measure also needed two whole periods after the ring's hold, so the run lasted 1.75 us.
   Fix: the measure reads the ring's first period after the hold. On a 1.3 us run at tt it gave the figures of the last period within 0.3 dB (-106.44 against -106.73 dBc) and the same gap and spreads. It now checks that the comb sum at the end of the hold and at the end of the period agree within 0.1% of the period's swing, where two periods had to agree within 1%, because a drift of 1% over a period reads as HD2 of about -50 dBc. The run ends at 0.8 us with the tone bench's 0.2 ns step ceiling and takes 219 s at tt (core_steps, tt, core extracted with wire resistance).

The model bench's step run held no switch gates on the extracted core, which the first-period measure needs.
   Cause: ngspice drops a .save of a node that does not exist without a message, and the model bench builds its own deck with the schematic's gate names.
   Fix: the model bench names the gates as the extracted netlist does when the netlist is extracted. On the first period its THD error at tt reads 1.13 dB, against 0.89 dB on the last period of a longer run, because the buffer outputs still drift by 110 to 150 uV over the first period (model bench, tt, extracted core).

Drawn core
----------

The kit's main DRC deck reported 5,456 off-grid shapes while the maximal deck reported none.
   Cause: resistor bodies centred on one line and centred via arrays fell on half-grid points.
   Fix: every placement and every shape is snapped to the 5 nm grid.

Segment 1 made of two equal halves at w = 10 um reached 0.307% sigma.
   Cause: a half has the same two heads as a whole segment, so its body is shorter, and the kit also varies w and l by an absolute 0.01 um.
   Fix: all 17 resistors are 11 um wide, which gives 0.277% for segment 1 with every kit term counted.

A mirrored ladder with nested long wires on 2 um metal 3 was estimated at -53.5 dBc THD after the comb.
   Cause: the wire inside a segment carries the ladder current, and in a nested order the smallest end segments get the longest wires.
   Fix: segments take neighbouring mirrored pairs, with segments j and 16 - j alternating inner and outer, on 4 um straps. The estimate becomes about -94 dBc. It is a hand estimate, because the extraction holds no wire resistance.

LVS refused the core's schematic.
   Cause: the estimated tap and column wire capacitors are ideal elements, which cannot be drawn.
   Fix: both were removed from ladder.spice and switch_array.spice, and the extraction gives the real wire loads.

LVS found two taps joined.
   Cause: the read-out wires of tap 1 and tap 15 were placed in the same gap between resistors.
   Fix: taps 0 and 15 are read under the head of their segment, and the script stops if two taps are read at one place.

The first switch cell gave 55 fF of column wire.
   Cause: the column ran on metal 2 beside the switching gate tracks, in a cell 10 um wide.
   Fix: the column moved to metal 4, the cell was rebuilt in two rows, and the pass PMOS was placed beside the pass NMOS, so the column is one straight line through both drains.

DRC found metal 1 spacing, metal 2 and 3 minimum area, metal 2 notch and pSD spacing errors in the switch cell.
   Cause: via pads wider than the 0.16 um stubs, pads that joined only two vias, pads taller than their track, and PMOS placed closer than the implant spacing.
   Fix: metal 1 landing pads 0.21 um wide, taller pads in the middle of a via stack, tracks as tall as their pads, and one pSD over the PMOS row.

With the wires extracted, the tap levels read a comb THD of -78.6 dBc at tt and -77.8 dBc at ff_hot, against -80 dBc (row tap_levels).
   Cause: the metal straps, mids and head stubs carry the ladder current. The wire in series with a segment between the read-out points of its two taps, 6.2 to 14.9 Ohm, is a different fraction of each segment, and the comb keeps the 7th, 11th and 13th harmonics that this adds.
   Fix: each half of a segment is shortened by half of its segment's wire, taken from the extraction with wire resistance and solved at dc (model/ladder.py). With the wires extracted the tap levels read -107.7, -91.6 and -98.7 dBc at tt, ss_cold and ff_hot (core_taps, sign-off of signoff/core.toml on commit 1601079). ss_cold is the worst, because the extracted wire has no temperature coefficient while the rppd heads run at -950 ppm/K against +170 for the body. With capacitance alone the compensated ladder reads -77 dBc, so the core is signed off with its wires.

The extracted wire, taken as it stands, would have shortened each segment by about 1.6 Ohm too much, about -85 dBc of comb THD by hand.
   Cause: Magic's wire includes the contacts of the rppd heads, about 0.47 Ohm a head, which the kit's model already counts. With postsim set by the extraction, the model takes rqrc/w, 0.41 Ohm at w = 11 um, off each head.
   Fix: each segment's wire is the extracted figure less four times rqrc/w.

Extracted core
--------------

HD2 at out reads -68.8 dBc at ss_cold with the extracted core, against an aim of -70 dBc (-75.9 dBc on the schematic).
   Cause: the extraction adds capacitance from the gate lines to the taps and the column, and on the tap bus. In scratch runs of the extracted netlist at ss_cold with the 2 x 2 um delay capacitor, deleting the capacitors on gate_b gave -71.8 dBc and deleting those on the taps gave -71.6 dBc, so the kick of each switch and the settling of each tap both depend on the tap.
   Attempt 1: the switch redesign above, whose step timing no longer follows the tap on the schematic (HD2 -75.9 dBc at ss_cold, schematic), gave -68.8 dBc extracted (THD -68.6 dBc).
   Attempt 2: the delay capacitor shortened to 2 x 1.6 um, for a shorter break-before-make gap: THD -68.0 dBc (HD2 -68.2) at ss_cold and -72.5 dBc at tt, worse at both (tone, extracted).
   Attempt 3: the delay capacitor lengthened to 2 x 2.5 um: THD -68.8 dBc (HD2 -69.0) at ss_cold and -74.3 dBc (HD2 -75.0) at tt, with break_ns 0.49 ns at ff_hot (tone and core_steps, extracted). It is kept.
   With the routed enable delays in the whole circuit, HD2 at ss_cold reads -68.6 dBc and THD -68.2 dBc (tone, extracted core, sign-off of commit 65f330e). The aim stays 1.4 dB short and stands in signoff/pending as hd2_ss_cold. THD keeps 13.2 dB of margin to its -55 dBc row there.

Start-up bench
--------------

After the buffer's tail capacitor was added, the start-up bench had not ended after 7 minutes at ss_cold. In ci the bias_startup row failed, so its planted fault could catch nothing, and the sign-off failed.
   Cause: the buffers' tails float while they are powered down. With the tail capacitor, points of the trip-point sweep failed gmin and source stepping one after another and fell back to the transient operating point (21 such fallbacks in the first minutes of the log).
   Fix: rshunt = 1e12 in the bench, 1 pA per volt from every node to ground. The run takes about a minute, and settle_ns moved from 57.29 to 57.19 ns at tt (bias_startup, schematic).

Ci time
-------

One ci run took 86 minutes, against 30.
   Cause: the start-up bench above, at ss_cold, with and without its fault, and 19 tone runs (three corners and 16 mismatch samples) of the whole circuit with the extracted core, 2.2 us each.
   Fix: the start-up bench converges again, and the tone run ends at 1.7 us. With the extracted core, the one-period windows ending at 1.45, 1.70, 1.95 and 2.20 us agree to 0.01 dB in THD at tt and ss_cold (tone, extracted), because the ring starts stepping near 0.67 us and the time grid repeats from the first period. A clean-clone ci run of commit dedf9bf then took 821 s on 8 cores.

Ci took 119.5 CPU minutes, and signing the core off with its wire resistance would have added about 14 more, against the 100 aimed for.
   Cause: 19 tone runs of 1.7 us, four model bench runs, each with a tone run and the core's step bench, and the core's step bench at three corners.
   Fix: the tone run, the core's step bench and the power-down run were shortened as described under Tone bench and Core bench. The clean-clone ci run of commit 2e4185e took 90.2 CPU minutes (5,375 s of user and 35 s of system time) and 17 minutes on 8 cores.

A timing of the shortened tone run first showed no saving.
   Cause: the simulations of other work loaded the machine differently during the two runs.
   Fix: before and after ran side by side, each from its own built copy of the tree.

Crossings
---------

The buffer loop bench gave no phase margin at ss, 1.08 V, -40 C with bcs passives.
   Cause: at the lowest column level the loop gain fell through 0 dB near 112 MHz with about 65 degrees of margin, then rose back to +0.4 dB near 2.5 GHz with its phase near -360 degrees, which the bench counts as a second falling crossing. Above 1 GHz the inverting input reached fold_out through the input pair's gate capacitance, the tail node and in_p. The bump was at -0.78 dB at ss_cold.
   Fix: a 0.15 pF cap_cmim from the tail to vdda, which holds the tail still above 1 GHz. The bump falls to -6.5 dB at ss with bcs passives and -7.6 dB at ss_cold, and the phase margin moves by less than 2 degrees (scratch sweep to 30 GHz, schematic). The case is kept as the row buffer_stability_crossing in signoff/crossings.toml.

The first crossings run simulated two versions of the ladder.
   Cause: circuits/ladder.spice changed 45 s after the run started, and signoff copies the netlists when each run starts.
   Fix: benches/crossings.py hashes the circuits, benches, logic, layout, model and signoff sources, the Makefile and the drawn core when the runs start and again when they end. doc/crossings.rst lists every file that changed in between, and make crossings then fails.

Tone bench
----------

THD of the last period moved by 5 dB with the run length, although nothing in the circuit was still settling.
   Cause: with a 0.25 ns step ceiling the time grid, and with it the resolution of each step's switching glitch, differed from period to period until 2.45 us. The one-period windows ending at 1.70, 1.95 and 2.20 us read -84.4, -81.0 and -79.2 dBc at tt, and every window from 2.45 us on read -83.46 dBc and repeated exactly. The columns differed by up to 11 mV for 0.5 ns after an edge between periods, while the output's mean and fundamental stayed within 2 uV, so no slow node was involved.
   Fix: a 0.125 ns step ceiling, with reltol 1e-4. The grid then repeats from the first period (windows at 1.70, 1.95 and 2.20 us agree to 0.01 dB) and THD reads -83.41 dBc, 0.28 dB from a run with reltol and the ceiling both halved (-83.13 dBc). A halved reltol alone (5e-5 at 0.25 ns) left the grid drifting as before, and reltol 2e-4 at 0.125 ns read -83.47 dBc. These runs are of the circuit before the switch redesign, at tt, schematic. On the final circuit with the extracted core, a 1.7 us run at tt read -74.29 dBc, and the same run with reltol 5e-5 and a 0.0625 ns ceiling read -74.52 dBc, 0.23 dB apart (tone, extracted, commit dedf9bf; the halved run took 281 s of user CPU time).

The whole-circuit benches slowed by a factor of 2 when the switch cell grew.
   Cause: the default sparse solver's factor time grew from 11 s to 158 s for 1 us of tone, while device evaluation grew from 172 s to 206 s.
   Fix: KLU, which factors the same matrix in 7.8 s and gives the same figures.

A tone run took 178 s of CPU time at tt, and ci makes 23 of them with the model bench's.
   Cause: 1.7 us of simulation at a 0.125 ns step ceiling, of which the ring's hold of 533 ns after bias_en and the wait for a spare period took about 0.7 us.
   Fix: the ring's shorter hold (12 clocks), pd released at 20 ns, and a run that ends at 1.02 us, one period after out has settled. The window ending at 1.02 us reads within 0.04 dB of those ending at 1.27 and 1.52 us at tt, ss_cold and ff_hot. The step ceiling is 0.2 ns, at which the grid still repeats from the first period, with THD within 0.03 dB of 0.125 ns, and 0.07 to 0.08 dB from a run with reltol 5e-5 and a 0.1 ns ceiling at tt and ss_cold. At 0.25 and 0.33 ns the grid drifts on the final circuit too, and THD of successive periods moved by up to 2.5 dB (-72.9, -74.8 and -73.2 dBc at tt at 0.25 ns). Two mismatch samples at tt repeat at 0.2 ns as the nominal run does. A run at tt takes 123 s (tone, tt, extracted core).

Behavioural model
-----------------

The first model missed the whole circuit by 3.2 and 5.1 dB of THD on the two fixed mismatch seeds at tt, against 3 dB, while it agreed within 0.2 dB without mismatch.
   Cause: in a mismatch sample the buffers' own step error adds 2nd harmonic. On seed 1 the sum of the four columns held HD2 of -73.1 dBc and the sum of the four buffer outputs -69.2 dBc (tone, tt, extracted core), while the buffers' dc polynomial and pole hold none of it. The core's step bench at a 0.25 ns step ceiling also resolved each switch's kick less well than the tone bench, so the per-step areas of seed 1 put HD5 at out 3.5 dB away from the tone bench's own columns.
   Fix: each buffer gets its own step-error terms, fitted to its output in the core's step bench, each column keeps the per-step area that its smooth settling terms leave, and benches/core_steps.sp runs at a 0.125 ns ceiling. The model then reads -69.05 and -71.54 dBc against -69.71 and -72.09 dBc of the whole circuit (thd_error_db 0.66 and 0.55 dB), and -72.64 against -73.42 dBc without mismatch (model bench, tt, extracted core, the code of commit 8d836df).

The planted fault first chosen for the model, one summing resistor 5% long, left every row met.
   Cause: the comb leaves the path's own 3rd harmonic times the weight error, and each path's own HD3 is near -70 dBc, so the error moves the model's THD from -74.14 to -74.30 dBc and its HD3 from -94.9 to -95.2 dBc (model with the parameters of tt, no mismatch). A summing resistor wired to the wrong buffer gives -76.3 dBc of THD.
   Fix: the planted fault is a buffer output load typed with 2 fingers of 1 um instead of 20 (tests/faults/buffer_load_narrow.patch). It moves the model's THD to -38.7 dBc and the whole circuit's to -25.8 dBc at tt without mismatch (model bench, the code of commit 8d836df), and fails the model_thd row.


The model bench gave no value under its planted fault in the sign-off, so the fault counted as not caught.
   Cause: a buffer with a tenth of its output current peaks in its loop (gain up to 5 near 10 MHz at the ring state of the ac run, mismatch seed 1), and the one-pole fit over 1 to 64 MHz found no falling response and stopped the bench.
   Fix: each buffer's pole is taken from its phase lag at 2 MHz, relative to the response at 10 kHz, where the ac sweep now starts. A buffer that is off in gain or margin still gives it. The normal buffers' poles move from 90 to 93 MHz to 96 to 108 MHz over the corners, and the model's THD by less than 0.01 dB (make views, extracted core).

The model bench gave no value under its planted fault a second time.
   Cause: the faulty buffer disturbs its own column, whose step levels in the core's step bench then sat 1.38 mV from the taps at rest, and the bench refused to put them in order beyond 1 mV.
   Fix: the steps take the rotation of the taps that fits best, provided it fits four times better than the next, since any other rotation misses by a whole step somewhere. Under the fault the model's THD then reads -28.6 and -33.9 dBc on the two seeds against -22.8 and -26.2 dBc of the whole circuit (the planted fault's runs in the ci sign-off of commit c6c562e), and fails model_thd.


Pseudo-differential macro
-------------------------

beitone_diff's power-down current sat at its 2 uA row at ff_hot: 2.003 uA with two biases, 1.978 uA with one bias_diff for the eight buffers.
   Cause: the buffer's tail node floats once pd is asserted and takes microseconds to discharge through the input pair. During the 300 to 500 ns window the tail capacitor still draws from vdda, and the input pair pulls each column toward 0.06 V, so 27 to 32 nA flows from refh through the off switches into each buffer input, where the dc input current is 7 pA. Split by block, the eight buffers took 1.245 uA, the arrays 468 nA of vdda, refh 243 nA and bias_diff 21.7 nA (powerdown_diff, ff_hot, extracted core_diff, with a meter on each block's supply).
   Fix: buffer_diff, beitone's buffer with the tail clamped to vssa while pd is high. powerdown_diff reads 1.430 uA at ff_hot, refh 57 nA, and no tone figure moves by more than 0.01 dB. A clamp to vdda was worse (711 against 274 nA on a one-buffer bench at ff_hot), because the input pair's gate leakage then pulled the column to 1.0 V. beitone keeps its own buffer, whose locked rows are met, although the same clamp takes its power-down current from 0.996 to 0.753 uA in a copy of its bench.

The kicks between the halves miss the -75 dBc row of core_diff: the differential comb THD of the columns' step means read -71.3, -69.4 and -72.2 dBc at tt, ss_cold and ff_hot (core_steps, core_diff extracted with wire resistance, before the straps were cut), and reads -70.5, -69.4 and -72.0 dBc on the final drawing (ci sign-off run of commit c6e42fb), and -71.1, -69.4 and -72.0 dBc with buffer_diff as the columns' load (ci sign-off run of commit 0521ab5).
   Cause: two parts of about equal weight. The kicks on the taps (the tap's step mean) read -73.2, -72.3 and -74.0 dBc, set by the column capacitance (about 43 fF at rc: 17 fF of buffer input, 14 fF of switches, 12 fF of column wire) times the ladder's resistance at the taps. The columns' lag behind their taps reads -76.7, -73.5 and -77.3 dBc. It comes from the routed enable arrivals, which the difference keeps because outp's step k + 15 and outn's step k come from different enables. With every enable given the same delay, the lag falls from -77.8 to -90.1 dBc and the row's figure to -75.1 dBc (core_steps, tt, schematic).
   Attempt 1: switch NMOS 0.6 to 0.3 um, which cuts the column from 31 to 25.7 fF on the schematic. The figure moved from -73.0 to -73.5 dBc (core_steps, tt, schematic).
   Attempt 2: minimum NMOS (0.15 by 0.25 um) with the PMOS removed, in the rc netlist of tt. The tap kicks fell to -75.4 dBc but the lag rose to -72.1 dBc, because the higher switch resistance makes the settling vary more over the taps, and the figure read -69.9 dBc.
   Attempt 3: NMOS 0.3 um with the PMOS kept, in the same netlist. Tap kicks -74.2 dBc, lag -74.2 dBc, figure -70.7 dBc.
   The switch cell is therefore not the lever. Each column still settles within 4.5 uV by the step's end in all three. The row stays in signoff/pending with its figure. Reaching -75 dBc with margin needs both parts cut by 3 to 7 dB: column capacitance times the ladder's resistance at the taps by about 2.2 (a buffer input of beitone_diff's own, a shorter column wire, or a ladder of half the resistance with its straps cut in proportion) and the enables' arrival spread by about half. The difference at the outputs meets its -70 dBc aim at every corner without mismatch (tone_diff).

Ladder straps
-------------

With the extracted wire resistors scaled by 1.64, the tap levels of the signed-off core read -77.1 dBc of comb THD at ff_hot, against the -80 dBc of tap_levels.
   Cause: each segment's compensation for its wire holds only at the extracted value, and the wire in series with each segment was 4.5 to 13.2 Ohm, while the process specification puts the metal between about 0.6 and 1.65 times Magic's typical sheet.
   Fix: the ladder of both cores is drawn again. Metal 1 runs on past each rppd head under 12 rows of via1 and via2 to via4 arrays, the columns under the heads are metals 2 to 5 stacked, adjacent halves share one plate under their heads, the chain and end straps are metals 3 to 5, and the mids are metals 3 to 5 with widths set so that each segment's metal is the same fraction (about 0.0027) of its resistance. The wire in series with each segment is now 0.79 to 2.49 Ohm with the head contacts taken off, 0.16 to 0.22 of before (layout/wire_ohm.py on the rc extraction). The core grew from 420.7 by 129.8 um to 420.7 by 236.1 um.

The stacked mids cost beitone 1.4 dB of HD2 at ss_cold (-67.55 against -68.91 dBc, tone, extracted core).
   Cause: the metal 2 area of the mids adds capacitance from the mid nets to the substrate. Scaling only that capacitance to 0.3 in the tone netlist gave back HD2 of -69.82 dBc, while balancing the capacitance of the mirrored pairs changed nothing (-67.57 dBc).
   Fix: the mids are metals 3 to 5 alone, 0.6 um apart, which reads -68.49 dBc (tone, ss_cold, extracted core). The wider ladder below costs another 0.8 dB.

The redrawn straps first had 77 DRC errors (V2.c1).
   Cause: the via2 cuts of the chain read-outs ran past the end of their metal 2 line.
   Fix: each read-out line runs to the top of its track.

The wire spread row missed at ff_hot on both cores, and at tt: -79.49, -81.73 and -78.65 dBc at tt, ss_cold and ff_hot (wires bench, core and core_diff extracted with wire resistance), against -80 dBc.
   Cause: the rppd head contacts. Magic extracts about 0.41 Ohm a head (4.5 Ohm um over the width of 11 um), four heads a segment, so about 1.6 Ohm sits in every segment whatever its value, and it is a far larger share of the end segments (segment 1 is about 71 Ohm, segment 8 about 690 Ohm). With the contacts alone scaled by 2.2 the tap levels read -78.25 dBc at ff_hot, and with everything else scaled by 2.2, -90.1 dBc. The straps cannot change them, because rule Rppd.c allows the single contact bar only. The metal alone scaled by 1.64 reads -94.3 to -96.0 dBc over the corners.
   Attempt 1: stacked mids, plates, the end track nearest the row and via1 in 7 rows, -79.03 dBc at ff_hot.
   Attempt 2: the end track below the chain tracks, via1 in 12 rows and 9 um chain tracks, -78.61 dBc. The wire fell, but its pattern followed the segments less closely.
   Attempt 3: the end straps back nearest the row (2 um) and the mids sized in proportion, -79.16 dBc at ff_hot and -80.03 dBc at tt, with HD2 at ss_cold at -67.55 dBc (above).
   Attempt 4: the mids on metals 3 to 5 alone, widths tuned again, -78.65 dBc at ff_hot with HD2 at ss_cold back to -68.49 dBc. Making the metal cancel the contacts' error would pass the bench, but with metal and contacts varying on their own it reads about -82 against -86 dBc, so it was not done.
   Fix: every rppd of the ladder is 16.5 um wide instead of 11 um, with its body as much longer, so the contacts of the end segments are a third smaller share of them (segment 1 is 72 Ohm with 1.09 Ohm of contacts). The pitch follows the width and the mids keep their widths. The row reads -83.17, -85.56 and -82.19 dBc on core and -83.17, -85.56 and -82.15 dBc on core_diff (wires bench, extracted with wire resistance), and the segments' mismatch falls (segment 1 at 0.18% sigma). The core grows to 597.6 by 243.4 um. Scaling the mids with the pitch as well gave 0.26 dB more margin but a core of 186,389 um2 and 0.14 dB less HD2 at ss_cold. The wider bodies carry about 2.25 times the poly area for the same resistance, and HD2 at ss_cold reads -67.73 dBc (tone, extracted core), 0.8 dB below the drawing of attempt 4. It stands in the hd2_ss_cold aim, and the THD row keeps 12.4 dB of margin.

The first fit of the rppd at 16.5 um read each body 1 Ohm/um too high, so every segment came out about 8% short and the tap levels read -93 dBc at 1.0.
   Cause: in an ngspice print of a length label followed by a negative expression, the label and the expression are parsed as one expression, so every printed value was the resistance plus the length.
   Fix: the fit prints the expression alone. The body is 15.746 Ohm/um at 16.5 um, which matches 23.610 Ohm/um at 11 um, and the heads are 4.242 Ohm a resistor (model/ladder.py).

The redrawn ladder raised beitone's HD2 at every corner: -71.8, -67.7 and -73.3 dBc at tt, ss_cold and ff_hot against -74.4, -68.9 and -77.3 dBc with the former straps (tone, extracted core, ci sign-off runs of commits c6e42fb and 2e4185e). THD reads -71.5, -67.6 and -72.9 dBc, and every locked row of beitone is still met, the THD row by 12.4 dB and its stretch row at tt by 6.5 dB.
   Cause: not split at every corner by a run. At ss_cold the stacked mids cost 1.4 dB through their capacitance to the substrate, and the 16.5 um bodies, which carry about 2.25 times the poly area of the 11 um ones for the same resistance, another 0.8 dB (above). The even harmonics of the drawn ladder are what beitone_diff cancels, and its difference reads HD2 below -95 dBc at every corner.
   Fix: none yet. The wires' spread row and the ladder's capacitance pull against each other in this drawing, and the next step is to take the straps' capacitance off the mid nets (TopMetal1 for the mids, with a quarter of Metal2's area capacitance at a similar sheet resistance) and run the tone bench at every corner. The hd2_ss_cold aim stands in signoff/pending.

Model of beitone_diff
---------------------

The model bench's operating points of the 30 ring states took most of its time: 120 to 130 s of CPU for each seed of beitone_diff, about 4 s a state.
   Cause: every operating point of the whole circuit starts from zero, falls back to gmin stepping, and does so at each state.
   Attempt: one dc sweep of a source that steps the ring through its states, with each enable a behavioural source of unit steps, so that each point starts from the last. The sweep fell back to gmin stepping at each point as well and was stopped after 12 minutes of CPU.
   Fix: separate operating points on KLU, about 3.8 s a state against 5.4 s on the default solver, with the noise analysis in a deck of its own on the default solver, since KLU breaks .noise. beitone's model bench gives the same figures to the last digit (make yield on commit 05bd536 against the ci sign-off run of commit c6e42fb).

The first fault tried for beitone_diff, buffer_diff's tail clamp with its gate on bias_en instead of enable_n, was no catch.
   Cause: the clamp then holds the tail at vssa while the buffer runs, so its loop bench stopped on a timestep too small at tt and lost its gain crossing at ss_cold and ff_hot, where signoff voids the run. A crash or a voided run is not a failing figure.
   Fix: the planted fault types buffer_diff's Miller capacitor with a tenth of its length (tests/faults/buffer_diff_miller_short.patch), which gives phase margins of -43.2, -30.1 and -46.2 degrees at tt, ss_cold and ff_hot and fails buffer_stability_diff.

core_diff's tap levels on KLU read -100.1 dBc at tt against -104.1 dBc on the default solver, and took 137 against about 165 s of CPU.
   Cause: at -100 dBc the comb THD of the tap levels is within the reach of the operating point's convergence tolerance, so the solver moves it by 4 dB. The row's limit is -80 dBc.
   Fix: the taps deck keeps the default solver. The tap_levels row of core_diff reads the wires bench's run at the extracted wire instead of a core_taps run of its own, the same deck on the same netlist, which saves three runs of about 165 s.
