# Crossings and recovery

The locked corners pair slow transistors with a cold, low supply and high passives, and fast
transistors with a hot, high supply and low passives. The specification's ranges (1.62 to 1.98 V,
0 to 70 C) and the spread of the resistors and MIM capacitors can also meet the other way round, so
we run each block's shortest bench at four crossings beside the ss corner. We also run the whole
channel through a power-up and through light steps with the real feedback element, because every
other bench starts from a settled operating point and cannot show how long the channel takes to
recover.

The figures below come from the tree at commit 3df3cfa (the block runs started on its parent
00e3cfb, whose block benches are the same), with the drawn core's extraction in
every channel bench (the core in amp_loop, supply and recovery), the LO complements taken from a
third inverter and the comparator's output latch started resolved. The block benches that do not
include the core (ota, buffer_loop, offset_dac, startup, comparator) simulate the same netlists as
before. signoff's row lines say "on the schematic", but each channel run's cells.spice holds
demod_core as extracted by Magic.

scripts/crossings.sh (the recipe of `make crossings`) writes its configuration to
build/cx/crossings.toml, runs the block benches and then the recovery cases, at most CORES ngspice
runs at a time (four unless set), and keeps each run's printout in build/cx/logs/ and each run
folder in build/signoff/cx_NAME/. `scripts/crossings.sh blocks` or `scripts/crossings.sh recovery`
runs one part. The target stays outside CI because of its length (see Run time below).

## Bounds

The datasheet states a wait of 100 ms after a light change and 100 ms after the supply is up before
TRIM_START and before readings are valid. A run passes when OUTI and OUTQ are back, and stay, within
1 mV of their final value no later than 100 ms after the step or after VDD reaches its value. A
result over 100 ms is recorded as a miss.

A trim made at one light level must also hold at the next, so after a light step each output's final
value must lie within 0.5 mV of its level before the step. A shift above 0.5 mV is recorded as a miss.

## Crossings

The locked corners tie res and cap to the process, and `--at` can set only vdd, temp and
parameters. The two crossings with mixed passives are therefore corners of their own, defined in
build/cx/crossings.toml, which includes everything of signoff/pewphasepixel.toml and adds the two
corners and the recovery bench.

| Crossing | Process | VDD | Temp | Res, cap | Command |
|---|---|---|---|---|---|
| ss | ss | 1.62 V | 0 C | high | `signoff sim build/cx/crossings.toml BENCHES --samples 0 -j 1 --corner ss --out build/signoff/cx_ss` |
| ss_198 | ss | 1.98 V | 0 C | high | `signoff sim build/cx/crossings.toml BENCHES --samples 0 -j 1 --corner ss --at vdd=1.98 --out build/signoff/cx_ss_198` |
| ff_162 | ff | 1.62 V | 70 C | low | `signoff sim build/cx/crossings.toml BENCHES --samples 0 -j 1 --corner ff --at vdd=1.62 --out build/signoff/cx_ff_162` |
| ss_lowpass | ss | 1.62 V | 0 C | low | `signoff sim build/cx/crossings.toml BENCHES --samples 0 -j 1 --corner ss_lowpass --out build/signoff/cx_ss_lowpass` |
| ff_highpass | ff | 1.98 V | 70 C | high | `signoff sim build/cx/crossings.toml BENCHES --samples 0 -j 1 --corner ff_highpass --out build/signoff/cx_ff_highpass` |

BENCHES stands for `amp_loop ota buffer_loop offset_dac startup comparator supply`. The runs are
nominal (`--samples 0`), so the comparator and the DAC run without mismatch. The comparator_offset
sigma and dac_monotonic over mismatch are judged by the sign-off run, not here.

## Block results

Each column is one command of the table above. A headroom figure is the worst Vds minus Vdsat of the
bench's devices and must stay above zero. The follower range is the span of the feedback element's
middle node over which its well follower and the follower's sources keep 100 mV of Vds.

