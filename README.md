# beitone

beitone is a 2 MHz sine stimulus generator for the built-in self-test of 12-bit ADC channels. It is an analog hard macro on IHP SG13G2, built from sg13_lv devices at 1.2 V, with a small sequencer in logic. A 60 MHz clock steps a 30-step sine out of one rppd ladder. Four switch arrays read the ladder at shifts of 0, 3, 5 and 8 steps, four unity-gain buffers copy the four readings, and four equal resistors add them into a two-pole RC low-pass that drives the ADC input (2 pF). The equal sum is the comb (1 + z^-3)(1 + z^-5), which nulls the 3rd, 5th, 9th and 15th harmonics of whatever the ladder and the buffers add and passes 0.8236 of the fundamental. Nothing is trimmed.

The technique follows the thesis "A Low Distortion Sine-Wave Generator Based on Resistive DACs" (Delft University of Technology, 2017) and the paper "Special Session: A High-Frequency Sinusoidal Signal Generation Using Harmonic Cancellation" (IEEE 24th Latin American Test Symposium, 2023).

```
 refh ──R_end─┐                                      ┌─ buffer 0 ── R_sum ─┐
              │ ladder   ┌── switch array 0 (shift 0)┘                     │
              │ 16 taps ─┼── switch array 1 (shift 3) ── buffer 1 ── R_sum ┤ sum ── R_2 ── out
              │ (rppd)   ├── switch array 2 (shift 5) ── buffer 2 ── R_sum ┤  │           │
 refl ──R_end─┘          └── switch array 3 (shift 8) ── buffer 3 ── R_sum ┘ C_1         2 pF (ADC)
                             ▲ 64 tap enables                ▲ bias
 clk, pd ── sequencer ───────┘  bias_en ── constant-gm bias ─┘
```

beitone_diff is the pseudo-differential macro beside it, for ADC channels with a differential input. Its core, core_diff, keeps beitone's ladder and switch cell and adds four more switch arrays that read the taps in reverse order. Half a period maps tap j to tap 15 - j, so the negative arrays give the antiphase sine from the same ladder, and the difference outp - outn cancels the even harmonics that the drawn ladder and the shared switching add to both. Eight buffers, one bias for all eight and two filters drive outp and outn, each into its own 2 pF. The sequencer is beitone's, and each of its 64 enables drives a positive gate and its negative twin, so the reversal lies in core_diff's tap wiring alone. beitone_diff has no single-ended mode, and beitone stays as signed off.

