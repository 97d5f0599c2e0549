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

# ---------------------------------------------------------------- device sizes (the schematics')
# per finger: w (um), l (um), nf fingers; where a device is drawn in two halves, nf is a half's
set S(load)  {w 4 l 0.5 nf 20}     ;# ebb_vreg M3 M4 M5 MO: pfet_01v8_lvt 160/0.5, nf 40, in halves
set S(pair)  {w 5 l 0.3 nf 12}     ;# ebb_vreg M1 M2: nfet_01v8 120/0.3, nf 24, in halves
set S(tail)  {w 3 l 0.3 nf 24}     ;# ebb_vreg MT: nfet_01v8 9/0.3 nf 3 x 8, as one row of 24
set S(mb1)   {w 1.7 l 0.3 nf 1}    ;# ebb_vreg MB1
set S(mb23)  {w 4 l 0.35 nf 2}     ;# ebb_vreg MB2 MB3: pfet_01v8_lvt 8/0.35 nf 2
set S(mb4)   {w 3 l 0.3 nf 3}      ;# ebb_vreg MB4: 9/0.3 nf 3
set S(m67)   {w 2 l 0.3 nf 2}      ;# ebb_vreg M6 M7: 4/0.3 nf 2
set S(decap) {w 10 l 2}            ;# ebb_decap: nfet_01v8 fingers of 10 um, L 2 um (90 of them)
# the decoupling's 90 fingers: rows (bottom up) of segments between tap bars
set DECB_ROWS {{9 9 8} {9 8 8}}    ;# the wide part, over the regulator: 51
set DECA_ROWS {{7 6} {7 6} {7 6}}  ;# beside the ring: 39
set SPINE 2.8                      ;# width of the VSS spine (met4) along the left edge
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
        place MP$k $xc $yp pfet_01v8_lvt w 4 l 0.35 nf 8 guard 0 topc 1 botc 0 viadrn +40 viasrc -40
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
        place MN$k $xc $yn nfet_01v8 w 2 l 0.3 nf 4 guard 0 topc 0 botc 1 viadrn -50 viasrc +50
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

    # --- VSS bar (met3) over the nfets' source plates and the VSS strip, via2 onto each stage's
    # source plate and MDN's; at the left end, via3 onto the ground bus (met4) that leaves the ring
    rect m3 [expr {$XG0+0.3}] [expr {$yn+0.45}] [expr {$XG1-0.3}] [expr {$yn+2.2}]
    foreach k {1 2 3} {
        set xc [expr {$xc1 + ($k-1)*$PITCH}]
        cut via2 [expr {$xc-1.1}] [expr {$yn+0.6}] [expr {$xc+1.1}] [expr {$yn+2.05}] h
    }
    cut via2 [expr {$xd-0.2}] [expr {$yn+0.6}] [expr {$xd+0.2}] [expr {$yn+2.05}] h
    rect m4 [expr {$XG0+0.3}] [expr {$yn+0.45}] [expr {$XG0+3.2}] [expr {$yn+2.2}]
    cut via3 [expr {$XG0+0.5}] [expr {$yn+0.6}] [expr {$XG0+3.0}] [expr {$yn+2.05}] h

    # --- VC strap (met3 and met4) along the ring's foot, over the n-tap strip and the pfet sources
    rect m3 [expr {$xn0}] [expr {$Yd-1.0}] [expr {$xn1}] [expr {$yp-1.2}]
    cut via3 [expr {$xn0+0.3}] [expr {$Yd-0.7}] [expr {$xn1-0.3}] [expr {$yp-1.5}] h
    # what the block's wiring needs: the guard ring's corner, the n-well's right end, the tracks
    # and the bit lines
    return [list $XG0 $YG0 $xn1 $t(1) $t(2) $t(3) $bl(0) $bl(1) $bl(2) [expr {$yn-0.2}] [expr {$yn+2.8}]]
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
    # dum: l or r draws one dummy finger more at that end, sharing the device's outer stripe:
    # x is then the dummy's diffusion edge, c0 and nf stay the active device's, and the dict
    # also has dc (the dummy's outer column) and dg (its gate's centre).
    proc dev {parent name type w l nf x y {gates top} {dum ""}} {
        set tc [expr {$gates ne "bot"}]
        set bc [expr {$gates ne "top"}]
        set nt [expr {$dum eq "" ? $nf : $nf + 1}]
        set c [gen $type w $w l $l nf $nt guard 0 topc $tc botc $bc]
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
        set c0 [expr {$x + 0.145 + ($dum eq "l" ? $p : 0)}]
        set dc [expr {$dum eq "l" ? $x + 0.145 : $c0 + ($nf + 1) * $p}]
        set dg [expr {$dum eq "l" ? $c0 - $p / 2.0 : $c0 + $nf * $p + $p / 2.0}]
        return [dict create x0 $x x1 [expr {$x + $nt * $p + 0.29}] yb $y yt $yt \
            c0 $c0 p $p nf $nf dc $dc dg $dg \
            gy0 [expr {$yt + $ext - 0.23}] gy1 [expr {$yt + $ext}] \
            by0 [expr {$y - $ext}] by1 [expr {$y - $ext + 0.23}]]
    }
    # centres of the columns: e (even: the outer ones and every second), o (odd), all
    proc cols {D kind} {
        set out {}
        for {set i 0} {$i <= [dict get $D nf]} {incr i} {
            if {$kind eq "all" || ($kind eq "e" && $i % 2 == 0) || ($kind eq "o" && $i % 2 == 1)} {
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
# ebb_vco_reg: the regulator (ebb_vreg). Its size follows the device sizes at the script's top
# (73.58 x 32.2 um at today's). Floor plan, bottom to top, mirror-symmetric about x = PC where it
# matters:
#   y 0..3     VSS rail (met1, the guard ring's bottom side) with the VDD rail (met2) over it
#   row N2     bias: MB1, the n-well island with MB2/MB3 (on VDD), MB4; M6 and M7 at PC
#   row N1     dummy | M1a M2a | MT | M2b M1b | dummy: the pair common-centroid (mirrored halves,
#              same orientation), the tail MT between its halves; sources down to the tail rail
#   n-well     on VDD, n-tap ring; row P2: dummy M3a M4a M4b M3b dummy, gates up; row P1: dummy MOa
#              M5a M5b MOb dummy, gates down, so that each mirror shares one gate strap with its
#              copy (M3-MO, M4-M5)
#   top        VC pad (met3) over MOa and MOb and along the top edge
# Every row ends in a dummy finger at each end (the kit's generator drawing one finger more, so that
# it shares the end device's outer stripe), its gate tied to that stripe: a P-row dummy is all VDD,
# an N1 dummy all on the tail; so the end fingers of M1, M3 and MO see the same neighbours as the
# inner ones. Sources (VDD, tail; VSS for MT, M6, M7, MB2, MB3) are on the outer stripes and every
# second one, drains on the inner ones, as the schematic's areas count them.
# The p+ guard ring on VSS runs around all of it; on its left side a met1-met4 stack brings VSS up
# to the block's met4 spine. Long links run vertically on met3 over the rows (d1, d2 from N1 up to
# P2; d3 from P1 down to M6; VC down to the pair's VC gate strap and to M7); met2 carries the drain
# strips and two horizontal gate links above N1 (VINT, VC).
namespace eval vco_reg {
    namespace import ::lr::*
    # the axis of symmetry (the middle of the P rows), set by draw
    variable PC 0
    # x mirrored about it
    proc mx {x} {variable PC; expr {2 * $PC - $x}}
    # tie a dummy finger's gate to its outer column (met1): D1 the device with its gate contacts
    # on top, D2 (or "") the one above it with its contacts below; side l or r
    proc tie {D1 D2 side} {
        set dc [dict get $D1 dc] ; set dg [dict get $D1 dg]
        lassign [expr {$side eq "l" ? [list [expr {$dc - 0.115}] [expr {$dg + 0.1}]] \
                                    : [list [expr {$dg - 0.1}] [expr {$dc + 0.115}]]}] xa xb
        set ytop [expr {$D2 eq "" ? [dict get $D1 gy1] : [dict get $D2 by1]}]
        r m1 $xa [dict get $D1 gy0] $xb $ytop
        r m1 [expr {$dc - 0.115}] [expr {[dict get $D1 yt] - 0.1}] [expr {$dc + 0.115}] [dict get $D1 gy0]
        if {$D2 ne ""} {
            r m1 [expr {$dc - 0.115}] [dict get $D2 by1] [expr {$dc + 0.115}] [expr {[dict get $D2 yb] + 0.1}]
        }
    }
    proc draw {} {
        variable PC
        global S
        set u [units]
        units microns
        cellname create ebb_vco_reg
        load ebb_vco_reg
        set C ebb_vco_reg
        set pf sky130_fd_pr__pfet_01v8_lvt ; set nf sky130_fd_pr__nfet_01v8
        foreach k {w l nf} { set L$k [dict get $S(load) $k]; set N$k [dict get $S(pair) $k]
                             set T$k [dict get $S(tail) $k] }
        # P rows: the four halves' diffusions (the end ones with their dummy), 0.6 um apart
        set lp [expr {$Ll + 0.29}]
        set pw [expr {$Lnf * $lp + 0.29}]
        set X0 2.86
        set X1 [expr {$X0 + $pw + $lp + 0.6}]
        set X2 [expr {$X1 + $pw + 0.6}]
        set X3 [expr {$X2 + $pw + 0.6}]
        set XE [expr {$X3 + $pw + $lp}]
        set PC [expr {($X0 + $XE) / 2.0}]
        set W [expr {$XE + 2.98}]
        # rows in y
        set N1y 11.0 ; set N1t [expr {$N1y + $Nw}]
        set P2y [expr {$N1t + 3.7}] ; set P2t [expr {$P2y + $Lw}]
        set P1y [expr {$P2t + 1.9}] ; set P1t [expr {$P1y + $Lw}]
        set H [expr {$P1t + 2.6}]
        set rb [expr {$N1t + 2.7}]   ;# n-tap ring, bottom edge
        set rt [expr {$P1t + 1.01}]  ;# n-tap ring, top edge

        # --- rings, wells, rails -------------------------------------------------------------
        ring psd 0.2 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
        r m1 0 0 0.8 $H ; r m1 [expr {$W-0.8}] 0 $W $H ; r m1 0 [expr {$H-0.8}] $W $H
        pin VSS m1 0 0 $W 3.0
        pin VDD m2 0 0 $W 2.0
        r nwell 1.65 [expr {$rb-0.2}] [expr {$W-1.77}] [expr {$rt+0.2}]
        ring nsd 1.85 $rb [expr {$W-1.97}] $rt
        r m1 1.85 [expr {$rb-0.15}] [expr {$W-1.97}] [expr {$rb+0.7}]
        r m1 1.85 [expr {$rt-0.51}] [expr {$W-1.97}] [expr {$rt+0.29}]
        # VDD along the n-tap ring's top and bottom (met2 over met1; the sources of P1 and P2)
        # and down both sides to the rail
        r m2 1.85 [expr {$rt-0.51}] [expr {$W-1.97}] [expr {$rt+0.29}]
        r via1 2.3 [expr {$rt-0.31}] [expr {$W-2.4}] [expr {$rt+0.09}]
        r m2 0.9 [expr {$rb-0.15}] [expr {$W-1.97}] [expr {$rb+0.7}]
        r via1 2.3 $rb [expr {$W-2.4}] [expr {$rb+0.55}]
        r m2 [expr {$W-2.4}] 0 [expr {$W-0.4}] [expr {$rt+0.29}] ; r m3 [expr {$W-2.4}] 0 [expr {$W-0.4}] $P1t
        r via1 [expr {$W-2.34}] [expr {$rb+0.8}] [expr {$W-2.03}] [expr {$rt-0.61}]
        r via2 [expr {$W-2.2}] 0.3 [expr {$W-0.6}] 1.7 ; r via2 [expr {$W-2.2}] [expr {$rb+0.8}] [expr {$W-0.6}] [expr {$P1t-0.3}]
        r m3 0.9 0 1.6 $P1t ; r m2 0.9 [expr {$rb-0.15}] 2.26 $P1t
        r via1 1.91 [expr {$rb+1.3}] 2.2 [expr {$P1t-0.1}] ; r via2 1.0 [expr {$rb+1.3}] 1.5 [expr {$P1t-0.1}]
        r via2 1.0 0.3 1.5 1.7
        # VSS up the left side (met1 guard ring side, met2, met3, met4) to the block's spine; the
        # met2 steps round the VINT link
        set v0 [expr {$N1t+0.76}] ; set v1 [expr {$N1t+1.54}]
        foreach {a b} [list 3.2 $v0 $v1 $P1t] {
            r m2 0.05 $a 0.6 $b ; r via1 0.15 [expr {$a+0.1}] 0.45 [expr {$b-0.1}]
            r via2 0.1 [expr {$a+0.1}] 0.5 [expr {$b-0.1}]
        }
        r m3 0.05 3.2 0.6 $P1t ; r m4 0.05 3.2 0.6 $P1t
        r via3 0.1 3.4 0.5 [expr {$P1t-0.2}]

        # --- P rows (n-well): mirrors and their copies ----------------------------------------
        foreach {a b} {M3a MOa M4a M5a M4b M5b M3b MOb} x [list $X0 $X1 $X2 $X3] dm {l "" "" r} {
            set P2($a) [dev $C X$a $pf $Lw $Ll $Lnf $x $P2y top $dm]
            set P1($b) [dev $C X$b $pf $Lw $Ll $Lnf $x $P1y bot $dm]
            colext $P2($a) e [expr {$rb+0.3}]
            colext $P1($b) e [expr {$rt-0.31}]
            # one gate strap for the mirror and its copy
            gstrap $P2($a) [dict get $P2($a) gy0] [dict get $P1($b) by1]
            if {$dm ne ""} {
                # the dummies: their outer columns to the VDD rails, their gates to those
                set dc [dict get $P2($a) dc]
                r m1 [expr {$dc-0.115}] [expr {$rb+0.3}] [expr {$dc+0.115}] $P2y
                r m1 [expr {$dc-0.115}] $P1t [expr {$dc+0.115}] [expr {$rt-0.31}]
                tie $P2($a) $P1($b) $dm
            }
        }
        # drain strips: d1 (M3), d2 (M4), VC (MO, wide), d3 (M5)
        set ys [expr {$P2y + $Lw/2.0}] ; set yo [expr {$P1y + $Lw/2.0}]
        foreach a {M3a M4a M4b M3b} {strip $P2($a) o [expr {$ys-0.25}] [expr {$ys+0.25}]}
        foreach b {MOa MOb} {strip $P1($b) o [expr {$yo-0.5}] [expr {$yo+0.5}]}
        foreach b {M5a M5b} {strip $P1($b) o [expr {$yo-0.25}] [expr {$yo+0.25}]}
        r m2 [expr {[dict get $P2(M4a) x1]-0.2}] [expr {$ys-0.25}] [expr {[dict get $P2(M4b) x0]+0.2}] [expr {$ys+0.25}]
        r m2 [expr {[dict get $P1(M5a) x1]-0.2}] [expr {$yo-0.25}] [expr {[dict get $P1(M5b) x0]+0.2}] [expr {$yo+0.25}]
        # d2 strap joined across the middle; d1 straps linked over it on met2
        set sg0 [dict get $P2(M4a) gy0] ; set sg1 [dict get $P1(M5a) by1]
        r m1 [expr {[dict get $P2(M4a) x1]-0.5}] $sg0 [expr {[dict get $P2(M4b) x0]+0.5}] $sg1
        set xd1 [expr {[dict get $P2(M3a) c0] + 0.855}]
        r m2 $xd1 [expr {$sg1-0.545}] [mx $xd1] [expr {$sg1-0.045}]
        foreach x [list $xd1 [mx [expr {$xd1+0.5}]]] {
            # M3 diode: drain strip up to the d1 link
            r m2 $x [expr {$ys-0.25}] [expr {$x+0.5}] [expr {$sg1-0.045}]
            via via1 [expr {$x+0.06}] [expr {$sg1-0.485}] [expr {$x+0.44}] [expr {$sg1-0.105}]
        }
        foreach x [list [expr {$PC-3.0}] [mx [expr {$PC-2.5}]]] {
            # M4 diode: drain strip up to the lower part of the d2 strap
            r m2 $x [expr {$ys-0.25}] [expr {$x+0.5}] [expr {$sg0+0.495}]
            via via1 [expr {$x+0.06}] [expr {$sg0+0.075}] [expr {$x+0.44}] [expr {$sg0+0.435}]
        }
        # VC pad: MO's drains straight up on met3 to the top edge
        foreach b {MOa MOb} {
            set x0 [expr {[dict get $P1($b) c0] - 0.145}]
            r m3 $x0 [expr {$yo-0.7}] [expr {$x0 + $pw}] $H
            for {set x [expr {$x0+0.6}]} {$x < $x0+$pw-1.0} {set x [expr {$x+2.0}]} {
                via via2 $x [expr {$yo-0.4}] [expr {$x+0.8}] [expr {$yo+0.4}]
            }
        }
        pin VC m3 0 [expr {$P1t+0.4}] $W $H

        # --- row N1: the pair and the tail -----------------------------------------------------
        # M1a and M1b lie under M3a and M3b, M2a and M2b under M4a and M4b, so that d1 and d2
        # rise straight up on met3; MT sits between the halves, on the axis, its drains down
        # to the same tail rail (met1, y 10..10.5) as the pair's sources.
        set np [expr {$Nl + 0.29}] ; set nw [expr {$Nnf * $np + 0.29}]
        set tw [expr {$Tnf * ($Tl + 0.29) + 0.29}]
        set xt [expr {$PC - $tw / 2.0}]
        set x2a [expr {$xt - 1.795 - $nw}]
        set x1a [expr {$x2a - 0.5 - $nw - $np}]
        set N(M1a) [dev $C XM1a $nf $Nw $Nl $Nnf $x1a $N1y top l]
        set N(M2a) [dev $C XM2a $nf $Nw $Nl $Nnf $x2a $N1y top]
        set N(MT)  [dev $C XMT  $nf $Tw $Tl $Tnf $xt $N1y top]
        set N(M2b) [dev $C XM2b $nf $Nw $Nl $Nnf [mx [expr {$x2a + $nw}]] $N1y top]
        set N(M1b) [dev $C XM1b $nf $Nw $Nl $Nnf [mx [expr {$x1a + $nw + $np}]] $N1y top r]
        r m1 $x1a 10.0 [mx $x1a] 10.5
        set yd [expr {$N1y + $Nw/2.0}]
        foreach a {M1a M2a M2b M1b} {colext $N($a) e 10.25 ; strip $N($a) o [expr {$yd-0.25}] [expr {$yd+0.25}]}
        foreach a {M1a M1b} s {l r} {
            set dc [dict get $N($a) dc]
            r m1 [expr {$dc-0.115}] 10.25 [expr {$dc+0.115}] $N1y
            tie $N($a) "" $s
        }
        colext $N(MT) o 10.25 ; strip $N(MT) e [expr {$N1y+1.2}] [expr {$N1y+2.2}]
        set gy [dict get $N(M1a) gy0]
        foreach a {M1a M1b} {gstrap $N($a) $gy [expr {$N1t+1.4}]}
        foreach a {M2a M2b} {gstrap $N($a) $gy [expr {$N1t+2.2}]}
        gstrap $N(MT) [dict get $N(MT) gy0] [expr {$N1t+0.6}]
        # gate links above N1 on met2: VINT joins M1a and M1b and leaves at the left edge; VC
        # joins M2a and M2b and takes VC from the pad
        set xvl [expr {[dict get $P1(MOa) c0] + 3.395}]
        set xvr [mx [expr {$xvl + 1.0}]]
        pin VINT m2 0 [expr {$N1t+0.9}] 1.0 [expr {$N1t+1.4}]
        set xm1b [expr {([dict get $N(M1b) x0]+[dict get $N(M1b) x1])/2}]
        r m2 0 [expr {$N1t+0.9}] [expr {$xm1b+0.5}] [expr {$N1t+1.4}]
        foreach a {M1a M1b} {set xm [expr {([dict get $N($a) c0]+[dict get $N($a) c0]+$nw-0.29)/2}]
            via via1 [expr {$xm-0.3}] [expr {$N1t+0.96}] [expr {$xm+0.3}] [expr {$N1t+1.34}]}
        r m2 $xvl [expr {$N1t+1.7}] [expr {$xvr+1.0}] [expr {$N1t+2.2}]
        foreach a {M2a M2b} {set xm [expr {([dict get $N($a) x0]+[dict get $N($a) x1])/2}]
            via via1 [expr {$xm-0.3}] [expr {$N1t+1.76}] [expr {$xm+0.3}] [expr {$N1t+2.14}]}
        # VC from the pad (met3): on the left down to the VC gate link, on the right down to it
        # and on to M7's drain in N2
        r m3 $xvl [expr {$N1t+1.7}] [expr {$xvl+1.0}] [expr {$yo+0.4}]
        via via2 [expr {$xvl+0.1}] [expr {$N1t+1.76}] [expr {$xvl+0.9}] [expr {$N1t+2.14}]
        r m3 $xvr 4.0 [expr {$xvr+1.0}] [expr {$yo+0.4}]
        via via2 [expr {$xvr+0.1}] [expr {$N1t+1.76}] [expr {$xvr+0.9}] [expr {$N1t+2.14}]
        # d1 and d2 up from the pair's drains to the mirrors' drains (met3), each where the two
        # devices overlap
        foreach {a b} {M1a M3a M2a M4a} {
            set lo [expr {max([dict get $N($a) c0], [dict get $P2($b) c0])}]
            set hi [expr {min([dict get $N($a) c0] + $nw - 0.29, [dict get $P2($b) c0] + $pw - 0.29)}]
            set x [expr {($lo + $hi) / 2.0 - 0.3}]
            foreach xx [list $x [mx [expr {$x + 0.6}]]] {
                r m3 $xx [expr {$yd-0.25}] [expr {$xx+0.6}] [expr {$ys+0.25}]
                via via2 [expr {$xx+0.05}] [expr {$yd-0.19}] [expr {$xx+0.55}] [expr {$yd+0.19}]
                via via2 [expr {$xx+0.05}] [expr {$ys-0.19}] [expr {$xx+0.55}] [expr {$ys+0.19}]
            }
        }
        # MT's sources: met2 down to the VSS rail, and out to two p+ tap bars beside MT
        # (no n-diffusion of the pair is more than 15 um from a substrate tap)
        set xt1 [dict get $N(MT) x1]
        r m2 [expr {$xt1-0.965}] 2.36 [expr {$xt1-0.165}] [expr {$N1y+2.2}]
        via via1 [expr {$xt1-0.865}] 2.42 [expr {$xt1-0.265}] 2.88
        r m2 [expr {$xt-1.215}] [expr {$N1y+1.2}] [mx [expr {$xt-1.215}]] [expr {$N1y+2.2}]
        foreach x [list [expr {$xt-1.1}] [mx [expr {$xt-0.69}]]] {
            tapbar psd $x $N1y [expr {$x+0.41}] $N1t
            r via1 [expr {$x+0.075}] [expr {$N1y+1.3}] [expr {$x+0.335}] [expr {$N1y+2.1}]
        }
        # MT's gate (nb2): via stack at its strap, met3 down to MB4
        set xg [expr {$xt + 0.585}]
        via via1 $xg [expr {$N1t+0.22}] [expr {$xg+0.5}] [expr {$N1t+0.54}]
        r m2 [expr {$xg-0.06}] [expr {$N1t-0.4}] [expr {$xg+0.56}] [expr {$N1t+0.6}]
        via via2 $xg [expr {$N1t-0.34}] [expr {$xg+0.5}] [expr {$N1t+0.1}]
        r m3 [expr {$xg-0.1}] 5.3 [expr {$xg+0.6}] [expr {$N1t+0.16}]

        # --- row N2: bias and the d3 mirror ----------------------------------------------------
        # MB1 -> MB2 -> MB3 -> MB4 left to right, so that nb1 and nb2 are each one short met2
        # strip (MB2 and MB3 in their own VDD n-well island, next to the VDD rail); M6 and M7
        # on the axis under M5's drains, so that d3 comes straight down.
        foreach a {MB1 MB23 MB4 M67} { foreach k {w l nf} { set $a$k [dict get $S([string tolower $a]) $k] } }
        set B(MB1) [dev $C XMB1 $nf $MB1w $MB1l $MB1nf 11.0 3.3 top]
        set B(MB2) [dev $C XMB2 $pf $MB23w $MB23l $MB23nf 13.51 4.31 top]
        set B(MB3) [dev $C XMB3 $pf $MB23w $MB23l $MB23nf 15.68 4.31 top]
        set B(MB4) [dev $C XMB4 $nf $MB4w $MB4l $MB4nf 18.9 3.3 top]
        set B(M6)  [dev $C XM6 $nf $M67w $M67l $M67nf [expr {$PC-0.9}] 3.3 top]
        set B(M7)  [dev $C XM7 $nf $M67w $M67l $M67nf [expr {$PC+1.36}] 3.3 top]
        r nwell 12.3 3.1 18.46 9.71
        ring nsd 12.5 3.3 18.26 9.51
        foreach a {MB1 MB4} {colext $B($a) o 2.9}
        foreach a {M6 M7} {colext $B($a) e 2.9}
        foreach a {MB2 MB3} {colext $B($a) e 3.5}
        # island VDD down to the rail
        r m2 13.0 0 17.7 3.7 ; r via1 13.1 3.38 17.6 3.64
        # nb1: MB1's drain to MB2's drain; nb2: MB3's drain to MB4's drain (met2)
        r m2 [expr {[dict get $B(MB1) c0]-0.19}] 4.4 [expr {[dict get $B(MB2) x1]+0.045}] 4.9
        r m2 [expr {[dict get $B(MB3) c0]-0.19}] 4.4 [expr {[dict get $B(MB4) x1]+0.045}] 4.9
        foreach a {MB1 MB4} {cvia $B($a) e 4.4 4.9}
        foreach a {MB2 MB3} {cvia $B($a) o 4.4 4.9}
        # gate straps: MB2+MB3 (nb1), MB4 (nb2), M6+M7 (d3), MB1 (VINT, from the left)
        set gp [dict get $B(MB2) gy0]
        r m1 [expr {[dict get $B(MB2) c0]+0.22}] $gp [expr {[dict get $B(MB3) x1]-0.365}] 8.9
        gstrap $B(MB4) [dict get $B(MB4) gy0] 7.0
        r m1 [expr {[dict get $B(M6) c0]+0.195}] [dict get $B(M6) gy0] [expr {[dict get $B(M7) x1]-0.34}] 6.0
        set gb [dict get $B(MB1) gy0]
        r m1 10.3 $gb 11.54 [expr {$gb+0.44}]
        r m2 10.3 $gb 10.8 [expr {$N1t+1.4}] ; via via1 10.36 [expr {$gb+0.06}] 10.74 [expr {$gb+0.38}]
        # diodes: MB2 (nb1), MB4 (nb2), M6 (d3): drain strip up to the gate strap
        r m2 13.9 4.4 14.3 8.9 ; via via1 13.95 8.52 14.25 8.84
        r m2 19.5 4.4 20.1 7.0 ; via via1 19.55 6.55 20.05 6.95
        via via2 19.55 5.36 20.05 5.84 ; r m3 19.5 5.3 [expr {$xg+0.6}] 5.9
        foreach a {M6 M7} {strip $B($a) o 4.05 4.55}
        r m2 [expr {$PC+0.16}] 4.05 [expr {$PC+0.56}] 6.0 ; via via1 [expr {$PC+0.21}] 5.56 [expr {$PC+0.51}] 5.94
        # d3 from M5's drains down the middle (met3) to M6; VC along N2 to M7's drain
        via via2 [expr {$PC-0.25}] [expr {$yo-0.19}] [expr {$PC+0.25}] [expr {$yo+0.19}]
        r m3 [expr {$PC-0.4}] 3.99 [expr {$PC+0.4}] [expr {$yo+0.25}]
        via via2 [expr {$PC-0.25}] 4.11 [expr {$PC+0.25}] 4.49
        r m3 [expr {$PC+1.96}] 4.0 [expr {$xvr+1.0}] 4.9 ; via via2 [expr {$PC+2.06}] 4.11 [expr {$PC+2.56}] 4.49

        select clear
        units {*}$u
        return [list $W $H $PC]
    }
}

# ---------------------------------------------------------------------------------------------
# The decoupling (ebb_decap) in two cells, ebb_vco_deca and ebb_vco_decb, drawn by one proc:
# nfet_01v8 MOS capacitors, L = 2 um, fingers of 10 um, in rows; each row in segments of at most
# 9 fingers with a p+ tap bar between two segments (no n-diffusion more than 15 um from a
# substrate tap: LU.2), the p+ guard ring round the cell.
# Gates (VC) are contacted at both ends of every finger: the contacts of facing rows share one
# met1 band (with a met2 line on it), so each finger's poly is fed from both ends. Sources and
# drains (VSS) are met1 columns under a 4 um met2 strip per row, which runs on over the tap bars
# and the guard ring's sides (via1: the substrate ties). Vertical met3 stripes, alternating VC and
# VSS every 4.58 um: the VC ones join the VC lines from the bottom edge to the top edge, each edge a
# met3 VC band (the cell's VC on both edges: the regulator's pad below, the ring's VC strap above);
# the VSS ones join the rows' strips, and a met4 strap over each row (via3 onto every VSS stripe)
# takes VSS to the block's spine at the left edge.
namespace eval vco_dec {
    namespace import ::lr::*
    # rows: one list a row, bottom up, of the fingers in each segment, left to right. Returns
    # {width height {x of each VSS stripe}}.
    proc draw {name rows} {
        global S
        set u [units]
        units microns
        cellname create $name
        load $name
        set C $name
        set fw [dict get $S(decap) w] ; set fl [dict get $S(decap) l]
        set p [expr {$fl + 0.29}]
        set nfe sky130_fd_pr__nfet_01v8
        # segment k's widest, over the rows, sets its x
        set nseg [llength [lindex $rows 0]]
        set xs {} ; set bars {}
        set x 1.525
        for {set k 0} {$k < $nseg} {incr k} {
            set m 0
            foreach row $rows { set m [expr {max($m, [lindex $row $k])}] }
            lappend xs $x
            set x [expr {$x + $m * $p + 0.29}]
            if {$k < $nseg - 1} { lappend bars [expr {$x + 0.805}] ; set x [expr {$x + 1.61}] }
        }
        set W [expr {$x + 1.525}]
        set nr [llength $rows]
        set rp [expr {$fw + 1.6}]
        set H [expr {3.9 + ($nr - 1) * $rp + $fw + 2.2}]
        ring psd 0.2 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
        r m1 0 0 0.8 $H ; r m1 [expr {$W-0.8}] 0 $W $H
        r m1 0 [expr {$H-0.8}] $W $H ; r m1 0 0 $W 0.8
        foreach bx $bars {
            tapbar psd [expr {$bx-0.205}] 0.9 [expr {$bx+0.205}] [expr {$H-0.9}]
            r m1 [expr {$bx-0.205}] 0 [expr {$bx+0.205}] 1.0
            r m1 [expr {$bx-0.205}] [expr {$H-1.0}] [expr {$bx+0.205}] $H
        }
        # rows, bottom up; their VSS strips (met2, over the bars and the ring's sides); VC bands
        set bands {} ; set vss {}
        set i 0
        foreach row $rows {
            set yb [expr {3.9 + $i * $rp}]
            set k 0
            foreach n $row x $xs {
                set D [dev $C XMC${i}_$k $nfe $fw $fl $n $x $yb both]
                strip $D all [expr {$yb + 3.0}] [expr {$yb + 7.0}]
                incr k
            }
            r m2 0.1 [expr {$yb + 3.0}] [expr {$W-0.1}] [expr {$yb + 7.0}]
            foreach bx [concat 0.4 $bars [expr {$W-0.4}]] {
                r via1 [expr {$bx - 0.13}] [expr {$yb + 3.1}] [expr {$bx + 0.13}] [expr {$yb + 6.9}]
            }
            lappend vss [list [expr {$yb + 3.0}] [expr {$yb + 7.0}]]
            lappend bands [list [expr {$i == 0 ? 2.8 : $top}] [dict get $D by1]]
            set top [dict get $D gy0]
            incr i
        }
        lappend bands [list $top [expr {$top + 0.94}]]
        # met1 bands (split at the bars), met2 VC lines on them, via1 between
        set cuts [concat 1.7 [lmap b $bars {list [expr {$b-0.5}] [expr {$b+0.5}]}] [expr {$W-1.7}]]
        set cuts [concat {*}$cuts]
        set vcl {}
        foreach b $bands {
            lassign $b y0 y1
            set v0 [expr {$y0 == 2.8 ? 2.8 : $y0 + 0.14}]
            set v1 [expr {$y0 == 2.8 ? 3.5 : $y1 - 0.14}]
            r m2 1.7 $v0 [expr {$W-1.7}] $v1
            foreach {a c} $cuts {
                r m1 $a $y0 $c $y1
                r via1 [expr {$a+0.2}] [expr {$v0 + 0.06}] [expr {$c-0.2}] [expr {$v1 - 0.06}]
            }
            lappend vcl [list $v0 $v1]
        }
        # met3: the VC bands along both edges, the stripes (VC edge to edge, VSS over the rows)
        r m3 0 0 $W 1.6
        r m3 0 [expr {$H-1.6}] $W $H
        label VC c m3
        set ys0 [lindex $vss 0 0] ; set ys1 [lindex $vss end 1]
        set xss {}
        for {set k 0} {2.965 + 4.58 * $k + 1.6 <= $W - 1.7} {incr k} {
            set xv [expr {2.965 + 4.58 * $k}] ; set xs [expr {$xv + 2.29}]
            r m3 $xv 0 [expr {$xv + 1.6}] $H
            foreach b $vcl {lassign $b y0 y1
                via via2 [expr {$xv + 0.1}] [expr {$y0 + 0.1}] [expr {$xv + 1.5}] [expr {$y1 - 0.1}]}
            if {$xs + 1.6 > $W - 1.7} break
            lappend xss $xs
            r m3 $xs $ys0 [expr {$xs + 1.6}] $ys1
            foreach b $vss {lassign $b y0 y1
                via via2 [expr {$xs + 0.1}] [expr {$y0 + 0.1}] [expr {$xs + 1.5}] [expr {$y1 - 0.1}]
                via via3 [expr {$xs + 0.1}] [expr {$y0 + 0.1}] [expr {$xs + 1.5}] [expr {$y1 - 0.1}]}
        }
        # met4 VSS straps over the rows, from the left edge (the spine)
        foreach b $vss {lassign $b y0 y1 ; r m4 0 $y0 [expr {$W - 1.7}] $y1}
        label VSS c m4
        select clear
        units {*}$u
        return [list $W $H $xss]
    }
}
# ================================================================ end of the regulator and the decoupling

# ================================================================ the block
lassign [vco_reg::draw] RW RH PC
lassign [vco_dec::draw ebb_vco_decb $DECB_ROWS] BW BH BXS
lassign [vco_dec::draw ebb_vco_deca $DECA_ROWS] AW AH AXS
load ebb_vco
select top cell

# the regulator at the foot, the decoupling's wide part on it, and over that the rest of the
# decoupling at the left and the ring at the right (the block's right edge, where the ring nodes
# and band bits leave); the cells abut, so that their guard rings' met1 and their VC bands meet
set W $RW
set YB $RH
set YA [expr {$RH + $BH}]
foreach {c x y id} [list ebb_vco_reg 0 0 xreg ebb_vco_decb 0 $YB xdecb ebb_vco_deca 0 $YA xdeca] {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $c child 0 0
    identify $id
}
# the ring: its VC strap (its foot, met3 and met4) on the wide decoupling's top VC band
set YR [expr {$YA + 0.5}]
set XR $W
lassign [ring $XR $YR] XG0 YG0 xn1 t1 t2 t3 b0 b1 b2 yv0 yv1

# VSS: the ring's ground bus (met4) from the ring's VSS bar over the decoupling at its left, with
# via3 onto each of that cell's VSS stripes, to the spine (met4, the block's left edge, the VSS
# port), which also takes the decoupling's row straps and the regulator's VSS stack
rect m4 0 $yv0 [expr {$XG0 + 0.3}] $yv1
foreach xs $AXS {
    cut via3 [expr {$xs + 0.1}] [expr {$yv0 + 0.15}] [expr {$xs + 1.5}] [expr {$yv1 - 0.15}] h
}
select top cell
set HT [expr {[lindex [box values] 3] / 200.0}]
rect m4 0 0 $SPINE $HT

# the ten ports, labelled on metal in this cell
pin VDD  1 m2 1.0 0.0 [expr {$W - 2.6}] 2.0
pin VSS  2 m4 0 0 $SPINE $HT
pin VINT 3 m2 0.0 [expr {11.0 + [dict get $S(pair) w] + 0.9}] 1.0 [expr {11.0 + [dict get $S(pair) w] + 1.4}]
foreach n {B0 B1 B2} y [list $b0 $b1 $b2] i {4 5 6} {
    pin $n $i m2 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
foreach n {P1 P2 P3} y [list $t1 $t2 $t3] i {7 8 9} {
    pin $n $i m3 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
pin VC 10 m3 0 [expr {$YA - 1.6}] 1.5 $YA

select top cell
set bb [box values]
puts "ebb_vco bbox (um): [expr {[lindex $bb 0]/200.0}] [expr {[lindex $bb 1]/200.0}] [expr {[lindex $bb 2]/200.0}] [expr {[lindex $bb 3]/200.0}]"
drc style drc(full)
drc check
drc catchup
puts "Magic DRC (full) count: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
# the block's LEF (CLASS BLOCK, its size, each port on its own net's metal, everything else as
# obstructions): ebb_vco.lef beside the GDS
foreach {n use cls} {VDD power inout VSS ground inout VINT signal input B0 signal input \
                     B1 signal input B2 signal input P1 signal output P2 signal output \
                     P3 signal output VC signal inout} {
    port $n use $use
    port $n class $cls
}
property LEFclass BLOCK
lef write ebb_vco.lef
gds write ebb_vco.gds
quit -noprompt