| Figure | Row or target | ss | ss_198 | ff_162 | ss_lowpass | ff_highpass |
|---|---|---|---|---|---|---|
| ota.gain_db | ota_gain, at least 60 | 68.87 | 69.45 | 69.48 | 68.64 | 69.73 |
| ota.headroom_worst_mv | above 0 | 55.9 | 69.7 | 84.1 | 41.7 | 112.6 |
| amp_loop.gain_db (closed loop) | about 34 | 33.95 | 33.96 | 33.81 | 33.91 | 33.89 |
| amp_loop.pm_deg | amplifier_phase_margin, at least 50 | 107.5 | 109.8 | 101.3 | 97.8 | 109.3 |
| amp_loop.hp_corner_hz | highpass_corner, 2 to 200 | 38.44 | 40.47 | 65.75 | 67.41 | 38.16 |
| amp_loop.dc_offset_mv | within 5 | -0.04 | 0.06 | 0.22 | -0.05 | 0.64 |
| amp_loop.signal_offset_20n_mv | | 0.62 | -0.10 | -2.10 | -0.33 | -1.44 |
| amp_loop.signal_offset_500n_mv | | -2.32 | -1.35 | -6.04 | -2.89 | -3.43 |
| amp_loop.signal_offset_mv | signal_offset, at most 3 | 2.32 | 1.35 | **6.04** | 2.89 | **3.43** |
| amp_loop.mid_swing_pct | 49 to 51 | 50.81 | 50.84 | 49.49 | 49.70 | 50.64 |
| follower range (V) | covers the middle node | 0.23 to 0.99 | 0.23 to 1.35 | 0.46 to 1.29 | 0.24 to 0.98 | 0.45 to 1.66 |
| buffer_loop.pm_deg | buffer_phase_margin, at least 50 | 74.8 | 75.2 | 68.0 | 68.3 | 75.0 |
| buffer_loop.headroom_worst_mv | above 0 | 186 | 454 | 379 | 161 | 384 |
| startup.startup_us | bias_startup, at most 50 | 1.87 | 1.92 | 0 | 1.07 | 1.22 |
| startup.headroom_worst_mv | above 0 | 46.0 | 60.0 | 56.2 | 34.3 | 85.1 |
| offset_dac.monotonic | 1 | 1 | 1 | 1 | 1 | 1 |
| offset_dac.step_min_mv | above 0 | 0.945 | 0.948 | 0.929 | 0.930 | 0.932 |
| offset_dac.lsb_mv | about 1 | 0.961 | 0.964 | 0.942 | 0.945 | 0.945 |
| comparator.correct_decisions | 2 | 2 | 2 | 2 | 2 | 2 |
| comparator.edge_hits | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator.decision_ns | | 110 | 58 | 106 | 110 | 64 |
| supply.idd_ua | supply_current, at most 30 (typical only) | 9.51 | 9.91 | 14.16 | 12.79 | 10.93 |
| supply.cmp_level_v | comparator_reset, within 0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

Against the schematic run of commit b7b6841 only three figures moved. signal_offset rose by 0.56 mV
at ss (1.76 to 2.32), 0.16 mV at ss_198 (1.19 to 1.35) and 0.55 mV at ff_162 (5.49 to 6.04), and
fell by 0.10 mV at ss_lowpass (2.99 to 2.89) and 0.03 mV at ff_highpass (3.46 to 3.43). The
amplifier's phase margin moved by 0.1 to 0.2 degrees. The supply current at the two fast crossings
fell from 33.7 to 14.16 uA and from 134.4 to 10.93 uA, because the comparator's latch now starts
resolved (Failures), and moved by at most 0.01 uA elsewhere. Every other figure agrees to the digits
shown, and the lowest high-pass corner moved from 38.17 to 38.16 Hz in the last digit.

Every block works at every crossing, and ota_gain, both phase margins, bias_startup, the DAC's
monotonic steps, the high-pass range and the supply current hold with margin. The misses are
signal_offset at ff_162 and ff_highpass, both in the 500 nA case. The startup figure of 0 at ff_162
means the reference current was within 5% of its final value before VDD reached 90%.