```
 refh ──R_end─┐            ┌── array p0..p3 (shifts 0, 3, 5, 8) ── buffers p0..p3 ── R_sum ×4 ── filter ── outp ── 2 pF
              │ ladder     │      taps 0 → 15
              │ 16 taps ───┤
              │ (rppd)     │      taps 15 → 0
 refl ──R_end─┘            └── array n0..n3 (shifts 0, 3, 5, 8) ── buffers n0..n3 ── R_sum ×4 ── filter ── outn ── 2 pF
                               ▲ 64 tap enables, each to a gate and its twin      ▲ bias for eight
 clk, pd ── sequencer ─────────┘  bias_en ── constant-gm bias ────────────────────┘
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its view and its run. The figures below come from one run of `make test` by `.ci/run` on a clean clone of commit 0521ab5 (2026-12-23, 8 cores, exit 0): `signoff run` gave SIGNOFF PASS for signoff/beitone.toml, signoff/beitone_diff.toml, signoff/core.toml and signoff/crossings.toml, and SIGNOFF OPEN for signoff/core_diff.toml, whose kicks row stands in signoff/pending. Every planted fault was caught. In the whole circuit the core is simulated from its drawn layout with extracted capacitance, the bias, the buffers and the filters from their schematics (kit transistors, rppd and cap_cmim, junction areas), and the sequencer through d_cosim with each enable delayed by its routed arrival at the corner. beitone_diff has no lock of its own, so its rows are the project's, with the specification's figures for the difference outp - outn.

| Row | Limit | beitone, tt | ss_cold | ff_hot | beitone_diff, tt | ss_cold | ff_hot | Run, view |
|---|---|---|---|---|---|---|---|---|
| THD, 2nd to 11th (thd) | at most -55 dBc | -71.5 dBc | -67.6 dBc | -72.9 dBc | -76.6 dBc | -75.9 dBc | -77.3 dBc | tone, tone_diff, extracted core |
| THD aim of beitone_diff (thd_aim, own row) | at most -70 dBc | | | | -76.6 dBc | -75.9 dBc | -77.3 dBc | tone_diff, extracted core |
| HD2, no row | | -71.8 dBc | -67.7 dBc | -73.3 dBc | -98.6 dBc | -98.6 dBc | -96.5 dBc | tone, tone_diff, extracted core |
| HD3 and HD5, no mismatch | | -86.7, -92.1 dBc | -87.4, -89.8 dBc | -85.4, -94.7 dBc | -77.0, -96.4 dBc | -76.5, -95.3 dBc | -77.7, -96.9 dBc | tone, tone_diff, extracted core |
| THD stretch (thd_stretch) | at most -65 dBc at tt | -71.5 dBc | | | | | | tone, extracted core |
| worst HD3 of 16 mismatch samples (hd3_mismatch); of 16 model draws about each of two seeds (hd3_mismatch_model, own row) | at most -62 dBc | -79.3 dBc | | | -73.5 dBc | | | tone, tt, 16 seeds, extracted core; model bench, tt, two seeds |
| worst HD5 of 16 mismatch samples (hd5_mismatch); of 16 model draws about each of two seeds (hd5_mismatch_model, own row) | at most -62 dBc | -84.5 dBc | | | -80.3 dBc | | | tone, tt, 16 seeds, extracted core; model bench, tt, two seeds |
| largest spur, 28th to 32nd (spur_28_32; spur) | at most -50 dBc | -63.7 dBc | -66.1 dBc | -60.9 dBc | -63.5 dBc | -65.9 dBc | -60.7 dBc | tone, tone_diff, extracted core |
| fundamental, peak (function_typical, function; fundamental of outp - outn) | 70 to 110 mV; 140 to 220 mV | 83.7 mV | 82.1 mV | 84.7 mV | 167.4 mV | 164.2 mV | 169.4 mV | tone, tone_diff, extracted core |
| wake-up from pd release (wakeup; wakeup_fast, own row) | at most 1.5 us; at most 0.8 us | 0.741 us | 0.742 us | 0.734 us | 0.737 us | 0.746 us | 0.730 us | tone, tone_diff, extracted core |
| active supply current (idd_active) | at most 3.8 mA at tt | 0.948 mA | 0.726 mA | 1.217 mA | 1.836 mA | 1.396 mA | 2.365 mA | tone, tone_diff, extracted core |
| power-down supply current (idd_powerdown) | at most 2 uA at ff_hot | | | 1.000 uA | | | 1.431 uA | powerdown, powerdown_diff, extracted core |
| model against the whole circuit, seeds 1 and 2 (model_agreement; own row for beitone_diff) | at most 3 dB | 1.93, 1.12 dB | | | 0.94, 1.19 dB | | | model, tt, extracted core |
| model THD, seeds 1 and 2 (model_thd, own row of beitone) | at most -55 dBc | -69.7, -69.2 dBc | | | -73.2, -75.1 dBc, no row | | | model, tt |
| whole circuit's THD on the model bench's seeds 1 and 2 (thd_aim_mismatch, own row) | at most -70 dBc | | | | -74.1, -76.3 dBc | | | model, tt, whole circuit, extracted core |
| buffer loop phase margin (buffer_stability; buffer_stability_diff, own row) | at least 50 deg | 72.5 deg | 74.8 deg | 61.4 deg | 73.0 deg | 75.2 deg | 62.0 deg | buffer_loop, buffer_diff_loop, schematic |
| worst static HD2 of one buffer, 16 seeds (buffer_linearity, own row) | at most -65 dBc | -80.9 dBc | | | | | | buffer_dc, tt, schematic |
| bias start-up (bias_startup; bias_startup_diff, own row) | at most 500 ns | 57.2 ns | 57.2 ns | 63.4 ns | 111.5 ns | 108.5 ns | 122.3 ns | bias_startup, bias_diff_startup, schematic |
| sequencer bench failures (sequencer_bench) | 0 | 0 | | | shared | | | logic/tb_sequencer.cpp, Verilator |
| outputs X or Z after reset (sequencer_reset) | 0 | 0 | | | shared | | | logic/tb_sequencer_reset.sv, Icarus |
| routing violations (flow_violations; flow_diff_violations, own row) | 0 | 0 | | | 0 | | | flow, routed sequencer |
| worst setup and hold slack, slow and fast (flow_setup_slack, flow_hold_slack; flow_diff_*, own rows) | at least 0 | 2.766, 0.124 ns | | | 2.785, 0.124 ns | | | flow, routed sequencer, 5% derate |
| enable arrival spread (enable_spread; enable_spread_diff, own rows) | at most 0.48 ns | 0.280 ns | | | 0.329 ns | | | flow, slow corner with derate |

The two cores' own configurations, signoff/core.toml and signoff/core_diff.toml, from the same run, with each core extracted with its wire resistance. core_diff's rows are the project's own.

| Row or check | Limit | core, tt | ss_cold | ff_hot | core_diff, tt | ss_cold | ff_hot | Run, view |
|---|---|---|---|---|---|---|---|---|
| DRC, both kit decks | 0 errors | 0 | | | 0 | | | signoff drc |
| LVS against circuits/core.spice, circuits/core_diff.spice | match | match | | | match | | | signoff lvs |
| comb THD of the columns at the 30 step ends, differential for core_diff (core_function) | at most -55 dBc | -101.7 dBc | -94.9 dBc | -102.8 dBc | -112.7 dBc | -97.4 dBc | -109.1 dBc | core_steps, extracted with wires |
| differential comb THD of the columns' step means (kicks, unmet) | at most -75 dBc | | | | -71.1 dBc | -69.4 dBc | -72.0 dBc | core_steps, extracted with wires |
| differential fundamental over twice the positive one (halves_ratio) | 0.95 to 1.05 at tt | | | | 1.0000 | | | core_steps, extracted with wires |
| least break-before-make gap (break_before_make, own row) | at least 0.05 ns | 0.532 ns | 0.803 ns | 0.483 ns | 0.548 ns | 0.827 ns | 0.503 ns | core_steps, extracted with wires |
| comb THD of the tap levels at rest (tap_levels, own row) | at most -80 dBc | -104.1 dBc | -97.4 dBc | -105.4 dBc | -104.1 dBc | -97.4 dBc | -105.4 dBc | core_taps for core, the wires bench at 1.0 for core_diff, extracted with wires |
| the same with every wire resistor scaled, worse of 0.55 and 2.2 (wires_spread, own row) | at most -80 dBc, aim -88 dBc | -83.2 dBc | -85.6 dBc | -82.2 dBc | -83.2 dBc | -85.6 dBc | -82.1 dBc | wires, extracted with wires |
| area | | 145,449 um2 | | | 220,075 um2 | | | signoff |

The supply currents count vdda and only the current that refh or refl sources, so ladder current that returns through refl never cancels current drawn from refh. The planted faults caught are the sequencer shift (sequencer_bench), the start-up injector on the wrong gate line (bias_startup gives no value), the end switch bypassed in the layout (idd_powerdown, 37.5 uA), one segment half drawn at its neighbour's length (tap_levels, -33.4 dBc), the buffers' output load typed with a tenth of its fingers (model_thd, -29.2 and -34.9 dBc), buffer_diff's Miller capacitor typed with a tenth of its length (buffer_stability_diff, -43.2, -30.1 and -46.2 deg) and one negative array of core_diff drawn on the taps in forward order in its layout and schematic (halves_ratio, 0.828 at tt).

The ladder's segments are shortened for the wire in series with each of them, so both cores are signed off with their wire resistance, and the wires bench holds the tap levels to -80 dBc with every wire resistor scaled to 0.55 and 2.2, the range that the process specification gives for metal, vias and contacts. The whole circuit holds the core's capacitance alone, because the wires make every tone run 2.5 times longer. `make views` last ran on commits 4d3ebe9 (beitone's part) and bebf679 (beitone_diff's part), doc/views.rst and doc/views_diff.rst. With the wires extracted too, beitone's THD reads -72.8, -68.4 and -74.2 dBc and beitone_diff's -76.2, -75.8 and -77.3 dBc at tt, ss_cold and ff_hot.

beitone's HD2 rose with the redrawn ladder, by 1.2 to 4 dB over the corners (-74.4, -68.9 and -77.3 dBc at tt, ss_cold and ff_hot before), most likely because the straps and the wider rppd bodies put more capacitance on the ladder's nets, which runs split only at ss_cold (doc/failures.rst, Ladder straps). Every locked row is still met, the THD row by 12.4 dB. beitone_diff's difference cancels those even harmonics and reads HD2 below -95 dBc at every corner. Its THD is set by HD3 near -77 dBc, which the kicks between the halves and the enables' arrival errors leave in the difference. The differential comb THD of core_diff's columns' step means misses the project's -75 dBc row after three recorded attempts (doc/failures.rst). It stands in signoff/pending with the two aims of beitone (HD2 at ss_cold against -70 dBc, and the column's mid-step crossing spread against 0.1 ns). The 3.3 V variant is later work, not built yet.

beitone_diff's behavioural model (model/differential.py) draws its two halves on their own from one ladder, with the kicks between the halves in each column's step areas and the routed enable arrivals shared by each path and its negative twin. It reads within 0.94 and 1.19 dB of the whole circuit's THD on the two fixed seeds at tt, where the whole circuit reads -74.1 and -76.3 dBc (sign-off run). Its 1000-draw yield of outp - outn (doc/yield.rst, make yield on commit 05bd536) puts the worst draw at -71.6 dBc of THD, HD3 at -72.4 and HD5 at -82.4 dBc, and the halves' random HD2 at a median worst of 16 of -79.0 dBc.

![tone at tt](doc/tone_tt.png)

The plot shows out from time zero, with pd released at 20 ns, and the harmonics of the last period, from the tt run of `make views` on commit 4d3ebe9 (model/measure/plot_tone.py).

![tone_diff at tt](doc/tone_diff_tt.png)

outp - outn of beitone_diff at tt, from the run of `make views` on commit bebf679 (model/plot_views_diff.py).

![core layout](doc/core_layout.png)

The core, 597.6 by 243.4 um: the 17 ladder resistors of 16.5 um rppd in one row, each segment in two mirrored halves about the centre with a dummy at each end, under straps and mids of stacked metals, and the 16 taps as a bus above the four switch arrays of 16 identical cells each.

![core_diff layout](doc/core_diff_layout.png)

core_diff, 842.8 by 261.1 um: the same ladder drawing over eight arrays in twin pairs, the negative arrays taking the tap bus in reverse order. layout/core.py draws both cores from the kit's PCells into build/layout (`make layout`), and layout/render.py renders these pictures from the GDS (`make layout-plot`).

The sequencer is routed by the kit's stock OpenROAD flow (`make flow`, logic/flow): 100 flip-flops and 433 cells in a 187 by 187 um block, with the ring, its hold counter and its 64 enable registers behind one sg13g2_lgcp_1. The ring is released 12 clocks after bias_en. Its vddd current is an OpenSTA estimate of 14.8 uA in power-down and 413 uA while running, at typical. beitone_diff's copy is routed by the same flow with twice the enable load (`make flow-diff`, logic/flow_diff).

## CI time

`.ci/run` on a clean clone of commit 7b0c2ae, with a copy of the specification's folder beside it so that `signoff run` compared each locked limits copy (lock passed in every configuration), gave the same verdicts and the same figures to the fourth digit as the run of commit 0521ab5. Since that commit only the README, doc/, one reason text in signoff/pending, one comment and the Python packages that `.ci/run` installs have changed. It took 199.2 CPU minutes (11,881 s of user and 72 s of system time, /usr/bin/time around .ci/run, empty HOME) and 56 minutes on 8 cores, using 3.5 cores on average. A clean-clone run of commit 3b927c9 without that folder took 199.1 CPU minutes. The same make test took 146.0 CPU minutes on commit 0521ab5 and 150.2 on commit 8e6a721, which may have been other machines; every configuration took longer in the two later runs, by 1.2 to 1.5 times, and the cause was not measured. CI stops at 120 minutes, and on a machine with 2 cores the run of commit 7b0c2ae needs at least 100. `make test` writes the CPU time of each configuration's sign-off run to build/cpu.

| Configuration | CPU minutes, run of commit 7b0c2ae | run of commit 8e6a721 |
|---|---|---|
| signoff/beitone.toml | 80.8 | 56.3 |
| signoff/core_diff.toml | 50.9 | 39.3 |
| signoff/beitone_diff.toml | 45.9 | 37.4 |
| signoff/core.toml | 16.7 | 13.8 |
| signoff/crossings.toml | 0.2 | 0.2 |
| apt and pip, the build (layouts, both flows, the cosimulation library) and the unit tests | 4.7 | 3.2 |

The benches behind them, with the runs that each makes in CI and the CPU time of one run, timed with /usr/bin/time around `signoff sim`, or read from the model benches' own logs, on the commit named:

| Bench | Runs in CI | CPU a run | Timed run |
|---|---|---|---|
| tone (whole circuit of beitone) | 19: three corners, 16 mismatch samples at tt | 162 s at ss_cold | commit 81f6967 |
| model (beitone's model bench: operating points, noise, core steps and a tone run) | 4: two seeds at tt, and again under its planted fault | 243 s at tt (states 51, noise 3, core steps 79, tone 110) | make yield on commit 05bd536 |
| powerdown | 2: ff_hot, and again under its planted fault | 137 s at ff_hot | commit afe2903 |
| bias_startup, buffer_loop, buffer_dc | 6, 4 and 16 | 19 s, 9 s and a few seconds | commit afe2903 |
| core_steps of core (extracted with wires) | 3 | about 250 s | estimate from the core's sign-off run |
| core_taps and wires of core | 3 and 3, with the planted fault's 3 | under 50 s each | commit 81f6967 |
| tone_diff (whole circuit of beitone_diff) | 3 | 232 to 284 s, 284 s at ss_cold | make views on commit bebf679 |
| model of beitone_diff (operating points, noise, core_diff's steps and a tone_diff run) | 2: two seeds at tt | 520 to 530 s (states 115, noise 9, core_diff steps 170, tone_diff 233) | ci run of commit 0521ab5 |
| powerdown_diff | 1 | 301 s at ff_hot | commit cfb64eb |
| buffer_diff_loop and bias_diff_startup | 3 and 3, with the planted fault's 3 loop runs | 8 to 11 s and 38 to 44 s | commit a4b40a3 |
| core_steps of core_diff (extracted with wires) | 4: three corners, and tt under its planted fault | 600 to 700 s | commit ec266a6, the former ladder; the fault's run took 628 s in the ci run of commit 0521ab5 |
| wires of core_diff, which also gives its tap_levels row | 3 | 170 to 184 s | commit 81f6967 |

A whole-circuit run of beitone_diff costs about twice one of beitone, and core_diff's step bench about 2.7 times core's. beitone_diff therefore keeps seven whole-circuit runs in CI: three corners of tone_diff, powerdown_diff and the tone_diff runs of its model bench on two seeds, which also hold the -70 dBc aim over mismatch. Its spread beyond those seeds comes from the model's draws. core_diff's halves_ratio row is judged at tt, where its planted fault costs one step run instead of three, and its tap_levels row reads the wires bench's run at the extracted wire, the same deck on the same netlist, rather than a run of its own. The model benches take their operating points on KLU, and the step benches end 8 ns after the period that they read. Runs beyond the rows are make targets whose results are recorded in doc/.

## Crossings

`make crossings` runs the shortest bench of each block (tone, powerdown, buffer_loop, bias_startup) once at four crossings of the corner ranges, outside CI, and writes doc/crossings.rst from the table and values that signoff leaves for each run. In its last run, on commit c975b1a, every run finished and every row was met. The crossing ss at 1.08 V and -40 C with bcs passives, which once left the buffer loop without a phase margin, is kept as a row of signoff/crossings.toml (SIGNOFF PASS in the run above).

## Use

The main job runs the whole circuit with its sequencer once at the typical corner and prints its figures:

    make tone

The tests of the measurement code and the model, then sign-off of every configuration in signoff/:

    make test

Any one bench runs at one corner with `make tone CORNER=ss_cold` (also powerdown, buffer-loop, bias-startup, model), without mismatch samples, and beitone_diff's with `make tone-diff CORNER=ss_cold` (also powerdown-diff, model-diff). `make tone-mismatch` runs the tone bench's 16 fixed mismatch samples at tt (`MISMATCH_WORKERS` at once, 2 by default). `make layout` draws both cores into build/layout, `make wire-ohm` extracts the core and prints the wire in series with each ladder segment, and `make flow` and `make flow-diff` route the sequencer into build/flow and build/flow_diff. Three longer runs stay outside CI and record their results in doc/: `make crossings` (13 minutes with the default 2 workers), `make views` (beitone's model bench at every corner with the extracted core and with the schematic, the tone bench with the core's wires, and beitone_diff's tone_diff at every corner with core_diff extracted with capacitance alone and with its wires, 34 minutes on 3 cores; `make views-beitone` and `make views-diff` run each half) and `make yield` (the 1000-draw yield of both models, 16 minutes, of which the draws take 3 s). `make yield` also writes model/spread.json, the spread with which beitone_diff's model bench draws 16 times about each seed in CI, so it is run again whenever a block of either macro changes. These times are from their last runs, which shared the machine with each other.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, GNU make, patch, Python 3 with numpy, pytest and the klayout module (layout/core.py draws the cores with the kit's PCells), matplotlib and Pillow for the plots and their tests, the IHP SG13G2 kit under $PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME with OpenROAD and Yosys, and the `signoff` command, which judges every row of the specification. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## Layout

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file: ladder, switch_array, buffer, bias, filter, core, beitone, and beitone_diff's core_diff, buffer_diff, bias_diff and beitone_diff |
| benches/ | ngspice decks: tone, powerdown, buffer_loop, bias_startup, buffer_dc, core_steps, core_taps, the model's operating points, and beitone_diff's tone_diff, powerdown_diff, buffer_diff_loop, bias_diff_startup, core_diff_steps, core_diff_taps and the operating points of its model; the whole circuit of each macro and the sequencer's drive with its routed enable delays (generated); crossings.py for `make crossings` |
| logic/ | sequencer.sv, its cosimulation wrapper, its Verilator bench and Icarus reset test, the OpenROAD flow script and its timing script (flow/), beitone_diff's constraints for the same flow (flow_diff/), and the generator of the enable delays |
| model/ | the behavioural models of beitone (behaviour.py) and beitone_diff (differential.py), their benches, the 1000-draw yield and its spread (spread.json, generated), ladder sizing, the plots of the views |
| model/measure/ | the spectrum and wake-up measurement shared with the benches (single-ended and differential), step and tap-level measurement of both cores, the wires bench, the buffer's dc figures, the tone plot |
| layout/ | core.py draws both cores from the kit's PCells, wire_ohm.py solves the wire in series with each ladder segment, render.py draws doc/core_layout.png and doc/core_diff_layout.png |
| signoff/ | configurations (beitone, beitone_diff, core, core_diff, crossings), the locked limits copies, pending |
| tests/ | tests of the measurement code and the model, cases/, fixtures/, faults/ |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst, views.rst, views_diff.rst and yield.rst (generated), the plots |

## Notes on the benches

tone and powerdown start with pd high, so every column, buffer output and out floats at time zero. Their operating point converges only through ngspice's transient fallback, which signoff notes. The power-down switches and clamps set the state that matters, and the figures are taken at least 0.5 us after pd is released.

The powerdown bench also prints out_leak_na, the current into out held at 0.6 V through 100 Ohm in power-down (a datasheet figure with no row). Its run goes on to 2.85 us, 1.5 us after out is held, because c1 recharges through r2 after pd. At ff_hot it reads -36.3 nA, which is 36.3 nA flowing out of the pin into the 0.6 V source (powerdown, ff_hot, extracted core, the run above).
