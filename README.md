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
| rtl/ | trim_sar, the trim logic in SystemVerilog |
| benches/ | one ngspice deck per bench, and the readers of their run logs |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tests of our own measurement code and netlists, their cases, and the planted fault |
| doc/ | design review table, design failures, xschem netgen comparison |

## Results

@RESULTS@

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog, Yosys
and xschem, and the SKY130 kit under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending
with its reason, so the channel is not yet signed off.

## Commands

    make            # trim logic for Icarus and Yosys, leaf netlists from xschem
    make typical    # the channel at typical: I, Q and magnitude
    make test       # the tests: pytest, then signoff run on each configuration, then the pending list

One bench at one corner, while working:

    signoff sim signoff/pewphasepixel.toml amp_loop --corner ss
