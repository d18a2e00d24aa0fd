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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its view and its run. The figures below come from one run of `make test` by `.ci/run` on a clean clone of commit 2e4185e (2026-12-23, 8 cores, exit 0): `signoff run` gave SIGNOFF PASS for signoff/beitone.toml, signoff/core.toml and signoff/crossings.toml, with every planted fault caught. In the whole circuit the core (the ladder and its four switch arrays) is simulated from its drawn layout with extracted capacitance, the bias, the buffers and the filter from their schematics (kit transistors, rppd and cap_cmim, junction areas), and the sequencer through d_cosim with each enable delayed by its routed arrival at the corner.

| Row | Limit | tt | ss_cold | ff_hot | Run, view |
|---|---|---|---|---|---|
| THD, 2nd to 11th (thd) | at most -55 dBc | -73.9 dBc | -68.8 dBc | -76.2 dBc | tone, extracted core |
| HD2, no row | | -74.4 dBc | -68.9 dBc | -77.3 dBc | tone, extracted core |
| HD3 and HD5, no mismatch | | -87.8, -91.9 dBc | -89.6, -89.3 dBc | -85.8, -94.6 dBc | tone, extracted core |
| THD stretch (thd_stretch) | at most -65 dBc at tt | -73.9 dBc | | | tone, extracted core |
| worst HD3 of 16 mismatch samples (hd3_mismatch) | at most -62 dBc | -78.5 dBc | | | tone, tt, 16 seeds, extracted core |
| worst HD5 of 16 mismatch samples (hd5_mismatch) | at most -62 dBc | -85.1 dBc | | | tone, tt, 16 seeds, extracted core |
| largest spur, 28th to 32nd (spur_28_32) | at most -50 dBc | -63.6 dBc | -66.0 dBc | -60.7 dBc | tone, extracted core |
| fundamental at out (function_typical, function) | 70 to 110 mV | 83.6 mV | 82.0 mV | 84.6 mV | tone, extracted core |
| wake-up from pd release (wakeup; wakeup_fast, own row) | at most 1.5 us; at most 0.8 us | 0.741 us | 0.742 us | 0.734 us | tone, extracted core |
| active supply current (idd_active) | at most 3.8 mA at tt | 0.949 mA | 0.726 mA | 1.217 mA | tone, extracted core |
| power-down supply current (idd_powerdown) | at most 2 uA at ff_hot | | | 0.996 uA | powerdown, extracted core |
| model against the whole circuit, seeds 1 and 2 (model_agreement) | at most 3 dB | 1.48, 1.23 dB | | | model, tt, extracted core |
| model THD, seeds 1 and 2 (model_thd, own row) | at most -55 dBc | -72.1, -75.8 dBc | | | model, tt |
| buffer loop phase margin (buffer_stability) | at least 50 deg | 72.5 deg | 74.8 deg | 61.4 deg | buffer_loop, schematic |
| worst static HD2 of one buffer, 16 seeds (buffer_linearity, own row) | at most -65 dBc | -80.9 dBc | | | buffer_dc, tt, schematic |
| bias start-up (bias_startup) | at most 500 ns | 57.2 ns | 57.2 ns | 63.4 ns | bias_startup, schematic |
| sequencer bench failures (sequencer_bench) | 0 | 0 | | | logic/tb_sequencer.cpp, Verilator |
| outputs X or Z after reset (sequencer_reset) | 0 | 0 | | | logic/tb_sequencer_reset.sv, Icarus |
| routing violations (flow_violations) | 0 | 0 | | | flow, routed sequencer |
| worst setup and hold slack, slow and fast (flow_setup_slack, flow_hold_slack) | at least 0 | 2.766, 0.124 ns | | | flow, routed sequencer, 5% derate |
| enable arrival spread (enable_spread, own row) | at most 0.48 ns | 0.280 ns | | | flow, slow corner with derate |

The core's own configuration, signoff/core.toml, from the same run, with the core extracted with its wire resistance:

| Row or check | Limit | tt | ss_cold | ff_hot | Run, view |
|---|---|---|---|---|---|
| DRC, both kit decks | 0 errors | 0 | | | signoff drc, build/layout/core.gds |
| LVS against circuits/core.spice | match | match | | | signoff lvs |
| THD of the comb sum of the four columns at the 30 step ends (core_function) | at most -55 dBc | -106.4 dBc | -91.4 dBc | -98.6 dBc | core_steps, extracted core with wires |
| least break-before-make gap (break_before_make, own row) | at least 0.05 ns | 0.532 ns | 0.803 ns | 0.483 ns | core_steps, extracted core with wires |
| THD of the comb sum of the tap levels at rest (tap_levels, own row) | at most -80 dBc | -107.7 dBc | -91.6 dBc | -98.7 dBc | core_taps, extracted core with wires |
| area | | 54,598 um2 | | | signoff, build/layout/core.gds |

The supply currents count vdda and only the current that refh or refl sources, so ladder current that returns through refl never cancels current drawn from refh. The planted faults caught are the sequencer shift (sequencer_bench), the start-up injector on the wrong gate line (bias_startup gives no value), the end switch bypassed in the layout (idd_powerdown, 38.0 uA), one segment half drawn at its neighbour's length (tap_levels, -33.4 dBc) and the buffers' output load typed with a tenth of its fingers (model_thd, -29.1 and -34.7 dBc).

The ladder's segments are shortened for the wire in series with each of them, so the core is signed off with its wire resistance. The whole circuit holds the core's capacitance alone, because the wires make every tone run 2.5 times longer, and its tap levels then carry the compensation as an error of about -77 dBc of comb THD. `make views` runs the tone bench with the wires too: THD reads -74.8, -69.2 and -77.1 dBc at tt, ss_cold and ff_hot (doc/views.rst, commit c975b1a), 0.4 to 0.9 dB below the figures above.

