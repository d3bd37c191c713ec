# CTIA bias reference on SKY130

This IP biases the column readout of a star-tracker CMOS image sensor. It delivers the photodiode bias V_i of 0.500 V to the CTIA pixels and, beside it, the guard bias V_im for the middle node of every T-type reset switch. V_im follows V_i within 10 mV, so that the reset switches leak no current into the photodiodes that would swamp the photocurrent of a dim star. Both outputs come from one trimmed tap of a sub-1 V current-mode (Banba) bandgap, through two identical unity-gain buffers that each drive 20 pF. A production self-test checks both outputs against a window that the tester forces.

The IP runs from 1.62 V to 1.98 V over -40 C to 85 C.

## Block diagram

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

The bandgap core is a 1:8 pair of pnp_05v5 devices in a 3 x 3 common-centroid array. Each V_BE is split by res_high_po resistors, so that the two-stage op-amp senses about half a V_BE and its PMOS input pair keeps its headroom at ss and -40 C. The op-amp's compensation returns to vss, so the mirror's gate line follows vdd at every frequency and a supply step leaves the core's current alone. A self-biased start-up pushes the loop until Q1 conducts, whatever the ramp and the op-amp's offset, lets go once Q1 has carried several times a copy of the leg current for some tens of microseconds, raises its internal ready, and then draws no current. The mirror's third leg drives a 32-tap res_high_po string, and the 5-bit trim picks the tap in steps of 0.4%. The tap reaches both buffers through a low-pass of about 0.7 kHz (15.2 MOhm and 15.1 pF), which holds the bandgap's noise and supply residue off V_i. Its bypass keeps it closed through start-up and opens about 100 us after ready. The self-test's transmission-gate mux brings V_i or V_im to test_pad, where two preamps and clocked StrongARM comparators compare it with vth_hi and vth_lo. The SystemVerilog sequencer steps the mux and latches the result.

## Pins

| pin | type | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vi | analog output | photodiode bias, 0.500 V after trim, for a 20 pF load |
| vim | analog output | guard bias within 10 mV of vi, for a 20 pF load |
| trim0 to trim4 | static inputs | trim code (trim4 is the MSB), set once at 27 C; code 16 is the centre |
| test_pad | analog output | vi or vim during a self-test, open otherwise |
| vth_hi, vth_lo | analog inputs | window thresholds forced by the tester, 0.5075 V and 0.4925 V |
| clk | input | self-test clock from the tester, 1 MHz |
| rst_n | input | sequencer reset, active low |
| st_start | input | a rising edge starts a self-test |
| st_done, st_pass | outputs | the self-test has finished, and it passed |

## Normal operation

In the field, hold the pins as follows.

| pin | level | reason |
|---|---|---|
| rst_n | low | reset opens the mux, clears both comparator latches and steers the preamps' current away from their input pairs |
| clk | low, stopped | the comparators draw no current with the clock stopped |
| st_start | low | |
| trim0 to trim4 | the die's trim code, static | |
| vth_hi, vth_lo | any level between vss and vdd, for example vss | the preamps are off and draw no current from them |
| test_pad | unconnected or a high-impedance load | the mux is open |

The supply current in this mode is 52.8 uA at tt, 1.8 V and 27 C.

After a supply ramp of 10 us, V_i is within 0.1% of its final value 44 us after the ramp ends at tt (57 us at ss_cold, 40 us at ff_hot). From slower ramps, 1 ms and 10 ms, the tap of the bandgap alone is settled 2 ms after the ramp ends at every corner (startup_slow_ramp), and no row yet judges V_i of the whole circuit there. These figures hold for a supply that ramps up from 0 V. A dip below 1.62 V that stops the core without resetting the start-up leaves the filter's bypass open, so V_i then returns with the filter's time constant of about 230 us (15.2 MOhm times 15.1 pF) rather than at the start-up's pace.

## Trim procedure

Trim each die once at 27 C, with the pins held as in normal operation, by measuring V_i at the vi pin:

1. Start from code 0. For each bit from trim4 down to trim0, set the bit, wait 1.5 ms, and keep the bit only if V_i is then at most 0.500 V.
2. Measure V_i at the code found and at the code above it, each 1.5 ms after the code is applied, and keep the one nearer 0.500 V.
3. Burn or store the code and apply it to trim0 to trim4.

