# Demodulator core for Magic with sky130A: MIM array, samplers and buffers of I and Q

# drawing helpers, all coordinates in um

proc area {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y half} {
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are collected and painted last, pads first, so that no later metal lands on a cut.
# Magic keeps one contact per plane at a point, so stacked vias are staggered.
set vias {}
proc via {layers x y} {
    global vias
    foreach layer $layers {lappend vias $layer $x $y}
}

proc paint_vias {} {
    global vias
    array set pads {
        via1 {metal1 0.13 0.16 metal2 0.13 0.16}
        via2 {metal2 0.19 0.19 metal3 0.25 0.25}
        via3 {metal3 0.25 0.25 metal4 0.35 0.35}
        via4 {metal4 0.6 0.6 metal5 0.8 0.8}
    }
    array set cut {via1 0.13 via2 0.14 via3 0.16 via4 0.59}
    foreach {layer x y} $vias {
        foreach {metal hx hy} $pads($layer) {
            area $metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
        }
    }
    foreach {layer x y} $vias {pad $layer $x $y $cut($layer)}
}

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    area $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
foreach {key type w} {n84 nfet 0.84 n42 nfet 0.42 p84 pfet 0.84 p42 pfet 0.42} {
    set mos($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l 0.15 nf 1 \
        topc 0 botc 1 viagl 100 viagr 100]
}

# output buffer with its offset DAC, drawn as its own cell

namespace eval ::buffer_layout {
    variable cells {}
}

# drawing primitives, all coordinates in um

proc ::buffer_layout::box_um {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc ::buffer_layout::rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc ::buffer_layout::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ::buffer_layout::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc ::buffer_layout::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 rail down to an m3 spine, with the two vias side by side
proc ::buffer_layout::rail_to_spine {x y} {
    via2 $x $y
    via1 [expr {$x + 0.45}] $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.61}] [expr {$y + 0.19}]
}

# tap strip with its m1 rail, kind nsub or psub
proc ::buffer_layout::tap {kind x1 x2 y {rail 1}} {
    rect ${kind}diff $x1 $y $x2 [expr {$y + 0.58}]
    rect locali [expr {$x1 + 0.12}] [expr {$y + 0.125}] [expr {$x2 - 0.12}] [expr {$y + 0.455}]
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y + 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.375}]
    if {$rail} {
        rect viali [expr {$x1 + 0.3}] [expr {$y + 0.205}] [expr {$x2 - 0.3}] [expr {$y + 0.375}]
        rect metal1 $x1 $y $x2 [expr {$y + 0.58}]
    }
}

proc ::buffer_layout::device {generator params} {
    variable cells
    set key [list $generator $params]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell $generator {*}$params]
    }
    return [dict get $cells $key]
}

# One MOS with nf = 1, placed by the bottom edge of its diffusion, gate contact on top or bottom.
# Returns the m1 pads {x1 y1 x2 y2} of the left and right diffusion and of the gate.
# The offsets are those of the kit's generator with guard 0, read from its output.
proc ::buffer_layout::mos {name type w l x ydiff gate} {
    set generator sky130::sky130_fd_pr__$type
    if {$gate eq "top"} {
        set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
        set sign -1
    } else {
        set params [list w $w l $l nf 1 guard 0 topc 0 botc 1]
        set sign 1
    }
    if {[string match nfet* $type]} {
        set offset 0.155
        set gatespace 0.16
    } else {
        set offset 0.18
        set gatespace 0.205
    }
    set y0 [expr {$ydiff + $w / 2.0 - $sign * $offset}]
    set cell [device $generator $params]
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y0]
    identify $name

    set ytop [expr {$ydiff + $w}]
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$gate eq "top"} {
        set g [list [expr {$x - $half}] [expr {$ytop + $gatespace}] [expr {$x + $half}] [expr {$ytop + $gatespace + 0.23}]]
    } else {
        set g [list [expr {$x - $half}] [expr {$ydiff - $gatespace - 0.23}] [expr {$x + $half}] [expr {$ydiff - $gatespace}]]
    }
    return [list \
        [list [expr {$x - $outer}] $ydiff [expr {$x - $inner}] $ytop] \
        [list [expr {$x + $inner}] $ydiff [expr {$x + $outer}] $ytop] \
        $g]
}

# m1 stub from a pad edge to a track at height y, with its via
proc ::buffer_layout::stub {pad y} {
    lassign $pad x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set xa [expr {$xc - 0.115}]
    set xb [expr {$xc + 0.115}]
    if {$y < $y1} {
        rect metal1 $xa $y $xb [expr {$y1 + 0.01}]
    } else {
        rect metal1 $xa [expr {$y2 - 0.01}] $xb $y
    }
    via1 $xc $y
}

# m1 stub from a pad straight onto an m1 rail, no via
proc ::buffer_layout::strap {pad y1rail y2rail} {
    lassign $pad x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set xa [expr {$xc - 0.115}]
    set xb [expr {$xc + 0.115}]
    if {$y2rail < $y1} {
        rect metal1 $xa $y1rail $xb [expr {$y1 + 0.01}]
    } else {
        rect metal1 $xa [expr {$y2 - 0.01}] $xb $y2rail
    }
}

