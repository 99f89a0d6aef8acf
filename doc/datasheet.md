# PewPhasePixel datasheet

PewPhasePixel is one lock-in pixel channel on SKY130, delivered as a trimmed hard macro. It takes the
photocurrent of an n-well photodiode (20 to 500 nA of DC light carrying a small 10 kHz modulation)
and gives the in-phase and quadrature parts of that modulation as two voltages about VREF. A log
photoreceptor compresses the photocurrent, a capacitive-feedback amplifier with a gain of 50 removes
the DC level, and two sampled integrators hold the amplifier's output at two LO phases a quarter
period apart. Two unity-gain buffers drive OUTI and OUTQ off the pixel. Each buffer has a 5-bit
offset DAC, which an on-chip SAR trim sets once, with DC light, through a StrongARM comparator. The
comparator's inputs are swapped for a second search and the two codes are averaged, so its own
offset cancels.

The magnitude of the modulation is sqrt(I^2 + Q^2), with I and Q taken as half the difference of
the settled outputs with the modulation at 0 and 180 degrees. With 1.5% depth at 20 nA the macro gives about 51 mV of magnitude at
typical (at least 30 mV at every corner), and nearly the same at 500 nA.

![Demodulator core as drawn](demod_core_layout.png)

The demodulator core (C1 and C2 of both channels with their switches and buffers) is drawn in Magic
and every channel figure below simulates its extraction. The other blocks are schematics.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the trim logic |
| PD | analog in | 0.5 to 1.3 V | photodiode cathode, characterised with 1 pF to VSS |
| VREF | analog in | 0.6 V | reference of the amplifier and the outputs, draws no DC current (characterised through 1 kOhm) |
| PHI1I, PHI2I, PHI1Q, PHI2Q | digital in | VDD | four non-overlapping LO phases at 10 kHz, each about 24% high |
| TRIM_CLK | digital in | VDD | trim clock, 1 MHz, may stop while the trim is idle |
| TRIM_RST_N | digital in | VDD | active-low reset, pulsed low once at power-up and then held high |
| TRIM_START | digital in | VDD | a rising edge starts a trim, held low when idle |
| TRIM_DONE | digital out | VDD | high from the end of a trim until the next start |
| CODE_I[4:0], CODE_Q[4:0] | digital out | VDD | DAC codes, offset binary (16 is zero offset), held after the trim |
| OUTI, OUTQ | analog out | VREF +/- 100 mV | I and Q, each for a load of 2 pF |

The SPICE top (spice/pewphasepixel.spice) brings the trim logic's signals out as ports, because our
benches co-simulate trim_sar beside it in ngspice. A user of the macro sees only the ports above.

## Operation

### LO phases

The LO phases follow in the order PHI1I, PHI1Q, PHI2I, PHI2Q, a quarter period apart, so each Q phase
is its I phase delayed by 90 degrees. I is sampled onto C1 while PHI1I is high and held at its
falling edge, and PHI2I then shares C1 onto C2 (32 times C1). Q works the same way with PHI1Q and
PHI2Q. The phases must never overlap. Inside the macro each phase and its complement drive the
switches through kit inverters, the complement one gate later, so that each switch opens before its
charge-cancelling dummies turn on. Our benches drive each phase high for 23.5 us of the 100 us
period, with 2 ns edges through 1 kOhm, which leaves 1.5 us between consecutive phases.

Each output moves towards the sampled value by a fixed share of the difference in every LO cycle
(about 1/25 on the drawn core), so a change of the modulation settles to 5% in 71 to 80 cycles
(settling row in Results). Readings are valid about 150 cycles (15 ms) after the modulation
starts or its phase changes, when less than 0.5% of the step is left, and our magnitude bench reads
there.

### Power-up and waits

After VDD is up, TRIM_RST_N is pulsed low once. Reset sets both codes to 16, which is zero offset,
and keeps them there until a trim. The amplifier's feedback element has a high-pass corner of 38 to
68 Hz and recovers slowly from a step, so the macro needs a wait before its outputs are valid:

| Event | Wait before TRIM_START and before readings are valid |
|---|---|
| VDD reaches its value | 100 ms |
| a change of the DC light level | 100 ms |

The 100 ms waits come from the power-up and light-step runs of `make crossings` on the extracted core
(doc/crossings.md, tree at commit 3df3cfa). At ss every case recovered to within 1 mV of its final
value inside them, the slowest after power-up (53.4 ms, `signoff sim build/cx/crossings.toml recovery
--samples 0 -j 1 --corner ss --at powerup=1`) and the slowest light change a drop from 500 to 20 nA
(48.3 ms). At ff with high passives the power-up took 30.5 ms, but after every light change the
outputs were still moving by up to 0.63 mV per 10 ms at the end of the run, so the wait after a light
change is not yet confirmed at that corner.

### Trim sequence

The trim runs with the LO running and DC light only (no modulation), after the wait above, so the
charge injection of the samplers is trimmed out along with the amplifier's and the buffers' offsets.

1. Pulse TRIM_RST_N low once after power-up, then hold it high.
2. Run TRIM_CLK at 1 MHz. It must run for at least three cycles with TRIM_START low after reset and
   before every rising edge of TRIM_START. The start synchroniser resets to ones, so a TRIM_START that
   is already high when reset ends, or rises before the clock has run, starts nothing.
3. Raise TRIM_START. The logic runs four 5-bit searches in turn (I straight, I swapped, Q straight,
   Q swapped), 20 decisions in all. Each decision takes six clocks. The trial code is applied and
   the buffer settles for two clocks, the trim mux samples the output and VREF for two, opens for
   one, and the comparator is strobed in the sixth.
4. TRIM_DONE rises about 123 clock cycles after the rising edge of TRIM_START, 123 us at 1 MHz
   (trim_time_us of the trim bench at ss in the CI run below). CODE_I and CODE_Q
   then hold the rounded average of each channel's straight and swapped codes, and TRIM_DONE stays
   high until the next start.

TRIM_START may return low once the trim has started. TRIM_CLK must run until TRIM_DONE rises and may
stop after that. The codes hold as long as VDD stays up and TRIM_RST_N stays high, so a new trim is
needed after every power-up.

A trim holds at the die temperature at which it was made. The untrimmed offset grows as the die
warms, so codes trimmed at 0 C do not hold at 70 C, and at 70 C on slow transistors some dies have
offsets beyond the DAC's range, which a trim cannot bring within 2 mV. Trim once the die has reached
its working temperature, and again when that temperature changes. The trim yield in Results is
measured at ss, 1.62 V and 0 C only.

## Results

The figures below are those of the project's results table in the README. They come from the whole
sign-off run (`signoff run signoff/pewphasepixel.toml`) that the CI script made on a clean clone of
the tree at e9abed6, labelled "CI" below. The Netlist column says where each figure comes from. "Core extracted"
means the channel with the drawn core's extraction and the other blocks as schematics, and
"schematic" means schematics only. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
passives) and ff (1.98 V, 70 C, low passives).