The wait is set by the tap filter. After a one-code step V_i is within 0.1 mV of its final value 0.70 ms later at tt (0.85 ms at ss_cold), and after a 7-code step 1.17 ms later (1.40 ms at ss_cold), in the trim_settle bench (`signoff sim signoff/ctia_bias.toml trim_settle --corner tt,ss_cold`, schematic with extracted core). The taps span about -6.4% to +6.0% around code 16 in steps of 0.4% (about 2 mV), so the residue after trim is at most half a step. In the `make test` run of the electrical characteristics below (schematic with extracted core), V_i at code 16 was 0.5004 V at tt before trim, the trim search chose code 16 at every corner, and the selftest bench's 30 mismatch samples at tt chose codes from 9 to 21.

## Self-test

The self-test checks that both outputs lie inside a window of ±1.5% around 0.500 V. A die shifted by ±3% must fail, and a good die must pass. Force vth_hi to 0.5075 V and vth_lo to 0.4925 V, release rst_n, run clk at 1 MHz, and raise st_start.

| phase | cycles of clk | mux | comparators |
|---|---|---|---|
| start | 2 to 3 | open | st_start passes a two-stage synchroniser |
| V_i open | 1 | open | preamps on |
| V_i settle | 16 | vi to test_pad | idle |
| V_i sample | 4 | vi to test_pad | decide while clk is high; the flags are read at the next rising edge |
| V_im open | 1 | open | |
| V_im settle | 16 | vim to test_pad | idle |
| V_im sample | 4 | vim to test_pad | as for V_i |
| done | until the next reset or start | open | off |

st_done rises about 44 clock cycles after the rising edge of st_start (48.1 us into the benches, whose start comes at 4 us), and st_pass is high only if no flag was seen in any of the eight sampled cycles. The comparator clock carries exactly one pulse in each sampled cycle, eight in a self-test, because the sequencer changes its enable only while clk is low. A new rising edge of st_start restarts the sequence, and a low rst_n aborts it. The self-test moves V_i by at most 0.013 mV at its decisions and leaves it within 0.0007 mV of its earlier value 10 us after it ends. Closing the mux shares test_pad's charge with the output that it selects, so V_i or V_im steps briefly at the start of its phase.

Note that the tester must move rst_n and st_start at least 2 ns after a rising edge of clk, because the flow's timing assumes it.

## Electrical characteristics

The figures come from `signoff run signoff/ctia_bias.toml` in `make test` (the CI run of commit 0100c31 (`.ci/run` on a clean clone with an empty HOME, 28.6 minutes on 8 cores)), at the three locked corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors) and ff_hot (1.98 V, 85 C, low resistors and capacitors), and from 30-sample mismatch runs with fixed seeds. Every bench simulates the bandgap core as drawn and extracted (capacitance only) and every other block as its schematic, which the table calls extracted core. Min and max are the extremes over the corners, or over the samples where the conditions say so. Typ is tt. The model's figures are marked as such.

