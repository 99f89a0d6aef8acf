# PewPhasePixel

PewPhasePixel is a trimmed hard macro for one lock-in pixel channel on SKY130. The photocurrent of an
n-well photodiode (20 to 500 nA with 1.5% modulation at 10 kHz) is compressed by a log photoreceptor,
amplified by 50 in a capacitive-feedback amplifier, sampled at two LO phases a quarter period apart onto
C1/C2 integrators, and driven off the pixel as I and Q by two unity-gain buffers with 5-bit offset DACs.
A SAR trim sets both DACs once, with DC light, through a StrongARM comparator whose inputs are swapped
for a second search so that its own offset cancels.
The [datasheet](doc/datasheet.md) describes the macro for its users: ports, operation, the trim
sequence and its waits, and the results with their plots.

```
 PD --[photoreceptor]--Cin--[OTA, Cf, pseudo-R]--vamp--[S1 C1 S2 C2]--[buffer I + DAC]-- OUTI
                                                     +--[S1 C1 S2 C2]--[buffer Q + DAC]-- OUTQ
 [bias] -> OTA, buffers, DACs, pseudo-R           OUTI/OUTQ, VREF -> [trim mux] -> [StrongARM] -> [trim SAR]
```

The amplifier's feedback element is two series pfets whose well and gates follow their own middle node
through nA followers. Balance capacitors hold the middle node at half the output swing, so the element
conducts alike on both half-waves and neither the 10 kHz ripple nor the sampler's kicks rectify into an
output offset. The gate drive comes from a local replica and is clamped against the output and VREF, so a
railed output turns the element fully on.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted by `make xschem` into build/xschem/ |
| spice/ | amplifier, demodulator core and top as SPICE subcircuits, and the n-well diode wrapper |
| layout/ | demod_core.tcl, the Magic script that draws the demodulator core (`make layout` writes build/layout/) |
| rtl/ | trim_sar, the trim logic in SystemVerilog |
| benches/ | one ngspice deck per bench, and the readers of their run logs |
| signoff/ | the channel's sign-off configuration, the drawn core's own (demod_core.toml), the copy of the locked limits and the pending list |
| scripts/ | the layout picture and the crossings runs |
| tests/ | tests of our own measurement code and netlists, their cases, and the planted faults |
| doc/ | design review table, design failures, crossings, xschem netgen comparison, the layout picture |

## Results