# one row of devices: each source and drain either onto the row's rail or up a stub to its net's
# track, each gate to its track; the stubs' x positions are kept to size the tracks later
proc ::buffer_layout::device_row {row x yd face rail rail_y1 rail_y2 sd_channel sd_tracks gate_channel gate_tracks} {
    upvar track_span track_span
    foreach {name type w l nets} $row {
        set x [expr {$x + $l / 2.0 + 0.26}]
        set pads [mos x$name $type $w $l $x $yd $face]
        lassign $nets left g right
        foreach pad [lrange $pads 0 1] net [list $left $right] {
            if {$net eq $rail} {
                strap $pad $rail_y1 $rail_y2
            } else {
                stub $pad [dict get $sd_tracks $net]
                dict lappend track_span $sd_channel:$net [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
            }
        }
        set gpad [lindex $pads 2]
        stub $gpad [dict get $gate_tracks $g]
        dict lappend track_span $gate_channel:$g [expr {([lindex $gpad 0] + [lindex $gpad 2]) / 2.0}]
        set x [expr {$x + $l / 2.0 + 0.26 + 0.8}]
    }
    return $x
}

proc ::buffer_layout::port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_buffer {} {
    namespace eval ::buffer_layout {set cells {}}
    set ns ::buffer_layout

    set saved_snap [snap]
    cellname create buffer
    load buffer
    snap internal
    box values 0 0 0 0

    # spines in the west corridor, m3
    # n1 and n2 are kept apart by a supply on either side
    set spine_nets {VCN VCP VBN VBP D4 D3 D2 D1 D0 b4 b3 b2 b1 b0 s4 s3 s2 s1 s0 pbias n2 VDD n1 VSS OUT}
    set spine_x [dict create]
    set i 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {0.6 + 0.7 * $i}]
        incr i
    }
    set x0 19.0

    # track heights collected per net, to size the spines
    set ys [dict create]
    set track_span [dict create]

    # channel C5 and row R4: tails, input pair (ABBA) and second stage loads
    set y_inp 0.8
    set y_outg 1.5
    set y_vbp 2.2
    set yd4 4.2
    set y_tap4 2.75
    set row4 {
        tail1 pfet_01v8 2 2 {tail VBP VDD}
        ina1 pfet_01v8_lvt 12 2.5 {n1 OUT tail}
        inb1 pfet_01v8_lvt 12 2.5 {n2 INP tail}
        inb2 pfet_01v8_lvt 12 2.5 {tail INP n2}
        ina2 pfet_01v8_lvt 12 2.5 {tail OUT n1}
        tail2 pfet_01v8 2 2 {VDD VBP tail}
        load1 pfet_01v8 2 2 {OUT VBP VDD}
        load2 pfet_01v8 2 2 {VDD VBP OUT}
        load3 pfet_01v8 2 2 {OUT VBP VDD}
        load4 pfet_01v8 2 2 {VDD VBP OUT}
        load5 pfet_01v8 2 2 {OUT VBP VDD}
    }
    # C4 above R4, then the VDD and VSS rails
    set c4 [dict create n1 16.8 tail 17.5 n2 18.2 OUT 18.9]
    set y_t4 19.5
    set y_t3 21.1
    set c5 [dict create INP $y_inp OUT $y_outg VBP $y_vbp]

    set x_end4 [${ns}::device_row $row4 $x0 $yd4 bottom VDD $y_t4 [expr {$y_t4 + 0.3}] C4 $c4 C5 $c5]

    # R3: inverter nfets, DAC reference, first stage mirror, second stage driver
    set c3 [dict create n2 22.3 OUT 23.0 pbias 23.7 n1 24.4 b0 25.1 b1 25.8 b2 26.5 b3 27.2 b4 27.9]
    set yd3 28.6
    set row3 {
        inv4n nfet_01v8 0.42 0.15 {b4 D4 VSS}
        inv3n nfet_01v8 0.42 0.15 {VSS D3 b3}
        inv2n nfet_01v8 0.42 0.15 {b2 D2 VSS}
        inv1n nfet_01v8 0.42 0.15 {VSS D1 b1}
        inv0n nfet_01v8 0.42 0.15 {b0 D0 VSS}
        ref nfet_01v8 2 8 {pbias VBN VSS}
        md nfet_01v8 3 12 {n1 n1 VSS}
        mo nfet_01v8 3 12 {VSS n1 n2}
        drv1 nfet_01v8 5 0.5 {OUT n2 VSS}
        drv2 nfet_01v8 5 0.5 {VSS n2 OUT}
    }
    # C2 holds the R3 gates (low) and the R2 drains and sources (high)
    set c2_low [dict create VBN 34.7 D0 35.4 D1 36.1 D2 36.8 D3 37.5 D4 38.2 n1 38.9 n2 39.6]
    set c2_high [dict create n2 40.3 s0 41.0 n1 41.7 s1 42.4 s2 43.1 s3 43.8 s4 44.5 \
        b0 45.2 b1 45.9 b2 46.6 b3 47.3 b4 48.0 pbias 48.7 VDD 49.4]

    set x_end3 [${ns}::device_row $row3 $x0 $yd3 top VSS [expr {$y_t3 + 0.28}] [expr {$y_t3 + 0.58}] C3 $c3 C2L $c2_low]

    # R2: DAC diodes, inverter pfets and steering pfets
    set yd2 51.2
    set y_t2 50.0
    set row2 {}
    foreach bit {4 3 2 1 0} {
        lappend row2 s${bit}n pfet_01v8 1 0.5 [list n2 D$bit s$bit]
        lappend row2 s${bit}p pfet_01v8 1 0.5 [list s$bit b$bit n1]
    }
    for {set k 1} {$k <= 10} {incr k} {
        if {$k % 2} {
            lappend row2 diode$k pfet_01v8 2 2 {pbias pbias VDD}
        } else {
            lappend row2 diode$k pfet_01v8 2 2 {VDD pbias pbias}
        }
    }
    foreach bit {4 3 2 1 0} {
        lappend row2 inv${bit}p pfet_01v8 0.84 0.15 [list b$bit D$bit VDD]
    }
    # C1 holds the R2 gates (low) and the R1 drains and gates (high)
    set c1_low [dict create D0 54.7 D1 55.4 D2 56.1 D3 56.8 D4 57.5 b0 58.2 b1 58.9 b2 59.6 b3 60.3 b4 61.0 pbias 61.7]
    set c1_high [dict create pbias 62.4 n2 63.1 s0 63.8 s1 64.5 s2 65.2 s3 65.9 s4 66.6]

    set x $x0
    foreach {name type w l nets} $row2 {
        set x [expr {$x + $l / 2.0 + 0.26}]
        set pads [${ns}::mos x$name $type $w $l $x $yd2 top]
        lassign $nets left g right
        foreach pad [lrange $pads 0 1] net [list $left $right] {
            set xc [expr {([lindex $pad 0] + [lindex $pad 2]) / 2.0}]
            ${ns}::stub $pad [dict get $c2_high $net]
            dict lappend track_span C2H:$net $xc
            if {$net eq "VDD"} {
                ${ns}::rect viali [expr {$xc - 0.085}] [expr {$y_t2 + 0.205}] [expr {$xc + 0.085}] [expr {$y_t2 + 0.375}]
            }
        }
        set gpad [lindex $pads 2]
        ${ns}::stub $gpad [dict get $c1_low $g]
        dict lappend track_span C1L:$g [expr {([lindex $gpad 0] + [lindex $gpad 2]) / 2.0}]
        set x [expr {$x + $l / 2.0 + 0.26 + 0.8}]
    }
    set x_end2 $x

    # The row's own n-tap is li only, tied to VDD where the source stubs cross it,
    # so the stubs can pass over it to C2.
    ${ns}::tap nsub $x0 [expr {$x_end2 - 0.8}] $y_t2 0

    # R1: 32 current units turned by 90 degrees, bits interleaved along the row
    # the fixed unit sits at the west end, next to the n2 spine
    set units {}
    for {set position 0} {$position < 32} {incr position} {
        set k [expr {31 - $position}]
        if {$k % 2 == 0} {
            set net s4
        } elseif {$k % 4 == 1} {
            set net s3
        } elseif {$k % 8 == 3} {
            set net s2
        } elseif {$k % 16 == 7} {
            set net s1
        } elseif {$k == 15} {
            set net s0
        } else {
            set net n2
        }
        lappend units $net
    }
    set unit_cell [${ns}::device sky130::sky130_fd_pr__pfet_01v8 {w 2 l 8 nf 1 guard 0 topc 1 botc 0}]
    set yc1 [expr {67.2 + 4.26}]
    set y_t1 [expr {$yc1 + 4.26 + 0.6}]
    set count [dict create]
    set x [expr {$x0 + 1.2}]
    foreach net $units {
        dict incr count $net
        getcell $unit_cell 90 child 0 0 parent [format %.3fum $x] [format %.3fum $yc1]
        identify xunit_${net}_[dict get $count $net]
        # turned device: drain pad below, source pad above, gate column on the right
        set bottom [list [expr {$x - 1.18}] [expr {$yc1 - 4.26}] [expr {$x + 0.82}] [expr {$yc1 - 4.03}]]
        set top [list [expr {$x - 1.18}] [expr {$yc1 + 4.03}] [expr {$x + 0.82}] [expr {$yc1 + 4.26}]]
        set gate [list [expr {$x + 1.025}] [expr {$yc1 - 3.98}] [expr {$x + 1.255}] [expr {$yc1 + 3.98}]]
        ${ns}::stub $bottom [dict get $c1_high $net]
        dict lappend track_span C1H:$net [expr {$x - 0.18}]
        ${ns}::strap $top $y_t1 [expr {$y_t1 + 0.3}]
        ${ns}::stub $gate [dict get $c1_high pbias]
        dict lappend track_span C1H:pbias [expr {$x + 1.14}]
        set x [expr {$x + 2.9}]
    }
    set x_end1 [expr {$x - 2.9 + 1.6}]

    # rails and taps
    set east [expr {max($x_end1, $x_end2) + 0.5}]
    ${ns}::tap nsub $x0 $east $y_t1
    ${ns}::rect metal1 [expr {[dict get $spine_x VDD] - 0.3}] $y_t1 $x0 [expr {$y_t1 + 0.58}]
    set east34 [expr {max($x_end3, $x_end4) + 0.2}]
    ${ns}::tap nsub $x0 $east34 $y_t4
    ${ns}::rect metal1 [expr {[dict get $spine_x VDD] - 0.3}] $y_t4 $x0 [expr {$y_t4 + 0.58}]
    ${ns}::tap psub $x0 $east34 $y_t3
    ${ns}::rect metal1 [expr {[dict get $spine_x VSS] - 0.3}] $y_t3 $x0 [expr {$y_t3 + 0.58}]
    ${ns}::rail_to_spine [dict get $spine_x VDD] [expr {$y_t1 + 0.29}]
    ${ns}::rail_to_spine [dict get $spine_x VDD] [expr {$y_t4 + 0.29}]
    ${ns}::rail_to_spine [dict get $spine_x VSS] [expr {$y_t3 + 0.29}]

    # R4's own n-tap, li only, tied to the VDD rail by an m1 strap west of the row
    ${ns}::tap nsub [expr {$x0 - 1.1}] [expr {$x_end4 - 0.8}] $y_tap4 0
    set x_strap [expr {$x0 - 0.6}]
    ${ns}::rect viali [expr {$x_strap - 0.085}] [expr {$y_tap4 + 0.205}] [expr {$x_strap + 0.085}] [expr {$y_tap4 + 0.375}]
    ${ns}::rect metal1 [expr {$x_strap - 0.115}] [expr {$y_tap4 + 0.145}] [expr {$x_strap + 0.115}] [expr {$y_t4 + 0.3}]

    # n-wells
    ${ns}::rect nwell [expr {$x0 - 0.6}] [expr {$y_t2 - 0.3}] [expr {$east + 0.4}] [expr {$y_t1 + 0.9}]
    ${ns}::rect nwell [expr {$x0 - 1.5}] [expr {$y_tap4 - 0.3}] [expr {$east34 + 0.4}] [expr {$y_t4 + 0.9}]

    # Miller capacitor east of R3 and R4, nulling resistor upright east of it
    set x_cap [expr {$east34 + 15.5}]
    set y_cap 16.0
    set cap_cell [${ns}::device sky130::sky130_fd_pr__cap_mim_m3_1 {w 24 l 24 bconnect 0}]
    getcell $cap_cell child 0 0 parent [format %.3fum $x_cap] [format %.3fum $y_cap]
    identify xcc
    set x_res [expr {$x_cap + 15.0}]
    set y_res 23.0
    set res_cell [${ns}::device sky130::sky130_fd_pr__res_high_po_0p35 {l 40 guard 0}]
    getcell $res_cell child 0 0 parent [format %.3fum $x_res] [format %.3fum $y_res]
    identify xrz

    # OUT to the bottom plate, from the C4 track
    set x_outcap [expr {$x_cap - 14.2}]
    dict lappend track_span C4:OUT $x_outcap
    ${ns}::via2 $x_outcap [dict get $c4 OUT]
    ${ns}::rect metal3 [expr {$x_outcap - 0.19}] [expr {[dict get $c4 OUT] - 0.2}] [expr {$x_cap - 12.5}] [expr {[dict get $c4 OUT] + 0.2}]

    # n2 from the drain gate track of C2 down to the resistor's north head
    set y_n2 [dict get $c2_low n2]
    dict lappend track_span C2L:n2 $x_res
    ${ns}::via1 $x_res $y_n2
    ${ns}::rect metal1 [expr {$x_res - 0.125}] $y_n2 [expr {$x_res + 0.125}] [expr {$y_res + 20.0}]

    # nz: top plate south on m4 and below the plate to the resistor's south head.
    # The generator keeps a bottom plate strip on m4 along the east side, so m4 leaves to the south.
    set y_nz [expr {$y_res - 21.0}]
    set x_via3 [expr {$x_res + 1.6}]
    set x_via2 [expr {$x_res + 0.8}]
    ${ns}::rect metal4 [expr {$x_cap - 0.3}] [expr {$y_nz - 0.3}] [expr {$x_cap + 0.3}] $y_cap
    ${ns}::rect metal4 [expr {$x_cap - 0.3}] [expr {$y_nz - 0.3}] [expr {$x_via3 + 0.2}] [expr {$y_nz + 0.3}]
    ${ns}::via3 $x_via3 $y_nz
    ${ns}::rect metal3 $x_via2 [expr {$y_nz - 0.2}] $x_via3 [expr {$y_nz + 0.2}]
    ${ns}::via2 $x_via2 $y_nz
    ${ns}::rect metal2 $x_res [expr {$y_nz - 0.16}] $x_via2 [expr {$y_nz + 0.16}]
    ${ns}::via1 $x_res $y_nz

    # horizontal m2 tracks from the spine to the last stub
    set channels [list C5 $c5 C4 $c4 C3 $c3 C2L $c2_low C2H $c2_high C1L $c1_low C1H $c1_high]
    foreach {channel tracks} $channels {
        dict for {net y} $tracks {
            if {![dict exists $track_span $channel:$net]} continue
            set xs [dict get $track_span $channel:$net]
            set xa [expr {min([tcl::mathfunc::min {*}$xs]) - 0.16}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
            if {[dict exists $spine_x $net] && $net ne "INP"} {
                set xsp [dict get $spine_x $net]
                ${ns}::via2 $xsp $y
                set xa [expr {min($xa, $xsp - 0.19)}]
                dict lappend ys $net $y
            }
            ${ns}::rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        }
    }
    dict lappend ys VDD [expr {$y_t1 + 0.29}] [expr {$y_t4 + 0.29}]
    dict lappend ys VSS [expr {$y_t3 + 0.29}]

    # spines, and the ports on the north and south edges
    set north [expr {$y_t1 + 1.4}]
    foreach net {VDD VSS VBN VBP D4 D3 D2 D1 D0 VCN VCP} {
        dict lappend ys $net [expr {$north - 0.4}]
    }
    dict lappend ys OUT 0.0
    foreach net $spine_nets {
        set xsp [dict get $spine_x $net]
        set list [dict get $ys $net]
        set ya [tcl::mathfunc::min {*}$list]
        set yb [tcl::mathfunc::max {*}$list]
        if {$ya == $yb} {set ya [expr {$yb - 1.0}]}
        ${ns}::rect metal3 [expr {$xsp - 0.15}] $ya [expr {$xsp + 0.15}] $yb
    }
    foreach net {VDD VSS VBN VBP D4 D3 D2 D1 D0 VCN VCP} {
        set xsp [dict get $spine_x $net]
        ${ns}::port_label $net metal3 [expr {$xsp - 0.15}] [expr {$north - 1.4}] [expr {$xsp + 0.15}] $north
    }
    set xsp [dict get $spine_x OUT]
    ${ns}::port_label OUT metal3 [expr {$xsp - 0.15}] 0.0 [expr {$xsp + 0.15}] 1.0
    set xs [dict get $track_span C5:INP]
    set xinp [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    ${ns}::port_label INP metal2 [expr {$xinp - 0.2}] 0.0 [expr {$xinp + 0.2}] [expr {$y_inp + 0.15}]

    select top cell
    set scale [cif scale out]
    lassign [box values] x1 y1 x2 y2
    select clear
    snap $saved_snap
    return [list [format %.3f [expr {$x2 * $scale}]] [format %.3f [expr {$y2 * $scale}]]]
}

# Cell buffer spans x 0.45 to 112.6 um and y 0 to 77.72 um (112.2 x 77.7 um); INP and OUT on the south edge, the other ports on the north edge.

# buffer cell drawn, pins read back from its labels in um
set buffer_size [draw_buffer]
load buffer
set scale [cif scale out]
foreach name {INP OUT VDD VSS VBN VBP VCN VCP D4 D3 D2 D1 D0} {
    findlabel $name
    set buffer_pin($name) [lmap value [box values] {expr {$value * $scale}}]
}

cellname create demod_core
load demod_core
drc off

# MIM array
# Twenty columns by six rows, the outer ring dummies. C1 of I and Q sit side by side in the
# two centre columns, and the C2 columns alternate so that each channel's centroid is the centre.
proc plate_x {column} {return [expr {6.0 * ($column - 9.5)}]}
proc row_y {row} {return [expr {5.0 * $row}]}
set c1_row 3
for {set column 0} {$column < 20} {incr column} {
    if {$column == 9} {
        set net c1i
    } elseif {$column == 10} {
        set net c1q
    } elseif {($column < 9) == ($column % 2 == 1)} {
        set net c2i
    } else {
        set net c2q
    }
    set column_net($column) $net
    for {set row 0} {$row < 6} {incr row} {
        set x [plate_x $column]
        set y [row_y $row]
        set dummy [expr {$column == 0 || $column == 19 || $row == 0 || $row == 5
                         || ($column in {9 10} && $row != $c1_row)}]
        place $mim cap_${column}_$row [expr {$x + 0.73}] $y
        if {$dummy} {
            area metal4 [expr {$x + 1.7}] [expr {$y - 1.0}] [expr {$x + 3.2}] [expr {$y + 1.0}]
        } else {
            via via4 $x $y
        }
    }
}

# one bottom plate for the whole array, on VSS
set plane_x1 [expr {[plate_x 0] + 0.73 - 2.93}]
set plane_x2 [expr {[plate_x 19] + 0.73 + 2.93}]
for {set row 0} {$row < 5} {incr row} {
    area metal3 $plane_x1 [expr {[row_y $row] + 2.1}] $plane_x2 [expr {[row_y [expr {$row + 1}]] - 2.1}]
}
for {set column 0} {$column < 19} {incr column} {
    set x [expr {[plate_x $column] + 0.73 + 2.88}]
    area metal3 $x [expr {[row_y 0] - 2.2}] [expr {$x + 0.24}] [expr {[row_y 5] + 2.2}]
}

# C2 buses above the array
set bus_y(c2q) 28.2
set bus_y(c2i) 30.0

# samplers
# Each channel has one block of six columns, S1 on the centre side and S2 outward, with the C1 gap
# between them. The nfets form the lower row and the pfets the upper row; drains and sources of both
# face one middle line, which is cut into vamp, C1 and C2 pieces, and every gate line lies outside
# the rows. Neighbouring guard rings keep a gap, because rings of unequal height that share a side
# give mcon cuts too close.
set y_jog 33.4
set y_n 37.4
set y_mid [expr {$y_n + 2.0}]
set y_p [expr {$y_mid + 2.2}]
set y_line_n(CK) [expr {$y_n - 2.9}]
set y_line_n(CKB) [expr {$y_n - 2.2}]
set y_line_p(CK) [expr {$y_p + 2.9}]
set y_line_p(CKB) [expr {$y_p + 2.2}]
set y_vss [expr {$y_n - 3.55}]
set y_vdd [expr {$y_p + 3.55}]
set origin 1.95
set riser_x(1) 1.6
set riser_x(2) 17.2
set column_x {1.1 3.2 5.3 8.8 10.9 13.0}
set c1_gap [expr {$origin + 7.05}]
# nfet and pfet of each column with their gates: S1 with its vamp and C1 dummies, then S2 with
# its C1 and C2 dummies
set columns {
    n42 CKB  p42 CK
    n84 CK   p84 CKB
    n42 CKB  p42 CK
    n42 CKB  p42 CK
    n84 CK   p84 CKB
    n42 CKB  p42 CK
}
array set sd_end {n84 0.575 n42 0.365 p84 0.6 p42 0.39}
array set gate_end {n84 0.655 n42 0.445 p84 0.675 p42 0.465}
array set ring_end {n84 1.0 n42 0.8 p84 1.0 p42 0.8}
proc line {x1 x2 y} {area metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]}

