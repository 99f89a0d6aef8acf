# PewPhasePixel

PewPhasePixel is a trimmed hard macro for one lock-in pixel channel on SKY130. The photocurrent of an
n-well photodiode (20 to 500 nA with 1.5% modulation at 10 kHz) is compressed by a log photoreceptor,
amplified by 50 in a capacitive-feedback amplifier, sampled at two LO phases a quarter period apart onto
C1/C2 integrators, and driven off the pixel as I and Q by two unity-gain buffers with 5-bit offset DACs.
A SAR trim sets both DACs once, with DC light, through a StrongARM comparator whose inputs are swapped
for a second search so that its own offset cancels.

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

All figures below are from the schematic (xschem leaves and SPICE upper levels, kit models); the
demodulator core is not drawn yet. They come from one whole `signoff run signoff/pewphasepixel.toml`
of this tree (its spec/table.md and the benches' logs), the run that `.ci/run` repeats, unless a row
says otherwise.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| magnitude_typical, magnitude (mV at 20 nA) | at least 30 | 51.80 | 47.29 | 58.56 | met |
| dc_independence (dB, 20 against 500 nA) | within 3 | -1.73 | -1.79 | -1.64 | met |
| settling (cycles to 5%) | 60 to 130 | 77 | 78 | 77 | met |
| trim_yield (share within 2 mV, 40 samples at ss) | at least 0.95 | | 1 (40 of 40) | | met |
| offset_before_trim (sigma, stretch) | reported | | 5.93 mV | | measured |
| comparator_offset (sigma, 40 samples) | at most 3 mV | 1.37 | | | met |
| ota_gain (dB) | at least 60 | 69.62 | 68.87 | 69.86 | met |
| amplifier_phase_margin (deg) | at least 50 | 106.3 | 107.7 | 101.8 | met |
| buffer_phase_margin (deg) | at least 50 | 72.0 | 74.8 | 68.3 | met |
| bias_startup (us) | at most 50 | 1.12 | 1.87 | 0 | met |
| supply_current (uA, trim idle) | at most 30 | 14.86 | | | met |
| signal_offset (mV, project row) | at most 3 | 1.78 | 1.76 | 4.20 (missed) | pending at ff |
| dac_monotonic (20 samples at ss, project row) | 1 | | 1 in every sample | | met |
| model_agreement, logic and flow rows | | | | | not built yet |

Other figures of the same runs: the amplifier's high-pass corner is 48.1, 38.4 and 68.3 Hz at tt, ss
and ff, its closed-loop gain 50.2, 49.8 and 49.1, and its middle node swings 49.4, 50.8 and 49.5% of the
output (amp_loop). A stray current of 5 pA out of the element's well moves the DC output by less than
0.02 mV at every corner. Every magnitude and settling reading moved by less than 0.04 mV over the 10
cycles before it. After the trim the worst output of the 40 samples sat 1.34 mV from VREF, 75 us after
TRIM_DONE. The signal_offset figure moves by 1 to 2 mV with the solver's step and tolerances
(doc/failures.md). Outside the rows, amp_recovery (`signoff sim signoff/pewphasepixel.toml amp_recovery
--corner C`) brings the output back within 1 mV of its final value 22.5 to 32.1 ms after a light step at
tt, 33.4 to 44.0 ms at ss and 24.5 to 30.5 ms at ff.

The spec group of that run took 1580 s on 8 cores, with other simulations sharing the cores; on the
previous tree a whole `.ci/run` took 23.1 minutes (158 CPU minutes), of which the spec group took
1380 s. The longest benches are the magnitude runs, 10 to 11 minutes each, and the 40 trim samples at ss
together take about 80 CPU minutes. The design failures met so far are in doc/failures.md, the review
findings and their runs in doc/design_review.rst, and everything not yet met or built in signoff/pending.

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
