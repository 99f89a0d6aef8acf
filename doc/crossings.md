# Crossings and recovery

The locked corners pair slow transistors with a cold, low supply and high passives, and fast
transistors with a hot, high supply and low passives. The specification's ranges (1.62 to 1.98 V,
0 to 70 C) and the spread of the resistors and MIM capacitors can also meet the other way round, so
we run each block's shortest bench at four crossings beside the ss corner. We also run the whole
channel through a power-up and through light steps with the real feedback element, because every
other bench starts from a settled operating point and cannot show how long the channel takes to
recover.

The block and recovery figures below come from the schematic netlists (build/xschem and spice/,
with the core's estimated wire loads), on the tree at commit b7b6841, before the core was drawn.
Since then the channel benches simulate the core's extraction and start the comparator's output
latch resolved. Figures made on that later tree say so where they appear.

scripts/crossings.sh (the recipe of `make crossings`) writes its configuration to
build/cx/crossings.toml, runs the block benches and then the recovery cases, at most four ngspice
runs at a time (CORES), and keeps each run's printout in build/cx/logs/ and each run folder in
build/signoff/cx_NAME/. `scripts/crossings.sh blocks` or `scripts/crossings.sh recovery` runs one
part. On four cores the blocks took about 10 minutes and the eight recovery runs about 50 minutes
with the schematic core. The extracted core makes the channel runs slower (amp_loop about twice as
long), so the target stays outside CI.

## Recovery bound

We propose a wait of 100 ms after a light change and 100 ms after the supply is up, which the
datasheet will state as the minimum wait before TRIM_START and before readings are valid. A run
passes when OUTI and OUTQ are back, and stay, within 1 mV of their final value no later than 100 ms
after the step or after VDD reaches its value. A result over 100 ms is recorded as a miss.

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

Each column is one command of the table above, on the schematic. A headroom figure is the worst
Vds minus Vdsat of the bench's devices and must stay above zero. The follower range is the span of
the feedback element's middle node over which its well follower and the follower's sources keep
100 mV of Vds.

| Figure | Row or target | ss | ss_198 | ff_162 | ss_lowpass | ff_highpass |
|---|---|---|---|---|---|---|
| ota.gain_db | ota_gain, at least 60 | 68.87 | 69.45 | 69.48 | 68.64 | 69.73 |
| ota.headroom_worst_mv | above 0 | 55.9 | 69.7 | 84.1 | 41.7 | 112.6 |
| amp_loop.gain_db (closed loop) | about 34 | 33.95 | 33.96 | 33.81 | 33.91 | 33.89 |
| amp_loop.pm_deg | amplifier_phase_margin, at least 50 | 107.3 | 109.8 | 101.1 | 97.6 | 109.2 |
| amp_loop.hp_corner_hz | 2 to 200 | 38.44 | 40.47 | 65.75 | 67.41 | 38.17 |
| amp_loop.dc_offset_mv | within 5 | -0.04 | 0.06 | 0.22 | -0.05 | 0.64 |
| amp_loop.signal_offset_mv | signal_offset, at most 3 | 1.76 | 1.19 | **5.49** | 2.99 | **3.46** |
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
| supply.idd_ua | supply_current, at most 30 (typical only) | 9.50 | 9.90 | **33.7** | 12.8 | **134.4** |
| supply.idd_ua, later tree | supply_current, at most 30 (typical only) | 9.51 | 9.91 | 14.16 | 12.79 | 10.93 |

The second supply line is from the later tree, with the extracted core and the latch started
resolved (`signoff sim build/cx/crossings.toml supply --samples 0 -j 1 --corner C [--at vdd=V]
--out build/signoff/cx_supply2_NAME`). The same command at tt reads 11.47 uA.

Every block works at every crossing, and ota_gain, both phase margins, bias_startup, the DAC's
monotonic steps and the high-pass range hold with margin. The misses are signal_offset at ff_162 and
ff_highpass, and the supply current at the two fast crossings on the earlier tree, which was a bench
effect explained under Failures. The startup figure of 0 at ff_162 means the reference current was
within 5% of its final value before VDD reached 90%.

The lowest high-pass corner is 38.17 Hz at ff_highpass, just below the ss corner's 38.44 Hz, and the
highest is 67.41 Hz at ss_lowpass, well inside the 2 to 200 Hz range. The passives move the corner
more than the transistors do. High res lowers the bias current that the element's replica copies
(bias_unit_ua of 0.36 uA at ss against 0.49 uA at ss_lowpass) and high MIM capacitance adds to Cf,
so both crossings with high passives sit near 38 Hz and both with low passives near 66 Hz. At the
other two locked corners the same bench reads 48.07 Hz at tt and 68.34 Hz at ff (`signoff sim
build/cx/crossings.toml amp_loop --samples 0 -j 1 --corner tt --out build/signoff/cx_amp_loop_tt`,
and `--corner ff` with `cx_amp_loop_ff`). These two runs are on the later tree, but the corner comes
from the amplifier's own ac run, which does not include the core.

## Recovery

benches/recovery.sp runs the whole channel from benches/channel.inc with the trim idle, the LO
running, DC light only and 2 pF on OUTI and OUTQ. A `.param` chooses each case:

- Power-up (`powerup=1`). VDD ramps from 0 to its corner value in 100 us, the operating point is
  skipped (`uic`), and the amplifier starts wherever the ramp leaves it. The light is 20 nA. Only
  VDD ramps. VREF, the LO phases and the trim inputs come from the fixture's sources at their full
  levels from the start, and they drive only gates.
- Light steps (`ilight`, `istep`). The channel starts from its operating point with the LO phases
  held high, runs 10 ms (100 LO cycles), and the photocurrent then steps in 1 us. The cases are
  20 to 500 nA, 500 to 20 nA (a decrease of 25 times) and 40 to 20 nA (a decrease of 2 times).

Each run lasts 120 ms after the step or the ramp. The final value of each output is its mean over
the last 1 ms, and the drift is that mean against the mean of the 1 ms that ends 10 ms earlier. The
recovery time is the last time point, after the step or the ramp, at which OUTI or OUTQ is more than
1 mV away from its final value. Every time point counts, not one reading a cycle. A run prints a
recovery time only if both outputs were inside the band before the drift window began (109 ms after
the step) and drifted less than 0.1 mV over it, and otherwise it prints that it failed. The runs are
at ss, the slowest of the locked corners in the amplifier's own recovery bench, and at ff_highpass,
where amp_loop prints the lowest high-pass corner.

Each run is `signoff sim build/cx/crossings.toml recovery --samples 0 -j 1` followed by the
settings in the table and `--out build/signoff/cx_rec_CROSSING_CASE` (for example
`--corner ss --at ilight=20n --at istep=500n --out build/signoff/cx_rec_ss_20n_500n`). Times are
from the step, or from the end of the supply ramp, on the schematic.

| Case | Settings | OUTI (ms) | OUTQ (ms) | Drift I, Q (mV) | Middle node (V) | Result |
|---|---|---|---|---|---|---|
| Power-up, ss | `--corner ss --at powerup=1` | 53.86 | 53.80 | 0.000, 0.000 | 0.56 to 0.93 | pass |
| 20 to 500 nA, ss | `--corner ss --at ilight=20n --at istep=500n` | 33.48 | 33.49 | 0.023, 0.024 | 0.59 to 1.54 | pass |
| 500 to 20 nA, ss | `--corner ss --at ilight=500n --at istep=20n` | 48.28 | 48.30 | 0.024, 0.024 | 0.32 to 0.82 | pass |
| 40 to 20 nA, ss | `--corner ss --at ilight=40n --at istep=20n` | 46.26 | 46.21 | 0.024, 0.024 | 0.34 to 0.66 | pass |
| Power-up, ff_highpass | `--corner ff_highpass --at powerup=1` | 32.26 | 32.18 | 0.000, 0.000 | 0.60 to 1.90 | pass |
| 20 to 500 nA, ff_highpass | `--corner ff_highpass --at ilight=20n --at istep=500n` | 33.06 | 33.08 | 0.003, 0.003 | 0.60 to 1.96 | pass |
| 500 to 20 nA, ff_highpass | `--corner ff_highpass --at ilight=500n --at istep=20n` | 54.26 | 54.18 | 0.004, 0.004 | 0.38 to 0.85 | pass |
| 40 to 20 nA, ff_highpass | `--corner ff_highpass --at ilight=40n --at istep=20n` | 53.16 | 53.18 | 0.004, 0.004 | 0.39 to 0.65 | pass |

Every case recovers within the bound. The slowest light step is the decrease from 500 to 20 nA
at ff_highpass (54.3 ms), and the slowest power-up is at ss (53.9 ms), so the proposed 100 ms waits
leave close to half of the bound in reserve. The decreases are slower than the increase because
OUT goes low and the middle node follows the virtual ground, which moves only by the light step
(design review, R23). The two outputs recover within 0.1 ms of each other because both samplers see
the same amplifier output. After recovery OUTI sits 2.9 mV above VREF at ss and 0.2 mV below it at
ff_highpass with the codes at 16, which is the untrimmed offset the trim removes. The amplifier
alone (`signoff sim signoff/pewphasepixel.toml amp_recovery --corner ss`) took up to 44 ms at ss,
so the samplers and buffers add only a few milliseconds.

Two runs on the later tree with the extracted core were shortened to 70 ms after the step or the
ramp (`--at trun=70m`, with `--out build/signoff/cx_rec_ext_ss_powerup` and
`build/signoff/cx_rec_ext_ff_highpass_500n_20n`). Both printed that they failed, because the outputs
still drifted 0.09 to 0.11 mV over their last 10 ms, so 70 ms is too short to show a settled value
on the extraction. After the 500 to 20 nA step at ff_highpass OUTI ended 5.5 mV above VREF on the
extraction, against 0.2 mV below it on the schematic. The full 120 ms runs on the extracted core are
still to be made.

## Failures

**Signal offset at the fast crossings.** amp_loop's signal_offset_mv is 5.49 mV at ff_162 (the
500 nA case) and 3.46 mV at ff_highpass (the 20 nA case), against 3 mV. The locked ff corner already
misses this row (4.20 mV, on the pending list), and the crossings show that the fast transistors at
70 C set the miss at either supply and with either passives. ss_lowpass reads 2.99 mV, on the limit.
We have not looked for a separate cause. Both figures lie inside the scatter of 2.75 to 6.58 mV that
the ff corner shows with other step sizes and tolerances (Design failures). On the later tree, with
the extracted core, the same bench reads 3.17 mV at tt and 6.65 mV at ff (both in the 500 nA case,
from the cx_amp_loop_tt and cx_amp_loop_ff runs above), against 1.78 and 4.20 mV on the schematic in
the whole sign-off run (`signoff run signoff/pewphasepixel.toml`). The drawn core adds to the
offset, so the crossings' signal_offset figures must be taken again on the extraction, which we have
not done.