proc sampler_block {channel dir} {
    global mos columns column_x sd_end gate_end ring_end origin y_n y_p y_mid y_line_n y_line_p y_vss y_vdd riser_x
    set index 0
    foreach {nkind ngate pkind pgate} $columns {
        set x [expr {$dir * ($origin + [lindex $column_x $index])}]
        place $mos($nkind) x${channel}n$index $x $y_n
        place $mos($pkind) x${channel}p$index $x $y_p v
        foreach side {-0.22 0.22} {
            area metal1 [expr {$x + $side - 0.115}] [expr {$y_n + $sd_end($nkind) - 0.1}] \
                [expr {$x + $side + 0.115}] [expr {$y_p - $sd_end($pkind) + 0.1}]
            via via1 [expr {$x + $side}] $y_mid
        }
        area metal1 [expr {$x - 0.145}] $y_line_n($ngate) [expr {$x + 0.145}] [expr {$y_n - $gate_end($nkind) + 0.1}]
        via via1 $x $y_line_n($ngate)
        area metal1 [expr {$x - 0.145}] [expr {$y_p + $gate_end($pkind) - 0.1}] [expr {$x + 0.145}] $y_line_p($pgate)
        via via1 $x $y_line_p($pgate)
        foreach side {-0.79 0.79} {
            area metal1 [expr {$x + $side - 0.115}] [expr {$y_vss - 0.2}] \
                [expr {$x + $side + 0.115}] [expr {$y_n - $ring_end($nkind)}]
            area metal1 [expr {$x + $side - 0.115}] [expr {$y_p + $ring_end($pkind)}] \
                [expr {$x + $side + 0.115}] [expr {$y_vdd + 0.2}]
        }
        incr index
    }

    # middle line: vamp from the centre, C1 across the gap, C2 out to its landing
    set stub [lmap x $column_x {expr {$dir * ($origin + $x)}}]
    line 0.0 [expr {[lindex $stub 1] - $dir * 0.09}] $y_mid
    line [expr {[lindex $stub 1] + $dir * 0.09}] [expr {[lindex $stub 4] - $dir * 0.09}] $y_mid
    line [expr {[lindex $stub 4] + $dir * 0.09}] [expr {[lindex $stub 5] + $dir * 0.95}] $y_mid

    # gate lines, S1 toward its risers at the centre and S2 toward its risers outside
    foreach gate {CK CKB} offset {0.0 0.8} {
        set riser1 [expr {$riser_x(1) + $offset}]
        set riser2 [expr {$riser_x(2) + $offset}]
        foreach y [list $y_line_n($gate) $y_line_p($gate)] {
            line [expr {$dir * ($riser1 - 0.19)}] [expr {[lindex $stub 2] + $dir * 0.3}] $y
            line [expr {[lindex $stub 3] - $dir * 0.3}] [expr {$dir * ($riser2 + 0.19)}] $y
        }
    }
}
sampler_block I -1
sampler_block Q 1

