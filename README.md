# PewPhasePixel

PewPhasePixel is a trimmed hard macro for one lock-in pixel channel on SKY130. The photocurrent of an
n-well photodiode (20 to 500 nA with 1.5% modulation at 10 kHz) is compressed by a log photoreceptor,
amplified by 50 in a capacitive-feedback amplifier, sampled at two LO phases a quarter period apart onto
C1/C2 integrators, and driven off the pixel as I and Q by two unity-gain buffers with 5-bit offset DACs.

```
 PD --[photoreceptor]--Cin--[OTA, Cf, pseudo-R]--vamp--[S1 C1 S2 C2]--[buffer I + DAC]-- OUTI
                                                     +--[S1 C1 S2 C2]--[buffer Q + DAC]-- OUTQ
 [bias] -> OTA, buffers, DACs, pseudo-R replica       OUTI/OUTQ, VREF -> [trim mux] -> [StrongARM] -> [trim SAR]
```

## Results

Figures come from the schematic (hand-written SPICE leaves, kit models), one `signoff sim` run each.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 70.85 | 70.97 | 70.17 | `signoff sim ... ota --corner C` |
| amplifier_phase_margin | at least 50 deg | 113.9 | 115.8 | 111.9 | `signoff sim ... amp_loop --corner C` |
| buffer_phase_margin | at least 50 deg | 73.6 | 79.2 | 66.7 | `signoff sim ... buffer_loop --corner C` |
| supply_current | at most 30 uA | 16.35 | | | `signoff sim ... supply --corner tt` |
| magnitude_typical, magnitude | at least 30 mV | 55.2 | run aborted (timestep too small at 23.8 ms) | 60.3 | `signoff run`, magnitude bench (about 6 min a corner) |
| dc_independence | within 3 dB | -1.11 | run aborted | -1.30 | same run |
| bias_startup | at most 50 us | 1.12 | 1.87 | 0 | `signoff sim ... startup --corner C` |
| comparator_offset | at most 3 mV sigma, 40 samples | 8.17 (missed) | | | `signoff sim -j 1 ... comparator --corner tt --samples 40` |
| settling | 60 to 130 cycles | 128 | 151 (missed) | 120 | `signoff run`, settling bench |

The amplifier's DC output sits 0.40, -0.04 and 0.18 mV from VREF at tt, ss and ff, and its high-pass
corner is 13.7, 20.7 and 23.7 Hz (amp_loop). A 2 ms probe of the whole channel at tt gave 53.9 mV of
amplitude at the amplifier output for 20 nA at 1.5% depth. Everything not yet met or not yet built is in
signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog and Yosys,
and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.

## Commands

    make typical    # the channel at typical: I, Q and magnitude
    make test       # the tests: pytest, then signoff run on each configuration, then the pending list