The lowest high-pass corner is 38.16 Hz at ff_highpass, just below the ss corner's 38.44 Hz, and the
highest is 67.41 Hz at ss_lowpass, well inside the 2 to 200 Hz range. The passives move the corner
more than the transistors do. High res lowers the bias current that the element's replica copies
(bias_unit_ua of 0.36 uA at ss against 0.49 uA at ss_lowpass) and high MIM capacitance adds to Cf,
so both crossings with high passives sit near 38 Hz and both with low passives near 66 Hz. At the
other two locked corners the same bench read 48.07 Hz at tt and 68.34 Hz at ff in earlier runs with
the extracted core (`signoff sim build/cx/crossings.toml amp_loop --samples 0 -j 1 --corner tt --out
build/signoff/cx_amp_loop_tt`, and `--corner ff` with `cx_amp_loop_ff`), which were not repeated. The
corner comes from the amplifier's own ac run, which does not include the core.

## Recovery

benches/recovery.sp runs the whole channel from benches/channel.inc with the trim idle, the LO
running, DC light only and 2 pF on OUTI and OUTQ. A `.param` chooses each case:

- Power-up (`powerup=1`). VDD ramps from 0 to its corner value in 100 us, the operating point is
  skipped (`uic`), and the amplifier starts wherever the ramp leaves it. The light is 20 nA. Only
  VDD ramps. VREF, the LO phases and the trim inputs come from the fixture's sources at their full
  levels from the start, and they drive only gates.
- Light steps (`ilight`, `istep`). The channel starts from its operating point with the LO phases
  held high, runs 10 ms (100 LO cycles), and the photocurrent then steps in 1 us. The cases are
  20 to 500 nA and back (a decrease of 25 times), 40 to 20 nA (a decrease of 2 times), and 20 to
  19 nA and 20 to 21 nA (5% either way).

Each run lasts 120 ms after the step or the ramp. The final value of each output is its mean over
the last 1 ms, and the drift is that mean against the mean of the 1 ms that ends 10 ms earlier. The
recovery time is the last time point, after the step or the ramp, at which OUTI or OUTQ is more than
1 mV away from its final value. Every time point counts, not one reading a cycle. A run prints a
recovery time only if both outputs were inside the band before the drift window began (109 ms after
the step) and drifted less than 0.1 mV over it, and otherwise it prints that it failed.

For a light step the bench also prints each output's shift, its final value minus its mean over
the 1 ms before the step (shift_i_mv, shift_q_mv, and the larger magnitude as shift_mv), and the
start drift, the mean over the last LO cycle before the step minus the mean over the cycle ten
cycles earlier (start_drift_i_mv, start_drift_q_mv). A shift is only meaningful when the start drift
is small beside it, because an output that is still moving before the step carries that movement
into the shift.

The runs are at ss, the slowest of the locked corners in the amplifier's own recovery bench, and at
ff_highpass, where amp_loop prints the lowest high-pass corner. Each run is `signoff sim
build/cx/crossings.toml recovery --samples 0 -j 1` followed by the settings in the table and `--out
build/signoff/cx_rec_CROSSING_CASE` (for example `--corner ss --at ilight=20n --at istep=500n --out
build/signoff/cx_rec_ss_20n_500n`). Times are from the step, or from the end of the supply ramp.