| Row | Limit | tt | ss | ff | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| Magnitude at 20 nA, 1.5% depth (mV) | at least 30 | 49.76 | 45.68 | 57.24 | core extracted | CI | met |
| Magnitude at 20 nA against 500 nA (dB) | within 3 | -1.82 | -1.96 | -1.54 | core extracted | CI | met |
| Settling of I to 5% (LO cycles) | 60 to 130 | 65 | 68 | 69 | core extracted | CI | met |
| Trim yield, I and Q within 2 mV (40 samples at ss) | at least 0.95 | | 1 (40 of 40) | | core extracted | CI | met |
| Offset before trim, sigma (40 samples at ss) | reported | | 5.67 mV | | core extracted | CI | measured |
| Held codes equal the rounded average (40 samples at ss) | 1 | | 1 in every sample | | core extracted | CI | met |
| Comparator offset, sigma (40 samples) (mV) | at most 3 | 1.37 | | | schematic | CI | met |
| OTA open-loop gain (dB) | at least 60 | 69.62 | 68.87 | 69.86 | schematic | CI | met |
| Amplifier phase margin (deg) | at least 50 | 83.5 | 82.6 | 82.5 | schematic | CI | met |
| Buffer phase margin (deg) | at least 50 | 72.0 | 74.8 | 68.3 | schematic buffer | CI | met |
| Bias start-up (us) | at most 50 | 1.12 | 1.87 | 0 | schematic | CI | met |
| Supply current, trim idle (uA) | at most 30 | 11.47 | | | core extracted | CI | met |
| Comparator output after power-up reset (V) | -0.1 to 0.1 | 2.1e-9 | 5.1e-10 | 3.3e-8 | core extracted | CI | met |
| Model magnitude against the transistors at 20 nA (%) | at most 10 | 2.29 | 1.82 | 2.83 | model, core extracted | CI | met |
| Model magnitude ripple over a full LO phase sweep (dB) | at most 0.5 (stretch) | 0.0046 | 0.0247 | 0.0032 | model | CI | met |
| Model phase error over a full LO phase sweep (deg) | at most 3 (stretch) | 0.015 | 0.082 | 0.011 | model | CI | met |
| Input-referred depth noise at 20 nA in 80 Hz (%) | at most 0.05 (stretch) | 0.0291 | 0.0301 | 0.0294 | schematic front end | CI | not shown met, a lower bound from .noise |
| Signal offset, modulation against DC light only (mV) | at most 3 | 1.60 | 1.73 | 4.83 | core extracted (as load) | CI | missed at ff |
| High-pass corner of the amplifier (Hz) | 2 to 200 | 48.1 | 38.4 | 68.3 | schematic | CI | met |
| Offset DAC monotonic (20 samples at ss) | 1 | | 1 in every sample | | schematic | CI | met |
| Trim logic testbench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus | CI | met |
| Trim logic routing violations, worst setup and hold slack at slow and fast with 5% derate | 0, at least 0 | 0, 793.27 ns, 0.218 ns | | | routed on sky130hd | CI | met |

A start-up of 0 us at ff means that the bias current was within 5% of its final value before VDD
reached 90%. Before the trim the nominal outputs sit -0.86, -0.53 and -1.63 mV from VREF at tt, ss
and ff, mostly the buffer's own offset (trim bench with no mismatch, trim after 40 LO cycles,
`signoff sim signoff/pewphasepixel.toml trim --corner tt,ss,ff --samples 0 -j 3`). Over the 40
samples at ss in the CI run one of the 80 searches ends at a rail and the worst output after the
trim is 1.20 mV. The signal offset is the
amplifier's DC shift when the modulation is on, which the DC-light trim cannot remove, and at ff it is
still open (doc/failures.md).

The model figures compare a SystemVerilog real-number model (model/) with the transistor channel at
20 nA at the same corner. The model takes its parameters from short block runs at that corner: the
photoreceptor's slope and pole, the amplifier's gain and corners, the buffer, and the sampling gain
and C1/C2 share of the drawn core from a run with a sine at vamp. The phase sweep runs the model
alone over 24 phases of the modulation.

The drawn core's own configuration (`signoff run signoff/demod_core.toml`) is DRC and LVS clean. On
its extraction the sampling gain of I is 0.976, 0.976 and 0.974 and of Q 0.976, 0.978 and 0.974 (at
least 0.9), and its settling 73, 75 and 72 cycles at tt, ss and ff, in the same CI run.

## Plots

The plots are made by `python3 scripts/plots.py RUN_FOLDER --run "..."` from a sign-off run folder
(its spec/values.csv and the benches' logs). Those below come from the clean-clone CI run of
e9abed6, which made the figures of the table, and each plot's title names its run and netlist.

![Magnitude at 20 and 500 nA at each corner](datasheet_magnitude.png)

![Settling of I at each corner](datasheet_settling.png)

![Offset of I and Q before and after the trim, 40 samples at ss](datasheet_trim_offset.png)

![OTA and amplifier gain, high-pass corner and phase margin by corner](datasheet_amplifier.png)
