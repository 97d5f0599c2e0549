# ebb_vco: layout of the regulated ring of ebb-anchor (Magic 8.3 batch script, SKY130).
#
# Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ebb_vco.tcl
# Writes ebb_vco.gds in the current folder. Ports, in order: VDD VSS VINT B0 B1 B2 P1 P2 P3 VC.
# Devices are the kit's generator cells, sized as the schematics (ebb_ring, ebb_bank, ebb_vreg,
# ebb_decap); wires are painted here.
#
# Area: 134.2 um x 91.3 um = 12252 um2 (the written layout's bounding box).
#
# Floorplan (x to the right, y up):
#   - Bottom row: the regulator (ebb_vco_reg, 72.0 x 32.2) at the left and the decoupling
#     (ebb_vco_dec, 60.2 x 50.9) at its right, top edges level: the regulator's VC pad and the
#     decoupling's VC edge both meet the VC strap that runs along the ring's foot above them.
#   - The ring stands on the decoupling, flush with its right edge (the block's), in three equal
#     columns, one per stage. From the bottom: the VC strap (met3 + met4), the pfet row (one
#     n-well on VC, n-taps along its foot, the pfet sources straight down onto the strap), the
#     three ring-node tracks, the nfet row, a VSS tap strip, the bank switches, the band-bit
#     lines and the stage's MIM bank on top. Stage k drives track Pk and takes its gates from
#     track Pk-1 (P3 for stage 1); bank k hangs on track Pk by one met4 riser. The columns are
#     copies; what differs is the tracks' place: the extraction puts 30.0 / 30.3 / 30.9 fF of
#     wiring on P1 / P2 / P3 (P1's track is the lowest and its bank's riser the longest; P3 also
#     takes the dummy's wiring), within 3% of each other.
#   - The ring nodes: three met3 tracks of one length and width, from stage 1 to the block's
#     right edge, where they leave it (the output buffer takes P1 and P2 at the level above; P3
#     is a port). Each stage reaches them by two met2 risers (its output, its gates). A ring
#     node's capacitance sets the ring's top frequency, and the balance of the three sets the
#     stage delays and the duty cycle: the tracks are as short as the three columns allow,
#     narrow, and 2 um apart (the coupling between two nodes loads a stage twice, as Miller).
#   - The column pitch (11.7 um) is one bank: two MIM columns at the kit's own pitch, plus the
#     1.34 um a MIM keeps from another net's met3 (capm.11). The pfet and nfet rows fit in it.
#   - The output buffer's dummy input (MDN, MDP on P3) sits at the right of column 3.
#   - A p+ guard ring on VSS encloses the ring's devices; the regulator has its own (VSS) and
#     its pfets' n-well ring (VDD), and the decoupling its own (VSS). VSS is the only net that
#     taps the substrate: the ring's guard ring is tied by met1 over the regulator's top edge to
#     the regulator's, and the regulator's VSS rail runs on under the decoupling's VSS edge.
#   - Band bits B0..B2: met2 lines across the three banks' switch gates, out at the right edge.

# ---------------------------------------------------------------- set-up
snap internal
set ROOT [file normalize [file join [file dirname [info script]] ..]]

# um -> Magic internal units (5 nm)
proc u {x} { return [expr {int(round($x * 200.0))}] }

# paint LAYER over the rectangle x1 y1 x2 y2 (um)
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a contact (mcon, via1, via2, via3) over x1 y1 x2 y2 with the metals below and above it:
# all round by what the kit's rules ask beyond Magic's contact area, and 0.06 um more along
# dir (v: north and south, h: east and west) for the rules' enclosure in one direction
proc cut {type x1 y1 x2 y2 {dir v}} {
    set m [dict get {mcon {li m1 0 0.03} via1 {m1 m2 0 0} via2 {m2 m3 0 0.025} \
                     via3 {m3 m4 0 0.005}} $type]
    lassign $m lo hi alo ahi
    set ex [expr {$dir eq "h" ? 0.06 : 0}]
    set ey [expr {$dir eq "v" ? 0.06 : 0}]
    rect $lo [expr {$x1-$alo-$ex}] [expr {$y1-$alo-$ey}] [expr {$x2+$alo+$ex}] [expr {$y2+$alo+$ey}]
    rect $hi [expr {$x1-$ahi-$ex}] [expr {$y1-$ahi-$ey}] [expr {$x2+$ahi+$ex}] [expr {$y2+$ahi+$ey}]
    rect $type $x1 $y1 $x2 $y2
}

# a kit device from its generator, its origin at x y (um), named name
proc place {name x y dev args} {
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$dev {*}$args]
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $g child 0 0
    identify $name
    return $g
}

# a substrate (p+) or n-well (n+) tap strip with its contact, li and met1 (and met2 if m2),
# the contact along the strip's length
proc tap {kind x1 y1 x2 y2 {m2 0}} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set m [expr {($y1 + $y2) / 2.0}]
        rect $c [expr {$x1+0.12}] [expr {$m-0.085}] [expr {$x2-0.12}] [expr {$m+0.085}]
        rect li [expr {$x1+0.04}] [expr {$m-0.165}] [expr {$x2-0.04}] [expr {$m+0.165}]
        cut mcon [expr {$x1+0.12}] [expr {$m-0.085}] [expr {$x2-0.12}] [expr {$m+0.085}] h
        if {$m2} { cut via1 [expr {$x1+0.2}] [expr {$m-0.13}] [expr {$x2-0.2}] [expr {$m+0.13}] h }
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        rect $c [expr {$m-0.085}] [expr {$y1+0.12}] [expr {$m+0.085}] [expr {$y2-0.12}]
        rect li [expr {$m-0.165}] [expr {$y1+0.04}] [expr {$m+0.165}] [expr {$y2-0.04}]
        cut mcon [expr {$m-0.085}] [expr {$y1+0.12}] [expr {$m+0.085}] [expr {$y2-0.12}] v
    }
}

# a port: a labelled metal shape in the top cell
proc pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $idx
}

