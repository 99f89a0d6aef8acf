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
| model/ | the channel's real-number model in SystemVerilog and its Icarus testbench |
| flow/ | the trim logic's configuration and script for the stock OpenROAD flow (sky130hd) |
| benches/ | one ngspice deck per bench, the model's and the trim logic's command benches, and the readers of their run logs |
| signoff/ | the channel's sign-off configuration, the drawn core's own (demod_core.toml), the copy of the locked limits and the pending list |
| scripts/ | the layout picture, the datasheet's plots and the crossings runs |
| tests/ | tests of our own measurement code and netlists, their cases, and the planted faults |
| doc/ | datasheet and its plots, design review table, design failures, crossings, xschem netgen comparison, the layout picture |

## Results

The demodulator core is drawn (layout/demod_core.tcl, picture in doc/demod_core_layout.png) and every
channel bench simulates its extraction; the other blocks are schematics (xschem leaves and SPICE upper
levels, kit models). signoff's table labels the channel's rows "on the schematic", because not every
block of the channel has a layout, while its notes list every cell that was simulated from a netlist
and demod_core is not among them. The figures come from the whole sign-off that `.ci/run` made on a
clean clone of e9abed6 (its spec/table.md, spec/values.csv and the benches' logs).

| Row | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| magnitude_typical, magnitude (mV at 20 nA) | at least 30 | 49.76 | 45.68 | 57.24 | core extracted | met |
| dc_independence (dB, 20 against 500 nA) | within 3 | -1.82 | -1.96 | -1.54 | core extracted | met |
| settling (cycles to 5%) | 60 to 130 | 65 | 68 | 69 | core extracted | met |
| trim_yield (share within 2 mV, 40 samples at ss) | at least 0.95 | | 1 (40 of 40) | | core extracted | met |
| offset_before_trim (sigma, stretch) | reported | | 5.67 mV | | core extracted | measured |
| codes_match_i, codes_match_q (40 samples at ss, project rows) | 1 | | 1 in every sample | | core extracted | met |
| comparator_offset (sigma, 40 samples) | at most 3 mV | 1.37 | | | schematic | met |
| ota_gain (dB) | at least 60 | 69.62 | 68.87 | 69.86 | schematic | met |
| amplifier_phase_margin (deg) | at least 50 | 83.5 | 82.6 | 82.5 | schematic | met |
| buffer_phase_margin (deg) | at least 50 | 72.0 | 74.8 | 68.3 | schematic buffer | met |
| bias_startup (us) | at most 50 | 1.12 | 1.87 | 0 | schematic | met |
| supply_current (uA, trim idle) | at most 30 | 11.47 | | | core extracted | met |
| comparator_reset (V, CMP after the power-up reset, project row) | -0.1 to 0.1 | 2.1e-9 | 5.1e-10 | 3.3e-8 | core extracted | met |
| model_agreement (%, model against transistors at 20 nA) | at most 10 | 2.29 | 1.82 | 2.83 | model, and core extracted | met |
| model_phase_sweep_magnitude (dB, stretch) | at most 0.5 | 0.0046 | 0.0247 | 0.0032 | model | met |
| model_phase_sweep_phase (deg, stretch) | at most 3 | 0.015 | 0.082 | 0.011 | model | met |
| depth_noise (stretch, lower bound from .noise) | at most 0.05% | 0.0291 | 0.0301 | 0.0294 | schematic front end | not shown met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | trim_sar in Icarus | met |
| flow_routing, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 793.27 ns, 0.218 ns | | | trim_sar routed on sky130hd | met |
| signal_offset (mV, project row) | at most 3 | 1.60 | 1.73 | 4.83 | core extracted (as load) | missed at ff, pending |
| highpass_corner (Hz, project row) | 2 to 200 | 48.1 | 38.4 | 68.3 | schematic | met |
| dac_monotonic (20 samples at ss, project row) | 1 | | 1 in every sample | | schematic | met |

The flow's slacks are the worst of its own slow and fast corners, each with a 5% derate, so they sit
in the tt column. The drawn core's own configuration, `signoff run signoff/demod_core.toml`, ends in
SIGNOFF PASS in the same CI run: DRC and LVS clean, its sampling gains and settling met on the
extraction at tt, ss and ff, and its planted fault (a C2 unit left off its net) caught by LVS. The
channel's configuration holds three planted faults, each caught: the bias start-up device's drain on
a net of its own (bias_startup), an OTA mirror device wired as a diode, which also drops the model
bench's amplifier gain from 50 to about 10 (ota_gain), and the trim logic's half-up rounding dropped
(logic_bench).

Each LO phase reaches its switches together with a complement from a third kit inverter, so each
sampler's nfet opens before its dummies turn on, and VSS shields keep the drawn LO lines off the held
nodes, so no charge builds up on C2 from the LO (about 0.1 mV over 100 cycles at tt, against 2.6 mV
before the shields). The trim bench holds its codes at 16 through the operating point. With no
mismatch the outputs then sit -0.86, -0.53 and -1.63 mV from VREF before a trim at tt, ss and ff,
mostly the buffer's own systematic offset (doc/failures.md). Over the 40 samples at ss the offsets
before the trim average -0.92 and -1.07 mV with sigmas of 5.67 and 5.88 mV, one of the 80 searches
ends at a rail (sample 38), and the worst output after the trim is 1.20 mV (sample 6). 34 of the 40
samples still move by more than 0.05 mV over the 10 cycles before the trim, up to 0.20 mV. The
settling count fell from 80, 71 and 76 cycles to 65, 68 and 69 with the shields. The trim bench runs
at reltol 1e-4 because its decisions moved with the solver's tolerances.

The noise estimate adds the photodiode's shot noise, the sampler's folding and kT/C to .noise runs
of the photoreceptor and the OTA on their loads, because .noise finds no operating point with the
feedback element in the circuit. Its figure is a lower bound, because the estimate weights the
folded noise as white and leaves out the amplifier's low-frequency noise inside the demodulator's
band. The OTA's 1/f noise at vamp peaks near the high-pass corner, and the sampler passes that part
nearly whole, so the stretch row is not shown met. Outside CI, `make crossings` runs each block's
bench at five crossings of the ranges and the channel's power-up and light steps (doc/crossings.md,
extracted core): at ss every recovery met the 100 ms bound, the slowest 53.4 ms after power-up, and
every light step shifted the outputs by 0.15 mV or less, but at ff with high passives the light-step
runs had not settled after 130 ms.

