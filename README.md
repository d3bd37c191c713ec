# CTIA bias reference

This IP is the column-readout bias reference of a star-tracker CMOS image sensor on SKY130. It delivers the photodiode bias V_i of 0.500 V to the CTIA pixels and, beside it, the guard bias V_im that drives the middle node of every T-type reset switch and must stay within 10 mV of V_i. Both come from one trimmed tap of a sub-1 V current-mode (Banba) bandgap, through two identical unity-gain buffers that each drive 20 pF. The supply is 1.62 to 1.98 V and the range is -40 to 85 C.

The bandgap uses a 1:8 pnp_05v5 pair. Each V_BE is split by res_high_po resistors, so the op-amp senses about half a V_BE and its common mode stays inside the headroom at ss and -40 C. The op-amp's compensation returns to vss, so the mirror's gate line follows vdd at every frequency. A self-biased start-up pushes the loop until Q1 carries a copy of the leg current, lets go once Q1 has carried several times that copy for some tens of microseconds, raises ready, and then draws no current. It kicks again if the core ever falls to zero current. The summed current flows into a 32-tap res_high_po string, and a 5-bit trim in 0.4% steps, set once per die at 27 C through pins, picks the tap. The tap reaches both buffers through a low-pass of about 0.7 kHz (15.2 MOhm and 15.1 pF), which is bypassed through start-up and opens about 100 us after ready. The start-up figures hold for a supply that ramps up from 0 V. A dip below 1.62 V that stops the core without resetting the start-up leaves the filter's bypass open, so V_i then returns with the filter's time constant of about 230 us (15.2 MOhm times 15.1 pF) rather than at the start-up's pace. For production test, a transmission-gate mux brings either output to test_pad, where two clocked StrongARM comparators behind preamps check it against thresholds that the tester forces at 0.5075 V and 0.4925 V. Each preamp's tail current runs at all times and is steered into its input pair only during a self-test, so the preamps leave V_i alone. Closing the mux shares test_pad's charge with the output that it selects, so V_i or V_im steps briefly at the start of its phase. A SystemVerilog sequencer steps the mux and latches pass or fail.

```
 vdd --+-- bandgap (core, op-amp, start-up, mirror) -- tap_string -- trim_mux <-- trim[4:0]
       |                        |                               |
       |                      ready                           vtap
       |                        +------------------------> tap_filter
       |                                                        |
       |                                        +---------------+---------------+
       |                                     buffer                          buffer
       |                                        |                               |
       |                                    vi (20 pF)                     vim (20 pF)
       |                                        +--> output_mux <---------------+
       |                                                  |
       |                       test_pad --> preamp --> strongarm (hi) <-- vth_hi
       |                                \-> preamp --> strongarm (lo) <-- vth_lo
       |                                                  |
       +------------ clk, rst_n, st_start --> selftest_sequencer --> st_done, st_pass
```

## Results

The table gives the worst figure of each row over the locked corners (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C) and the 30-sample mismatch runs, from `signoff run signoff/ctia_bias.toml` in `make test` (the CI run of commit 0100c31 (`.ci/run` on a clean clone with an empty HOME, 28.6 minutes on 8 cores)), which ends in SIGNOFF PASS. Every bench simulates the bandgap core as drawn and extracted (build/gds/bandgap_core.gds, capacitance only) and every other block as its schematic, which the table calls extracted core. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the typical figures and the curves.

| row | limit | figure | where | source |
|---|---|---|---|---|
| V_i after trim, typical (vi_trimmed_typical) | at most 1 mV | 0.45 mV | tt | extracted core |
| V_i after trim, every corner (vi_trimmed_corners) | at most 1% | 0.097% | ff_hot | extracted core |
| V_i temperature coefficient, box method (vi_tempco) | at most 60 ppm/C | 24.3 ppm/C | ff_hot | extracted core |
| \|V_im - V_i\| before trim (vim_vi_difference) | at most 10 mV | below 0.00001 mV (identical buffers) | every corner | extracted core |
| \|V_im - V_i\|, mismatch (vim_vi_difference_mismatch) | at most 10 mV | 1.13 mV | tt, sample 3 | extracted core |
| supply rejection at DC (psrr_dc) | at least 50 dB | 70.3 dB | tt | extracted core |
| supply rejection at 1 MHz (psrr_1mhz) | at least 20 dB | 55.2 dB | ff_hot | extracted core |
| start-up error of V_i and V_im at 60 us (startup_vi, startup_vim) | at most 1% | 0.101% | ss_cold | extracted core, nominal and 3-sigma skewed dies |
| supply current, self-test off (supply_current) | at most 60 uA | 52.8 uA | tt | extracted core |
| self-test passes a good die, flags +3% and -3% (six selftest rows) | 1 | 1 | every corner and all 30 samples | extracted core |
| model against transistors, V_i from -40 to 85 C (model_agreement) | at most 2 mV | 1.89 mV | ss_cold | model against extracted core |
| bandgap loop phase margin | at least 45 deg | 58.3 deg | ff_hot | extracted core |
| buffer phase margin, 20 pF and with mux and pad | at least 45 deg | 75.7 deg | ff_hot | extracted core |
| noise on V_i, 1 Hz to 1 MHz (vi_noise, stretch) | at most 100 uVrms | 86.9 uVrms | ff_hot | extracted core, .noise |
| sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | RTL |
| sequencer route violations | 0 | 0 | sky130hd | routed |
| sequencer setup and hold slack, 5% derate, 100 ns clock | at least 0 ns | setup 28.0 ns (slow), hold 0.16 ns (fast) | slow and fast corners | routed |