| Case | Settings | OUTI, OUTQ (ms) | Drift I, Q (mV) | Shift I, Q (mV) | Start drift I, Q (mV) | Middle node (V) | Result |
|---|---|---|---|---|---|---|---|
| Power-up, ss | `--corner ss --at powerup=1` | 53.26, 53.38 | 0.000, 0.000 | - | - | 0.56 to 0.94 | pass |
| 20 to 500 nA, ss | `--corner ss --at ilight=20n --at istep=500n` | 33.26, 33.55 | 0.018, 0.013 | -0.08, -0.06 | 0.009, 0.016 | 0.59 to 1.54 | pass, shift met |
| 500 to 20 nA, ss | `--corner ss --at ilight=500n --at istep=20n` | 48.06, 48.28 | 0.018, 0.013 | 0.10, 0.12 | 0.000, 0.007 | 0.32 to 0.81 | pass, shift met |
| 40 to 20 nA, ss | `--corner ss --at ilight=40n --at istep=20n` | 45.96, 46.18 | 0.018, 0.013 | 0.02, 0.04 | 0.011, 0.019 | 0.34 to 0.65 | pass, shift met |
| 20 to 19 nA, ss | `--corner ss --at ilight=20n --at istep=19n` | 30.66, 30.98 | 0.019, 0.013 | 0.02, 0.04 | 0.009, 0.016 | 0.51 to 0.60 | pass, shift met |
| 20 to 21 nA, ss | `--corner ss --at ilight=20n --at istep=21n` | 27.15, 27.18 | 0.022, 0.009 | 0.13, 0.15 | 0.009, 0.016 | 0.60 to 0.71 | pass, shift met |
| Power-up, ff_highpass | `--corner ff_highpass --at powerup=1` | 30.48, 29.90 | 0.000, 0.000 | - | - | 0.60 to 1.90 | pass |
| 20 to 500 nA, ff_highpass | `--corner ff_highpass --at ilight=20n --at istep=500n` | failed | 0.628, 0.156 | 0.28, -0.44 | 0.192, 0.271 | 0.59 to 1.96 | **failed**, not settled, shift not readable |
| 500 to 20 nA, ff_highpass | `--corner ff_highpass --at ilight=500n --at istep=20n` | failed | 0.626, 0.166 | 0.28, -0.46 | 0.192, 0.271 | 0.38 to 0.85 | **failed**, not settled, shift not readable |
| 40 to 20 nA, ff_highpass | `--corner ff_highpass --at ilight=40n --at istep=20n` | failed | 0.624, 0.168 | 0.28, -0.46 | 0.193, 0.266 | 0.39 to 0.65 | **failed**, not settled, shift not readable |
| 20 to 19 nA, ff_highpass | `--corner ff_highpass --at ilight=20n --at istep=19n` | failed | 0.625, 0.172 | 0.28, -0.46 | 0.192, 0.271 | 0.49 to 0.60 | **failed**, not settled, shift not readable |
| 20 to 21 nA, ff_highpass | `--corner ff_highpass --at ilight=20n --at istep=21n` | failed | 0.624, 0.169 | 0.28, -0.46 | 0.192, 0.271 | 0.60 to 0.73 | **failed**, not settled, shift not readable |

At ss every case recovers within the bound and every light step ends within 0.5 mV of where it
started. The slowest recovery is the power-up (53.4 ms), then the drop from 500 to 20 nA
(48.3 ms). The largest shift is 0.15 mV (OUTQ after the 5% increase), against start drifts of at
most 0.02 mV, so these shifts are real but a third of the bound or less. Both outputs end within
0.42 mV of VREF in every ss case.

At ff_highpass only the power-up could be read (30.5 ms). Every light-step run there printed that it
failed, because OUTI still moved by 0.62 to 0.63 mV and OUTQ by 0.16 to 0.17 mV over the last 10 ms.
The five runs end at the same values to within 0.02 mV (OUTI 1.81 to 1.82 mV and OUTQ 2.59 to
2.61 mV below VREF), whatever the step, and in all five both outputs were already rising by 0.19 to
0.27 mV over the 10 cycles before the step. The drift therefore comes from the start at the
operating point and not from the light step, and the printed shifts of 0.28 and -0.46 mV cannot be
judged against 0.5 mV (Failures).

Against the schematic run of commit b7b6841, the readable times moved by less than 0.5 ms at ss
(power-up 53.86 to 53.38 ms, 20 to 500 nA 33.49 to 33.55 ms, 500 to 20 nA 48.30 to 48.28 ms, 40 to
20 nA 46.26 to 46.18 ms) and the power-up at ff_highpass went from 32.26 to 30.48 ms. The schematic
light steps at ff_highpass recovered in 33.1 to 54.3 ms, and none can be compared now.

The shift of design review R37 (2.2 and 1.7 mV after a 5% decrease at tt, with the modulation
running) does not appear at ss with DC light, where the same step shifts the outputs by 0.02 and
0.04 mV. These runs use DC light only, as the trim does, and neither tt nor the modulation was run.

