# Design failures

Each entry is a failure met while designing the channel, with its cause and the fix.

## OTA gain fell to 68.6 dB with one bias unit a branch
The n sink's Vds from VCN sat near saturation, so its output conductance set the gain. Two cascode units
a branch lower the cascodes' Vgs and give the sinks and the top mirror more Vds, for about 70.5 dB.

## Longer OTA sinks put the top mirror in triode
At the same VBN an L=4 sink carries more than its W/L predicts against the L=2 unit, so the top mirror
lost 60 to 76 mV of margin and the gain fell to 58 dB at ss. The sinks keep the unit length (5/2).

## High-pass corner of 839 Hz at ss with the first replica
The pseudo-resistor replica mirrored pA currents through unlike p and n devices, whose ratios disagreed
several times over. Both currents now come from identical device copies; the corner is 14 to 24 Hz.

## DAC step 2.4 times too large
The buffer's pair runs in moderate inversion, so its gm is lower than the weak-inversion estimate. The
DAC reference diode went from 4 to 10 units, so one cell carries 1/160 of a bias unit (0.945 mV at ss).

## Buffer offset sigma 2.7 mV
The W=2 L=4 mirror dominated. A W=3 L=12 mirror gives 2.14 mV over 20 samples at ss, still above the
2 mV budget, and moves the buffer's phase margin at ff from 75 to 67 degrees.

## Transient benches ten times slower than needed
ngspice caps its internal step at the tran step, so `tran 0.1u` forced 0.1 us steps over 41 ms. A 1 us
step gives the same outputs to 10 uV on a 2 ms probe of the channel and runs about 3.5 times faster.

## Settling bench reads the wrong readings
The settling bench printed 56293 cycles: the readings that it writes with wrdata are not read back as one
value a cycle. Open; the bench's reading of its own output is to be mended before the row counts.

## Magnitude bench wrote one DC level
wrdata of two-element vectors made in a tran plot wrote a single row, so the reader found one DC level
and the run gave no figure. The reader now takes the sixteen .meas readings from the run log.
The 10-cycle change before each reading was 0.13 mV at 20 nA and 0.37 mV at 500 nA (tt), above the
0.1 mV target, so the 204-cycle readings are not yet fully settled.

## Bias started without its start-up in the bench
The bench's load on VBP went to ground and held VBP low through the supply ramp. Gate loads on VBP and
VCP now go to VDD, as they do in the channel.

## Comparator offset of 2.5 mV with no mismatch
The latch outputs drove NOR gates, whose input capacitance depends on the held state. Inverters now sit
between the latch and a NAND SR latch, which brings the nominal offset to zero.

## Comparator decisions not monotonic near the trip point
With ngspice's default tolerances the charge on the floating hold caps drifted by about 1 mV. The
comparator bench sets reltol=1e-4, vntol=1e-7, abstol=1e-13 and chgtol=1e-16.

