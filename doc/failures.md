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
The fully-on tail puts the input pair deep in strong inversion, so the small latch devices' mismatch
dominates at the input. Open: a limited tail current, latch devices near 4/1 and 2/1, and a wider search.

## Settling bench wrote the whole waveform
wrdata of the per-cycle reading vector wrote the tran plot's full length, so the reader counted 56293
cycles. The reader now takes the 251 .meas readings from the run log: 128 cycles at tt, 151 at ss and
120 at ff, so ss misses the 130-cycle bound.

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