## Run time

`CORES=3 make crossings` was run in its two parts on an 8-core machine shared with other work, three
ngspice runs at a time: `CORES=3 bash scripts/crossings.sh blocks` took 17.5 wall minutes and 41.6
CPU minutes, and `CORES=3 bash scripts/crossings.sh recovery` took 87.6 wall minutes and 260.3 CPU
minutes (/usr/bin/time, user plus system), so 105 wall minutes and 302 CPU minutes in all. A
recovery run takes 17 to 25 minutes. The blocks part printed every result but then stopped with exit
status 127 in its closing summary, because the script was edited while it ran. The recovery part
exited 0. Note that a run which prints that its recovery failed still exits 0, so the failures
above are read from the printouts and not from the exit status.

## Failures

**Outputs still moving at ff_highpass after an operating-point start.** Every light-step run at
ff_highpass failed to settle in 130 ms, so neither its recovery time nor its shift can be read. In
the 20 to 21 nA run both outputs sat about 2.1 mV below VREF just before the step and rose by 0.19
(OUTI) and 0.27 mV (OUTQ) over those 10 cycles. After the step both came to 2.44 mV below VREF at
119 to 120 ms, and over the next 10 ms OUTI rose by 0.62 mV while OUTQ fell by 0.17 mV. The other
four step runs follow the same course to within 0.02 mV at the end, and the power-up run at the same
corner ended flat at 2.52 and 2.51 mV below VREF. Because the two outputs moved apart, something in
the core, not the amplifier's DC output, is still moving. At ss the same start gives drifts below
0.02 mV. We have not found the node. On the schematic run of b7b6841 the same cases drifted by
0.004 mV or less, and the earlier 70 ms runs on the extraction (before the LO complement change)
drifted by 0.09 to 0.11 mV. A longer run with no step (`signoff sim build/cx/crossings.toml recovery
--samples 0 -j 1 --corner ff_highpass --at ilight=20n --at istep=20n --at trun=300m --out
build/signoff/cx_rec_ff_highpass_long`) would show whether the outputs settle at all, and was not
made.

**Signal offset at the fast crossings.** amp_loop's signal_offset_mv is 6.04 mV at ff_162 and
3.43 mV at ff_highpass, both in the 500 nA case, against 3 mV. The locked ff corner misses this row
too (on the pending list), and the crossings show that the fast transistors at 70 C set the miss at
either supply and with either passives. ss_lowpass reads 2.89 mV, close to the limit. The drawn core
raised the figure by about 0.55 mV at ss and ff_162 against the schematic run. We have not looked for
a separate cause at the crossings.

**Supply current at the fast crossings, on the schematic run.** supply.idd_ua read 33.7 uA at
ff_162 and 134.4 uA at ff_highpass on the tree of b7b6841, because the comparator's NAND output latch
came out of the operating point balanced and the inverters after it conducted for the whole run
(Design failures, supply current set by a metastable latch). The latch now starts resolved, and the
table's 14.16 and 10.93 uA are the run with that fix.

**Well follower outside its range during a step.** At ss, 1.62 V amp_loop puts the follower range at
0.23 to 0.99 V (design review, R1 and R27). In normal operation the middle node sits at VREF with
half the output swing, a few tens of millivolts, well inside it. During the large steps it leaves
that range. A step from 20 to 500 nA drives OUT to VDD and the middle node to 1.54 V at ss (1.96 V
at ff_highpass), where the follower's current sources lose their Vds (source_vds_min_mv of -3.1 mV
at ss and -0.4 mV at ff_highpass), so the well stops following the middle node until OUT comes back.
The power-up at ff_highpass does the same (middle node at 1.90 V, -0.2 mV). In the decreases the
follower itself drops to 43 mV of Vds at ff_highpass (500 to 20 nA) and 54 mV (40 to 20 nA), and to
175 mV at ss. At ss the recovery times include all of this and still meet the bound, so we record it
as a headroom miss during large steps only. In the 5% steps every device keeps more than 100 mV
(143 mV at least), and over the middle node's range in normal operation the rule of R27 holds at
every crossing.