# ---------------------------------------------------------------- the ring and its banks
# Coordinates are um in the block. Yd: the ring's foot, just over the decoupling's top edge.
proc ring {XR Yd} {
    # XR: the block's right edge, where the ring-node tracks and the band bits leave it
    set PITCH 11.7          ;# column pitch: one bank (two MIM columns at the kit's 5.86 um, 10.52 um
                            ;# wide) and the 1.34 um from a MIM to an unrelated plate (capm.11)
    set yp  [expr {$Yd + 4.9}]      ;# pfet origin (diffusion from yp-2.18 to yp+1.82)
    set yn  [expr {$yp + 8.6}]      ;# nfet origin (diffusion from yn-0.845 to yn+1.155): the
                                    ;# three tracks at 2 um between the two rows' gate rows
    set ysw [expr {$yn + 3.8}]      ;# bank switches (diffusion ysw+-1.0), over the VSS strip
    set ybk [expr {$ysw + 5.6}]     ;# foot of the MIM banks, over the bit lines and NODE bars
    set xc3 [expr {$XR - 6.7}]      ;# stage 3's centre: bank 3 and the guard ring end at XR
    set xc1 [expr {$xc3 - 2*$PITCH}]
    set xd  [expr {$xc3 + 4.0}]     ;# dummy pair on P3
    set XG0 [expr {$xc1 - 5.3}]     ;# guard ring, outer x
    set XG1 [expr {$xc3 + 5.9}]
    # ring-node tracks (met3), one length for all three: narrow (0.3 um) and 2 um apart, as
    # each track's coupling to the next is a Miller load across a stage
    set XT0 [expr {$xc1 - 1.7}]
    foreach k {1 2 3} {
        set t($k) [expr {$yp + 3.0 + ($k-1)*2.0}]
        rect m3 $XT0 [expr {$t($k)-0.15}] $XR [expr {$t($k)+0.15}]
    }
    # band-bit lines (met2) over the switches' gate straps
    set XB0 [expr {$xc1 - 4.6}]
    foreach b {0 1 2} {
        set bl($b) [expr {$ysw + 2.05 + $b*0.7}]
        rect m2 $XB0 [expr {$bl($b)-0.15}] $XR [expr {$bl($b)+0.15}]
    }

    # one n-well on VC for the three pfets and MDP; its n-tap strip along the foot, on met2
    set xn0 [expr {$xc1 - 3.6}]; set xn1 [expr {$xd + 0.9}]
    rect nwell $xn0 [expr {$Yd + 1.4}] $xn1 [expr {$yp + 2.45}]
    tap n [expr {$xn0 + 0.4}] [expr {$Yd + 1.8}] [expr {$xn1 - 0.4}] [expr {$Yd + 2.3}] 1
    rect m2 [expr {$xn0 + 0.4}] [expr {$Yd + 1.8}] [expr {$xn1 - 0.4}] [expr {$Yd + 2.3}]
    cut via2 [expr {$xn0 + 0.7}] [expr {$Yd + 1.91}] [expr {$xn1 - 0.7}] [expr {$Yd + 2.19}] h

    foreach k {1 2 3} {
        set xc [expr {$xc1 + ($k-1)*$PITCH}]
        set kin [expr {$k == 1 ? 3 : $k-1}]
        # --- pfet MPk: W 32 = 8 fingers of 4 um, L 0.35; gate contacts on top (toward the tracks).
        # Its nine diffusion stripes (0.64 um pitch): the five outer/even ones are the source
        # (VC), the four odd ones the drain (Pk), as the schematic's areas count them.
        place MP$k $xc $yp pfet_01v8_lvt w 4 l 0.35 nf 8 guard 0 topc 1 botc 0
        for {set i 0} {$i <= 8} {incr i} {
            set x [expr {$xc + ($i-4)*0.64}]
            if {$i % 2 == 0} {
                cut via1 [expr {$x-0.13}] [expr {$yp-2.0}] [expr {$x+0.13}] [expr {$yp-1.2}]
            } else {
                cut via1 [expr {$x-0.13}] [expr {$yp+0.6}] [expr {$x+0.13}] [expr {$yp+1.4}]
            }
        }
        # source plate (met2) down to the n-tap strip; vias to the VC strap (met3)
        rect m2 [expr {$xc-2.69}] [expr {$Yd+1.8}] [expr {$xc+2.69}] [expr {$yp-1.14}]
        cut via2 [expr {$xc-2.5}] [expr {$yp-2.5}] [expr {$xc+2.5}] [expr {$yp-2.2}] h
        # drain bar (met2)
        rect m2 [expr {$xc-2.05}] [expr {$yp+0.54}] [expr {$xc+2.05}] [expr {$yp+1.46}]
        # gate row: li and met1 over the poly contacts
        rect li [expr {$xc-2.415}] [expr {$yp+2.055}] [expr {$xc+2.415}] [expr {$yp+2.225}]
        rect m1 [expr {$xc-2.4}] [expr {$yp+2.025}] [expr {$xc+2.4}] [expr {$yp+2.255}]
        cut via1 [expr {$xc-1.33}] [expr {$yp+2.01}] [expr {$xc-1.07}] [expr {$yp+2.27}] h

        # --- nfet MNk: W 8 = 4 fingers of 2 um, L 0.3; gate contacts below (toward the tracks).
        # Stripes at 0.59 um pitch: even ones source (VSS), odd ones drain (Pk).
        place MN$k $xc $yn nfet_01v8 w 2 l 0.3 nf 4 guard 0 topc 0 botc 1
        for {set i 0} {$i <= 4} {incr i} {
            set x [expr {$xc + ($i-2)*0.59}]
            if {$i % 2 == 0} {
                cut via1 [expr {$x-0.13}] [expr {$yn+0.5}] [expr {$x+0.13}] [expr {$yn+1.0}]
            } else {
                cut via1 [expr {$x-0.13}] [expr {$yn-0.6}] [expr {$x+0.13}] [expr {$yn-0.1}]
            }
        }
        rect m2 [expr {$xc-1.31}] [expr {$yn+0.44}] [expr {$xc+1.31}] [expr {$yn+2.2}]
        rect m2 [expr {$xc-0.72}] [expr {$yn-0.66}] [expr {$xc+1.4}] [expr {$yn-0.04}]
        rect li [expr {$xc-1.05}] [expr {$yn-1.205}] [expr {$xc+1.05}] [expr {$yn-1.035}]
        rect m1 [expr {$xc-1.175}] [expr {$yn-1.27}] [expr {$xc+1.175}] [expr {$yn-1.005}]
        cut via1 [expr {$xc-1.33}] [expr {$yn-1.27}] [expr {$xc-1.07}] [expr {$yn-1.01}] h

        # --- the stage's two risers (met2): output x+1.0..1.4 from drain bar to drain bar,
        # gates x-1.4..-1.0 from gate row to gate row; each lands on its track by one via2
        rect m2 [expr {$xc+1.0}] [expr {$yp+0.54}] [expr {$xc+1.4}] [expr {$yn-0.04}]
        rect m2 [expr {$xc-1.4}] [expr {$yp+2.01}] [expr {$xc-1.0}] [expr {$yn-1.01}]
        cut via2 [expr {$xc+1.06}] [expr {$t($k)-0.14}] [expr {$xc+1.34}] [expr {$t($k)+0.14}] h
        cut via2 [expr {$xc-1.34}] [expr {$t($kin)-0.14}] [expr {$xc-1.06}] [expr {$t($kin)+0.14}] h

        # --- bank k: two MIM columns at the kit's pitch (5.86 um): C2 (4 units) at the left; C1 (2)
        # and above it C0 (1) at the right, 1.14 um apart (capm.11). Bottom plates (met3) stand on
        # ybk over their switches; the top plates (NODE) are joined by met4 under the bank and
        # hang on track Pk by one met4 riser.
        set xa [expr {$xc - 2.93}]; set xb [expr {$xc + 2.93}]
        foreach {bit cx cy ny nf sx} [list 2 $xa 8.2 4 4 $xa  1 $xb 3.8 2 2 [expr {$xb-1.0}] \
                                           0 $xb 10.34 1 1 [expr {$xb+1.2}]] {
            place C${bit}_$k $cx [expr {$ybk + $cy}] cap_mim_m3_1 w 2.8 l 2.8 nx 1 ny $ny
            # switch MS<bit>: nfet L 0.15, nf fingers of 2 um; with L under 0.26 the kit
            # alternates its gate contacts, so both gate rows are drawn and strapped at the left.
            place MS${bit}_$k $sx $ysw nfet_01v8 w 2 l 0.15 nf $nf guard 0 topc 1 botc 1
            set p [expr {$nf == 1 ? 0.44 : 0.48}]
            set x0 [expr {$sx - $nf*$p/2.0}]
            set xs [expr {$x0 - 0.115 - 0.18}]
            set pc [expr {$nf == 1 ? 0.085 : ($nf-1)*$p/2.0 + 0.085}]
            foreach s {-1 1} {
                rect li [expr {$sx-$pc}] [expr {$ysw+$s*1.19}] [expr {$sx+$pc}] [expr {$ysw+$s*1.36}]
                rect m1 [expr {$xs-0.2}] [expr {$ysw+$s*1.16}] [expr {$sx+$pc+0.09}] [expr {$ysw+$s*1.39}]
            }
            rect m1 [expr {$xs-0.2}] [expr {$ysw-1.39}] $xs [expr {$bl($bit)+0.1}]
            cut via1 [expr {$xs-0.23}] [expr {$bl($bit)-0.13}] [expr {$xs+0.03}] [expr {$bl($bit)+0.13}]
            set xsd {}
            for {set i 0} {$i <= $nf} {incr i} {
                set x [expr {$x0 + $i*$p}]
                if {$i % 2 == 0} {
                    cut via1 [expr {$x-0.13}] [expr {$ysw-0.85}] [expr {$x+0.13}] [expr {$ysw-0.25}]
                } else {
                    cut via1 [expr {$x-0.13}] [expr {$ysw+0.25}] [expr {$x+0.13}] [expr {$ysw+0.85}]
                    lappend xsd $x
                }
            }
            # source plate (VSS, met2) down to the tap strip; drain bar (met2) to the bottom plate
            set xa1 [expr {$x0 - 0.13}]
            set xa2 [expr {$x0 + 2*($nf/2)*$p + 0.13}]
            rect m2 $xa1 [expr {$yn+1.5}] $xa2 [expr {$ysw-0.19}]
            set xr [expr {([lindex $xsd 0] + [lindex $xsd end]) / 2.0}]
            rect m2 [expr {min([lindex $xsd 0]-0.13, $xr-0.2)}] [expr {$ysw+0.19}] \
                    [expr {max([lindex $xsd end]+0.13, $xr+0.2)}] [expr {$ysw+0.91}]
            cut via2 [expr {$xr-0.14}] [expr {$ysw+0.41}] [expr {$xr+0.14}] [expr {$ysw+0.69}] h
            if {$bit > 0} {
                rect m3 [expr {$xr-0.25}] [expr {$ysw+0.3}] [expr {$xr+0.25}] [expr {$ybk+0.1}]
            } else {
                # C0 stands above C1: met3 up to 1.3 um short of C1, then met2 under C1's plate
                rect m3 [expr {$xr-0.25}] [expr {$ysw+0.3}] [expr {$xr+0.25}] [expr {$ybk-1.3}]
                cut via2 [expr {$xr-0.14}] [expr {$ybk-1.6}] [expr {$xr+0.14}] [expr {$ybk-1.32}] h
                rect m2 [expr {$xr-0.2}] [expr {$ybk-1.66}] [expr {$xr+0.2}] [expr {$ybk+9.64}]
                cut via2 [expr {$xr-0.14}] [expr {$ybk+9.3}] [expr {$xr+0.14}] [expr {$ybk+9.58}] h
            }
        }
        # top plates: the columns' met4 straps down to the NODE bar; C0's pad down to C1's strap
        foreach cx [list $xa $xb] { rect m4 [expr {$cx-0.99}] [expr {$ybk-1.4}] [expr {$cx-0.47}] [expr {$ybk+0.5}] }
        rect m4 [expr {$xb-0.99}] [expr {$ybk+7.5}] [expr {$xb-0.47}] [expr {$ybk+9.5}]
        rect m4 [expr {$xa-0.99}] [expr {$ybk-1.4}] [expr {$xb-0.47}] [expr {$ybk-1.0}]
        rect m4 [expr {$xc+1.8}] [expr {$t($k)-0.17}] [expr {$xc+2.2}] [expr {$ybk-1.0}]
        cut via3 [expr {$xc+1.84}] [expr {$t($k)-0.16}] [expr {$xc+2.16}] [expr {$t($k)+0.16}] h
    }

    # --- the output buffer's input dummy on P3 (MDN nfet 2/0.15 on VSS, MDP pfet 1/0.15 on VC),
    # gates on track P3
    place MDN $xd $yn nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    foreach s {-1 1} { cut via1 [expr {$xd+$s*0.22-0.13}] [expr {$yn+0.5}] [expr {$xd+$s*0.22+0.13}] [expr {$yn+1.0}] }
    rect m2 [expr {$xd-0.35}] [expr {$yn+0.44}] [expr {$xd+0.35}] [expr {$yn+2.2}]
    cut via1 [expr {$xd-0.13}] [expr {$yn-1.27}] [expr {$xd+0.13}] [expr {$yn-1.01}] h
    rect m2 [expr {$xd-0.2}] [expr {$t(3)-0.2}] [expr {$xd+0.2}] [expr {$yn-1.01}]
    cut via2 [expr {$xd-0.14}] [expr {$t(3)-0.14}] [expr {$xd+0.14}] [expr {$t(3)+0.14}] h
    set ym [expr {$yp + 1.0}]
    place MDP $xd $ym pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    foreach s {-1 1} { cut via1 [expr {$xd+$s*0.22-0.13}] [expr {$ym-0.45}] [expr {$xd+$s*0.22+0.13}] [expr {$ym+0.15}] }
    rect m2 [expr {$xd-0.35}] [expr {$Yd+1.8}] [expr {$xd+0.35}] [expr {$ym+0.21}]
    cut via1 [expr {$xd-0.13}] [expr {$ym+0.51}] [expr {$xd+0.13}] [expr {$ym+0.77}] h
    rect m2 [expr {$xd-0.2}] [expr {$ym+0.51}] [expr {$xd+0.2}] [expr {$t(3)+0.2}]
    cut via2 [expr {$xd-0.14}] [expr {$t(3)-0.14}] [expr {$xd+0.14}] [expr {$t(3)+0.14}] h

    # --- VSS: the tap strip over the nfets (the nfet and switch sources land on its met2) and
    # the p+ guard ring round the ring
    tap p $XG0 [expr {$yn+1.6}] $XG1 [expr {$yn+2.1}] 1
    rect m2 [expr {$XG0+0.3}] [expr {$yn+1.5}] [expr {$XG1-0.3}] [expr {$yn+2.2}]
    set YG0 [expr {$Yd+0.3}]; set YG1 [expr {$ysw+4.35}]
    tap p $XG0 $YG0 $XG1 [expr {$YG0+0.5}]
    tap p $XG0 [expr {$YG1-0.5}] $XG1 $YG1
    tap p $XG0 $YG0 [expr {$XG0+0.5}] $YG1
    tap p [expr {$XG1-0.5}] $YG0 $XG1 $YG1

    # --- VC strap (met3 and met4) along the ring's foot, over the n-tap strip and the pfet sources
    rect m3 [expr {$xn0}] [expr {$Yd-1.0}] [expr {$xn1}] [expr {$yp-1.2}]
    cut via3 [expr {$xn0+0.3}] [expr {$Yd-0.7}] [expr {$xn1-0.3}] [expr {$yp-1.5}] h
    # what the block's wiring needs: the guard ring's corner, the n-well's right end, the tracks
    # and the bit lines
    return [list $XG0 $YG0 $xn1 $t(1) $t(2) $t(3) $bl(0) $bl(1) $bl(2)]
}