# supply rails of the sampler blocks
set rail_x 21.0
area metal1 -$rail_x [expr {$y_vss - 0.25}] $rail_x [expr {$y_vss + 0.25}]
area metal1 -$rail_x [expr {$y_vdd - 0.25}] $rail_x [expr {$y_vdd + 0.25}]

# C1 and C2 wiring on metal5
# C1 leaves its column above the buses and steps out to the gap of its block. Every C2 column ends
# on its bus, and one of each channel goes on to the end of the middle line; C2 of Q steps in from
# column 13. Where a strap passes the gate lines, the VSS shields below lie between.
proc stack {x y {x_via2 ""}} {
    if {$x_via2 eq ""} {set x_via2 $x}
    via via2 $x_via2 $y
    via via3 $x [expr {$y - 0.5}]
    via via4 $x [expr {$y - 1.4}]
    area metal3 [expr {min($x, $x_via2) - 0.25}] [expr {$y - 0.75}] [expr {max($x, $x_via2) + 0.25}] [expr {$y + 0.25}]
    area metal4 [expr {$x - 0.6}] [expr {$y - 2.0}] [expr {$x + 0.6}] [expr {$y - 0.15}]
}
proc strap {x1 y1 x2 y2} {
    area metal5 [expr {min($x1, $x2) - 0.8}] [expr {min($y1, $y2) - 0.8}] [expr {max($x1, $x2) + 0.8}] [expr {max($y1, $y2) + 0.8}]
}
proc rail_tap {x y} {
    via via1 [expr {$x - 0.5}] $y
    via via2 $x $y
    area metal2 [expr {$x - 0.63}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
}
foreach column {9 10} dir {-1 1} {
    set x [plate_x $column]
    set x_gap [expr {$dir * $c1_gap}]
    strap $x [row_y $c1_row] $x $y_jog
    strap $x $y_jog $x_gap $y_jog
    strap $x_gap $y_jog $x_gap [expr {$y_mid - 1.4}]
    stack $x_gap $y_mid
}
set bus_x1(c2i) [plate_x 1]
set bus_x2(c2i) [plate_x 18]
set bus_x1(c2q) [plate_x 2]
set bus_x2(c2q) [plate_x 17]
foreach net {c2i c2q} {
    area metal4 [expr {$bus_x1($net) - 0.8}] [expr {$bus_y($net) - 0.6}] [expr {$bus_x2($net) + 0.8}] [expr {$bus_y($net) + 0.6}]
}
for {set column 1} {$column < 19} {incr column} {
    set net $column_net($column)
    if {$net ni {c2i c2q}} continue
    set x [plate_x $column]
    strap $x [row_y 1] $x $bus_y($net)
    via via4 $x $bus_y($net)
}
set landing [expr {$origin + 13.0}]
set c2_via2 [expr {$landing + 0.72}]
strap [plate_x 7] $bus_y(c2i) [plate_x 7] [expr {$y_mid - 1.4}]
stack [plate_x 7] $y_mid -$c2_via2
strap [plate_x 13] $bus_y(c2q) [plate_x 13] $y_jog
strap [plate_x 13] $y_jog $landing $y_jog
strap $landing $y_jog $landing [expr {$y_mid - 1.4}]
stack $landing $y_mid $c2_via2
foreach x [list [plate_x 7] $landing] {rail_tap [expr {$x + 0.6}] $y_vss}

# VSS shields around the LO lines
# Every held node must see a phase and its complement equally, because the complement switches
# one gate delay after its phase and an unequal pair leaves charge on C1 or C2 every cycle.
# A metal2 line runs between each row of switches and its gate lines, metal3 strips lie between
# the risers and the held wiring, and a metal3 plate covers the nfet gate lines and the straps
# below them. Both rows carry the complement on their inner gate line, the order that left the
# smallest difference in the extraction.
set y_shield_n [expr {$y_n - 1.5}]
set y_shield_p [expr {$y_p + 1.5}]
set shield_x(1) [expr {$riser_x(1) + 1.6}]
set shield_x(2) [expr {$riser_x(2) - 0.8}]
set shield_end [expr {$shield_x(2) + 0.15}]
foreach y [list $y_shield_n $y_shield_p] {
    area metal2 -$shield_end [expr {$y - 0.15}] $shield_end [expr {$y + 0.15}]
}
foreach dir {-1 1} {
    foreach x [lmap x $column_x {expr {$dir * ($origin + $x)}}] {
        foreach side {-0.79 0.79} {via via1 [expr {$x + $side}] $y_shield_n}
    }
    foreach phase {1 2} {
        set x [expr {$dir * $shield_x($phase)}]
        area metal3 [expr {$x - 0.15}] [expr {$y_vss - 0.4}] [expr {$x + 0.15}] [expr {$y_shield_p + 0.3}]
        foreach y [list $y_shield_n $y_shield_p] {via via2 $x $y}
    }
    rail_tap [expr {$dir * $shield_x(1)}] $y_vss
    set x_inner [expr {$dir * ($shield_x(1) - 0.15)}]
    set x_outer [expr {$dir * ($shield_x(2) + 0.15)}]
    area metal3 [expr {min($x_outer, $x_inner)}] [expr {$y_vss - 0.4}] \
        [expr {max($x_outer, $x_inner)}] [expr {max($y_line_n(CK), $y_line_n(CKB)) + 0.5}]
}
area metal3 [expr {-$rail_x + 0.7}] 30.9 [expr {$rail_x - 0.7}] $y_vss

# buffers above the array, I mirrored to the west and Q to the east, input and output facing south
set y_buf 32.0
set buffer_x(I) -35.0
set buffer_x(Q) 35.0
set buffer_sign(I) -1
set buffer_sign(Q) 1
place buffer xbufi $buffer_x(I) $y_buf h
place buffer xbufq $buffer_x(Q) $y_buf
proc buffer_pin {channel name} {
    global buffer_pin buffer_x buffer_sign y_buf
    lassign $buffer_pin($name) x1 y1 x2 y2
    set xa [expr {$buffer_x($channel) + $buffer_sign($channel) * $x1}]
    set xb [expr {$buffer_x($channel) + $buffer_sign($channel) * $x2}]
    return [list [expr {min($xa, $xb)}] [expr {$y_buf + $y1}] [expr {max($xa, $xb)}] [expr {$y_buf + $y2}]]
}

# C2 bus into each buffer input: metal4 bus, metal3 riser, metal2 into the pin
foreach channel {I Q} net {c2i c2q} {
    lassign [buffer_pin $channel INP] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {$y_buf - 0.5}]
    area metal4 [expr {min($x, $bus_x1($net)) - 0.6}] [expr {$bus_y($net) - 0.6}] \
        [expr {max($x, $bus_x2($net)) + 0.6}] [expr {$bus_y($net) + 0.6}]
    via via3 $x $bus_y($net)
    area metal3 [expr {$x - 0.25}] $bus_y($net) [expr {$x + 0.25}] $y
    via via2 $x $y
    area metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y_buf + 0.5}]
}

