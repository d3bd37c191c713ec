Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. Each finding below was shown with a failing case, and the plan was fixed before design work began. The last column names the bench or run that covers it. Findings R1 to R9 come from that review. Findings S1 to S4 come from a second review of the plan, and each was run on the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The two-stage op-amp has two high-impedance nodes. With the gate-line capacitor alone as the dominant pole the loop gain of about 1000 needs 0.2 to 60 nF, and 10 pF leaves the phase margin near zero.
     - high
     - Miller capacitor with a nulling resistor across the op-amp's second stage. The gate-line capacitor becomes the second stage's load.
     - loop (bandgap_loop_phase_margin) at every corner. Every transient bench runs with the loop closed.
   * - R2
     - With Miller compensation the gate line looks like 1/gm of the second stage at 1 MHz. A 5 pF capacitor to vdd then passes half the ripple into the mirror's Vgs and psrr_1mhz fails at about -19 dB.
     - high
     - About 20 pF from the gate line to vdd, sized together with the string-top capacitor against the 1 MHz rejection and the phase margin.
     - psrr (psrr_1mhz) and loop at every corner, read together.
   * - R3
     - The StrongARM's outputs reset to 0 V while clk is low. A NAND latch turns 0/0 into 1/1, so every die gets the same verdict.
     - high
     - NOR latch, which holds on 0/0.
     - strongarm_hold block bench (a project row at every corner), selftest at every corner and in the mismatch run.
   * - R4
     - A 1 mV-sigma input pair kicks about 23 mV onto a threshold pin and about 45 mV onto test_pad at each decision, so the upper comparator flags a good die.
     - high
     - A preamp ahead of each StrongARM, biased only during self-test. The selftest bench prints the disturbance on test_pad and on each threshold at the decisions.
     - selftest (selftest_passes_good_die and its mismatch twin), with the printed disturbance figures.
   * - R5
     - A core that never starts reads the same few millivolts at 60 us and 300 us, so an error taken against the run's own late value passes.
     - high
     - The reference is a DC operating point of the same die forced into its working state by .nodeset. The error is the larger of the 60 us and 300 us distances from it. offset and psrr print the core node voltage as a state check.
     - startup (startup_vi, startup_vim) at every corner, and the planted fault startup_kick_off, which holds the kick off.
   * - R6
     - The trimmed residue is half a step. With an untrimmed V16 of 0.50302 V both neighbouring codes miss vi_trimmed_typical by a few microvolts.
     - medium
     - The typical untrimmed V_i at code 16 is designed within 0.1% of 0.500 V, and the figure is taken at the same analysis as the trim search.
     - function (vi_trimmed_typical), which prints v16_v.
   * - R7
     - The op-amp offset reaches V_i multiplied by about 10 and the mirror mismatch by about 2. With 0.5 mV and 0.5% the spread is 1.4% sigma, and a sample can need a trimmed code beyond 24 or below 7.
     - medium
     - Op-amp sigma of 0.35 mV or less, mirror sigma of 0.3% or less a device, and a selftest bench that fails when the shifted code leaves 0 to 31.
     - selftest mismatch rows, which print the trimmed code and V16 of every sample.
   * - R8
     - A 0.9 kOhm segment at 0.69 um is 45% contact head, which has no temperature coefficient and its own corner. The tempco then moves by up to 14 ppm/C between codes.
     - medium
     - Segments at least 2.85 um wide or built from the core's unit resistor. The model takes the segment's R(T) on its own.
     - tempco at every corner. model_agreement once the model exists (pending).
   * - R9
     - Each op-amp input sits on 135 kOhm of R2 taps, whose noise reaches V_i multiplied by about 10. The estimate is about 235 uVrms against the 100 uVrms stretch row.
     - medium (stretch)
     - None in the first design. The row stays printed and unmet with its estimate, and the op-amp pair is not enlarged for noise.
     - noise (vi_noise, stretch) at every corner.
   * - S1
     - Start-up was never simulated with mismatch. With both pnp off only mismatch steers the op-amp, and an adverse 3-sigma die (M1 against M2 and the op-amp pair) could be held at low current by a release that the nominal die passes.
     - high
     - The startup bench ramps the nominal die and the die skewed by 3 sigma in each direction (0.95 mV on M1, 1.05 mV on the op-amp pair), each against its own forced working point, and every ramp is judged by the locked rows.
     - startup (startup_vi, startup_vim) at every corner, three ramps each.
   * - S2
     - The shifted dies move vi and vim together, so a mux that routes vim in both phases still passes every self-test row, and a die with one bad buffer would pass in production.
     - high
     - Two more self-tests, in which 10 kOhm to vss overloads vi alone, then vim alone. They run in their own bench, selftest_overload, whose flagged figure is 1 only if both overloads are flagged.
     - selftest_overload (selftest_flags_overload and its mismatch twin) at every corner.
   * - S3
     - With rst_n tied high in the field the sequencer powers up in an arbitrary state, with the mux closed and the preamps on, and with no clock it never leaves it.
     - medium
     - rst_n is held low in normal mode (port table). Reset opens the mux and drops en, and en low clears both comparator latches. Every bench but selftest holds rst_n low.
     - supply, startup, psrr and offset, all with rst_n low.
   * - S4
     - The window budget left out the trim residue, temperature drift and decision disturbance, so the V_im check had only about 2 sigma of margin.
     - medium
     - Budget 0.6 mV sigma or less for each buffer and each comparator. A good die then keeps 1.0 mV of trim residue, 0.6 mV of drift (17 ppm/C worst over 67 C) and about 1 mV of disturbance inside the 7.5 mV window with over 5 sigma of margin. Throwaway mismatch decks gave 0.46 mV for a buffer and about 0.49 mV for a comparator.
     - selftest mismatch rows, and vim_vi_difference_mismatch.

