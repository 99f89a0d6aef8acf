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
setup file, before the hand-written file was deleted:

    netgen -batch lvs "spice/CELL.spice CELL" "build/xschem/CELL.spice CELL" \
      $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl CELL.txt

netgen merges parallel devices, so the unit instances compare equal to the old m= devices, and it
compares W, L and the device count of each merged group.

| Cell | Result |
|---|---|
| photoreceptor | circuits match uniquely, no property errors |
| ota_fc | circuits match uniquely, no property errors (tail, n and p cascodes merged from units) |
| sample_switch | circuits match uniquely, no property errors |
| buffer | circuits match uniquely, no property errors (tail and load merged from units; offset_dac compared as a black box, VCN and VCP unused on both sides) |
| bias | circuits match uniquely, no property errors (the eight ratio devices merged into one) |
| trim_mux | circuits match uniquely, no property errors |

As a check of the check, a copy of the OTA netlist with one cascode unit widened from 2 to 3 um was
reported as "match uniquely with property errors", so a changed size does not pass silently.

netgen does not compare nrd and nrs. The hand-written netlists left them at the kit's default of
0.14/W squares, and the schematics give the same values as numbers (0.07 for a 2 um device), because
an expression in W is not evaluated on a subcircuit call. They matter more than one might expect. With
nrd and nrs at zero in the sample switches alone, the channel's supply current at tt rose from 14.64 to
14.87 uA (we have not traced why). With the kit's values the channel reads 14.64 uA, as before the
move.