The demodulator core is drawn (layout/demod_core.tcl, picture in doc/demod_core_layout.png) and every
channel bench simulates its extraction; the other blocks are schematics (xschem leaves and SPICE upper
levels, kit models). signoff's table labels the channel's rows "on the schematic", because not every
block of the channel has a layout, while its notes list every cell that was simulated from a netlist
and demod_core is not among them. The channel's figures come from the whole `signoff run
signoff/pewphasepixel.toml` that `.ci/run` made on a clean clone of this tree (its spec/table.md and
the benches' logs), unless a row says otherwise.

| Row | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| magnitude_typical, magnitude (mV at 20 nA) | at least 30 | 49.79 | 46.00 | 57.69 | core extracted | met |
| dc_independence (dB, 20 against 500 nA) | within 3 | -1.90 | -1.75 | -1.50 | core extracted | met |
| settling (cycles to 5%) | 60 to 130 | 69 | 84 | 64 | core extracted | met |
| trim_yield (share within 2 mV, 40 samples at ss) | at least 0.95 | | 0.95 (38 of 40) | | core extracted | met, with no margin |
| offset_before_trim (sigma, stretch) | reported | | 7.18 mV | | core extracted | measured |
| codes_match_i, codes_match_q (40 samples at ss, project rows) | 1 | | 1 in every sample | | core extracted | met |
| comparator_offset (sigma, 40 samples) | at most 3 mV | 1.37 | | | schematic | met |
| ota_gain (dB) | at least 60 | 69.62 | 68.87 | 69.86 | schematic | met |
| amplifier_phase_margin (deg) | at least 50 | 105.9 | 107.5 | 101.8 | schematic | met |
| buffer_phase_margin (deg) | at least 50 | 72.0 | 74.8 | 68.3 | schematic buffer | met |
| bias_startup (us) | at most 50 | 1.12 | 1.87 | 0 | schematic | met |
| supply_current (uA, trim idle) | at most 30 | 11.47 | | | core extracted | met |
| comparator_reset (V, CMP after the power-up reset, project row) | -0.1 to 0.1 | 2.1e-9 | 5.1e-10 | 3.3e-8 | core extracted | met |
| depth_noise (stretch, estimate from .noise) | at most 0.05% | 0.0291 | 0.0301 | 0.0294 | schematic front end | met |
| signal_offset (mV, project row) | at most 3 | 3.17 | 1.58 | 6.65 | core extracted (as load) | missed at tt and ff, pending |
| highpass_corner (Hz, project row) | 2 to 200 | 48.1 | 38.4 | 68.3 | schematic | met |
| dac_monotonic (20 samples at ss, project row) | 1 | | 1 in every sample | | schematic | met |
| model_agreement, logic and flow rows | | | | | | not built yet |

The drawn core's own configuration, `signoff run signoff/demod_core.toml`, ends in SIGNOFF PASS: DRC and
LVS clean, its sampling gain 0.976, 0.959 and 0.978 for I (at least 0.9) and its settling 73, 74 and 71
cycles at tt, ss and ff, all on the extraction, and its planted fault (a C2 unit left off its net)
caught by LVS.

Drawing the core raised the signal offset, because C1's node as drawn carries 13.4 fF against the
5 fF estimate (doc/failures.md). The noise estimate adds the photodiode's shot noise, the sampler's
folding and kT/C to .noise runs of the photoreceptor and the OTA on their loads, because .noise finds
no operating point with the feedback element in the circuit. After the trim two of the 40 samples
miss (sample 27 at 2.19 mV and sample 32 at 3.02 mV, both with every search at code 0 and 13 to 18 mV
of offset before it), so trim_yield holds at its limit; the trim bench runs its comparator at reltol
1e-4 because its decisions moved with the solver's tolerances (doc/failures.md). Outside CI, `make
crossings` runs each block's bench at five crossings of the ranges and the channel's power-up and
light steps (doc/crossings.md, schematic core): every recovery met the 100 ms bound, the slowest 54.3
ms after a drop from 500 to 20 nA.

## CPU time

`.ci/run` prints its CPU and wall time last. On a clean clone of this tree it printed "CI time: 232.8 CPU minutes (13838 s user, 129 s system), 36.0 wall minutes on 8 cores", with
the channel's configuration on 7 cores and the core's on one. That is over the 180 CPU minutes that
keep a 2-core CI machine under its 120-minute stop, and over the 30 wall minutes aimed at on 8 cores.
Each bench's share, from `signoff sim` runs of that bench alone or with two to six other runs on the
machine (user CPU of `/usr/bin/time`), is below. The same work timed that way adds up to about 172
CPU minutes, so eight runs at once on this machine cost about a third more CPU than the same runs
one at a time.

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 40 samples at ss | 102.9 (154 s a sample) |
| magnitude | tt, ss, ff | 25.5 |
| amp_loop | tt, ss, ff | about 18 (354 s at tt) |
| comparator | 40 samples at tt | 8.7 |
| core (demod_core.toml) | tt, ss, ff | 7.4 |
| settling | tt, ss, ff | 6.9 |
| offset_dac | 20 samples at ss | 1.8 |
| supply, buffer_loop, noise, ota, startup and the start-up fault | | under 1 |

The trim's reltol of 1e-4 costs about 40 of the trim's minutes (97 s a sample at the default). The
next cuts are a start nearer the settled point, once the systematic offset is removed at its source,
so the trim needs fewer LO cycles before it. The design failures met so far are in doc/failures.md,
the review findings and their runs in doc/design_review.rst, and everything not yet met or built in
signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog, Yosys,
xschem, Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending
with its reason, so the channel is not yet signed off.

## Commands

    make            # trim logic for Icarus and Yosys, leaf netlists from xschem, the core's layout
    make crossings  # the crossings of the ranges, power-up and light steps (outside CI, about an hour)
    make typical    # the channel at typical: I, Q and magnitude
    make test       # the tests: pytest, then signoff run on each configuration, then the pending list

One bench at one corner, while working:

    signoff sim signoff/pewphasepixel.toml amp_loop --corner ss