One change to the plan came later. The comparator clock runs only in the sampled cycles (a sample output of the sequencer gates it), not for as long as en is high, so that no decision kicks test_pad while it settles. The preamps are still biased for the whole self-test. The selftest rows at every corner and in the mismatch run cover the change.

Review of the first landed circuit
----------------------------------

The circuit as it first landed was reviewed by reading its netlists and benches and by simulating it at crossings of the specification's ranges that the locked corners leave out. Findings C1 to C7 come from that review. Each is fixed in the circuit, and each crossing that once failed is a project row in ``signoff/crossed.toml``, which CI runs beside the locked configurations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - In the fs section at 85 C the bandgap op-amp's input pair kept 54 mV (1.62 V, low resistors) and 89 mV (1.98 V, high resistors) of source-drain voltage. The first stage lost its gain, the input offset grew to +0.93 mV and -0.50 mV, and the tempco reached 150 and 70 ppm/C.
     - high
     - The first-stage loads and the second-stage device are nfet_01v8_lvt at W/L 3, which hold mir about 0.12 V lower. The pair keeps 0.22 V or more at every crossing, and the input pair grew to 2600 um2 a device to keep the offset budget.
     - vi_tempco_crossed, vi_trimmed_crossed and opamp_pair_headroom_crossed (bandgap_dc prints pair_vsd) in crossed.toml, vi_tempco and the loop rows at every locked corner.
   * - C2
     - At fs, 1.98 V, 85 C the start-up left V_i at 1.22 V 60 us after the ramp, and at ff, 1.62 V, 85 C the error at 60 us was 7 to 8.6%.
     - high
     - C1's fix, and a start-up whose gate-line pull stops once node a passes an lvt threshold, well before the working current, while a small kick into the op-amp's first-stage output brings the loop in without overshoot.
     - startup_vi_crossed and startup_vim_crossed in crossed.toml (fs_hot_lv, fs_hot_hv, ff_hot_lv, ff_hot_highres), startup_vi and startup_vim at every locked corner.
   * - C3
     - The preamp tails switched on and off in their drains, took about 110 fC from the gate line, and moved the trimmed V_i by up to 2.4 mV during the self-test and after it.
     - high
     - The tails run at all times and en steers their current into the pair or into a diode near the same drain voltage. Supply current rises by 4.2 uA.
     - selftest_vi_undisturbed and selftest_vi_recovered (at most 0.3 mV, every locked corner).
   * - C4
     - The release comparator's copy leg and tail, biased from the gate line, drew 44 to 94 nA after release at every crossing.
     - medium
     - The copy leg and the comparator tail are switched off by the release, and a keeper holds the release until node a falls. The zero-current detector, which carries no current in operation, sets the kick again when the core dies.
     - startup_release_current (at most 1 nA) and startup_restart (at most 1%) at every locked corner.
   * - C5
     - No row read the core state that offset and psrr print, so a dead core still passed vim_vi_difference, and the corner offset rows carried no mismatch.
     - medium
     - Project rows hold node a between 0.5 V and 0.9 V in both benches, and the offset bench runs 30 mismatch samples at ss_cold and ff_hot.
     - offset_core_state, psrr_core_state and vim_vi_difference_mismatch_extremes in ctia_bias.toml.
   * - C6
     - At fs, 85 C, 1.62 V the preamp's NMOS diode loads left its pair about 64 mV, and its gain fell to about 1.5.
     - medium
     - res_high_po loads carry the bandgap current, so the outputs sit near 0.58 V at every corner and the pair keeps 0.3 V or more. The StrongARM's pair and latch grew to keep the comparator's offset at 0.38 mV sigma with the lower gain.
     - preamp_gain and preamp_headroom at every locked corner, preamp_gain_crossed in crossed.toml, and the selftest mismatch run at fs_hot_lv (``make selftest-crossed``, recorded in design_notes.rst).
   * - C7
     - The layout's row dummies were missing from the core's netlist, so netgen would count two devices more, and Magic takes the pnp collectors and resistor bodies from the substrate.
     - medium
     - Both dummies are in spice/bandgap_core.sp with every pin on vss. The row sits in a substrate tap ring wired to vss with no n-well under it, and layout/bandgap_core.py checks its common-centroid order and stops when it does not hold.
     - lvs and drc in bandgap_core.toml, its planted fault (an unwired emitter), and tests/test_layout.py.