# bias and supply lines over the north edge of the buffers, on metal4
set north [expr {$y_buf + [lindex $buffer_size 1]}]
set line_nets {VSS VDD VBN VBP VCN VCP}
set index 0
foreach net $line_nets {
    set y_line($net) [expr {$north + 1.0 + $index}]
    incr index
}
set y_top [expr {$north + 1.0 + $index + 1.0}]
foreach net $line_nets {
    set xs {}
    foreach channel {I Q} {
        lassign [buffer_pin $channel $net] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        area metal3 $x1 [expr {$y2 - 0.5}] $x2 $y_line($net)
        via via3 $x $y_line($net)
        lappend xs $x
    }
    area metal4 [expr {[lindex $xs 0] - 0.35}] [expr {$y_line($net) - 0.3}] \
        [expr {[lindex $xs 1] + 0.35}] [expr {$y_line($net) + 0.3}]
    pin $net metal4 [expr {[lindex $xs 0] - 0.35}] [expr {$y_line($net) - 0.3}] \
        [expr {[lindex $xs 0] + 0.35}] [expr {$y_line($net) + 0.3}]
}
foreach channel {I Q} {
    foreach bit {4 3 2 1 0} {
        lassign [buffer_pin $channel D$bit] x1 y1 x2 y2
        area metal3 $x1 [expr {$y2 - 0.5}] $x2 $y_top
        pin D$channel$bit metal3 $x1 [expr {$y_top - 0.6}] $x2 $y_top
    }
    pin OUT$channel metal3 {*}[buffer_pin $channel OUT]
}