## Comparator offset sigma 8.2 mV over 40 samples at tt
The 0.42/0.15 reset devices on the integrating nodes dominated, the small latch devices came next, and
the 30 um2 pair alone gave 2.8 mV. The comparator now has 1/0.5 resets, 4/1 and 2/1 latch devices, a
12/10 lvt pair and a tail limited by a long device, and its bench searches +/-64 mV. Over 40 samples at tt
the offset is 1.37 mV sigma with no sample at the window's edge (`signoff sim ... comparator --corner tt
--samples 40 -j 2`). The pair's gate capacitance (about 0.7 pF each) is close to the 1 pF hold caps, so
the inputs rise about 90 mV in common mode at the strobe; the mux is open then and the swap cancels it.

## Settling bench wrote the whole waveform
wrdata of the per-cycle reading vector wrote the tran plot's full length, so the reader counted 56293
cycles. The reader now takes the 251 .meas readings from the run log. With the first feedback element
that gave 128 cycles at tt, 151 at ss and 120 at ff, because the element's rectified drift (see the
feedback element below) added to the C1/C2 settling.

## Magnitude run at ss aborts
ngspice stopped with "timestep too small" at 23.8 ms, in the 180-degree half of the 20 nA run at ss.
The cause was in the top: ngspice ignores case, so the buffered nets phi1i, selq, swap, sample and strobe
were the ports PHI1I, SELQ and so on, and every LO and trim input was a pair of cross-coupled inverters
fighting the bench's 1 kOhm. The buffered nets now have names of their own (lo1i, lo1i_n, mux_selq,
cmp_strobe), and a test of the project's netlists fails on any two names equal but for case. With the
old feedback element the ss run then completed (49.3 mV at 20 nA, -1.21 dB, `signoff sim ... magnitude
--corner ss`).

## Trim started from unknown codes
The first trim bench held TRIM_RST_N low from time zero. Icarus saw no falling edge, so the reset never
ran, both codes stayed unknown and the bridges drove them as 0 until the search set them. The offset
read before the trim was that of code 0 (about -13 mV at ss). The reset pulse now falls at 0.5 us, and
the bench prints both codes before the trim (16 and 16).

## Feedback element rectified the signal and the sampler's kicks
The landed pseudo-resistor had its well on the middle node and its gates at a fixed replica level, so
it conducted more on positive swings. The ripple and the C1 kicks turned into about -13 mV of DC shift
at the amplifier output, which slowed settling and which a DC-light trim cannot see. The element now
has its well and gates following its own middle node through nA followers, balance capacitors that hold
the middle node at half the output swing, and a local replica for the gate drive. Settling reads 78, 83
and 76 cycles at tt, ss and ff, and the magnitude run completes at every corner (`signoff sim ...
settling` and `... magnitude`, each corner).

## Well 7 mV below the middle node
The first well follower and its level diode were short lvt devices at different Vds, fed by separate p
and n unit sources, so the well sat 6.6 to 7.7 mV below the middle node and gave 3.7 mV of DC offset at
ff. The follower's drain current is now mirrored into the well's sink and both devices are 4/4 lvt, which
puts the well within 0.15 to 0.43 mV of the middle node.

## Closed-loop gain fell from 50 to 36
The gate reference first took the virtual ground on an lvt gate. That gate's capacitance to a node that
follows the middle node added to Cf. The reference now takes VREF.

## The signal offset depends steeply on the middle node's balance
At tt, 500 nA, a balance of 48.4% gave -2.5 mV and 49.75% gave -0.56 mV, and a 20/1 reference device on
the middle node moved the balance to 38.8% at ff. The reference devices stay 4/4 and the output-side
balance capacitor was 2 x 2.47 um (2 x 2.42 um since the 20/0.5 change below). A faster element also rectifies more (a 133 Hz corner gave 2.6 mV at
tt against 0.56 mV at 67 Hz), so the local replica has 16 copies and the corner sits at 66 to 78 Hz.

## Signal offset 4.07 mV at ff
The project's row holds the signal-dependent offset to 3 mV. At ff (70 C) the element still rectifies:
-3.57 mV at 20 nA and -4.07 mV at 500 nA, while the virtual ground's mean moves by 1 to 2 uV, so the
OTA is not the source. Three attempts, each with `signoff sim ... amp_loop --corner ff`:
weaker output and VREF inputs on the gate reference (margin 113 to 130 mV) took 4.48 to 4.07 mV;
narrower element devices with more current gave 4.34 mV; twice the element current gave 3.75 mV at ff
but 2.6 mV at tt (from 0.56 mV), so it was reverted. The cause at 70 C is not yet found.

After the 20/0.5 change (see 'Trim runs abort at ss in 7 of 40 samples') the row reads 4.20 mV at ff
(-3.67 at 20 nA, -4.20 at 500 nA). Three more attempts, each with `signoff sim ... amp_loop --corner C`
on a copy of the tree:
a wider margin on the gate reference (its middle-node follower and level device 8/2 instead of 4/4)
gave 4.40 mV at ff and 3.17 mV at tt, worse at both; a copy with the element's source and drain
junctions shrunk to nearly nothing (not buildable, to find the cause) moved 20 nA from -3.55 to -1.68 mV
but left 500 nA at -3.90 mV, so the junctions at 70 C explain part of the 20 nA figure only; a 2 x 2 um
capacitor from the gates to the middle node, so that the gates follow it at 10 kHz, gave 4.17 mV.

The figure is also not converged in time step. The 500 nA pair at ff, run on a copy of the bench with
gear and a smaller maximum step, gave -4.20 mV at 1 us (the bench's step), -2.75 mV at 0.2 us, -3.44 mV
at 0.2 us with reltol 1e-4, -3.08 mV at 0.1 us and -6.58 mV at 1 us with reltol 1e-4; at tt -1.78,
-0.72 and -1.12 mV at 1, 0.2 and 0.1 us. At steps of 0.2 us and below the ff figure scatters by about
0.7 mV, and the ff figure stays near 3 mV, so a smaller step alone would not close the row, and the
bench keeps its 1 us step, which reads high at both corners.

Diagnostic copies of the ff 500 nA pair at the 1 us step (none is a design change): with the LO stopped
(no sampler kicks) -4.24 mV; without the gate reference's output and VREF inputs -4.07 mV; with the
element's gates driven by an ideal source at the middle node minus 0.234 V -6.19 mV; with its well driven
by an ideal copy of the middle node -4.01 mV; with abstol 1e-15 and 1e-17 instead of 1e-12 -6.21 and
-3.99 mV. So neither the kicks, the gate reference's clamp inputs, nor the gate's or the well's tracking
sets the figure, and the figure moves by 1 to 2 mV with the solver's tolerances alone. Open.

## Transient with the LO ran without end
The trapezoidal method rang on the LO edges in amp_loop, so 3 ms took minutes. amp_loop's transient
runs use gear.

## No n-well diode in the combined models
The kit's sky130_fd_pr__model__parasitic__diode_ps2nw is not in the combined model set, and signoff turns
D lines into subcircuit calls. spice/well_diode.spice wraps the kit's ngspice model as a subcircuit,
loaded through the configuration's include list.

## amp_recovery aborts at ss
Every light step at ss ended in "timestep too small" right after the step, also at ss with 27 C or with
1.8 V, while tt at 1.62 V ran. A scratch run passed with an ideal sink on the gate node or with gmin of
1e-12, neither of which the project uses. The cause was the kit's 20/0.42 bins (see 'Trim runs abort at ss
in 7 of 40 samples'):
with the element's long devices at 20/0.5, `signoff sim signoff/pewphasepixel.toml amp_recovery
--corner ss` completes, with recoveries of 33.4 to 44.0 ms.

## Missing symbol still built
A leaf that placed offset_dac.sym by a bare name netlisted as "IS MISSING" and make still succeeded,
because xschem looks symbols up on its library path and in the working folder. The schematic now names
xschem/offset_dac.sym, and the Makefile's rule fails on "IS MISSING" in a netlist.

## nrd and nrs of zero moved the supply current
The schematic template's nrd=0 and nrs=0 raised the supply current at tt from 14.64 to 14.87 uA, all of it
in the sample switches. The schematics now carry the kit's 0.14/W written as numbers, because an
expression in W fails on a subcircuit call.

## netgen blind to device sizes
netgen takes the kit's devices, called as subcircuits, as black boxes and so matches them without
comparing W and L. The xschem netlists were compared again with those lines written as M devices,
which flagged a deliberate change of W.

## A scalar named after a node
In the startup bench, `let vbp = ...` shadowed the node voltage v(VBP) and ngspice stopped with
"indexing a scalar". The bench uses the scalar directly.

## Trim runs abort at ss in 7 of 40 samples
With the new feedback element, 7 of the 40 mismatch samples of the trim bench at ss stopped with
"timestep too small", at the release of the four LO phases (5 us), at the first LO edge (6 us) or at a
later PHI1I edge (506 us). The node named was the element's gate node, the OTA's tail or fold node, or
VREF. The other 33 samples ran and every one trimmed both outputs within 2 mV (`.ci/run`, whole
sign-off). Three attempts on the simulator's side, each on samples 1 to 13 at ss (`signoff sim ... trim
--corner ss --samples 13`), where samples 11 and 13 abort: the default method, gear, and itl4 of 100 all
kept the same two aborts. Further trials on copies of the failing runs: a tighter abstol (1e-14 and
1e-15), a wider element and replica (4/1 and 8/1), an lvt element and replica (their gates sat within 4 mV
of the middle node at tt, where a diode-connected replica no longer sets the current, and the
high-pass corner rose to 1.6 kHz), and capacitors on the
gate or the well; none held both samples.

Cause: the element's pA sources and sinks were 20/0.42 devices, and the kit's 20/0.42 bins of both
nfet_01v8 and pfet_01v8 have a negative channel-length modulation parameter (Pclm of -0.0043 and
-0.0010) at ss, and at ss only. The kit's parameter check reports it; the sign-off's runs skip that
check. A negative Pclm gives a negative output conductance, so the replica's sink at the gate node
(30 to 100 mV of Vds at ss) made the Newton iteration fail at a kick. Every device geometry in the
design was put through the kit's parameter check at tt, ss and ff, and only these two failed.

Fix: the long devices of the element and of its pA reference are 20/0.5, in the same bins with a
positive Pclm, and the reference has 14 p diodes instead of 10. All 40 samples at ss then ran and
trimmed both outputs within 2 mV, worst 1.34 mV (`signoff sim signoff/pewphasepixel.toml trim
--corner ss --samples 40 -j 5`, with the balance capacitor still at 2 x 2.47 um). The same change moved
the high-pass corner to 48, 38 and 68 Hz at tt, ss and ff, and the middle node's share at ss to 51.2%,
so the output-side balance capacitor went to 2 x 2.42 um (49.4, 50.8 and 49.5%). With it the whole
sign-off run gives trim_yield 1 over the 40 samples, the worst output 1.34 mV from VREF.

## noise bench after the new feedback element
At ss the noise bench's operating point converged only by ngspice's transient fallback, so its stretch
row depth_noise had no figure there. At tt and ff it read 1.7e-5 and 5.6e-5 %, about 400 times below
the first element's 0.0073 % and below the photodiode's shot noise alone (about 0.0075 %), so the
estimate is not trusted until the bench is reworked with the shot-noise and kT/C terms. Since the
20/0.5 change the bench gives a figure at every corner, 1.8e-5, 1.2e-5 and 5.4e-5 % at tt, ss and ff
(whole sign-off run), but the second operating point (of the ac and noise runs) still converges only
after gmin and source stepping fail, at all three corners. Open.

Cause, found since: .noise does not converge on any circuit that holds the feedback element, while
.op and .ac on the same circuit do. The noise run's own transfer from the photodiode to vamp came out
at 1.1e-4 V per unit of depth against 2.4 V from .ac, so its fallback start had left the amplifier
at a rail and the figure was the noise of a dead stage. A nodeset of every node from .op, a larger
iteration limit, other gmin stepping, a larger gmin and a 1 s transient start (ngspice's optran,
with the LO held) all ended the same way. The amplifier alone (the amp_recovery fixture) fails too,
the OTA alone and the photoreceptor alone converge.

Fix: the bench takes the front end apart. The photoreceptor sits on its photodiode and Cin, and the
OTA on its amplifier load in the ota bench's open loop, and each gives its density at 10 kHz and its
total over its band from .noise. The amplifier's closed loop is taken from its capacitor ratio. The
bench adds the photodiode's shot noise, the sampler's folding of the whole band and the kT/C of C1
and C2, and prints each term. It reads 0.0291, 0.0301 and 0.0294 % at tt, ss and ff with folding
(0.0077 to 0.0080 % without), where the OTA's folded wideband noise is the largest term
(`signoff sim signoff/pewphasepixel.toml noise --corner C`).

## Supply current set by a metastable latch
With the core extracted the channel's supply current at tt fell from 14.86 to 11.47 uA, although the
core itself drew 6.79 uA in both runs. Meters on every block of the top showed the difference in the
comparator (1.65 uA) and the kit inverters (1.66 uA). The comparator's output SR latch has no reset,
and with the StrongARM held in reset both its inputs hold, so the operating point had left it at its
metastable middle (the held node at 0.80 V), where the latch and the inverters behind it drew crowbar
current until numerical noise tipped it, which the extracted run did within the 306 us and the
schematic run did not. The same start drew 134 uA at ff with high passives and 33.7 uA at ff, 1.62 V
in the crossings.

Fix: the benches with the trim idle start the latch resolved (an .ic on its two nodes, which holds
them only through the operating point), as any real power-up leaves it. The supply then reads 11.47
uA at tt on the schematic and on the extracted core, and 10.93 uA at ff with high passives
(`signoff sim signoff/pewphasepixel.toml supply --corner tt`).

The latch now has a reset instead. The NAND that drives the held node is a nand3_1 whose third input
is the comparator's RST_N, driven from the top's TRIM_RST_N through two kit inverters, so the power-up
reset forces OUT low while the StrongARM is in reset. The idle benches hold TRIM_RST_N low through the
operating point, release it at 1.5 us and have no .ic. The supply reads 11.47, 14.66 and 9.51 uA at tt,
ff and ss and 10.93 uA at ff with high passives, with CMP within 40 nV of VSS in each run (`signoff sim
signoff/pewphasepixel.toml supply --corner C`). Note that the three-input NAND makes the latch
asymmetric, and its operating point came out resolved at these corners even with the reset held off,
so the supply bench alone would not notice a broken reset. A copy of the tt deck started with OUT high
by an .ic had CMP at VSS by 1.4 us with the reset and at VDD to the end without it.

## Signal offset with the drawn core
With the channel benches on the core's extraction, amp_loop's signal offset rose from 1.78, 1.76 and
4.20 mV to 3.17, 1.58 and 6.65 mV at tt, ss and ff (whole sign-off run), so the project's row was
missed at tt as well. The extraction puts 13.4 fF on C1's node against the 5 fF estimate, so each
PHI1 edge draws a larger kick from vamp, which the feedback element rectifies (design review R11).
An earlier version of this note also blamed the 23.6 fF between the C2 nodes of I and Q. That was
wrong, because those nodes only ever meet their own C1 and cannot draw a kick from vamp, and moving
C1 one row nearer the switches would cut its node only from 13.4 to 11.9 fF (design review R31). By
hand at ff, 70 C the element's own source junction to its well rectifies about 1 mV, the gates'
tracking 0.6 to 1.1 mV and the middle node's balance 0.2 to 0.4 mV, and every figure here lies
inside the scatter of the unconverged bench (R30). With the LO complements taken late (Samplers'
charge built up on C2) the clean-clone CI run of 7f10252 read 2.23, 1.45 and 5.02 mV. Not fixed at
ff. Changes to the element wait for the converged bench.

## CI time with the extracted core
With the core's extraction in every channel bench, `.ci/run` on a clean clone took 34.8 minutes on 8
cores, against 26.0 minutes with the schematic core, and about 280 CPU minutes, over the 200 that keep a
2-core machine under CI's 120-minute stop (design review R9). The extraction's coupling capacitors make
each channel run about 1.5 times slower, and the 40 trim samples at ss and the three magnitude runs
dominate. Fixed by the speed changes below, most of all the trim deck's trtol (Trim deck stepped at
trtol 1): the clean-clone run of 8501027 printed 174.9 CPU minutes and 26.3 wall minutes.

## Trim decisions moved with the solver's tolerances
The trim bench ran the comparator at ngspice's default tolerances, while the comparator's own bench
needs reltol 1e-4, vntol 1e-7, abstol 1e-13 and chgtol 1e-16 for monotonic decisions (design review
R32). Two samples at ss (seeds 1 and 2) were run once with those tolerances and once with the
defaults, on copies of the trim deck of the time (`ngspice -b` in copies of the run folders of
`signoff sim signoff/pewphasepixel.toml trim --corner ss --samples 2`, with signoff's start-up file).
The held codes stayed at 4 and 3, and 15 and 16, but 1 of the 20 decisions moved in sample 1 (the last
of Q's swapped search) and 6 in sample 2, where Q's offset before the trim moved from -0.73 to +0.19
mV and its straight search took the other half at its first trial. The offsets before the trim moved
by up to 0.9 mV with the tolerances alone, which is the feedback element's pA nodes again (R30).

Single tolerances, each with KLU, on the same two samples:

| Setting | CPU s a sample | Decisions as with all four | Held codes as with all four |
|---|---|---|---|
| defaults | 97 | 33 of 40 | 4 of 4 |
| reltol 1e-4 | 157 | 39 of 40 | 4 of 4 |
| reltol 2e-4 | 133 | 34 of 40 | 3 of 4 |
| reltol 5e-4 | 108 | 28 of 40 | 3 of 4 |
| abstol 1e-13 and chgtol 1e-16 | 177 | 21 of 40 | 2 of 4 |
| all four | 330 | 40 of 40 | 4 of 4 |

Fix: the trim bench carries reltol 1e-4, which alone reproduced the decisions and codes of the full
set at half its cost, and the CPU budget counts it. A 5 us maximum step saved 6% at the tight
tolerances and moved no code, so the step stays at 1 us.

## Samplers' charge built up on C2
With no mismatch the outputs sat +6.45, +5.24 and +6.78 mV from VREF before the trim at tt, ss and
ff, I and Q alike, and still rose by about 0.2 mV per 10 cycles when the trim started at cycle 60
(design review R29). A scratch deck with the schematic core at tt, reltol 1e-4, read C1 and C2 around
each switch edge. S1 left C1 1.01 mV low when it opened, and S2 left C2 0.13 mV high every cycle.
C2 keeps a per-cycle error and divides it by a (1/25 to 1/28), so the 0.13 mV grew to about +4 mV
on C2 with a time constant of about 28 cycles, and the output was still 2.8 mV above VREF and rising
at cycle 99.

Cause: the complement of each LO phase came from the first of the two kit inverters, so it led the
phase by one gate delay. Each sampler's nfet dummies turned on while its main nfet was still on, and
their charge was drawn through the closing switch from both sides instead of from the held node.

Fix: each complement now comes from a third kit inverter driven by the phase, so the main nfet
opens first and then its dummies take their half of the channel charge from the node they sit on.
The same scratch deck then read -0.25 mV on C1, -0.007 mV on C2 per cycle and 0.16 mV of build-up
over 99 cycles. On the drawn core the nominal trim bench (`signoff sim signoff/pewphasepixel.toml
trim --corner tt,ss,ff --samples 0`, trim after 60 cycles) read +1.51, +1.32 and +1.13 mV before the
trim at tt, ss and ff. The core's and amp_loop's benches drive the samplers the same way.

On the drawn core about 2.3 mV still built up through C2 at tt, from -0.94 mV at cycle 0 to +1.43
mV at cycle 70 (a scratch deck reading the outputs every few cycles). The extraction gave PHI2I
0.29 fF and PHI2IB 0.13 fF to C2 of I, and PHI1IB 0.17 fF against PHI1I 0.14 fF to C1, so the drawn
LO wiring kicked the held nodes unevenly. The risers of each phase pair passed the C1 and C2 straps
at different distances, the gate line nearer the switches was always the phase, and the straps below
the nfet rows saw the outer line.

Fix: the layout now shields the LO wiring from the held nodes with VSS. A metal2 line runs between
each row of switches and its gate lines, metal3 strips lie between the risers and the held wiring,
and a metal3 plate covers the nfet gate lines and the straps below them. Both rows carry the
complement on their inner gate line. The extraction now gives PHI2I 0.110 fF and PHI2IB 0.100 fF to
C2 of I (0.119 and 0.111 fF for Q), PHI1I 0.068 fF and PHI1IB 0.082 fF to C1, and PHI2I 0.059 fF
and PHI2IB 0.061 fF to C1. A scratch copy of the trim deck at tt with the codes held at 16 and
the LO running for 100 cycles read C2 of I at -0.21, 2.38 mV from VREF at cycles 0 and 99 before
the change and -0.09, +0.02 mV after it, and OUTI at -1.04, +1.57 mV before and -0.90, -0.80 mV
after. The core bench at tt kept its gains (0.976 and 0.976) and its 73 settling cycles. The nominal
trim bench at tt now reads -0.45 mV before the trim and -0.19 mV of drift over the 10 cycles before
it, where the scratch deck moves by +0.03 mV over the same cycles. That drift therefore does not
come from the LO wiring, and its source in the trim bench is not yet found. Two benches that differ only in
their trim fixture read 1.51 and 1.35 mV at the same instant at tt, so drifts of a few tens of uV
over 10 cycles lie inside the solver's own scatter (design review R30).

## Speed changes checked against the figures
The magnitude, settling and core benches were cut in CPU time toward per-corner targets of 360, 150
and 150 s (design review R9 and R28). Every change was checked once on its own bench at tt, ss and ff,
and none may move a figure by more than a tenth of its margin. Each time below is the user CPU of one
`signoff sim CONFIG BENCH --corner C -j 1` under /usr/bin/time, three runs at once on an 8-core machine
shared with other work.

KLU (`.options klu`) now sits in the three decks. It gives the same figures to the printed digits on
the magnitude bench and on a full copy of the core bench, and saves 11 to 13% of CPU. KLU breaks
.noise, so it must stay out of any deck with a noise analysis.

The settling bench takes its last reading at cycle 200 instead of 250, which still meets R3. At ss a
slow tail of the amplifier moves I by 0.17% of its step between cycles 200 and 250, so the count there
reads 84 instead of 85. The core bench runs twice for 170 cycles instead of 250, with the gains averaged
over cycles 160 to 169, where about 0.15% of the step is left with a = 1/25. It now prints the change
over the last 10 cycles of either run (settle_10cycle_mv), 0.030 to 0.044 mV.

| Bench | Corner | CPU s before | CPU s after | Figures before | Figures after |
|---|---|---|---|---|---|
| magnitude | tt | 563 | 500 | 49.795 mV, -1.9025 dB | 49.795 mV, -1.9025 dB |
| magnitude | ss | 582 | 512 | 45.998 mV, -1.7526 dB | 45.998 mV, -1.7526 dB |
| magnitude | ff | 581 | 519 | 57.690 mV, -1.4979 dB | 57.690 mV, -1.4979 dB |
| settling | tt | 205 | 137 | 69 cycles | 69 cycles |
| settling | ss | 209 | 138 | 85 cycles | 84 cycles |
| settling | ff | 210 | 140 | 64 cycles | 64 cycles |
| core | tt | 239 | 143 | 0.9774, 0.9790, 73 cycles | 0.9761, 0.9779, 73 cycles |
| core | ss | 254 | 153 | 0.9607, 0.9665, 75 cycles | 0.9594, 0.9614, 74 cycles |
| core | ff | 241 | 146 | 0.9790, 0.9807, 71 cycles | 0.9778, 0.9793, 71 cycles |

The core's figures are gain_i, gain_q and settling_cycles. The largest move is gain_q at ss, 0.0051
against a tenth of its margin of 0.0066.

Two levers were tried and dropped. A maximum step of 4 us on the magnitude bench saved a further 19% of CPU but
moved mag_20n_mv at tt from 49.79 to 47.51 mV and ratio_db from -1.90 to -2.60 dB. On the core bench
a maximum step of 1 us moved gain_q at ss from 0.966 to 0.954, and 2 us moved settling_cycles at ff
from 71 to 73. Both benches keep their step. Reading the magnitude bench 190 cycles after the start and
after the flip (flip at 19.1 ms) left the 500 nA output at ss still moving by 0.121 mV over 10 cycles,
above the 0.1 mV target, so it reads at 204 cycles as before. The magnitude bench therefore stays at
about 510 s a corner, over its 360 s target.

The trim bench and the comparator bench were checked the same way. On two trim samples at ss, KLU
gave the same codes and decisions with the offsets within 1 uV, at 97 against 118 CPU s a sample.
Gating the trim clock to five cycles before TRIM_START and a few after TRIM_DONE saved about 5 s a
sample. The comparator bench searches with 10 halvings instead of 12 and a maximum step of 20 ns
instead of its 2 ns print step. Over its 40 samples at tt the offset sigma reads 1.371 against
1.375 mV with no edge hit, at 520 against 933 CPU s (`signoff sim signoff/pewphasepixel.toml
comparator -j 2`).

With reltol 1e-4 the 40 trim samples at ss took 6172 CPU s (154 s a sample) and trim_yield reads
0.95, 38 of 40 (`signoff sim signoff/pewphasepixel.toml trim --corner ss -j 3`). The two misses are
the samples that were marginal before (design review R29): sample 27 at 2.19 mV and sample 32 at
3.02 mV after the trim, both with every search at code 0 and offsets of 13 to 18 mV before it, beyond
the DAC's reach. Sample 32 had ended at 1.98 mV at the default tolerances. The yield rests on no
margin now, which the offsets cut at their source will restore.

The cuts above and the trim's tolerances together left `.ci/run` at 232.8 CPU minutes and 36.0 wall
minutes on 8 cores, on a clean clone of the tree that carried them. The benches timed one at a time
then added up to about 172 CPU minutes, of which the 40 trim samples took 103, and the gap was put
down to eight runs at once costing a third more. That was wrong. The same settling run at tt took
197 CPU s alone, 170 to 189 s as one of four copies at once and 165 to 201 s as one of eight, so
the number of runs at once does not move it. It does move with the time of day on this shared
machine: the same run on the same tree took 137 s in the earlier timing, and 246 s later on the
same day as the runs above. Per-bench shares are therefore taken from one whole run.

One whole `signoff run -j 5 signoff/pewphasepixel.toml` of that tree took 12526 CPU s (208.8
minutes) and gave, in wall minutes of its runs (about equal to CPU, five at once on eight cores):
trim 143.2 for 40 samples, magnitude 30.7, amp_loop 26.0, comparator 11.4, settling 8.7, offset_dac
2.6 and under 1 for the rest.

Two more attempts at the trim, which costs most, were tried and dropped:

- The LO cycles before the trim at the default tolerances and only the trim at reltol 1e-4 (ngspice
  `stop`, `option reltol=1e-4`, `resume`). Two samples at ss took 110 against 187 CPU s a sample,
  but the offsets before the trim moved by 0.17, 0.14, 0.26 and 0.85 mV, and the held Q codes of
  both samples moved by one LSB (3 to 2 and 15 to 16). The state that the trim starts from is not
  converged at the default tolerances, so the whole run keeps reltol 1e-4.
- The tolerances proposed for the signal-offset bench (reltol 1e-4, abstol 1e-16, chgtol 1e-20,
  vntol 1e-7), with the 1 us step and with a 5 us step. Neither sample had finished after 25 CPU
  minutes, against about 3 at reltol 1e-4 alone, so they were stopped.

The trim now starts after 40 LO cycles instead of 60, since the samplers' own charge no longer
builds up on C2 (Samplers' charge built up on C2 above). With the model, logic and flow benches the
sign-off was still over 180 CPU minutes until the trim deck's trtol was found (below).

The model bench read its transistor channel 200 cycles after the start and after a flip, 401 LO
cycles that took about 330 to 350 of its 385 to 406 CPU s a corner. The channel run now flips at
cycle 121 and reads 120 cycles after the start and after the flip. C2 and the amplifier's DC level
are still settling there, so the model reads its own time-domain run at the instants that the
channel run echoes, and the bench prints them (first_reading_ms 12.0055, second_reading_ms
24.1055). The times are the user CPU of `signoff sim signoff/pewphasepixel.toml model --corner C -j
1 --out DIR` under /usr/bin/time, two runs at once on the shared 8-core machine. The
magnitudes are in mV.

| Corner | CPU s before | CPU s after | error_pct before | error_pct after | Model before | Model after | Transistors before | Transistors after |
|---|---|---|---|---|---|---|---|---|
| tt | 397.5 | 245.3 | 0.120 | 0.019 | 51.316 | 50.655 | 51.255 | 50.664 |
| ss | 385.2 | 238.0 | 1.395 | 0.937 | 46.970 | 46.278 | 46.324 | 45.848 |
| ff | 406.1 | 249.2 | 3.095 | 2.908 | 55.980 | 55.394 | 57.768 | 57.053 |

The largest move is 0.46% at ss, against 0.69%, a tenth of the margin at ff. The phase sweep, whose
model still reads 200 cycles after the start and after the flip, gave ripple_db 0.0034543 and
phase_error_deg 0.01137 at tt in 74.6 CPU s (`signoff sim signoff/pewphasepixel.toml phase_sweep
--corner tt -j 1`), which round to the figures of the last clean-clone run.

Shorter channel runs moved error_pct too far, because the outputs carry a slow DC drift that the
model lacks and that differs between the two readings when they come early. The error_pct of each
run tried is below, with the model read at the same instants as the transistors each time.

| Channel run | tt | ss | ff | CPU s a corner |
|---|---|---|---|---|
| flip at cycle 101, readings 100 cycles after the start and the flip | 0.259 | 0.446 | 4.316 | 222 to 239 |
| two runs from the operating point at 0 and 180 degrees, read 100 cycles in | not run | 0.738 | 2.795 | 211 to 218 |
| two runs as above, read 110 cycles in | 2.459 | 0.915 | 2.656 | 220 to 248 |
| flip at cycle 131, readings 130 cycles after the start and the flip | not run | not run | 2.739 | 272 |

Two separate runs were meant to give both readings the same drift. At tt, with C2's remaining share
taken out by hand, both outputs of the run at 180 degrees sat about 2.3 mV lower against their
settled values than those of the run at 0 degrees, so the drift was not the same in the two runs.

The demodulator core's two runs keep their 50 cycles and their 0.5 us step. Fitting the same runs
over their first 40 or 35 cycles moved sample_gain_q at ss from 0.9809 to 0.9838 and 0.9906, and a
1 us maximum step (`tran 0.5u 5.01m 0 1u` in a copy of the ss run folder) moved it to 0.9842 and
saved 7 CPU s.

The magnitude bench now flips at cycle 155 and reads 154 cycles after the start and after the flip
(309 LO cycles a run) instead of 204 (409). Both decks ran once at tt, ss and ff on the shielded core,
three runs of each at once (`signoff sim signoff/pewphasepixel.toml magnitude --corner tt,ss,ff -j
3`), and took 1932 against 1497 CPU s for the three corners:

| Corner | mag_20n_mv, 204 then 154 cycles | ratio_db | settle_10cycle_500n_mv |
|---|---|---|---|
| tt | 49.797, 49.762 | -1.8222, -1.8212 | 0.020, 0.157 |
| ss | 45.607, 45.679 | -1.9962, -1.9561 | 0.019, 0.144 |
| ff | 57.337, 57.242 | -1.5275, -1.5351 | 0.122, 0.479 |

The largest moves are 0.095 mV of magnitude at ff against a tenth of its margin of 1.56 mV, and
0.040 dB of ratio at ss against 0.100 dB. C2 moves more over the 10 cycles before each reading, up
to 0.48 mV at ff, but about the same share is left in both halves, so their half difference moves
much less. The 0.1 mV that we held those drifts to before was our own choice, not a row.

## Trim deck stepped at trtol 1
ngspice sets trtol to 1 in any deck that holds an a-device (it prints "Reducing trtol to 1 for
xspice 'A' devices"), so the trim deck, the only one with the co-simulated logic and its bridges,
stepped at trtol 1 while every other bench steps at 7. That is the co-simulation's "overhead" that
the CPU budget blamed. Ten LO cycles of the trim deck's channel took 6465 accepted and 1793 rejected
steps with the logic and its bridges in, against 4357 and 1008 with fixed codes in their place, and
a lone adc_bridge on a dead source gave the first count again. The time goes to the steps around
the LO and clock edges, not to the logic.

Fix: the trim deck sets `xtrtol=7`. Two samples at ss (seeds 1 and 2, `ngspice -b` in copies of the
run folders of `signoff sim signoff/pewphasepixel.toml trim --corner ss --samples 2`, six runs at
once on an 8-core machine with little other load) were compared with the deck as it was and with the comparator bench's four
tolerances (reltol 1e-4, vntol 1e-7, abstol 1e-13, chgtol 1e-16) at trtol 1:

| Run | CPU s, sample 1 and 2 | Decisions as with all four | Codes | Offsets after trim (mV) |
|---|---|---|---|---|
| four tolerances, trtol 1 | 347, 344 | 40 of 40 | 9, 6 and 18, 17 | -0.629, 0.029, -0.141, 0.273 |
| reltol 1e-4, trtol 1 (before) | 150 each, from signoff's own run | 40 of 40 | same | -0.549, 0.080, -0.035, 0.377 |
| reltol 1e-4, trtol 3 | 140, 147 | 40 of 40 | same | -0.552, 0.104, -0.017, 0.391 |
| reltol 1e-4, trtol 7 (now) | 114, 118 | 40 of 40 | same | -0.555, 0.096, -0.013, 0.395 |

Against the deck as it was, trtol 7 moved the offsets before and after the trim by at most 0.022
mV and the drifts over the 10 cycles before the trim by at most 0.013 mV, against a tenth of the
worst trimmed output's margin of 0.077 mV (1.23 mV against 2 mV).

With xtrtol 7 in place and the codes held at 16 (below), the same two samples were run once more
with the deck at ngspice's default reltol, to see whether trtol 1 had been what needed reltol 1e-4.
It had not. The samples took 62 and 58 CPU s against about 110, but the offsets before the trim
moved by 0.22 to 0.54 mV, and every search went astray: the held codes read 25 and 21, and 2 and 1,
against 11 and 8, and 20 and 18 at reltol 1e-4, and the outputs ended 12.3 to 19.0 mV from VREF
after the trim (copies of the run folders of `signoff sim signoff/pewphasepixel.toml trim --corner
ss --samples 2 -j 2`, with `.options klu` alone). The deck keeps reltol 1e-4.

Two general levers were tried on ten LO cycles of the trim deck's channel with fixed codes (copies
of run folders, `ngspice -b`) and dropped. A maximum step of 2 us instead of 1 us at the default
reltol (tt, no mismatch) cut the accepted steps from 2736 to 2296 but not the analysis time (9.1 against 8.9
s), because the steps at the LO edges dominate. Device bypass (`bypass=1`, ss, sample 1) cut the load time by
a third but left OUTI at 1.31 V instead of 0.60 V after ten cycles.

## Trim bench started from code 0
After the LO shields took the build-up through C2 away, the nominal trim bench at tt still drifted
by -0.18 mV over the 10 cycles before the trim, while a copy of the same deck with fixed codes in
place of the logic moved by +0.03 mV. d_cosim drives its outputs from the first time step only, so
in the operating point the bridges held both DACs at code 0, and the channel then recovered from the
jump to code 16 over the amplifier's high-pass time constant, which the trim started inside.

Fix: the trim deck holds the code pins at 16 through the operating point with `.ic`, as the logic's
reset does long before any trim. The nominal trim bench (`signoff sim signoff/pewphasepixel.toml
trim --corner tt,ss,ff --samples 0 -j 3`) then read offsets before the trim of -0.86, -0.53 and
-1.63 mV and drifts of +0.035, +0.050 and -0.057 mV over the 10 cycles before it at tt, ss and ff,
I and Q within 0.03 mV of each other. The drift left is the amplifier's DC output settling to the
LO's kicks over its high-pass time constant from the operating point, where the LO is held.

## Buffer's own offset sets the nominal offset before the trim
With the build-up through C2 gone and the trim bench started at code 16, the nominal outputs sit
-0.86, -0.53 and -1.63 mV from VREF before the trim at tt, ss and ff, against 1 mV aimed at. Most of
it is the buffer's systematic offset, which buffer_loop prints as -0.84, -0.75 and -1.00 mV
(`signoff sim signoff/pewphasepixel.toml buffer_loop --corner tt,ss,ff`). The second-stage driver
(nfet_01v8, W 10 um, L 0.5 um) carries five units of current at a far lower current density than
the first stage's mirror diode (W 3 um, L 12 um, one unit), so the mirror's drain and the driver's
gate want different voltages and the first stage takes up the difference as input offset.

Not fixed yet. In copies of the tree, a driver with the mirror's density (W 5 um, L 4 um) read
-0.05, -0.04 and -0.06 mV with phase margins of 59.2, 63.8 and 53.1 degrees, and W 2.5 um, L 2 um
read +0.17, +0.20 and +0.13 mV with 61.0, 65.1 and 55.5 degrees, against 72.0, 74.8 and 68.3
degrees now (same command on each copy). The driver is drawn inside the core, so the change comes
with the core's layout and the buffer's compensation re-set for margin at ff.

## Signal offset at ff against the step and the tolerances
The signal-offset figure is not converged (design review R30). Copies of amp_loop's ff run folder from
the clean-clone CI run of 8501027 were run with `ngspice -b`, keeping the operating point, the ac part
and the two 500 nA transients (the worst case at ff) and changing only the tolerances and the
maximum step of those transients, eight runs at once:

| Tolerances | 1 us step (mV, CPU s) | 0.5 us step (mV, CPU s) | Change |
|---|---|---|---|
| ngspice's defaults (the bench as it is) | -4.658, 327 | -4.039, 394 | 0.62 mV |
| reltol 1e-4 | -3.669, 552 | -3.907, 594 | 0.24 mV, but the 1 us run still moved 0.34 mV over its last 10 cycles |
| reltol 1e-4, abstol 1e-14, chgtol 1e-17 | -4.099, 1232 | -3.569, 1316 | 0.53 mV |
| reltol 1e-4, abstol 1e-16, chgtol 1e-20, vntol 1e-7 | aborted | aborted | |

No setting yet halves the step with less than 0.3 mV of change while settled, and every one that ran
reads 3.6 to 4.7 mV at ff, over the 3 mV row. The tightest set stopped with "Timestep too small" at
0.75 ms on the branch of vinject, the ac injection source of the open-loop fixture. That fixture (a
second OTA, two feedback networks and a 1e9 H break inductor) stays in the deck through every
transient, where it costs CPU and now blocks the tightest tolerances. Not fixed: the transients need
a deck of their own without it before the tolerances are chosen, and at about 20 CPU minutes for the
500 nA pair at ff alone, the middle set would not fit the sign-off's budget at three corners.

## Amplifier phase margin read through a second loop
amp_loop's open-loop part loaded OTA_OUT with a dummy feedback network whose input shared IN_OPEN
with the loop's own network. OTA_OUT then reached VIRTUAL through the dummy's Cf, IN_OPEN and the
network's Cin, a second feedback path past the break inductor of about the same strength as the one
measured, and the margin read 105.9, 107.5 and 101.8 degrees at tt, ss and ff (clean-clone CI run of
8501027). The dummy now has an input of its own, with its own 3.5 MOhm and 1 pF, and the margin reads
83.5, 82.6 and 82.5 degrees at tt, ss and ff (clean-clone CI run of e9abed6), against the limit of
50. The older tree run beside the newer at tt read 105.89 and 83.53 degrees (`signoff sim
signoff/pewphasepixel.toml amp_loop --corner tt` on each).

The same change moved signal_offset from 1.61, 2.32 and 4.66 mV to 1.60, 1.73 and 4.83 mV at tt, ss
and ff, although the fixture shares only the supply, VREF and the bias lines with the transient's
channel. The transients carry the fixture, so its nodes most likely enter their step control, and
the 0.6 mV move at ss is one more sign that the signal-offset figure is not converged (design review
R30).

## CI time over 180 CPU minutes again
The clean-clone CI run of e9abed6 printed 209.3 CPU minutes and 30.5 wall minutes, against 174.9 and
26.3 for 8501027, while only amp_loop's open-loop fixture changed. Run side by side at tt, amp_loop
took 569 s on c460cd1 and 587 s on the newer tree. Benches the change does not touch took up to 27%
longer in the later CI run (trim 90.9 against 71.7 minutes, magnitude 30.3 against 24.2), so most of
the rise is the load of this shared machine. A clean clone of 357feb0, which differs from e9abed6 in
documents only, then printed 226.8 CPU minutes and 33.2 wall minutes with the same figures. Not fixed: 174.9 left only 5 minutes of margin, so the
sign-off needs more cut from its longest benches before 180 holds on a busy machine. The item stands
in signoff/pending as ci_cpu_time.

## Depth-noise estimate weighted as white
The noise bench multiplies each part's total variance by twice the noise bandwidth over the sampling
rate, which is the C1/C2 recursion's weight for white samples only, and it integrates the OTA from
100 Hz up to the closed loop's corner. The amplifier's 1/f noise at vamp peaks near its high-pass
corner, inside the demodulator's band, and the sampler passes that part nearly whole, so the
estimate leaves it out. Its figures are a lower bound, and the stretch row depth_noise is not shown
met. Not fixed: a figure that holds needs vamp's noise spectrum folded through the recursion's own
response, with the amplifier's low-frequency part included. No run here has folded that spectrum yet,
so the size of the part left out is not given. The row stands in signoff/pending.

## A trim made cold does not hold hot
The trim row binds at ss, 1.62 V and 0 C, and every mismatch run of the trim and offset_dac benches
is at ss, so the benches cannot show how the untrimmed offset moves with temperature. amp_loop reads
the DC shift from a stray current in the feedback element's well on the nominal circuit only. The
untrimmed offset grows as the die warms, so codes trimmed at 0 C do not hold at 70 C, and at 70 C on
slow transistors some dies lie beyond the DAC's reach. The likely cause, not yet tested here, is pA
currents at 70 C (the element's junction leakage and the mismatch of the element, its well follower
and its replica) flowing through the element's hundreds of gigaohms. Not fixed in the circuit. The
datasheet says that a trim holds at the die temperature at which it was made. No bench of the
project measures the trim away from ss, 0 C yet.