| parameter | conditions | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| \|V_i - 0.5 V\| after trim | tt, 27 C | | 0.45 mV | | at most 1 mV | extracted core |
| \|V_i - 0.5 V\| after trim at 27 C, at the corner's temperature | every corner | 0.049% (ss_cold) | 0.089% | 0.097% (ff_hot) | at most 1% | extracted core |
| V_i temperature coefficient, box method, trimmed | -40 C to 85 C | 19.8 ppm/C (ss_cold) | 21.7 ppm/C | 24.3 ppm/C (ff_hot) | at most 60 ppm/C | extracted core |
| V_i temperature coefficient, box method, trimmed | -40 C to 85 C | 20.5 ppm/C (ss_cold) | 21.2 ppm/C | 23.5 ppm/C (ff_hot) | | model |
| \|V_im - V_i\| before trim | every corner, no mismatch | | below 0.00001 mV | | at most 10 mV | extracted core |
| \|V_im - V_i\| before trim | 30 samples each at tt, ss_cold and ff_hot | 0.0065 mV | | 1.14 mV | at most 10 mV | extracted core |
| \|V_im - V_i\| before trim | 10,000 dies at tt | | 0.64 mV mean | 3.2 mV | at most 10 mV | model (`make montecarlo` record) |
| supply rejection of V_i, 20 pF load | DC | 70.3 dB (tt) | 70.3 dB | 73.5 dB (ss_cold) | at least 50 dB | extracted core |
| supply rejection of V_i, 20 pF load | 1 kHz | 50.1 dB (ss_cold) | 74.9 dB | 74.9 dB (tt) | | extracted core |
| supply rejection of V_i, 20 pF load | 10 kHz | 49.0 dB (ss_cold) | 74.4 dB | 74.4 dB (tt) | | extracted core |
| supply rejection of V_i, 20 pF load | 1 MHz | 55.2 dB (ff_hot) | 55.7 dB | 55.7 dB (tt) | at least 20 dB | extracted core |
| supply rejection of V_i, lowest from 1 Hz to 1 MHz | 56 to 63 kHz | 46.5 dB (ff_hot) | 49.5 dB | 49.5 dB (tt) | at least 30 dB | extracted core |
| V_i and V_im through supply steps | the corner's supply to the other end of 1.62 to 1.98 V and back, 10 us edges | | 0.043% | 0.074% (ss_cold) | at most 1% | extracted core |
| V_i through the same supply steps | 1 us edges | | 0.39 mV | 0.87 mV (ff_hot) | | extracted core |
| start-up error of V_i and V_im | 50 us after a 10 us ramp, nominal die and dies skewed by 3 sigma | 0.022% (ff_hot) | 0.043% | 0.101% (ss_cold) | at most 1% | extracted core |
| turn-on time of V_i to 0.1% | from the end of a 10 us ramp, nominal die | 40 us (ff_hot) | 44 us | 57 us (ss_cold) | | extracted core |
| peak of V_i during start-up | 10 us ramp, the largest of the nominal die and the dies skewed by 3 sigma | 0.516 V (ss_cold) | 0.551 V | 0.648 V (ff_hot) | aim at most 0.6 V | extracted core |
| start-up error of the tap, bandgap alone | 2 ms after 1 ms and 10 ms ramps, op-amp offset at -4, 0 and +4 sigma | | 0.034% | 0.034% (tt) | at most 1% | extracted core |
| start-up error of the tap, bandgap alone | 2 ms after 10 us and 10 ms ramps, 30 samples at ss_cold | | | 0.00009% | at most 1% | extracted core |
| start-up current after release | | | 0.0007 nA | 0.047 nA (ff_hot) | at most 1 nA | extracted core |
| supply current, self-test off | tt, 27 C | | 52.8 uA | | at most 60 uA | extracted core |
| self-test passes a trimmed die, flags it 7 codes up and down | every corner and 30 samples at tt | pass | pass | pass | pass | extracted core |
| self-test flags V_i and then V_im pulled to vss by 10 kOhm | every corner and 30 samples at tt | pass | pass | pass | pass | extracted core |
| comparator clock pulses in a self-test | every corner | | 8 | | exactly 8 | extracted core |
| model against transistors, V_i from -40 C to 85 C | each trimmed at 27 C | 0.29 mV (tt) | 0.29 mV | 1.89 mV (ss_cold) | at most 2 mV | model and extracted core |
| bandgap loop phase margin | | 58.3 deg (ff_hot) | 61.8 deg | 64.7 deg (ss_cold) | at least 45 deg | extracted core |
| buffer phase margin | 20 pF, and 20 pF with the mux and a 10 pF pad | 75.7 deg (ff_hot) | 78.8 deg | 84.3 deg (ss_cold) | at least 45 deg | extracted core |
| integrated noise on V_i, 1 Hz to 1 MHz | .noise, code 16 | 74.9 uVrms (ss_cold) | 79.9 uVrms | 86.9 uVrms (ff_hot) | at most 100 uVrms (stretch) | extracted core |
| integrated noise on V_i, 1 Hz to 1 MHz | trimmed code | 57.5 uVrms (ss_cold) | 75.5 uVrms | 81.9 uVrms (ff_hot) | | model |

The noise bench runs .noise at code 16 without a trim, which is also the trimmed code at every corner. ngspice has no periodic noise analysis, so these are estimates of the self-test-off state with the tap filter open. The model's noise is an estimate built from the op-amp's and the buffer's own .noise, the core's resistor, shot and 1/f noise, and the tap filter's own noise and low-pass, through the loop broken at the gate line, at the trimmed code. It leaves out the mirror's 1/f noise.

