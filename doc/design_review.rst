Design review
=============

The plan of the channel was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan (R1 to R9). The first landed channel was then read as a design review,
together with a second reading of the plan (R10 to R18), a fresh reading of the revised plan (R19 to
R22) and a reading of the rewritten feedback-element requirements (R23 to R27), and the drawn core and the trim
were read again (R28 to R37), and the documents and the amplifier's loop bench were checked against
new runs (D1). Each finding below
has its failing case, its severity, the fix in the design and the test or run that covers it, with
its figure or the reason it is still open. Figures name the bench and corner that made them
(``signoff sim signoff/pewphasepixel.toml BENCH --corner C``, schematic) unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A pfet_01v8 pair with its gates at VREF needs 1.08 V of drive at ss, 0 C, so its tail has no headroom at 1.62 V.
     - high
     - pfet_01v8_lvt pairs in the OTA, the buffer and the comparator, sized for their mismatch.
     - ota and buffer_loop print their worst headroom at every corner. At ss, 0 C, 1.62 V the worst margins are the OTA top mirror at 55.9 mV, the buffer tail at 186 mV and the bias cascode unit at 46 mV; ota_gain 68.87 dB and buffer_phase_margin 74.8 deg there.
   * - R2
     - 1 pA of leakage, or ngspice's default gmin, through the teraohm feedback element moves the amplifier's DC output by 100 mV or more.
     - high
     - gmin of 1e-15 in every run (``[spice] options``); the element's well driven from a follower (R10).
     - amp_loop prints dc_offset_mv at every corner. dc_offset_mv 0.026, -0.039 and 0.270 at tt, ss and ff (whole sign-off run).
   * - R3
     - Benches that start with C1 and C2 floating carry up to 6 mV of start-up error after 150 cycles.
     - high
     - Every long bench holds all four phases high through the operating point and reads its outputs once C2 has settled: settling at cycle 200, magnitude 154 cycles after the start and after the flip, and the model bench 120 cycles in, at the same instants as the model's own run.
     - magnitude prints the change over the 10 cycles before each reading (settle_10cycle_*_mv), the trim bench drift_before_10cycle_mv. settling moved 0.020 to 0.046 mV over the 10 cycles before its reading at cycle 200 at tt, ss and ff (``signoff sim ... --corner C``). Reading magnitude at cycle 154 instead of 204 left up to 0.48 mV of movement over the last 10 cycles after the flip at ff, the same share in both halves, and moved the magnitude by at most 0.1 mV and the ratio by at most 0.04 dB (doc/failures.md, speed changes). The drawn core's own bench reads its gains over cycles 160 to 169 of 170, where about 0.15% of the step is left with its measured a of 1/25, and prints 0.030 to 0.044 mV of change over its last 10 cycles (doc/failures.md). The trim bench starts at cycle 60 to hold the CPU budget and prints its drift over the 10 cycles before the trim (R29).
   * - R4
     - A fixed-gate pseudo-resistor gives a time constant near 0.5 s at ss, 0 C, so the OTA stays railed after power-up or a light step.
     - high
     - Gate drive from a replica that holds the high-pass corner between 2 and 200 Hz at every corner.
     - amp_loop prints hp_corner_hz at every corner; amp_recovery records the light-step recovery. hp_corner_hz 48.1, 38.4 and 68.3 at tt, ss and ff (whole sign-off run). amp_recovery (outside the rows) recovers to 1 mV in 22.5 to 32.1 ms at tt, 33.4 to 44.0 ms at ss and 24.5 to 30.5 ms at ff (`signoff sim ... amp_recovery --corner C`); no bound is stated yet (pending crossings).
   * - R5
     - Floor decisions with a rounded average leave up to 1 LSB, and the LSB shrinks 9% cold.
     - medium
     - Residual budgeted at 1 LSB with 1 LSB = 1.0 mV at ss, 0 C.
     - offset_dac prints lsb_mv and each step including the 15/16 carry. lsb_mv 0.961, 0.947 and 0.942 at ss, tt and ff with the real bias; step_15_16_mv 0.945 at ss. The LSB is nearly flat over temperature with the bias cell, not 9% smaller cold.
   * - R6
     - An active-low reset held low when idle would erase the codes.
     - medium
     - TRIM_RST_N is pulsed once and held high; reset sets both codes to 16; a rising edge of TRIM_START starts a trim.
     - The trim bench reads both outputs again 50 us or more after TRIM_DONE with the trim idle (done_to_reading_us). Both codes read 16 after reset (code_i_reset, code_q_reset), and the reading after the trim comes 75.5 us after TRIM_DONE. The trim clock now stops a few cycles after TRIM_DONE, so that reading is taken with the trim idle.
   * - R7
     - Comparator kickback into unequal source impedances is not cancelled by the swap.
     - medium
     - trim_mux samples the output and VREF onto two equal MIM caps and opens before the strobe.
     - comparator runs both input orders through trim_mux; the trim bench prints the straight and swapped codes. comparator: offset sigma 1.37 mV straight and 1.38 mV swapped over 40 samples at tt; the trim bench prints code_*_straight and code_*_swapped.
   * - R8
     - The offset budget was optimistic, so about 5% of 40-sample seed sets would fail 38 of 40.
     - medium
     - OTA carried at 3 mV, comparator designed for 1.5 mV, 1 LSB = 1.0 mV at ss, 0 C.
     - The trim bench prints offset_before_mv and the codes for 40 samples at ss. offset_before_trim reads 5.93 mV sigma over the 40 samples at ss, above the 3.8 mV budgeted; all 40 trimmed both outputs within 2 mV (trim_yield 1), the worst sitting 1.34 mV from VREF (whole sign-off run).
   * - R9
     - The CI time was underestimated (20 to 30 minutes on 8 cores).
     - medium
     - Time the longest runs and keep the whole run within 25 minutes on 8 cores.
     - The README states the measured time of the whole sign-off run and of its longest bench. An earlier .ci/run on the schematic core took 23.1 minutes on 8 cores (158 CPU minutes). With the extracted core, the model, logic and flow benches and the trim at reltol 1e-4, the clean-clone run of 7f10252 took 267.8 CPU minutes and 38.1 wall minutes, and after the cuts of R28 the run of 8501027 took 174.9 CPU minutes and 26.3 wall minutes, of which the 40 trim samples at ss took 71.7 and amp_loop 26.8 (R28; the README has each bench's share).
   * - R10
     - The pseudo-resistor's well, tied to the middle node, sends its junction leakage and photocurrent through a teraohm half-element (10.7 mV at 24 fA, 62 mV at 0.5 pA at tt).
     - high
     - The well follows the middle node through a follower that supplies its current; the amplifier is under metal.
     - amp_loop carries the kit's well diode and prints the DC shift for 0, 24 fA, 0.5 pA and 5 pA of stray well current at every corner. Shift 0.0005 mV at tt, 0.0004 mV at ss and 0.011 mV at ff for 5 pA; the well sits 0.17, 0.38 and -0.16 mV from the middle node (whole sign-off run).
   * - R11
     - The element conducts more on positive swings, so the ripple and the sampler's kicks rectify into about -13 mV of output shift that slows settling and that a DC-light trim cannot see.
     - high
     - An odd-symmetric element with its well and gates following its middle node, the middle node balanced by capacitance.
     - amp_loop's transient part prints signal_offset_20n_mv and signal_offset_500n_mv with the real sampler load; the project's row signal_offset holds it to 3 mV at every corner. On the schematic core signal_offset_mv read 1.78 (tt) and 1.76 (ss), met, and 4.20 mV at ff, missed after six attempts; the figure moves by 1 to 2 mV with the solver's step and tolerances. On the extracted core it reads 3.17, 1.58 and 6.65 mV at tt, ss and ff, missed at tt and ff, because C1's node as drawn draws a larger kick (whole sign-off run; pending, doc/failures.md).
   * - R12
     - Comparator offset 8.17 mV sigma, dominated by its minimum-size reset devices, and a search window that clipped two samples.
     - high
     - No minimum-size device on the integrating or latch nodes, a larger lvt pair, a current-limited tail, a window of at least +/-50 mV.
     - comparator_offset over 40 samples at tt, with edge_hits printed. 1.37 mV sigma over 40 samples at tt, edge_hits 0 in every sample; decisions correct at ss and at ff, 1.62 V. With 10 halvings (125 uV) and a 20 ns step the sigma reads 1.371 mV (``signoff sim signoff/pewphasepixel.toml comparator``).
   * - R13
     - DAC cells made with m= draw one mismatch for all their copies.
     - medium
     - Every DAC unit cell, reference diode unit and matched mirror unit is a separate instance.
     - offset_dac over 20 samples at ss prints the spread of the 15/16 carry step. Carry step over 20 samples at ss 1.035 +/- 0.183 mV, all monotonic (the m= DAC gave 1.093 +/- 0.621 mV with one non-monotonic sample); the project row dac_monotonic holds 20 samples at ss.
   * - R14
     - Block benches biased from ideal sources and loaded the amplifier with a fixed capacitor, which hid R11.
     - medium
     - Every block bench takes its biases from the bias cell and loads its block with its next stage.
     - ota, amp_loop, buffer_loop and offset_dac print the bias current they ran at. ota tail 1.32, 1.08 and 1.70 uA, buffer tail 0.88, 0.72 and 1.13 uA, offset_dac bias 0.50, 0.41 and 0.65 uA, amp_loop bias unit 0.44, 0.36 and 0.57 uA, at tt, ss and ff.
   * - R15
     - No bench measures the magnitude with the extracted core, and 8 fF from vamp to C1 would cut 43 mV to 28 mV unseen.
     - high
     - The drawn core's extracted netlist in every channel bench; vamp and the LO lines kept off the held nodes.
     - layout/demod_core.tcl draws the core; vamp runs between two grounded shields and each C2 strap crosses the S2 gate lines over a VSS shield. The extraction puts 0.63 fF between vamp and C1's node of I. ``signoff run signoff/demod_core.toml`` ends in SIGNOFF PASS (DRC, LVS, sampling gain 0.976, 0.959 and 0.978 at tt, ss and ff with runs of 170 cycles). The channel's magnitude, dc_independence and settling run on the extracted core (signoff's table still says "on the schematic", because the rest of the channel is not drawn): magnitude 49.79, 46.00 and 57.69 mV, dc_independence -1.90, -1.75 and -1.50 dB at tt, ss and ff (whole sign-off run).
   * - R16
     - The wait before a trim or a valid reading is undefined, and a trim started early ends at a wrong code.
     - medium
     - The datasheet states the waits after power-up and after a light change, from runs at the slowest corner.
     - make crossings runs the whole channel through a power-up from a supply ramp and light steps at ss, 0 C and at ff with high passives (the crossing with the lowest high-pass corner, 38.2 Hz), against a bound of 100 ms for OUTI and OUTQ to stay within 1 mV (doc/crossings.md, schematic core). Slowest 53.9 ms after power-up at ss and 54.3 ms after 500 to 20 nA at ff with high passives; all eight runs met the bound. The datasheet will state 100 ms. The trim bench starts from the settled operating point and says so in its deck; it prints drift_before_10cycle_mv.
   * - R17
     - The depth-noise estimate leaves out the photodiode's shot noise and the sampled kT/C terms.
     - low
     - Add both terms to the .noise estimate and print each.
     - noise prints the photodiode's shot noise, the photoreceptor and the OTA at 10 kHz and folded over their whole band by the sampler, the kT/C of C1 and C2, and both totals, as an estimate from .noise. The front end is split into the photoreceptor on its Cin and the OTA on its amplifier load, because .noise finds no operating point with the feedback element in the circuit (doc/failures.md). Depth noise 0.0291, 0.0301 and 0.0294 % at tt, ss and ff with folding, 0.0077 to 0.0080 % without; shot noise 0.0036 %, kT/C about 0.0021 % (`signoff sim signoff/pewphasepixel.toml noise --corner C`). The kT/C term takes C1, C2 and a from the drawn sizes, not from the extraction.
   * - R18
     - ngspice ignores case, so the top's buffered nets phi1i, selq, swap, sample and strobe were its ports, and each input was a latch; the ss magnitude run aborted.
     - high
     - Buffered nets renamed (lo1i, lo1i_n, mux_selq, cmp_strobe and so on).
     - tests/test_case_names.py fails on any two names in the project's netlists that are equal but for case. With the nets renamed the ss magnitude run completes.
   * - R19
     - Well at the output, or gates coupled to the middle node, still rectify once their own networks have settled.
     - high
     - Well and gates follow the middle node at DC as well as AC, the well from a follower, the gates from a level-shifting follower.
     - amp_loop's signal offset, read after the element's bias nodes have settled, at every corner. Read after 40 cycles of DC light and 160 with modulation; the gate node moves 0.021 to 0.041 mV over the last 10 cycles (whole sign-off run). Met at tt and ss, missed at ff (R11).
   * - R20
     - Capacitor-coupled gates held the amplifier at a rail for 5 to 20 ms after a -206 mV step.
     - high
     - Gates follow the middle node only within a clamp of about 150 mV around the replica's level.
     - amp_recovery steps the light both ways at ss, 0 C (the corner with the lowest high-pass corner, 38 Hz) and at tt and ff (`signoff sim ... amp_recovery --corner C`). Recovery to within 1 mV after the 20 to 500 nA step: 22.5 ms at tt, 33.4 ms at ss, 24.5 ms at ff. The whole channel's OUTI and OUTQ recover within 33.1 to 33.5 ms after 20 to 500 nA at ss and at ff with high passives, against the 100 ms bound (make crossings, doc/crossings.md).
   * - R21
     - A smaller C1 against fixed parasitics raises a to about 1/20 and breaks the 60-cycle floor.
     - high
     - C1 stays one 4 x 4 um unit.
     - settling at every corner, on the extracted core. C1's node carries 13.4 fF as drawn, so a is about 1/25 and settling reads 69, 84 and 64 cycles at tt, ss and ff (whole sign-off run, read at cycle 200); the core alone gives 73, 74 and 71 cycles (``signoff run signoff/demod_core.toml``).
   * - R22
     - The model cannot see the extracted core's coupling, so model_agreement fails while magnitude passes.
     - medium
     - The model takes its sampling gain and a from a run of the drawn core.
     - The model bench runs two 50-cycle runs of the drawn core with a sine at vamp (benches/model_core.sp) and fits the sampling gain and a of I and Q from them; at tt it took g = 0.978 and a = 0.039 for I, and model.error_pct read 3.14% (model 51.36 mV against 49.79 mV on the transistors, ``signoff sim signoff/pewphasepixel.toml model --corner tt``). model_agreement at every corner comes from the CI run.
   * - R23
     - At the low rail a following element stays at its saturation current, holding OUT at VSS for about 175 ms after a 25-fold light drop.
     - high
     - The gates are also held no higher than about 50 mV above OUT minus the replica's gate drive.
     - amp_recovery after light decreases of 2 and 25 times. Recovery to within 1 mV after 500 to 20 nA: 32.1 ms at tt, 44.0 ms at ss, 30.5 ms at ff; after 40 to 20 nA: 31.9, 41.8 and 29.4 ms. The whole channel's OUTI and OUTQ recover within 48.3 and 54.3 ms after 500 to 20 nA and 46.3 and 53.2 ms after 40 to 20 nA at ss and at ff with high passives, against the 100 ms bound (make crossings, doc/crossings.md).
   * - R24
     - Equal capacitance to each terminal leaves the middle node at 45% of the output swing, because of its own capacitance to ground.
     - high
     - Capacitance to OUT equals that to the virtual ground plus the middle node's own, in units of at least 2 x 2 um.
     - amp_loop prints mid_swing_pct at every corner (target 50 +/- 1). mid_swing_pct 49.39, 50.81 and 49.49 at tt, ss and ff (whole sign-off run).
   * - R25
     - A larger Cin lowers the PD pole at 20 nA but not at 500 nA and breaks dc_independence.
     - high if chosen
     - Cf of at most two 2 x 2 um units, Cin of 100 units.
     - dc_independence at every corner. Cf is one 2 x 2 um unit (the balance capacitors add about half a unit), Cin 78 units; dc_independence -1.73, -1.79 and -1.64 dB at tt, ss and ff.
   * - R26
     - The replica spreads the corner 3.4 times from tt to ff, so a tt corner near 150 Hz leaves the range.
     - medium
     - A tt corner near 59 Hz or below, or a replica with less spread.
     - amp_loop prints hp_corner_hz at every corner. The corner spreads from 38.4 Hz (ss) to 68.3 Hz (ff), inside 2 to 200 Hz; at the crossings it reads 38.2 to 67.4 Hz (ff with high passives and ss with low passives, make crossings).
   * - R27
     - The recovery runs sat at a faster corner than the slowest, and a 1/1 well follower leaves saturation at ss, 0 C above 0.65 V.
     - medium
     - Recovery runs at ss, 0 C and at the lowest-corner corner; the follower kept in saturation over the middle node's range.
     - amp_recovery at ss, tt and ff; ss has the lowest high-pass corner (38 Hz) and the longest recovery, 44.0 ms. At ss the well follower stays in saturation (100 mV of Vds) for a middle node from 0.23 to 0.99 V (amp_loop follower_low_v and follower_high_v). The recovery runs of make crossings sit at ss and at ff with high passives, the lowest corner. During a 20 to 500 nA step the output goes to the rail and the middle node to 1.54 V at ss (1.96 V at ff with high passives), past the follower's range, so its source device loses its Vds for a while; the channel still recovers in 33.5 ms. Still open: the follower out of saturation during large steps (pending crossings).
   * - R28
     - The sign-off cost at least 4 CPU hours, which a 2-core CI machine cannot finish within 120 minutes.
     - high
     - KLU in every transient deck but noise, settling read at cycle 200, magnitude at 154 cycles, core runs of 170 cycles, a 20 ns step and 10 halvings in the comparator search, the trim clock gated to the trim and its deck at trtol 7, the model's channel run of 241 cycles; the configurations share the cores without oversubscribing them, and .ci/run prints its CPU and wall minutes.
     - .ci/run on a clean clone of 8501027, with the model, logic and flow benches in, printed 174.9 CPU minutes and 26.3 wall minutes on 8 cores, within 180 but not within the 150 aimed at (README, CPU time, with each bench's share). Earlier runs printed 267.8 (7f10252), 255.2 and 228.3 minutes. The cut came from the trim deck, which ngspice had run at trtol 1 because it holds a-devices (135.5 to 71.7 minutes for the 40 samples, decisions and codes unchanged on two samples at ss), from the magnitude bench read 154 cycles after the start and the flip, and from the model bench's channel run of 241 cycles read at the model's own instants; each check is in doc/failures.md. The figure moves with the load of this shared machine: the clean-clone runs of e9abed6 and of 357feb0 (documents only changed) printed 209.3 and 226.8 CPU minutes, with unchanged benches up to 27% slower, so the item is pending again (ci_cpu_time).
   * - R29
     - The trim's reach is centred 6 mV from the offsets it trims, their spread is twice the budget, and the systematic part still builds up through C2 when the trim starts.
     - high
     - The systematic part removed at its source, the common random part cut to about 3.5 mV sigma, a settled start.
     - Partly fixed. The LO complements now come from a third kit inverter, so each sampler's nfet opens before its dummies turn on; before that S2 left 0.13 mV on C2 every cycle (schematic core, doc/failures.md). VSS shields between the drawn LO lines and the held nodes took the wiring's imbalance from 0.29 against 0.13 fF (PHI2I and PHI2IB onto C2 of I) to 0.111 against 0.100 fF, and the build-up through C2 at tt from about 2.6 mV to 0.1 mV over 100 cycles. The trim bench now holds the codes at 16 through its operating point, which d_cosim could not, and the nominal offsets before the trim read -0.86, -0.53 and -1.63 mV at tt, ss and ff with drifts of +0.035, +0.050 and -0.057 mV over the 10 cycles before it (``signoff sim signoff/pewphasepixel.toml trim --corner tt,ss,ff --samples 0 -j 3``). The offset left is mostly the buffer's own, -0.84, -0.75 and -1.00 mV in buffer_loop, from its second-stage driver's current density; a driver at the mirror's density read within 0.06 mV in a copy of the tree, and waits for the core's layout (doc/failures.md). Over the 40 samples at ss (``signoff sim signoff/pewphasepixel.toml trim --corner ss -j 5``) trim_yield reads 1, 1 of 80 searches ends at a rail (sample 38), the worst output after the trim is 1.20 mV (sample 6), and the offsets before it average -0.92 and -1.07 mV with sigmas of 5.67 and 5.88 mV (correlation 0.87, 5.60 mV common and 1.45 mV differential), so the common random part is not yet cut. 34 of the 40 samples still drift by more than 0.05 mV over the 10 cycles before the trim, up to 0.20 mV (sample 19).
   * - R30
     - amp_loop's signal offset moves by several mV with the step and tolerances alone, because the defaults sit above the element's pA and fF scale.
     - high
     - Tolerances below that scale, chosen so that halving the step moves the figure by at most 0.3 mV.
     - Open (signal_offset pending, 1.60, 1.73 and 4.83 mV at tt, ss and ff in the clean-clone run of e9abed6, against 1.61, 2.32 and 4.66 in that of 8501027, when only the open-loop fixture's dummy input changed in the deck). The trim bench showed the same effect: the offsets before the trim moved by up to 0.9 mV between the default tolerances and the comparator's, and at the default tolerances a whole trim sample ended 12 to 19 mV off (doc/failures.md). A first step and tolerance study of the 500 nA case at ff (copies of that run's ff folder) read -4.66 and -4.04 mV at the defaults with 1 and 0.5 us steps, -3.67 and -3.91 mV at reltol 1e-4, and -4.10 and -3.57 mV with abstol 1e-14 and chgtol 1e-17 as well, while the proposed set aborted on the open-loop fixture that the transients still carry; no setting is converged yet, and all miss 3 mV (doc/failures.md).
   * - R31
     - The failure note blamed the coupling between the C2 nodes of I and Q, which cannot draw a kick from vamp.
     - medium
     - The note corrected; the element's changes judged on the converged bench of R30.
     - The failure note "Signal offset with the drawn core" now gives the C1 node and the element's own terms as the causes and says why the C2-to-C2 coupling cannot draw a kick. The element is unchanged, so the row stays open with R30 (signal_offset 2.23, 1.45 and 5.02 mV at tt, ss and ff in the clean-clone run of 7f10252).
   * - R32
     - The trim bench decided at ngspice's default tolerances while the comparator needs tight ones, and codes_match was held by no row.
     - medium
     - Two samples run once at the comparator bench's tolerances; the decisions moved, so the trim bench carries reltol 1e-4, which alone reproduced them. Project rows codes_match_i and codes_match_q.
     - 1 of 20 decisions moved in sample 1 and 6 in sample 2, the held codes in neither; reltol 1e-4 reproduced 39 of the 40 decisions and all four codes (doc/failures.md). codes_match_i and codes_match_q read 1 in all 40 samples at ss.
   * - R33
     - trim_sar's start synchroniser reset to 0, so a TRIM_START high through reset started a trim.
     - medium
     - The synchroniser resets to ones; the datasheet will state three TRIM_CLK cycles with TRIM_START low after reset and before each rising edge.
     - One Icarus run of trim_sar (a throwaway testbench, not kept): TRIM_START high through reset gave no strobe, a start raised before the first clock after reset gave none, and starts one and three clocks after reset each gave 20 strobes; the old logic gave 20 strobes in all four cases. The trim_logic bench keeps six start cases, among them TRIM_START held high through reset (no trim), raised in the first clock after reset (no trim) and in the third (a full trim of 20 strobes); it printed failures = 0 (``signoff sim signoff/pewphasepixel.toml trim_logic``).
   * - R34
     - The trim bench's output bridge drove an unknown bit to 0 V, so it read as a clean 0.
     - medium
     - out_undef at mid-supply; every readback counts bits within 0.2 VDD of mid-supply, and the trim reader fails on any.
     - The trim bench prints unknown_bits, 0 in all 40 samples at ss; tests/test_readings.py fails a run with an unknown bit or without the count. Note that d_cosim starts the logic's outputs at 0, not unknown, until they first change.
   * - R35
     - A yield-only logic bench lets a one-LSB logic slip through.
     - medium
     - The logic bench compares each code exactly with a floor-search reference.
     - trim_logic compares every held code exactly with a floor-search reference, noise off, over 6 cases worked out by hand and 1000 seeded trials, and counts the yield with noise on apart; failures = 0. With the +1 of the half-up average dropped (tests/faults/trim_logic_half_up.patch) it printed failures = 882 while both yields stayed at 1.0000 and 0.9525, and that fault is a [[fault]] of the channel's configuration.
   * - R36
     - The comparator's output latch had no reset and started metastable, drawing up to 134 uA.
     - low
     - A nand3_1 in the latch with RST_N from the top's TRIM_RST_N; the idle benches and the trim bench hold the reset through the operating point and have no .ic.
     - supply prints cmp_level_v, within 40 nV of VSS at tt, ss and ff (project row comparator_reset), and idd_ua 11.47 uA at tt with no .ic (``signoff sim signoff/pewphasepixel.toml supply --corner C``). A copy of the tt deck started with OUT high had CMP at VSS by 1.4 us with the reset and at VDD without it.
   * - R37
     - After a small light change the outputs settle about 2 mV away from their level before it.
     - high
     - Find whether the element's pA nodes, a light-level dependence or a numerical charge error sets it, and mend it at its source.
     - Open. The recovery runs of make crossings now print each output's shift from its level before a light step and its drift before the step. With DC light on the extracted core, light steps at ss of 5% both ways and of 2 and 25 times shifted OUTI and OUTQ by at most 0.15 mV against 0.5 mV, from starts that moved at most 0.02 mV. At ff with high passives the outputs were still drifting when each run ended, so the shifts there (up to 0.46 mV) cannot be judged, and the failing case, a step with the modulation running, is not yet run (doc/crossings.md, pending crossings).
   * - D1
     - amp_loop read the margin through a second loop, its dummy network sharing IN_OPEN; documents called a lower-bound noise estimate met and omitted the trim's temperature.
     - medium
     - Dummy's own input; documents restated.
     - amplifier_phase_margin 83.5, 82.6, 82.5 deg (CI, e9abed6); depth_noise pending.