Two aims of the design stay in signoff/pending with their figures after three recorded attempts (doc/failures.rst): HD2 at ss_cold reads -68.9 dBc against -70 dBc, with 13.8 dB of margin to the THD row, and the column's mid-step crossing spreads over 1.54 ns of the taps at tt against 0.1 ns. The pseudo-differential output and the 3.3 V variant are later work, not built yet, and stand in signoff/pending too.

![tone at tt](doc/tone_tt.png)

The plot shows out from time zero, with pd released at 20 ns, and the harmonics of the last period, from the tt run of `make views` (model/measure/plot_tone.py). One tone run at tt (1.02 us) takes about 2 minutes of CPU time.

![core layout](doc/core_layout.png)

The core, 420.7 by 129.8 um: the 17 ladder resistors in one row, each segment in two mirrored halves about the centre with a dummy at each end, the 16 taps as a bus above the four switch arrays of 16 identical cells each. layout/core.py draws it from the kit's PCells into build/layout/core.gds (`make layout`), and layout/render.py renders this picture from that GDS (`make layout-plot`).

The sequencer is routed by the kit's stock OpenROAD flow (`make flow`, logic/flow): 100 flip-flops and 433 cells in a 187 by 187 um block, with the ring, its hold counter and its 64 enable registers behind one sg13g2_lgcp_1. The ring is released 12 clocks after bias_en. Its vddd current is an OpenSTA estimate of 14.8 uA in power-down and 413 uA while running, at typical.

## CI time

`.ci/run` of the run above took 90.2 CPU minutes (5,375 s of user and 35 s of system time, /usr/bin/time around .ci/run) and 17 minutes on 8 cores. CI stops at 120 minutes, and on a machine with 2 cores the same run needs at least 45. The whole-circuit tone runs take about half of it: 19 in the sign-off (three corners and 16 mismatch samples at tt, about 2 minutes each) and four more in the model bench and its planted fault. Runs beyond the rows are make targets whose results are recorded in doc/.

## Crossings

`make crossings` runs the shortest bench of each block (tone, powerdown, buffer_loop, bias_startup) once at four crossings of the corner ranges, outside CI, and writes doc/crossings.rst from the table and values that signoff leaves for each run. In its last run, on commit c975b1a, every run finished and every row was met. The crossing ss at 1.08 V and -40 C with bcs passives, which once left the buffer loop without a phase margin, is kept as a row of signoff/crossings.toml (SIGNOFF PASS in the run above).

## Use

The main job runs the whole circuit with its sequencer once at the typical corner and prints its figures:

    make tone

The tests of the measurement code and the model, then sign-off of every configuration in signoff/:

    make test

Any one bench runs at one corner with `make tone CORNER=ss_cold` (also powerdown, buffer-loop, bias-startup, model), without mismatch samples. `make tone-mismatch` runs the tone bench's 16 fixed mismatch samples at tt (`MISMATCH_WORKERS` at once, 2 by default). `make layout` draws the core into build/layout/core.gds, and `make flow` routes the sequencer into build/flow. Three longer runs stay outside CI and record their results in doc/: `make crossings` (13 minutes with the default 2 workers), `make views` (the model bench at every corner with the extracted core and with the schematic, and the tone bench with the core's wires, 15 minutes on 3 cores) and `make yield` (the model's 1000-draw yield, 8 minutes, of which the draws take about a second). These times are from their last runs, which shared the machine with each other.

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, GNU make, patch, Python 3 with numpy, pytest and the klayout module (layout/core.py draws the core with the kit's PCells), matplotlib for the plots, the IHP SG13G2 kit under $PDK_ROOT, the OpenROAD flow scripts under $FLOW_HOME with OpenROAD and Yosys, and the `signoff` command, which judges every row of the specification. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## Layout

| Folder | Content |
|---|---|
| circuits/ | one subcircuit a file: ladder, switch_array, buffer, bias, filter, core, beitone |
| benches/ | ngspice decks: tone, powerdown, buffer_loop, bias_startup, buffer_dc, core_steps, core_taps, the model's operating points; the whole circuit and the sequencer's drive with its routed enable delays (generated); crossings.py for `make crossings` |
| logic/ | sequencer.sv, its cosimulation wrapper, its Verilator bench and Icarus reset test, the OpenROAD flow script and its timing script (flow/), and the generator of the enable delays |
| model/ | the behavioural model and its bench, the 1000-draw yield, ladder sizing, the plot of the views |
| model/measure/ | the spectrum and wake-up measurement shared with the benches, step and tap-level measurement of the core, the buffer's dc figures, the tone plot |
| layout/ | core.py draws the core from the kit's PCells, render.py draws doc/core_layout.png |
| signoff/ | configurations (beitone, core, crossings), the locked limits copies, pending |
| tests/ | tests of the measurement code and the model, cases/, fixtures/, faults/ |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst, views.rst and yield.rst (generated), the plots |

## Notes on the benches

tone and powerdown start with pd high, so every column, buffer output and out floats at time zero. Their operating point converges only through ngspice's transient fallback, which signoff notes. The power-down switches and clamps set the state that matters, and the figures are taken at least 0.5 us after pd is released.

The powerdown bench also prints out_leak_na, the current into out held at 0.6 V through 100 Ohm in power-down (a datasheet figure with no row). Its run goes on to 2.85 us, 1.5 us after out is held, because c1 recharges through r2 after pd. At ff_hot it reads -36.3 nA, which is 36.3 nA flowing out of the pin into the 0.6 V source (powerdown, ff_hot, extracted core, the run above).