# VSS from the plate and the sampler rail, VDD from its rail, both up to their lines
foreach x [list [expr {-$rail_x + 1.0}] [expr {$rail_x - 1.0}]] {
    area metal3 [expr {$x - 0.3}] [expr {[row_y 5] + 1.0}] [expr {$x + 0.3}] $y_line(VSS)
    rail_tap $x $y_vss
    via via3 $x $y_line(VSS)
}
foreach x [list [expr {-$rail_x + 2.0}] [expr {$rail_x - 2.0}]] {
    rail_tap $x $y_vdd
    area metal3 [expr {$x - 0.3}] $y_vdd [expr {$x + 0.3}] $y_line(VDD)
    via via3 $x $y_line(VDD)
}

# LO phases and vamp to the north edge on metal3; the risers join the nfet and pfet gate lines,
# and vamp runs between two VSS shields
proc riser {name x ys} {
    global y_top
    foreach y $ys {via via2 $x $y}
    area metal3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] $y_top
    pin $name metal3 [expr {$x - 0.15}] [expr {$y_top - 0.6}] [expr {$x + 0.15}] $y_top
}
foreach channel {I Q} dir {-1 1} {
    foreach phase {1 2} {
        set x $riser_x($phase)
        riser PHI$phase$channel [expr {$dir * $x}] [list $y_line_n(CK) $y_line_p(CK)]
        riser PHI$phase${channel}B [expr {$dir * ($x + 0.8)}] [list $y_line_n(CKB) $y_line_p(CKB)]
    }
}
riser VAMP 0.0 [list $y_mid]
foreach x {-0.8 0.8} {
    area metal3 [expr {$x - 0.15}] [expr {$y_mid + 0.4}] [expr {$x + 0.15}] $y_top
    via via3 $x $y_line(VSS)
}

paint_vias
select clear
box values 0 0 0 0
file mkdir build/layout
gds write build/layout/demod_core.gds