The block bench strongarm_hold also lost its decisions at sf_cold_hv and fs_hot_hv. The cause was the bench's default 1 ns step, which let a held latch flip within one step. The bench now caps the step at 0.2 ns, and strongarm_holds_decision_crossed and strongarm_decides_2mv_crossed keep both crossings.

Review for robustness
---------------------

The circuit that first ended in SIGNOFF PASS was reviewed outside the project's benches, for its start-up from slow supply ramps, its rejection of the supply as a signal, its noise and its self-test clock. Findings D1 to D6 come from that review, each with the failing case that it showed on the circuit as it then stood. The last column names the rows and runs that now cover each, and the figures are those of the CI run of commit 0100c31 (``.ci/run`` on a clean clone with an empty HOME, 28.6 minutes on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - The bandgap alone at fs_hot_lv with the op-amp offset 2 sigma adverse parked after a 10 ms supply ramp (t16 at 0.045 V, 175 nA a leg). Three and four sigma parked the same way, and four sigma on a 1 ms ramp. Once released, the comparator's input device held k at 0.47 V, below the kick enable's threshold, so the kick never fired. The startup bench's 10 us ramp started every die.
     - high
     - A push into the op-amp's first-stage output that carries the loop through the both-pnp-off region, a release that waits until Q1 has carried several times a copy of the leg current for 10 to 30 us, and a release node pulled up only through a copy of the gate line. The start-up still draws 0.047 nA at most after release. design_notes.rst has the failures met on the way.
     - startup_slow_ramp (1 ms and 10 ms ramps, offset at -4, 0 and +4 sigma, every locked corner), startup_slow_ramp_crossed (fs_hot_lv, sf_hot_lv), startup_mismatch and startup_mismatch_release_crossed (30 samples, fs_hot_lv), startup_mismatch_release and startup_mismatch_fast (30 samples, ss_cold), the planted fault startup_slow_ramp_park, and the slow ramp at all sixteen crossings (``make crossings``, recorded in design_notes.rst).
   * - D2
     - V_i's supply rejection was 70 dB at 1 Hz, 26 dB at 1 kHz, 6 dB at 10 kHz and -1.3 dB at 40 kHz (ff_hot). A step from 1.98 V to 1.62 V with 1 us edges took V_i to 0.166 V for about 130 us. The Miller network put Cc dVdd/dt into the op-amp's first-stage output, which is referenced to vss.
     - high
     - The compensation is a shunt network from the first-stage output to vss, so the gate line is held only by impedances referenced to vdd. The loop keeps 58.3 degrees of margin at least, and the buffers 75.7. The tap filter (D3) also filters the tap's residue above about 1 kHz.
     - psrr_band_min (46.5 dB at least, every locked corner), psrr_dc, psrr_1mhz, supply_step and supply_step_vim (10 us edges, 0.074% at most), the printed 1 us figure (0.87 mV at most), and the loop rows.
   * - D3
     - 212 to 246 uVrms against the stretch row's 100 uVrms. R2, the op-amp's pair and loads, the V_i buffer, the pnp and the mirror shared it, with 178 uVrms of it from 10 kHz to 1 MHz.
     - medium (stretch)
     - A 0.6 to 0.8 kHz low-pass between the tap and the buffers (15.2 MOhm of res_high_po and 15.1 pF), bypassed through start-up and opened about 100 us after ready by a delay charged from a copy of the leg current, and buffers with larger Miller capacitors, degenerated lvt loads and a filtered bias line. vi_noise is met at 74.9 to 86.9 uVrms.
     - vi_noise at every locked corner, the model's estimate beside it, startup_vi and startup_vim (1% at 60 us), supply_current, and the trim_settle bench (run with ``signoff sim``, no row) for the datasheet's wait after each trim code.
   * - D4
     - The comparator clock carried a runt pulse after the last sampled cycle of each phase, so selftest_vi_undisturbed read the runt as a decision and never read the fourth V_im decision.
     - medium
     - The sequencer's sample output is a falling-edge flip-flop, so cmp_clk is gated only while clk is low and carries exactly eight pulses.
     - selftest_clock_pulses (exactly 8, every locked corner), selftest_vi_undisturbed, the sequencer's Icarus bench, reset test and flow.
   * - D5
     - The pending entry for the parked core said no supply ramp had entered it at every corner and crossing, but only 10 us ramps had been run, at three corners and five crossings.
     - low
     - The entry is gone. The runs of D1 replace it.
     - signoff/pending, and the runs of D1.
   * - D6
     - After a 10 us ramp V_i rose to 0.68 V at ss_cold and up to 0.83 V at sf_hot_hv before it settled.
     - low
     - The new start-up lowers the peak to 0.52 V at ss_cold and 0.55 V at tt, but V_i still peaks at 0.65 V at ff_hot, above the 0.6 V aimed at. A slower gate-line pull raised it (0.67 V with the pull device at L=16, startup, ff_hot), so it stays an open item of the datasheet. The startup bench prints the peak (vi_peak_v).
     - startup (vi_peak_v, printed at every locked corner).