The trimmed code is 16 at every corner, with V_i at code 16 of 0.5004 V before trim at tt. The model's trimmed tempco is 20.5 to 23.5 ppm/C against 18.9 to 23.5 ppm/C from the model bench's transistor sweep (19.8 to 24.3 ppm/C in the tempco bench), and its noise estimate is 57.5 to 81.9 uVrms against .noise's 74.9 to 86.9 uVrms. At ss_cold the model trims to code 15 and the transistors to 16, which sets model_agreement's 1.89 mV.

The project adds rows of its own in the same configuration:

| row | limit | figure | where |
|---|---|---|---|
| start-up current after release (startup_release_current) | at most 1 nA | 0.047 nA | ff_hot |
| restart after the core is forced to zero current (startup_restart) | at most 1% | 0.038% | ff_hot |
| bandgap alone from 1 ms and 10 ms ramps, op-amp offset at -4, 0 and +4 sigma, 2 ms after the ramp (startup_slow_ramp) | at most 1% | 0.034% | tt |
| bandgap alone from 10 us and 10 ms ramps, 30 mismatch samples: error and edges on ready (startup_mismatch_fast, startup_mismatch_release) | at most 1%, exactly 1 | 0.00009%, 1 | ss_cold |
| lowest V_i supply rejection from 1 Hz to 1 MHz (psrr_band_min) | at least 30 dB | 46.5 dB | ff_hot |
| V_i and V_im through supply steps to the other end of 1.62 to 1.98 V and back, 10 us edges (supply_step, supply_step_vim) | at most 1% | 0.074% | ss_cold |
| V_i moved by the self-test, at its decisions (selftest_vi_undisturbed) | at most 0.3 mV | 0.013 mV | ff_hot |
| V_i 10 us after the self-test ends (selftest_vi_recovered) | at most 0.3 mV | 0.0007 mV | ff_hot |
| comparator clock pulses in a self-test (selftest_clock_pulses) | exactly 8 | 8 | every corner |
| self-test flags V_i and then V_im overloaded by 10 kOhm (selftest_flags_overload and its mismatch twin) | 1 | 1 | every corner and all 30 samples |
| core node a in offset, psrr and supply_step (offset_core_state, psrr_core_state, supply_step_core_state) | 0.5 to 0.9 V | 0.569 to 0.800 V | ff_hot, ss_cold |
| V_i and ready in every offset sample (offset_vi_mismatch, offset_ready_mismatch) | 0.45 to 0.55 V, at least 1.4 V | 0.489 to 0.515 V, ready high | ss_cold, 30 samples a corner |
| \|V_im - V_i\|, mismatch at ss_cold and ff_hot | at most 10 mV | 1.14 mV | ff_hot, sample 3 |
| preamp gain and pair headroom (preamp_gain, preamp_headroom) | at least 7, at least 0.2 V | 9.5, 0.42 V | ff_hot |

Four planted faults are caught. A mirror leg drawn at half length (tests/faults/mirror_leg_short.patch) doubles the model's mirror ratio and fails vi_trimmed_typical, a start-up kick held off fails startup_vi, and a sequencer that reads the flags in the settle cycles fails sequencer_bench. In signoff/crossed.toml, the start-up put back as it was before its slow-ramp repair parks after a 10 ms ramp and fails startup_slow_ramp_crossed. The core's layout fault is in its own configuration.

The core's own configuration, `signoff run signoff/bandgap_core.toml`, ends in SIGNOFF PASS: zero DRC errors in Magic and KLayout, an LVS match of 187 devices, and a box tempco of the trimmed tap of 25.0 ppm/C at most (extracted) against 60 ppm/C. The drawn core is 361 um by 42.5 um (15,355 um2).