## CPU time

`.ci/run` prints its CPU and wall time last. On a clean clone of e9abed6 it printed "CI time: 209.3
CPU minutes (12443 s user, 114 s system), 30.5 wall minutes on 8 cores", with the channel's
configuration on 7 cores and the core's on one. That is over the 180 CPU minutes that keep a 2-core
CI machine under its 120-minute stop, and over the 30 wall minutes aimed at, so it stands in
signoff/pending. A clean clone of 357feb0, which differs from e9abed6 in documents only, printed
226.8 CPU minutes and 33.2 wall minutes with the same figures. The clean clone of 8501027 had
printed 174.9 CPU minutes, and most of the rise is the load of this shared machine, since benches
that did not change took up to 27% longer (doc/failures.md). The shares below are the run times of
each bench's runs in the CI run of e9abed6, one ngspice thread each, so they are close to CPU
minutes.

| Bench | Runs | Minutes |
|---|---|---|
| trim | 40 samples at ss, 40 LO cycles and the trim each | 90.9 (136 s a sample) |
| magnitude | tt, ss, ff, two runs of 309 LO cycles each | 30.3 |
| amp_loop | tt, ss, ff | 29.2 |
| core (demod_core.toml) | tt, ss, ff, with tt and ss run at once | 18.1 |
| model | tt, ss, ff, each with a channel run of 241 LO cycles | 17.1 |
| comparator | 40 samples at tt | 11.1 |
| settling | tt, ss, ff | 10.2 |
| phase_sweep | tt, ss, ff | 3.8 |
| offset_dac | 20 samples at ss | 2.2 |
| trim_flow | once | 1.8 of run time |
| trim_logic, supply, buffer_loop, noise, ota, startup and the faults | | under 1 each |

The rest is the builds, the core's extraction, DRC and LVS, and the flow's own tools. The trim fell
from 135.5 minutes in the run of 7f10252 to 71.7 in that of 8501027 because ngspice had run its deck
at trtol 1 for the a-devices of the co-simulated logic while every other deck runs at 7, and the
deck now sets xtrtol to 7 with the same decisions and codes (doc/failures.md). The magnitude bench
reads 154 cycles after the start and the flip instead of 204, and the model bench compares model and
transistors 120 cycles after the start and the flip, each checked against its figures at tt, ss and
ff. The design failures met so far are in doc/failures.md, the review findings and their runs in
doc/design_review.rst, and everything not yet met in signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, with ngspice, Icarus Verilog, Yosys,
xschem, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130
kit under `$PDK_ROOT`. The datasheet's plots need matplotlib, which CI does not use. `signoff run` prints a verdict on its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending
with its reason, so the channel is not yet signed off.

## Commands

    make            # trim logic for Icarus and Yosys, leaf netlists from xschem, the core's layout
    make crossings  # the crossings of the ranges, power-up and light steps (outside CI, about 105 minutes on 3 cores)
    make typical    # the channel at typical: I, Q and magnitude
    make test       # the tests: pytest, then signoff run on each configuration, then the pending list

The datasheet's plots, from the folder of a whole sign-off run:

    python3 scripts/plots.py build/signoff/pewphasepixel --run "NAME OF THE RUN" --out doc

One bench at one corner, while working:

    signoff sim signoff/pewphasepixel.toml amp_loop --corner ss