**Supply current at the fast crossings.** On the earlier tree supply.idd_ua read 33.7 uA at
ff_162 and 134.4 uA at ff_highpass, against 9.5 to 12.8 uA at the slow crossings. A split of the
supply by block, from a copy of the ff_highpass run's deck with a sense source in front of each
block (build/cx/diag_supply/diag.sp, run with `ngspice -b diag.sp` in that folder), put 63 uA in the
comparator and 61 uA in its two output inverters. The comparator's NAND output latch came out of the
operating point balanced (CMP at 1.49 V), and with the trim idle no strobe ever resolved it, so the
inverters after it conducted for the whole run. With the latch started low (`.ic v(xdut.cmpout)=0`,
diag_ic.sp in build/cx/diag_supply, build/cx/diag_supply_ff_162 and build/cx/diag_supply_tt) the
same decks read 10.9 uA at ff_highpass, 14.2 uA at ff_162 and 11.5 uA at tt, where the bench had
read 14.86 uA (`signoff sim build/cx/crossings.toml supply --samples 0 -j 1 --corner tt --out
build/signoff/cx_supply_tt`). benches/trim_idle.inc now starts the latch resolved, and the later
tree's figures in the table agree with these to 0.05 uA. The light-step runs on the earlier tree
carry the same latch, which draws its current from the ideal VDD and leaves OUTI and OUTQ alone.

**Well follower outside its range during a step.** At ss, 1.62 V amp_loop puts the follower range at
0.23 to 0.99 V (design review, R1 and R27). In normal operation the middle node sits at VREF with
half the output swing, a few tens of millivolts, well inside it. During the light steps it leaves
that range. A step from 20 to 500 nA drives OUT to VDD and the middle node to 1.54 V at ss (1.96 V
at ff_highpass), where the follower's current sources lose their Vds (source_vds_min_mv of -3.6 mV
at ss and 0.7 mV at ff_highpass), so the well stops following the middle node until OUT comes back.
In the decreases the follower itself drops to 44 mV of Vds at ff_highpass (500 to 20 nA) and 176 mV
at ss. The recovery times above include all of this and still meet the bound, so we record it as a
headroom miss during steps only. Over the middle node's range in normal operation the rule of R27
holds at every crossing.