signoff/crossed.toml holds each crossing of the specification's ranges that once failed (the kit's fs section hot and cold at both supplies, ff hot at 1.62 V and against high resistors, sf cold at 1.98 V, sf hot at 1.62 V), and ends in SIGNOFF PASS. Its worst figures are a tempco of 23.9 ppm/C (ff_hot_lv), a trimmed error of 0.31% (fs_hot_hv), a start-up error of 0.104% (ff_hot_highres), a slow-ramp error of 0.019% (sf_hot_lv), 0.22 V across the op-amp's input pair (fs_hot_lv) and a preamp gain of 8.9 (fs_hot_lv). Each of its 30 slow-ramp mismatch samples at fs_hot_lv settles within 0.015% and lets go exactly once.

The robustness findings D1 to D6, with the rows and runs that cover each, are in [doc/design_review.rst](doc/design_review.rst), and the failures met on the way in [doc/design_notes.rst](doc/design_notes.rst). These items are still open in signoff/pending, which CI prints. The sequencer's flow bench takes 218 s of user and 17 s of system CPU against the 2-minute budget of a bench run, and the whole CI run took 28.6, 35.9 and 21.3 minutes on 8 cores (clean clones of commits 0100c31, 3a481ff and dd4407d) against the 30-minute aim. The locked rows of the drawn mirror, bandgap op-amp and buffer op-amp wait for their layouts. No row yet judges V_i of the whole circuit after a 1 ms ramp or a supply dip, the model against the transistors at one trim code, or each temperature point's working state, and one start-up device (xmuk) is outside the kit's model range at ss.

## Ports

| port | type | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vi | analog output | 0.500 V after trim, loaded by 20 pF |
| vim | analog output | guard bias within 10 mV of vi, loaded by 20 pF |
| trim0 to trim4 | static inputs | trim code (trim4 is the MSB), set once at 27 C; code 16 is the centre |
| test_pad | analog output | vi or vim during self-test, open otherwise |
| vth_hi, vth_lo | analog inputs | thresholds forced by the tester at 0.5075 V and 0.4925 V |
| clk | input | self-test clock from the tester, 1 MHz, stopped in normal mode |
| rst_n | input | sequencer reset, active low. Hold it low in normal mode: reset opens the mux and steers the preamps' current away from their input pairs |
| st_start | input | a rising edge starts a self-test |
| st_done, st_pass | outputs | the self-test has finished, and passed |

## Getting started

The project needs the sign-off command `signoff`, which judges every row of the specification and prints its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, OpenROAD-flow-scripts under $FLOW_HOME with the sky130hd platform, GNU make, Python 3 and the SKY130 kit under $PDK_ROOT (sky130A). `make` creates a Python environment in .venv and installs requirements.txt there.

Run the whole circuit at the typical corner. This prints the trim code, V_i, V_im and the supply current:

    make run

Run the tests that CI runs (the unit tests of the benches' own measurements, then `signoff run` on every configuration in signoff/):

    make test

While you work on one bench, run it alone at one corner:

    signoff sim signoff/ctia_bias.toml function --corner tt

The bandgap core is drawn by `make layout`, which writes build/gds/bandgap_core.gds, and `make picture` redraws doc/bandgap_core.png from it. `make datasheet` runs the model, psrr, startup, offset, noise and supply_step benches at the three locked corners and redraws the plots in doc/datasheet/.

Three records take too long for CI and are run by hand. `make crossings` runs each block's bench and the bandgap's slow supply ramps at sixteen crossings of the specification's ranges, and `make selftest-crossed` runs the self-test on 30 mismatch samples at the worst crossing. Their results are written down in doc/design_notes.rst. `make montecarlo` runs the model bench at tt and on 30 mismatch samples, then draws 10,000 dies from the model and writes doc/montecarlo.md and doc/montecarlo.png.

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the parents bandgap.sp and ctia_bias.sp |
| layout/ | the script that draws the bandgap core (bandgap_core.py) and the one that draws its picture |
| rtl/ | the self-test sequencer and its d_cosim wrapper, and its Icarus testbench and reset test in rtl/test/ |
| model/ | the model (ctia_bias_model.py), its command bench (bench.py) with the block decks it runs (model/decks/), and the Monte Carlo (montecarlo.py) |
| flow/ | the sequencer's OpenROAD flow on sky130hd: configuration, constraints, the run script and its timing script |
| benches/ | ngspice testbenches of the specification's rows, the sequencer's command bench, block benches in benches/blocks/, and the configurations of the records in benches/crossings/ and benches/records/ |
| signoff/ | the configurations (ctia_bias, bandgap_core, crossed), the locked limits and the pending list |
| tools/ | the gm/ID sweep, the benches' measurements, the flow's figures and the datasheet's plots |
| tests/ | unit tests of the measurements and of the layout script's own checks, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the design review table, the design notes (with the crossed-corner records), the Monte Carlo record and the picture of the core's layout |