The model's trimmed code at ss_cold is 15 where the transistors choose 16, because V_i at code 16 lies close to half a step above 0.5 V there. The two trimmed curves then lie about one step apart, which is the 1.89 mV above.

The self-test sequencer is judged as logic. Its Icarus testbench and reset test report 0 failures and 0 outputs that are unknown after reset. Through the kit's stock OpenROAD flow on sky130hd, it routes with 0 violations. With the clock constrained at 100 ns and a 5% derate, its worst setup slack is 28.0 ns at the slow corner (ss, 100 C, 1.60 V) and 29.2 ns at the fast corner (ff, -40 C, 1.95 V), and its worst hold slack is 0.64 ns and 0.16 ns. The setup slack includes the half-cycle path into the falling-edge flip-flop that gates the comparator clock.

## Typical curves

The curves were drawn by tools/datasheet_plots.py from the run folders of the same `make test` run (the CI run of commit 0100c31 (`.ci/run` on a clean clone with an empty HOME, 28.6 minutes on 8 cores)). `make datasheet` runs the model, psrr, startup, offset, noise and supply_step benches again at the three corners and redraws them.

V_i against temperature, trimmed at 27 C, at the three corners. The model's points lie within 1.9 mV of the transistors' curves, and within 0.33 mV where both trim to the same code:

![V_i against temperature](datasheet/vi_temperature.png)

Supply rejection of V_i with the 20 pF load. The tap filter takes the bandgap's residue off V_i above about 1 kHz. The lowest rejection, 46 to 50 dB, lies between 56 and 63 kHz. At ss_cold the rejection falls from 73 dB to about 50 dB between 30 Hz and 1 kHz and stays there:

![Supply rejection](datasheet/psrr.png)

Start-up after a 10 us supply ramp. The tap filter is bypassed until about 100 us after the start-up lets go, so V_i follows the tap during start-up. V_i peaks at 0.55 V at tt and 0.65 V at ff_hot, about 10 us after the ramp, and is within 0.1% of its final value 40 to 57 us after the ramp ends (circles):

![Start-up](datasheet/startup.png)

V_i through supply steps with 10 us edges, from the corner's supply to the other end of 1.62 to 1.98 V and back (tt steps to both ends). V_i moves by at most 0.37 mV, and by at most 0.87 mV with 1 us edges (ff_hot):

![Supply steps](datasheet/supply_step.png)

V_i against trim code at 27 C (model):

![V_i against trim code](datasheet/vi_trim_code.png)

|V_im - V_i| over the 30 mismatch samples at tt:

![Offset histogram](datasheet/offset_histogram.png)

Noise density of V_i from .noise at code 16. The tap filter's corner near 0.7 kHz rolls the bandgap's noise off above it. At tt the tap itself carries 211 uVrms, the filter's output 72 uVrms and V_i 80 uVrms:

![Noise density](datasheet/noise.png)

## Yield from the model

`make montecarlo` draws 10,000 dies from the model at tt, with each parameter's spread taken from the model bench on 30 mismatch samples. Its record is in [montecarlo.md](montecarlo.md). No die exceeds 60 ppm/C (41 ppm/C at most) or 10 mV of |V_im - V_i| (3.2 mV at most), and 0.58% of the dies trim to a code within 7 of either end of the range, where the self-test's shifted codes would leave 0 to 31. The model's spread of V_i before trim is 1.26% sigma, wider than the 0.98% of the transistors' 30 offset samples at tt, so these yield figures are pessimistic.

## Layout

The bandgap core is drawn by layout/bandgap_core.py with gdstk and is 361 um by 42.5 um (15,355 um2). Q1 sits in the centre of the 3 x 3 pnp array. The 176 units of R1 and R2 and two dummies lie in one mirrored common-centroid row inside a substrate tap ring. Magic and KLayout find no DRC errors, and netgen matches 187 devices (`signoff run signoff/bandgap_core.toml`). The other blocks are not drawn yet.

![Bandgap core layout](bandgap_core.png)

## Open items

- V_i peaks at 0.65 V during start-up at ff_hot, above the 0.6 V that the start-up aims at (0.55 V at tt, 0.52 V at ss_cold).
- Only the bandgap core is drawn. Every other block is simulated as its schematic with estimated wire loads.
