# Leaf cells moved to xschem

Six leaf cells were first written as SPICE subcircuits and are now drawn in xschem (xschem/CELL.sch),
netlisted by `make xschem` into build/xschem/CELL.spice. Their sizes, ports and estimated wire loads are
unchanged. The one change is that every device that used to carry m= is now drawn as separate unit
instances, because copies made with m= share one mismatch draw. This affects the OTA's tail and cascodes,
the buffer's tail and second-stage load, and the ratio-8 device of the bias core.

The buffer places offset_dac through xschem/offset_dac.sym, a primitive symbol, so its netlist carries
only the X line and the DAC's own netlist stays with the DAC.

## Comparison with the hand-written netlists

Each new netlist was compared once with the hand-written one it replaces, using netgen with the kit's
setup file, before the hand-written file was deleted.

| Command | Outcome |
|---|---|
| `netgen -batch lvs "spice/photoreceptor.spice photoreceptor" "build/xschem/photoreceptor.spice photoreceptor" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl photoreceptor.txt` | match uniquely, no property errors |
| `netgen -batch lvs "spice/ota_fc.spice ota_fc" "build/xschem/ota_fc.spice ota_fc" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl ota_fc.txt` | match uniquely, no property errors |
| `netgen -batch lvs "spice/sample_switch.spice sample_switch" "build/xschem/sample_switch.spice sample_switch" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl sample_switch.txt` | match uniquely, no property errors |
| `netgen -batch lvs "spice/buffer.spice buffer" "build/xschem/buffer.spice buffer" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl buffer.txt` | match uniquely, no property errors |
| `netgen -batch lvs "spice/bias.spice bias" "build/xschem/bias.spice bias" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl bias.txt` | match uniquely, no property errors |
| `netgen -batch lvs "spice/trim_mux.spice trim_mux" "build/xschem/trim_mux.spice trim_mux" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl trim_mux.txt` | match uniquely, no property errors |

netgen merges parallel devices, so the unit instances compare equal to the old m= devices, and it
compares W, L and the device count of each merged group. The OTA's tail and cascodes, the buffer's tail
and load, and the bias core's eight ratio devices were merged this way. In the buffer, offset_dac is
compared as a black box on both sides, and VCN and VCP are unused ports on both sides.

As a check of the check, a copy of the OTA netlist with one cascode unit widened from 2 to 3 um was
reported as "match uniquely with property errors", so a changed size does not pass silently.

netgen does not compare nrd and nrs. The hand-written netlists left them at the kit's default of
0.14/W squares, and the schematics give the same values as numbers (0.07 for a 2 um device), because
an expression in W is not evaluated on a subcircuit call. They matter more than one might expect. With
nrd and nrs at zero in the sample switches alone, the channel's supply current at tt rose from 14.64 to
14.87 uA (we have not traced why). With the kit's values the channel reads 14.64 uA, as before the
move. The netgen comparison was repeated after this change, with the same outcome for every cell.