# ---------------------------------------------------------------- the block
# The regulator and the decoupling (procs vco_reg::draw and vco_dec::draw, each drawing its cell
# with its origin at its lower left corner and returning {width height}).
# ================================================================ the regulator and the decoupling
# ebb_vco_reg (the regulator ebb_vreg) and ebb_vco_dec (the decoupling ebb_decap), two sub-cells
# drawn before the top cell (after the set-up above: tech sky130A, snap internal). Each draw proc creates and
# fills its cell and returns {width height} in um; origin at the lower left corner (0,0).
# Devices are the kit's own generator cells (magic::gencell_makecell); wires are painted here.
# Layers: met1 device columns, gate straps, rails; met2 drain strips and short links; met3 long
# vertical links and the VC pad; met1/li taps in the guard rings.

namespace eval lr {
    namespace export g r pin gen dev cols colext strip cvia tapbar gstrap via ring
    # on the 5 nm grid, in um
    proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
    # paint a rectangle (um, any corner order)
    proc r {layer x0 y0 x1 y1} {
        box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um \
                   [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
        paint $layer
    }
    # a port: its metal shape and its label
    proc pin {name layer x0 y0 x1 y1} {
        r $layer $x0 $y0 $x1 $y1
        label $name c $layer
    }
    # the kit's generator (it needs internal units while it draws)
    proc gen {dev args} {
        set u [units]
        units internal
        set c [magic::gencell_makecell sky130::$dev {*}$args]
        units {*}$u
        return $c
    }
    # place a kit MOSFET with its diffusion's lower left at (x, y) in cell `parent`.
    # gates: top, bot or both (where the poly contacts are). Returns a dict of its geometry:
    # x0 x1 yb yt (diffusion), c0 (first source/drain column centre), p (finger pitch),
    # nf, gy0 gy1 (top gate contact metal), by0 by1 (bottom gate contact metal).
    proc dev {parent name type w l nf x y {gates top}} {
        set tc [expr {$gates ne "bot"}]
        set bc [expr {$gates ne "top"}]
        set c [gen $type w $w l $l nf $nf guard 0 topc $tc botc $bc]
        load $c
        box values -1000um -1000um 1000um 1000um
        select area m1
        lassign [select bbox] mx0 my0 mx1 my1
        select clear
        load $parent
        # the source/drain columns span the diffusion; the gate contacts stick out
        switch $gates {
            top  {set yb $my0}
            bot  {set yb [expr {$my1 - $w}]}
            both {set yb [expr {($my0 + $my1 - $w) / 2.0}]}
        }
        set ext [expr {$gates eq "both" ? ($my1 - $my0 - $w) / 2.0 : $my1 - $my0 - $w}]
        set ox [expr {$x + 0.145 - ($mx0 + 0.115)}]
        set oy [expr {$y - $yb}]
        box values 0 0 0 0
        getcell $c child 0 0 parent [g $ox]um [g $oy]um
        identify $name
        select clear
        set p [expr {$l + 0.29}]
        set yt [expr {$y + $w}]
        return [dict create x0 $x x1 [expr {$x + $nf * $p + 0.29}] yb $y yt $yt \
            c0 [expr {$x + 0.145}] p $p nf $nf \
            gy0 [expr {$yt + $ext - 0.23}] gy1 [expr {$yt + $ext}] \
            by0 [expr {$y - $ext}] by1 [expr {$y - $ext + 0.23}]]
    }
    # centres of the columns: d (even: drains), s (odd: sources), all
    proc cols {D kind} {
        set out {}
        for {set i 0} {$i <= [dict get $D nf]} {incr i} {
            if {$kind eq "all" || ($kind eq "d" && $i % 2 == 0) || ($kind eq "s" && $i % 2 == 1)} {
                lappend out [expr {[dict get $D c0] + $i * [dict get $D p]}]
            }
        }
        return $out
    }
    # extend the met1 columns of one kind from the diffusion to y (a rail beyond it)
    proc colext {D kind y} {
        set e [expr {$y < [dict get $D yb] ? [dict get $D yb] : [dict get $D yt]}]
        foreach c [cols $D $kind] {r m1 [expr {$c - 0.115}] $e [expr {$c + 0.115}] $y}
    }
    # a met2 strip across the device at y0..y1, with via1 onto the columns of one kind
    proc strip {D kind y0 y1} {
        set cs [cols $D all]
        r m2 [expr {[lindex $cs 0] - 0.19}] $y0 [expr {[lindex $cs end] + 0.19}] $y1
        cvia $D $kind $y0 $y1
    }
    # via1 onto the columns of one kind, y0..y1 (met1 widened around it)
    proc cvia {D kind y0 y1} {
        foreach c [cols $D $kind] {
            r m1 [expr {$c - 0.13}] [expr {$y0 - 0.03}] [expr {$c + 0.13}] [expr {$y1 + 0.03}]
            r via1 [expr {$c - 0.13}] $y0 [expr {$c + 0.13}] $y1
        }
    }
    # a met1 strap over all gate contacts on one side (top or bot), from y0 to y1
    proc gstrap {D y0 y1} {
        set p [dict get $D p]
        set g0 [expr {[dict get $D c0] + $p / 2.0}]
        set g1 [expr {$g0 + ([dict get $D nf] - 1) * $p}]
        r m1 [expr {$g0 - 0.1}] $y0 [expr {$g1 + 0.1}] $y1
    }
    # a via (via1 m1-m2, via2 m2-m3) with both metals around it by 0.06
    proc via {type x0 y0 x1 y1} {
        lassign [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $type] a b
        r $a [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        r $b [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        r $type $x0 $y0 $x1 $y1
    }
    # a vertical tap bar (0.41 wide) with its contacts, li and met1
    proc tapbar {tap x0 y0 x1 y1} {
        set ct [dict get {psd psc nsd nsc} $tap]
        set xc [expr {($x0 + $x1) / 2.0}]
        r $tap $x0 $y0 $x1 $y1
        r m1 $x0 $y0 $x1 $y1
        r li [expr {$xc-0.165}] $y0 [expr {$xc+0.165}] $y1
        r $ct [expr {$xc-0.085}] [expr {$y0+0.12}] [expr {$xc+0.085}] [expr {$y1-0.12}]
        r mcon [expr {$xc-0.085}] [expr {$y0+0.12}] [expr {$xc+0.085}] [expr {$y1-0.12}]
    }
    # a tap ring, outer edge x0 y0 x1 y1: tap diffusion 0.41 wide (psd on VSS, nsd on VDD) with
    # its contacts, li and met1 along every side
    proc ring {tap x0 y0 x1 y1} {
        set ct [dict get {psd psc nsd nsc} $tap]
        set sides [list $x0 $y0 [expr {$x0+0.41}] $y1  [expr {$x1-0.41}] $y0 $x1 $y1 \
                        $x0 $y0 $x1 [expr {$y0+0.41}]  $x0 [expr {$y1-0.41}] $x1 $y1]
        foreach {a b c d} $sides {
            r $tap $a $b $c $d
            r m1 $a $b $c $d
        }
        set i0 [expr {$x0 + 0.12}]; set i1 [expr {$x1 - 0.12}]
        set j0 [expr {$y0 + 0.12}]; set j1 [expr {$y1 - 0.12}]
        foreach {a b c d} [list $i0 $j0 [expr {$i0+0.17}] $j1  [expr {$i1-0.17}] $j0 $i1 $j1 \
                                $i0 $j0 $i1 [expr {$j0+0.17}]  $i0 [expr {$j1-0.17}] $i1 $j1] {
            r li [expr {$a-0.08}] [expr {$b-0.08}] [expr {$c+0.08}] [expr {$d+0.08}]
        }
        foreach {a b c d} [list $i0 [expr {$j0+0.5}] [expr {$i0+0.17}] [expr {$j1-0.5}] \
                                [expr {$i1-0.17}] [expr {$j0+0.5}] $i1 [expr {$j1-0.5}] \
                                [expr {$i0+0.5}] $j0 [expr {$i1-0.5}] [expr {$j0+0.17}] \
                                [expr {$i0+0.5}] [expr {$j1-0.17}] [expr {$i1-0.5}] $j1] {
            r $ct $a $b $c $d
            r mcon $a $b $c $d
        }
    }
}

# ---------------------------------------------------------------------------------------------
# ebb_vco_reg: the regulator (ebb_vreg), 72 x 32.2 um.
# Floor plan, bottom to top, mirror-symmetric about x = PC (35.94) where it matters:
#   y 0..3     VSS rail (met1, the guard ring's bottom side) with the VDD rail (met2) over it
#   row N2     bias: MB1, the n-well island with MB2/MB3 (on VDD), MB4; M6 and M7 near PC
#   row N1     M1a M2a | MT | M2b M1b: the pair common-centroid (mirrored halves, same
#              orientation), the tail MT between its halves; sources down to the tail rail
#   n-well     on VDD, n-tap ring; row P2: M3a M4a M4b M3b, gates up; row P1: MOa M5a M5b MOb,
#              gates down, so that each mirror shares one gate strap with its copy (M3-MO, M4-M5)
#   top        VC pad (met3) over MOa and MOb and along the top edge
# The p+ guard ring on VSS runs around all of it. Long links run vertically on met3 over the
# rows (d1, d2 from N1 up to P2; d3 from P1 down to M6; VC down to the pair's VC gate strap
# and to M7); met2 carries the drain strips and two horizontal gate links above N1 (VINT, VC).
namespace eval vco_reg {
    namespace import ::lr::*
    # the axis of symmetry (the middle of the P rows)
    variable PC 35.94
    # x mirrored about it
    proc mx {x} {variable PC; expr {2 * $PC - $x}}
    proc draw {} {
        variable PC
        set u [units]
        units microns
        cellname create ebb_vco_reg
        load ebb_vco_reg
        set C ebb_vco_reg
        set W 72.0 ; set H 32.2
        # P rows: left edge of the diffusion, width of one 20-finger half (20 x 0.79 + 0.29)
        set PL 2.86 ; set pw 16.09
        set pf sky130_fd_pr__pfet_01v8_lvt ; set nf sky130_fd_pr__nfet_01v8

        # --- rings, wells, rails -------------------------------------------------------------
        ring psd 0.2 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
        r m1 0 0 0.8 $H ; r m1 [expr {$W-0.8}] 0 $W $H ; r m1 0 [expr {$H-0.8}] $W $H
        pin VSS m1 0 0 $W 3.0
        pin VDD m2 0 0 $W 2.0
        r nwell 1.65 18.5 [expr {$W-1.77}] 30.81
        ring nsd 1.85 18.7 [expr {$W-1.97}] 30.61
        r m1 1.85 18.55 [expr {$W-1.97}] 19.4 ; r m1 1.85 30.1 [expr {$W-1.97}] 30.9
        # VDD along the n-tap ring's top and bottom (met2 over met1; the sources of P1 and P2)
        # and down both sides to the rail
        r m2 1.85 30.1 [expr {$W-1.97}] 30.9 ; r via1 2.3 30.3 [expr {$W-2.4}] 30.7
        r m2 0.9 18.55 [expr {$W-1.97}] 19.4 ; r via1 2.3 18.7 [expr {$W-2.4}] 19.25
        r m2 69.6 0 71.6 30.9 ; r m3 69.6 0 71.6 29.6
        r via1 69.66 19.5 69.97 30.0 ; r via2 69.8 0.3 71.4 1.7 ; r via2 69.8 19.5 71.4 29.3
        r m3 0.9 0 1.6 29.6 ; r m2 0.9 18.55 2.26 29.6
        r via1 1.91 20.0 2.2 29.5 ; r via2 1.0 20.0 1.5 29.5 ; r via2 1.0 0.3 1.5 1.7

        # --- P rows (n-well): mirrors and their copies ----------------------------------------
        set i 0
        foreach {a b} {M3a MOa M4a M5a M4b M5b M3b MOb} {
            set x [expr {$PL + $i * ($pw + 0.6)}]
            set P2($a) [dev $C X$a $pf 4 0.5 20 $x 19.7 top]
            set P1($b) [dev $C X$b $pf 4 0.5 20 $x 25.6 bot]
            colext $P2($a) s 19.0
            colext $P1($b) s 30.3
            # one gate strap for the mirror and its copy
            gstrap $P2($a) [dict get $P2($a) gy0] [dict get $P1($b) by1]
            incr i
        }
        # drain strips: d1 (M3), d2 (M4), VC (MO, wide), d3 (M5)
        foreach a {M3a M4a M4b M3b} {strip $P2($a) d 21.45 21.95}
        foreach b {MOa MOb} {strip $P1($b) d 27.1 28.1}
        foreach b {M5a M5b} {strip $P1($b) d 27.35 27.85}
        r m2 [expr {[dict get $P2(M4a) x1]-0.2}] 21.45 [expr {[dict get $P2(M4b) x0]+0.2}] 21.95
        r m2 [expr {[dict get $P1(M5a) x1]-0.2}] 27.35 [expr {[dict get $P1(M5b) x0]+0.2}] 27.85
        # d2 strap joined across the middle; d1 straps linked over it on met2
        r m1 [expr {[dict get $P2(M4a) x1]-0.5}] 23.905 [expr {[dict get $P2(M4b) x0]+0.5}] 25.395
        r m2 [expr {$PL+1.0}] 24.85 [mx [expr {$PL+1.0}]] 25.35
        foreach x [list [expr {$PL+1.0}] [mx [expr {$PL+1.5}]]] {
            # M3 diode: drain strip up to the d1 link
            r m2 $x 21.45 [expr {$x+0.5}] 25.35
            via via1 [expr {$x+0.06}] 24.91 [expr {$x+0.44}] 25.29
        }
        foreach x [list [expr {$PC-3.0}] [mx [expr {$PC-2.5}]]] {
            # M4 diode: drain strip up to the lower part of the d2 strap
            r m2 $x 21.45 [expr {$x+0.5}] 24.4
            via via1 [expr {$x+0.06}] 23.98 [expr {$x+0.44}] 24.34
        }
        # VC pad: MO's drains straight up on met3 to the top edge
        foreach b {MOa MOb} {
            set x0 [dict get $P1($b) x0]
            r m3 $x0 26.9 [expr {$x0 + $pw}] $H
            for {set x [expr {$x0+0.6}]} {$x < $x0+$pw-1.0} {set x [expr {$x+2.0}]} {
                via via2 $x 27.2 [expr {$x+0.8}] 28.0
            }
        }
        pin VC m3 0 30.0 $W $H

        # --- row N1: the pair and the tail -----------------------------------------------------
        # M1a and M1b lie under M3a and M3b, M2a and M2b under M4a and M4b, so that d1 and d2
        # rise straight up on met3; MT sits between the halves, on the axis, its drains down
        # to the same tail rail (met1, y 10..10.5) as the pair's sources.
        set N(M1a) [dev $C XM1a $nf 5 0.3 12 11.68 11.0 top]
        set N(M2a) [dev $C XM2a $nf 5 0.3 12 19.55 11.0 top]
        set N(MT)  [dev $C XMT  $nf 3 0.3 24 28.715 11.0 top]
        set N(M2b) [dev $C XM2b $nf 5 0.3 12 44.96 11.0 top]
        set N(M1b) [dev $C XM1b $nf 5 0.3 12 52.83 11.0 top]
        r m1 11.68 10.0 60.2 10.5
        foreach a {M1a M2a M2b M1b} {colext $N($a) s 10.25 ; strip $N($a) d 13.25 13.75}
        colext $N(MT) d 10.25 ; strip $N(MT) s 12.2 13.2
        set gy [dict get $N(M1a) gy0]
        foreach a {M1a M1b} {gstrap $N($a) $gy 17.4}
        foreach a {M2a M2b} {gstrap $N($a) $gy 18.2}
        gstrap $N(MT) [dict get $N(MT) gy0] 16.6
        # gate links above N1 on met2: VINT (y 16.9..17.4) joins M1a and M1b and leaves at the
        # left edge; VC (y 17.7..18.2) joins M2a and M2b and takes VC from the pad
        pin VINT m2 0 16.9 1.0 17.4
        r m2 0 16.9 59.5 17.4
        foreach a {M1a M1b} {set xm [expr {([dict get $N($a) x0]+[dict get $N($a) x1])/2}]
            via via1 [expr {$xm-0.3}] 16.96 [expr {$xm+0.3}] 17.34}
        r m2 6.4 17.7 64.8 18.2
        foreach a {M2a M2b} {set xm [expr {([dict get $N($a) x0]+[dict get $N($a) x1])/2}]
            via via1 [expr {$xm-0.3}] 17.76 [expr {$xm+0.3}] 18.14}
        # VC from the pad (met3): on the left down to the VC gate link, on the right down to it
        # and on to M7's drain in N2
        r m3 6.4 17.7 7.4 28.0 ; via via2 6.5 17.76 7.3 18.14
        r m3 63.8 4.0 64.8 28.0 ; via via2 63.9 17.76 64.7 18.14
        # d1 and d2 up from the pair's drains to the mirrors' drains (met3)
        foreach {x a b} [list 14.8 M1a M3a 22.9 M2a M4a [mx 23.5] M2b M4b [mx 15.4] M1b M3b] {
            r m3 $x 13.25 [expr {$x+0.6}] 21.95
            via via2 [expr {$x+0.05}] 13.31 [expr {$x+0.55}] 13.69
            via via2 [expr {$x+0.05}] 21.51 [expr {$x+0.55}] 21.89
        }
        # MT's sources: met2 down to the VSS rail, and out to two p+ tap bars beside MT
        # (no n-diffusion of the pair is more than 15 um from a substrate tap)
        r m2 42.2 2.36 43.0 13.2 ; via via1 42.3 2.42 42.9 2.88
        r m2 27.5 12.2 [mx 27.5] 13.2
        foreach x [list 27.615 [mx 28.025]] {
            tapbar psd $x 11.0 [expr {$x+0.41}] 16.0
            r via1 [expr {$x+0.075}] 12.3 [expr {$x+0.335}] 13.1
        }
        # MT's gate (nb2): via stack at its strap, met3 down to MB4
        via via1 29.3 16.22 29.8 16.54 ; r m2 29.24 15.6 29.86 16.6
        via via2 29.3 15.66 29.8 16.1 ; r m3 29.2 5.3 29.9 16.16

        # --- row N2: bias and the d3 mirror ----------------------------------------------------
        # MB1 -> MB2 -> MB3 -> MB4 left to right, so that nb1 and nb2 are each one short met2
        # strip (MB2 and MB3 in their own VDD n-well island, next to the VDD rail); M6 and M7
        # on the axis under M5's drains, so that d3 comes straight down.
        set B(MB1) [dev $C XMB1 $nf 1.7 0.3 1 11.0 3.3 top]
        set B(MB2) [dev $C XMB2 $pf 4 0.35 2 13.51 4.31 top]
        set B(MB3) [dev $C XMB3 $pf 4 0.35 2 15.68 4.31 top]
        set B(MB4) [dev $C XMB4 $nf 3 0.3 3 18.9 3.3 top]
        set B(M6)  [dev $C XM6 $nf 2 0.3 2 35.04 3.3 top]
        set B(M7)  [dev $C XM7 $nf 2 0.3 2 37.3 3.3 top]
        r nwell 12.3 3.1 18.46 9.71
        ring nsd 12.5 3.3 18.26 9.51
        foreach a {MB1 MB4 M6 M7} {colext $B($a) s 2.9}
        foreach a {MB2 MB3} {colext $B($a) s 3.5}
        # island VDD down to the rail
        r m2 13.0 0 17.7 3.7 ; r via1 13.1 3.38 17.6 3.64
        # nb1: MB1's drain to MB2's drain; nb2: MB3's drain to MB4's drain (met2)
        r m2 [expr {[dict get $B(MB1) c0]-0.19}] 4.4 [expr {[dict get $B(MB2) x1]+0.045}] 4.9
        r m2 [expr {[dict get $B(MB3) c0]-0.19}] 4.4 [expr {[dict get $B(MB4) x1]+0.045}] 4.9
        foreach a {MB1 MB2 MB3 MB4} {cvia $B($a) d 4.4 4.9}
        # gate straps: MB2+MB3 (nb1), MB4 (nb2), M6+M7 (d3), MB1 (VINT, from the left)
        set gp [dict get $B(MB2) gy0]
        r m1 [expr {[dict get $B(MB2) c0]+0.22}] $gp [expr {[dict get $B(MB3) x1]-0.365}] 8.9
        gstrap $B(MB4) [dict get $B(MB4) gy0] 7.0
        r m1 [expr {[dict get $B(M6) c0]+0.195}] [dict get $B(M6) gy0] [expr {[dict get $B(M7) x1]-0.34}] 6.0
        set gb [dict get $B(MB1) gy0]
        r m1 10.3 $gb 11.54 [expr {$gb+0.44}]
        r m2 10.3 $gb 10.8 17.4 ; via via1 10.36 [expr {$gb+0.06}] 10.74 [expr {$gb+0.38}]
        # diodes: MB2 (nb1), MB4 (nb2), M6 (d3): drain strip up to the gate strap
        r m2 13.9 4.4 14.3 8.9 ; via via1 13.95 8.52 14.25 8.84
        r m2 19.5 4.4 20.1 7.0 ; via via1 19.55 6.55 20.05 6.95
        via via2 19.55 5.36 20.05 5.84 ; r m3 19.5 5.3 29.9 5.9
        foreach a {M6 M7} {strip $B($a) d 4.05 4.55}
        r m2 36.1 4.05 36.5 6.0 ; via via1 36.15 5.56 36.45 5.94
        # d3 from M5's drains down the middle (met3) to M6; VC along N2 to M7's drain
        via via2 [expr {$PC-0.25}] 27.41 [expr {$PC+0.25}] 27.79
        r m3 [expr {$PC-0.4}] 3.99 [expr {$PC+0.4}] 27.85
        via via2 [expr {$PC-0.25}] 4.11 [expr {$PC+0.25}] 4.49
        r m3 37.9 4.0 64.8 4.9 ; via via2 38.0 4.11 38.5 4.49

        select clear
        units {*}$u
        return [list $W $H]
    }
}

# ---------------------------------------------------------------------------------------------
# ebb_vco_dec: the decoupling (ebb_decap), 60.2 x 50.9 um: nfet_01v8 MOS capacitors, L = 2 um,
# fingers of 10 um, 90 fingers (W = 900 um) in four rows, each row two devices (12 or 11
# fingers) either side of a p+ tap bar down the middle (no n-diffusion more than 15 um from a
# substrate tap).
# Gates (VC) are contacted at both ends of every finger: the contacts of facing rows share one
# met1 band (with a met2 line on it), so each finger's poly is fed from both ends. Sources and
# drains (VSS) are met1 columns under a 4 um met2 strip per row. Vertical met3 stripes,
# alternating VC and VSS every 4.58 um, join the VC lines up to the VC port (met3, the full top
# edge) and the VSS strips down to the VSS rails (met1 and met2, the bottom edge). The p+ guard
# ring and the bar (VSS) tie the substrate.
namespace eval vco_dec {
    namespace import ::lr::*
    proc draw {} {
        set u [units]
        units microns
        cellname create ebb_vco_dec
        load ebb_vco_dec
        set C ebb_vco_dec
        set W 60.2 ; set H 50.9 ; set xc [expr {$W / 2.0}]
        set nf sky130_fd_pr__nfet_01v8
        ring psd 0.2 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
        r m1 0 0 0.8 $H ; r m1 [expr {$W-0.8}] 0 $W $H ; r m1 0 [expr {$H-0.8}] $W $H
        pin VSS m1 0 0 $W 2.5
        r m2 0 0 $W 2.5 ; r via1 0.3 0.3 [expr {$W-0.3}] 2.2
        label VSS c m2
        tapbar psd [expr {$xc-0.205}] 0.9 [expr {$xc+0.205}] [expr {$H-0.9}]
        r m1 [expr {$xc-0.205}] [expr {$H-1.0}] [expr {$xc+0.205}] $H
        # rows, bottom up (fingers left and right of the bar); their VSS strips; VC bands
        set bands {}
        set i 0
        foreach {nl nr} {12 11 11 12 11 11 11 11} {
            set yb [expr {3.9 + $i * 11.6}]
            set DL [dev $C XMC${i}L $nf 10 2 $nl [expr {$xc - 0.805 - ($nl*2.29+0.29)}] $yb both]
            set DR [dev $C XMC${i}R $nf 10 2 $nr [expr {$xc + 0.805}] $yb both]
            strip $DL all [expr {$yb + 3.0}] [expr {$yb + 7.0}]
            strip $DR all [expr {$yb + 3.0}] [expr {$yb + 7.0}]
            r m2 [expr {$xc - 1.0}] [expr {$yb + 3.0}] [expr {$xc + 1.0}] [expr {$yb + 7.0}]
            r via1 [expr {$xc - 0.13}] [expr {$yb + 3.1}] [expr {$xc + 0.13}] [expr {$yb + 6.9}]
            lappend vss [list [expr {$yb + 3.0}] [expr {$yb + 7.0}]]
            lappend bands [list [expr {$i == 0 ? 2.8 : $top}] [dict get $DL by1]]
            set top [dict get $DL gy0]
            incr i
        }
        lappend bands [list $top [expr {$top + 0.94}]]
        # met1 bands (split at the bar), met2 VC lines on them, via1 between
        foreach b $bands {
            lassign $b y0 y1
            set v0 [expr {$y0 == 2.8 ? 2.8 : $y0 + 0.14}]
            set v1 [expr {$y0 == 2.8 ? 3.5 : $y1 - 0.14}]
            r m2 1.7 $v0 [expr {$W-1.7}] $v1
            foreach {a c} [list 1.7 [expr {$xc-0.5}] [expr {$xc+0.5}] [expr {$W-1.7}]] {
                r m1 $a $y0 $c $y1
                r via1 [expr {$a+0.2}] [expr {$v0 + 0.06}] [expr {$c-0.2}] [expr {$v1 - 0.06}]
            }
            lappend vcl [list $v0 $v1]
        }
        # met3 stripes: VC from the lowest band to the top edge, VSS from the rails up
        pin VC m3 0 [expr {$H - 2.0}] $W $H
        for {set k 0} {$k < 12} {incr k} {
            set xv [expr {2.965 + 4.58 * $k}] ; set xs [expr {$xv + 2.29}]
            r m3 $xv 2.8 [expr {$xv + 1.6}] $H
            foreach b $vcl {lassign $b y0 y1
                via via2 [expr {$xv + 0.1}] [expr {$y0 + 0.1}] [expr {$xv + 1.5}] [expr {$y1 - 0.1}]}
            r m3 $xs 0.3 [expr {$xs + 1.6}] [expr {$H - 2.6}]
            foreach b [concat {{0 2.5}} $vss] {lassign $b y0 y1
                via via2 [expr {$xs + 0.1}] [expr {$y0 + 0.1}] [expr {$xs + 1.5}] [expr {$y1 - 0.1}]}
        }
        select clear
        units {*}$u
        return [list $W $H]
    }
}
# ================================================================ end of the regulator and the decoupling

lassign [vco_reg::draw] RW RH
lassign [vco_dec::draw] DW DH
load ebb_vco
select top cell

# bottom row: the regulator at the left, the decoupling at its right, their top edges level
# (the regulator's VC pad and the decoupling's VC edge meet the VC strap there)
set GAP 2.0
set HT [expr {max($RH, $DH)}]
set XD [expr {$RW + $GAP}]
box values [u 0] [u [expr {$HT - $RH}]] [u 0] [u [expr {$HT - $RH}]]
getcell ebb_vco_reg child 0 0
identify xreg
box values [u $XD] [u [expr {$HT - $DH}]] [u $XD] [u [expr {$HT - $DH}]]
getcell ebb_vco_dec child 0 0
identify xdec
# the ring over the decoupling, 0.5 um clear of its top edge, flush with its right edge (the
# block's), where the ring nodes leave: so the tracks are no longer than the ring needs
set YR [expr {$HT + 0.5}]
set XR [expr {$XD + $DW}]
lassign [ring $XR $YR] XG0 YG0 xn1 t1 t2 t3 b0 b1 b2

# VC strap (met3 + met4): from the regulator's pad over the decoupling's VC edge to the ring's
rect m3 1.0 [expr {$HT - 1.5}] $xn1 [expr {$YR + 1.0}]
rect m4 1.0 [expr {$HT - 1.5}] $xn1 [expr {$YR + 1.0}]
cut via3 1.3 [expr {$HT - 1.2}] [expr {$xn1 - 0.3}] [expr {$YR + 0.7}] h
# VSS: the ring's guard ring to the regulator's guard ring (met1, over its top edge), and the
# regulator's VSS rail along the block's foot under the decoupling's VSS edge
rect m1 [expr {$RW - 2.0}] [expr {$HT - 0.8}] [expr {$RW - 1.0}] [expr {$YG0 + 0.5}]
rect m1 [expr {$RW - 2.0}] $YG0 [expr {$XG0 + 0.5}] [expr {$YG0 + 0.5}]
set YB [expr {$HT - $RH}]
rect m1 [expr {$RW - 1.0}] [expr {$HT - $DH}] [expr {$XD + $DW}] [expr {$HT - $DH + 1.0}]
rect m1 [expr {$RW - 1.0}] $YB [expr {$RW}] [expr {$HT - $DH + 1.0}]

# the ten ports, labelled on metal in this cell
# VDD from the regulator's rail down to the block's foot
pin VDD  1 m2 4.0 0.0 10.0 [expr {$YB + 2.0}]
pin VSS  2 m1 [expr {$RW - 1.0}] [expr {$HT - $DH}] [expr {$XD + 2.0}] [expr {$HT - $DH + 1.0}]
pin VINT 3 m2 0.0 [expr {$YB + 16.9}] 1.0 [expr {$YB + 17.4}]
foreach n {B0 B1 B2} y [list $b0 $b1 $b2] i {4 5 6} {
    pin $n $i m2 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
foreach n {P1 P2 P3} y [list $t1 $t2 $t3] i {7 8 9} {
    pin $n $i m3 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
pin VC 10 m3 2.0 [expr {$HT - 1.5}] 8.0 [expr {$YR + 1.0}]

select top cell
set bb [box values]
puts "ebb_vco bbox (um): [expr {[lindex $bb 0]/200.0}] [expr {[lindex $bb 1]/200.0}] [expr {[lindex $bb 2]/200.0}] [expr {[lindex $bb 3]/200.0}]"
drc style drc(full)
drc check
drc catchup
puts "Magic DRC (full) count: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
gds write ebb_vco.gds
quit -noprompt
