# ebb_vco: layout of the regulated ring of ebb-anchor (Magic 8.3 batch script, SKY130).
#
# Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ebb_vco.tcl
# Writes ebb_vco.gds and the block's LEF ebb_vco.lef in the current folder. Ports, in order:
# VDD VSS VINT B0 B1 B2 P1 P2 P3 VC. Devices are the kit's generator cells, sized as the schematics
# (ebb_ring, ebb_bank, ebb_vreg, ebb_decap; the sizes as parameters below); wires are painted here.
#
# Area: 71.48 um x 119.70 um = 8556 um2 (the written layout's bounding box; signoff's figure
# ebb_vco.area_um2). With M5 at one unit and M6/M7 nfet W 4 L 1 (2 and 8 units) it was 71.48 x
# 115.7 um = 8270 um2: the 4 um added are ND's fingers (8 um, were 4). Before the regulator's third
# cut (the pair's source resistors RS1 and RS2, MO 4 units, MT 6, M6/M7 at L = 1 um with 8 units
# of M7) it was 74.6 x 105.5 um = 7870 um2; before the redraw of the second cut, 134.2 x 91.3 um =
# 12252 um2, 42% of its box empty.
#
# Floorplan (x to the right, y up):
#   - Lower part, 78.15 um: the decoupling's first cell (54 fingers in six rows of 9, 23.95 um
#     wide, 74.1 um high) at the left and the regulator (47.53 x 78.15 um) at the right, their top
#     edges level (4.05 um lie under the decoupling's cell, where the regulator's VSS rail runs on
#     to the spine); the two set the width (71.48 um). Upper part: the rest of the decoupling (36
#     fingers, 32.72 um) at the left and the ring (36.4 um, three columns with their banks) at the
#     right, at the block's right edge, where the ring nodes and band bits leave; 2.36 um lie
#     between them (the ring's ground bus crosses there), and the ring sets the height. The
#     decoupling's two cells take the 90 fingers in the shapes left over (a seventh row in the
#     first cell would need 85.7 um).
#   - VC: the regulator's output devices (MFF, MO) are its top rows and its VC pad is its top
#     edge (met3), on which the ring's VC strap (met3 + met4, its foot) stands: the ring's supply
#     comes straight from the regulator's output. Both decoupling cells meet the same edge with
#     their VC bands (met3), the lower cell at its top, the upper at its foot.
#   - VSS, the ring's ground return: the ring's nfet sources (met2 plates) go by via2 onto a met3
#     bar across the ring, 1.75 um wide, and from its left end by via3 onto a met4 bus, 3.0 um
#     wide, that runs left over the upper decoupling cell with via3 onto each of its VSS stripes
#     (the decoupling's ground, 1 to 25 um from the ring) and on to the spine: met4, 2.8 um, up
#     the block's left edge, the VSS port, which also takes both decoupling cells' row straps
#     (met4) and the regulator's VSS rail (met1 to met4 along its foot). VSS is the only net that
#     taps the substrate (the guard rings, the tap bars and strips).
#   - Current density. The kit's technology LEF ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/
#     techlef/sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY AVERAGE) gives, at Tj = 90 C: met1 and
#     met2 2.8 mA/um, met3 and met4 6.8 mA/um; per cut mcon 0.36, via 0.29, via2 and via3 0.48 mA.
#     It gives no figure at 125 C; here each is taken at 0.28 of its 90 C value at 125 C (Black's
#     law with n = 2 and Ea = 0.9 eV: an assumption, not the kit's): met1/met2 0.78 mA/um,
#     met3/met4 1.9 mA/um, via 0.081 mA, via2/via3 0.134 mA. The ring's average supply current at
#     125 C is at most 1.00 mA (ff, vcox's top of the range, 1409 MHz; the block's 1.72 mA; scratch
#     runs with a 0 V source in the ring's supply, build/me/vcox-ff125-c): the bar carries it at
#     0.57 mA/um (met3), the bus at 0.33 and the spine at 0.36 mA/um (met4); the bar's end has
#     about 18 via3 cuts (0.056 mA each), each stage's source plate about 15 via2 cuts and its three
#     source stripes six via1 cuts (0.06 mA each at a third of the current); the ground return
#     before (0.5 um of met1) carried it at about 1.3 mA/um.
#     The regulator at the same point (ff 125 C, vcox's deck on the extraction of this layout
#     with M5 = 4 x M4 and M6 = M7 at W 8 L 2 x 4, device currents averaged from 12 to 24 ns,
#     build/me/cur; the block 3.50 mA from VDD): MO 1.07 mA, M5 = M6 0.82, M7 0.82, MFF 0.75, MT
#     0.47, M1 = M3 0.27 mA (the layout before: M6 0.22, M7 0.87 mA, the block 2.96 mA). The paths
#     these set, each rail's current taken as split between its two ends (an estimate from the
#     currents, not a resistance extraction): the d3 riser (met3, 0.8 um) 1.03 mA/um; ND's d3 and
#     VC strips (met2, 2.5 um) 0.33; ND's source columns (met1, 1.0 um, two fingers' current)
#     0.41; the p+ rail over ND (1.0 um of met1 and of met2; M6, M7 and NC's half of MT, 1.88 mA)
#     0.47; the guard ring's sides below it (2.5 um of met1) 0.38; PE's d3 strip (1.3 um, three
#     quarters of M5) 0.28; PD's VDD rail (1.0 um of met1 and of met2, 1.29 mA) 0.32, PE's (the
#     n-tap ring's top side, 0.85 um of met1 and of met2, 1.16 mA) 0.34; the guard ring's sides
#     from yT1 to the n-well (1.3 um of met1, NC2's half of MT) 0.09; the VC riser (met3, 1.6 um)
#     0.67. Cuts (counted in the GDS with KLayout, scratch script build/me/cuts2.py): eight via1 on
#     each of M6's and M7's drain stripes (0.051 mA each), twelve via2 from ND's d3 strip and 24
#     from its VC strip onto their risers (0.069, 0.034 mA), six via2 from PE's d3 strip and two
#     from PD's onto the d3 riser (0.10 mA each); two or three via2 at each other riser crossing
#     (s1, tail 0.8 um wide; nb1, d1, d2 1.2 um), at most 0.12 mA each; RS1 and RS2's ends on
#     met4, 4 to 7 via3 on each riser.
#   - The ring: three equal columns, one per stage. From the bottom: the VC strap, the pfet row
#     (one n-well on VC, n-taps along its foot, the pfet sources straight down onto the strap),
#     the three ring-node tracks, the nfet row, the VSS bar, the bank switches, the band-bit lines
#     and the stage's MIM bank on top. Stage k drives track Pk and takes its gates from track Pk-1
#     (P3 for stage 1); bank k hangs on track Pk by one met4 riser. The ring nodes' columns in
#     each stage carry met1 only where their via1 are (the generator's via coverage, 40% of the
#     pfet's stripes, 50% of the nfet's), so that a ring node's met1 does not run beside the VC and
#     VSS columns the whole finger: the extraction puts 28.1 / 28.4 / 29.0 fF of wiring on P1 / P2 /
#     P3 (with the 3.0 um MIM units and 9.4/0.35 um nfets; 3.5 fF more a node with met1 the whole
#     finger, as the layout before had it), within 3.5% of each other (P3 also takes the output
#     buffer's dummy input). The resistance extraction puts 9.5 ohm more between a stage's pfet
#     and nfet drains for it (45.6 against 36.2 ohm, the devices' li and contacts included).
#   - The ring nodes: three met3 tracks of one length and width from stage 1 to the block's right
#     edge, where they leave it (the output buffer takes P1 and P2 at the level above; P3 is a
#     port). They are as short as the three columns allow, narrow, and 2 um apart (the coupling
#     between two nodes loads a stage twice, as Miller).
#   - The column pitch (12.1 um with 3.0 um units) is one bank: two MIM columns at the kit's own
#     pitch, plus the 1.34 um a MIM keeps from another net's met3 (capm.11).
#   - The regulator: rows of the kit's generator cells, each row one diffusion; sources on the
#     outer stripes, a dummy finger at each row end (see ebb_vco_reg below).
#   - Band bits B0..B2: met2 lines across the three banks' switch gates, out at the right edge.

# ---------------------------------------------------------------- set-up
snap internal

# ---------------------------------------------------------------- device sizes (the schematics')
# Per finger: w (um), l (um). A unit is one schematic device (nf fingers); n_X its multiplier.
set S(pl1)   {w 4 l 1}            ;# ebb_vreg MB2 MFF MB3: pfet_01v8_lvt W 8 L 1 nf 2, a unit 2 fingers
set S(n_mb2) 12 ; set S(n_mff) 30 ; set S(n_mb3) 3
set S(pl05)  {w 4 l 0.5 nf 10}    ;# ebb_vreg M3 M4 M5 MO: pfet_01v8_lvt W 40 L 0.5 nf 10; MO n_mo, M5 n_m5 of them
set S(n_mo)  4 ; set S(n_m5) 4      ;# MO and M5 each in two rows: part in PD beside M3 / M4, the rest in PE
set S(pair)  {w 5 l 0.5 nf 48}    ;# ebb_vreg M1 M2: nfet_01v8 W 240 L 0.5 nf 48
set S(nl2)   {w 4 l 2}            ;# ebb_vreg MB4 (one unit) and MT: nfet_01v8 W 16 L 2 nf 4
set S(n_mt)  6                      ;# in two rows (NC, NC2), each MT MB4 MT with half of MB4
set S(nl1)   {w 8 l 2}            ;# ebb_vreg M6 M7: nfet_01v8 W 8 L 2 nf 1
set S(n_m6)  4 ; set S(n_m7) 4
set S(rs)    {w 1.41 l 2.66}      ;# ebb_vreg RS1 RS2: res_high_po_1p41 L 2.66 um (the generator's w and l)
set S(mb1)   {w 4.5 l 6 nf 6}     ;# ebb_vreg MB1: nfet_01v8 W 27 L 6 nf 6
set S(ring_n) {w 2.35 l 0.35 nf 4} ;# ebb_ring MN1..MN3: nfet_01v8 W 9.4 L 0.35 nf 4 (the pfets MP1..MP3,
                                   ;# pfet_01v8_lvt W 32 L 0.35 nf 8, are drawn at that size below)
set S(mim)    {w 3.0 l 3.0}        ;# ebb_bank C0 C1 C2: cap_mim_m3_1 3.0 x 3.0 um, MF 1, 2, 4
set MIMX [expr {[dict get $S(mim) w] + 3.06}]   ;# the kit's MIM column pitch (cap_draw: w + 1.86 + 1.2)
set S(decap) {w 10 l 2}           ;# ebb_decap: nfet_01v8 fingers of 10 um, L 2 um (90 of them)
# the decoupling's 90 fingers: rows (bottom up) of segments between tap bars
set DECS_ROWS {{9} {9} {9} {9} {9} {9}}   ;# beside the regulator: 54
set DECA_ROWS {{6 6} {6 6} {6 6}}       ;# beside the ring: 36
set SPINE 2.8                           ;# width of the VSS spine (met4) along the left edge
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
    global S MIMX
    set mw [dict get $S(mim) w] ; set ml [dict get $S(mim) l]
    set mdx $MIMX                       ;# the kit's MIM column pitch (w + 3.06 um)
    set mfw [expr {$mw + 1.86}]         ;# a MIM column's met3 width
    set PITCH [expr {2*$mdx - 0.02}]    ;# column pitch: one bank (two MIM columns at the kit's
                                        ;# pitch) and the 1.34 um from a MIM to an unrelated
                                        ;# plate (capm.11)
    set mdy [expr {$ml + 1.6}] ; set mfh [expr {$ml + 0.4}]   ;# the kit's MIM row pitch, a row's met3
    set yp  [expr {$Yd + 4.9}]      ;# pfet origin (diffusion from yp-2.18 to yp+1.82)
    set yn  [expr {$yp + 8.6}]      ;# nfet origin (diffusion from yn-0.845 to yn+1.155): the
                                    ;# three tracks at 2 um between the two rows' gate rows
    foreach {k v} $S(ring_n) { set N$k $v }
    set np  [expr {$Nl + 0.29}]     ;# nfet finger pitch
    set dN  [expr {$Nw - 2.0}]      ;# the nfets' fingers beyond 2 um: what lies over them moves up
    set ynt [expr {$yn + $dN}]
    set ysw [expr {$ynt + 3.8}]     ;# bank switches (diffusion ysw+-1.0), over the VSS strip
    set ybk [expr {$ysw + 5.6}]     ;# foot of the MIM banks, over the bit lines and NODE bars
    set xc3 [expr {$XR - 6.7}]      ;# stage 3's centre: bank 3 and the guard ring end at XR
    set xc1 [expr {$xc3 - 2*$PITCH}]
    set xd  [expr {$xc3 + 4.0}]     ;# dummy pair on P3
    set XG0 [expr {$xc1 - $mdx/2.0 - $mfw/2.0 - 0.04}]   ;# guard ring, outer x (under bank 1's left MIMs)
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

        # --- nfet MNk (S(ring_n): 4 fingers, L 0.35, pitch 0.64 um); gate contacts below (toward
        # the tracks), its diffusion's foot at yn-0.845 whatever its width. Even stripes source
        # (VSS), odd ones drain (Pk).
        place MN$k $xc [expr {$yn + $dN/2.0}] nfet_01v8 w $Nw l $Nl nf $Nnf guard 0 topc 0 botc 1 viadrn -50 viasrc +50
        for {set i 0} {$i <= $Nnf} {incr i} {
            set x [expr {$xc + ($i-$Nnf/2.0)*$np}]
            if {$i % 2 == 0} {
                cut via1 [expr {$x-0.13}] [expr {$ynt+0.32}] [expr {$x+0.13}] [expr {$ynt+1.08}]
            } else {
                cut via1 [expr {$x-0.13}] [expr {$yn-0.6}] [expr {$x+0.13}] [expr {$yn-0.1}]
            }
        }
        set ex [expr {$Nnf/2.0*$np + 0.13}]
        set gl [expr {($Nnf-1)/2.0*$np}]
        rect m2 [expr {$xc-$ex}] [expr {$ynt+0.26}] [expr {$xc+$ex}] [expr {$ynt+2.2}]
        rect m2 [expr {$xc-($Nnf/2-1)*$np-0.13}] [expr {$yn-0.66}] [expr {$xc+1.4}] [expr {$yn-0.04}]
        rect li [expr {$xc-$gl-0.165}] [expr {$yn-1.205}] [expr {$xc+$gl+0.165}] [expr {$yn-1.035}]
        rect m1 [expr {$xc-$gl-0.29}] [expr {$yn-1.27}] [expr {$xc+$gl+0.29}] [expr {$yn-1.005}]
        cut via1 [expr {$xc-1.33}] [expr {$yn-1.27}] [expr {$xc-1.07}] [expr {$yn-1.01}] h

        # --- the stage's two risers (met2): output x+1.0..1.4 from drain bar to drain bar,
        # gates x-1.4..-1.0 from gate row to gate row; each lands on its track by one via2
        rect m2 [expr {$xc+1.0}] [expr {$yp+0.54}] [expr {$xc+1.4}] [expr {$yn-0.04}]
        rect m2 [expr {$xc-1.4}] [expr {$yp+2.01}] [expr {$xc-1.0}] [expr {$yn-1.01}]
        cut via2 [expr {$xc+1.06}] [expr {$t($k)-0.14}] [expr {$xc+1.34}] [expr {$t($k)+0.14}] h
        cut via2 [expr {$xc-1.34}] [expr {$t($kin)-0.14}] [expr {$xc-1.06}] [expr {$t($kin)+0.14}] h

        # --- bank k: two MIM columns at the kit's pitch (MIMX): C2 (4 units) at the left; C1 (2)
        # and above it C0 (1) at the right, 1.14 um apart (capm.11). Bottom plates (met3) stand on
        # ybk over their switches; the top plates (NODE) are joined by met4 under the bank and
        # hang on track Pk by one met4 riser.
        set xa [expr {$xc - $mdx/2.0}]; set xb [expr {$xc + $mdx/2.0}]
        set c2y [expr {(3*$mdy + $mfh)/2.0}] ; set c1y [expr {($mdy + $mfh)/2.0}]
        set c0y [expr {$mdy + $mfh + 1.14 + $mfh/2.0}] ; set c0b [expr {$ybk + $c0y - $mfh/2.0}]
        foreach {bit cx cy ny nf sx} [list 2 $xa $c2y 4 4 $xa  1 $xb $c1y 2 2 [expr {$xb-1.0}] \
                                           0 $xb $c0y 1 1 [expr {$xb+1.2}]] {
            place C${bit}_$k $cx [expr {$ybk + $cy}] cap_mim_m3_1 w $mw l $ml nx 1 ny $ny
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
            rect m2 $xa1 [expr {$ynt+1.5}] $xa2 [expr {$ysw-0.19}]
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
                rect m2 [expr {$xr-0.2}] [expr {$ybk-1.66}] [expr {$xr+0.2}] [expr {$c0b+0.9}]
                cut via2 [expr {$xr-0.14}] [expr {$c0b+0.56}] [expr {$xr+0.14}] [expr {$c0b+0.84}] h
            }
        }
        # top plates: the columns' met4 straps down to the NODE bar; C0's pad down to C1's strap
        foreach cx [list $xa $xb] { rect m4 [expr {$cx-0.99}] [expr {$ybk-1.4}] [expr {$cx-0.47}] [expr {$ybk+0.5}] }
        rect m4 [expr {$xb-0.99}] [expr {$ybk+$c1y+$mdy-0.7}] [expr {$xb-0.47}] [expr {$c0b+0.8}]
        rect m4 [expr {$xa-0.99}] [expr {$ybk-1.4}] [expr {$xb-0.47}] [expr {$ybk-1.0}]
        rect m4 [expr {$xc+1.8}] [expr {$t($k)-0.17}] [expr {$xc+2.2}] [expr {$ybk-1.0}]
        cut via3 [expr {$xc+1.84}] [expr {$t($k)-0.16}] [expr {$xc+2.16}] [expr {$t($k)+0.16}] h
    }

    # --- the output buffer's input dummy on P3 (MDN nfet 2/0.15 on VSS, MDP pfet 1/0.15 on VC),
    # gates on track P3
    place MDN $xd $yn nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    foreach s {-1 1} { cut via1 [expr {$xd+$s*0.22-0.13}] [expr {$yn+0.5}] [expr {$xd+$s*0.22+0.13}] [expr {$yn+1.0}] }
    rect m2 [expr {$xd-0.35}] [expr {$yn+0.44}] [expr {$xd+0.35}] [expr {$ynt+2.2}]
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
    tap p $XG0 [expr {$ynt+1.6}] $XG1 [expr {$ynt+2.1}] 1
    rect m2 [expr {$XG0+0.3}] [expr {$ynt+1.5}] [expr {$XG1-0.3}] [expr {$ynt+2.2}]
    set YG0 [expr {$Yd+0.3}]; set YG1 [expr {$ysw+4.35}]
    tap p $XG0 $YG0 $XG1 [expr {$YG0+0.5}]
    tap p $XG0 [expr {$YG1-0.5}] $XG1 $YG1
    tap p $XG0 $YG0 [expr {$XG0+0.5}] $YG1
    tap p [expr {$XG1-0.5}] $YG0 $XG1 $YG1

    # --- VSS bar (met3) over the nfets' source plates and the VSS strip, via2 onto each stage's
    # source plate and MDN's; at the left end, via3 onto the ground bus (met4) that leaves the ring
    rect m3 [expr {$XG0+0.3}] [expr {$ynt+0.45}] [expr {$XG1-0.3}] [expr {$ynt+2.2}]
    foreach k {1 2 3} {
        set xc [expr {$xc1 + ($k-1)*$PITCH}]
        cut via2 [expr {$xc-1.1}] [expr {$ynt+0.6}] [expr {$xc+1.1}] [expr {$ynt+2.05}] h
    }
    cut via2 [expr {$xd-0.2}] [expr {$ynt+0.6}] [expr {$xd+0.2}] [expr {$ynt+2.05}] h
    rect m4 [expr {$XG0+0.3}] [expr {$ynt+0.45}] [expr {$XG0+3.2}] [expr {$ynt+2.2}]
    cut via3 [expr {$XG0+0.5}] [expr {$ynt+0.6}] [expr {$XG0+3.0}] [expr {$ynt+2.05}] h

    # --- VC strap (met3 and met4) along the ring's foot, over the n-tap strip and the pfet sources
    rect m3 [expr {$xn0}] [expr {$Yd-1.0}] [expr {$xn1}] [expr {$yp-1.2}]
    cut via3 [expr {$xn0+0.3}] [expr {$Yd-0.7}] [expr {$xn1-0.3}] [expr {$yp-1.5}] h
    # what the block's wiring needs: the guard ring's corner, the n-well's right end, the tracks
    # and the bit lines
    return [list $XG0 $YG0 $xn1 $t(1) $t(2) $t(3) $bl(0) $bl(1) $bl(2) [expr {$ynt-0.2}] [expr {$ynt+2.8}]]
}

# ---------------------------------------------------------------- the block
# The regulator and the decoupling (procs vco_reg::draw and vco_dec::draw, each drawing its cell
# with its origin at its lower left corner and returning {width height}).
# ================================================================ the regulator and the decoupling
# ebb_vco_reg (the regulator ebb_vreg) and ebb_vco_decs, ebb_vco_deca (the decoupling ebb_decap), sub-cells
# drawn before the top cell (after the set-up above: tech sky130A, snap internal). Each draw proc creates and
# fills its cell and returns its size in um (and the regulator its port heights); origin at the
# lower left corner (0,0).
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
        set nt [expr {$nf + ($dum eq "" ? 0 : ($dum eq "b" ? 2 : 1))}]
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
        set c0 [expr {$x + 0.145 + ($dum eq "l" || $dum eq "b" ? $p : 0)}]
        set dc [expr {$dum eq "l" ? $x + 0.145 : $c0 + ($nf + 1) * $p}]
        set dg [expr {$dum eq "l" ? $c0 - $p / 2.0 : $c0 + $nf * $p + $p / 2.0}]
        return [dict create x0 $x x1 [expr {$x + $nt * $p + 0.29}] yb $y yt $yt \
            c0 $c0 p $p nf $nf dc $dc dg $dg ext $ext \
            dcl [expr {$x + 0.145}] dgl [expr {$c0 - $p / 2.0}] \
            dcr [expr {$c0 + ($nf + 1) * $p}] dgr [expr {$c0 + $nf * $p + $p / 2.0}] \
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
# ebb_vco_reg: the regulator (ebb_vreg), its size from the device counts at the script's top.
# Rows of the kit's generator cells, each row one diffusion whose stripes are shared by the
# devices in it: sources (VDD or VSS) on the outer stripes and every second one, so that
# a row holds devices of one source net side by side, each device an even number of fingers; a
# dummy finger at each end of every row (the generator drawing one finger more at each end), its
# gate tied to its outer stripe, which is on the row's source rail: a dummy is all VDD or all
# VSS, a shorted device, and the row's end fingers see the same neighbours as the inner ones.
# The pair's rows are the exception: M1's source (s1) and M2's (s2) are apart, so no stripe may
# be shared between them; each of the two rows is three diffusions 0.5 um apart, one device each
# with a dummy finger at both of its ends, the dummy all s1 or all s2. Bottom to top:
#   y 0..3     VSS rail (the guard ring's bottom side; met1 to met4, the met4 on to the spine)
#   NE         MB1 (VINT), gates up; sources down to the rail
#   ND         M7 M6 M7 (d3; M7 2 | M6 4 | M7 2 fingers of 8 um), gates down; sources up to a p+
#              tap rail shared with NC (1.0 um of met1 and of met2; the guard ring's sides 2.5 um
#              wide below it); RS1 and RS2 beside it at its right (ND is 23.2 um wide, 1 um left
#              of the centre)
#   NC         MT MB4 MT (nb2: MT's units either side of half of the diode's fingers), gates up
#   NC2        the same, gates facing NC's: one nb2 strap between them; sources up to a p+ strip
#   NB         M2 | M1 | M2 (pair, gates down) } three diffusions a row; sources and drains on met2
#   NA         M1 | M2 | M1 (pair, gates up)   } strips (d1 d2 s1 s2): common-centroid over two rows
#   (p+ tap strip, then the n-well on VDD with its n-tap ring)
#   PA         MFF MB2 MB3 MB2 MFF (nb1), gates down; sources up to an n-tap rail shared with PB
#   PB, PC     the same mix, gates facing: one nb1 strap between them
#   PD         MO M3 MO (d1) and M5 M4 M5 (d2), fingers MO 8 | M3 10 | MO 12 | M5 2 | M4 10 |
#              M5 8, gates up; sources down to an n-tap rail with PC
#   PE         the rest of MO and M5 (MO 20 | M5 30), PD's x extent, gates down into PD's gate
#              band (MO's strap joins PD's MO/M3 strap, M5's its M5/M4 strap); sources up to the
#              n-tap ring's top side. With PD, MO's centroid in x lies on M3's and M5's on M4's
#              (the split from proc pdsplit, in fingers)
#   top        VC pad (met3) along the top edge, fed by MO's drains
# RS1 and RS2 (res_high_po_1p41, W 1.41 um, L 2.66 um): the kit's generator, turned a quarter (the
# resistor along x), one over the other 2.01 um apart, the same orientation and the same wiring;
# their left ends go to s1 and s2, their right ends to one tail bar. They sit beside ND rather
# than between the pair's rows: there the 6.8 um of each resistor would have added 7 um to the
# cell's height; s1 and s2 come down to them on two risers (about 25 um of met3 each).
# d3 (M5's drains in PD and PE, M6's) on one riser from PE down to ND.
# Each row's drains of one net share a met2 strip across the row (one height a net); each gate
# net has a met1 strap over its devices' contacts and a met2 line in the gate band. The nets
# cross rows on ten met3 risers side by side at the middle of the block (s1 VINT nb1 nb2 tail VC
# d3 d1 d2 s2), each strip and line running to its riser.
namespace eval vco_reg {
    namespace import ::lr::*
    variable XR ; array set XR {}
    # drain columns (odd stripes) of the fingers f0 .. f0+n-1 of a row
    proc dcols {D f0 n} {
        set out {}
        for {set j [expr {$f0 + 1}]} {$j < $f0 + $n} {incr j 2} {
            lappend out [expr {[dict get $D c0] + $j * [dict get $D p]}]
        }
        return $out
    }
    # gate centre of finger f
    proc gx {D f} { expr {[dict get $D c0] + ($f + 0.5) * [dict get $D p]} }
    # a row: one generator device of all its segments' fingers (segs: tag fingers ...), dummies
    # at both ends; returns the device's dict with segs {tag f0 n ...}
    proc mrow {C name model w l x y gates segs {dum b}} {
        set n 0 ; set sg {}
        foreach {t k} $segs { lappend sg $t $n $k ; incr n $k }
        set D [dev $C $name $model $w $l $n $x $y $gates $dum]
        dict set D segs $sg
        dict set D dum $dum
        return $D
    }
    # a row of separate devices, one diffusion each with a dummy finger at both ends (segs: tag
    # fingers ...), gap um between two diffusions, from x (the first diffusion's left edge);
    # returns {tag dict tag dict ...}, each dict as mrow's with segs {tag 0 fingers}
    proc prow {C name model w l x y gates segs gap} {
        set out {} ; set i 0
        foreach {t k} $segs {
            set D [dev $C ${name}_$i $model $w $l $k $x $y $gates b]
            dict set D segs [list $t 0 $k]
            dict set D dum b
            lappend out $t $D
            set x [expr {[dict get $D x1] + $gap}]
            incr i
        }
        return $out
    }
    # met2 strip for net at y0..y1 over the devices of a prow row tagged t, to the net's riser:
    # via1 onto their drains (kind o) or their sources and dummies' outer columns (kind e)
    proc pstrip {R net t kind y0 y1} {
        variable XR
        set cs {}
        foreach {tt D} $R {
            if {$tt ne $t} continue
            lappend cs {*}[cols $D $kind]
            if {$kind eq "e"} { lappend cs [dict get $D dcl] [dict get $D dcr] }
        }
        set cs [lsort -real $cs]
        lassign $XR($net) rx0 rx1
        set a [expr {min([lindex $cs 0] - 0.19, $rx0 - 0.1)}]
        set b [expr {max([lindex $cs end] + 0.19, $rx1 + 0.1)}]
        r m2 $a $y0 $b $y1
        foreach c $cs {
            r m1 [expr {$c - 0.13}] [expr {$y0 - 0.03}] [expr {$c + 0.13}] [expr {$y1 + 0.03}]
            r via1 [expr {$c - 0.13}] $y0 [expr {$c + 0.13}] $y1
        }
        rvia $net $y0 $y1
    }
    # x extent of a row (its diffusion, dummies included) for a count of fingers, centred on xc
    proc rowx {xc nfing l} { expr {$xc - (($nfing + 2) * ($l + 0.29) + 0.29) / 2.0} }
    # the drain columns of every segment tagged t
    proc tagcols {D t} {
        set out {}
        foreach {tt f0 n} [dict get $D segs] { if {$tt eq $t} { lappend out {*}[dcols $D $f0 $n] } }
        return $out
    }
    # met2 strip for net's drains (segments in tags) at y0..y1, to the net's riser; via1 on them
    proc dstrip {D net tags y0 y1} {
        variable XR
        set cs {}
        foreach t $tags { lappend cs {*}[tagcols $D $t] }
        set cs [lsort -real $cs]
        lassign $XR($net) rx0 rx1
        set a [expr {min([lindex $cs 0] - 0.19, $rx0 - 0.1)}]
        set b [expr {max([lindex $cs end] + 0.19, $rx1 + 0.1)}]
        r m2 $a $y0 $b $y1
        foreach c $cs {
            r m1 [expr {$c - 0.13}] [expr {$y0 - 0.03}] [expr {$c + 0.13}] [expr {$y1 + 0.03}]
            r via1 [expr {$c - 0.13}] $y0 [expr {$c + 0.13}] $y1
        }
        rvia $net $y0 $y1
    }
    # via2 from a met2 strip or line at y0..y1 onto net's riser
    proc rvia {net y0 y1} {
        variable XR
        lassign $XR($net) rx0 rx1
        via via2 [expr {$rx0 + 0.05}] [expr {$y0 + 0.06}] [expr {$rx1 - 0.05}] [expr {$y1 - 0.06}]
    }
    # met1 strap over the gate contacts of the fingers of segments tagged t (contiguous), y0..y1;
    # returns its x extent
    proc gstrapt {D tags y0 y1} {
        set lo 1e9 ; set hi -1e9
        foreach {tt f0 n} [dict get $D segs] {
            if {$tt in $tags} {
                set lo [expr {min($lo, [gx $D $f0])}] ; set hi [expr {max($hi, [gx $D [expr {$f0+$n-1}]])}]
            }
        }
        r m1 [expr {$lo - 0.1}] $y0 [expr {$hi + 0.1}] $y1
        return [list [expr {$lo - 0.1}] [expr {$hi + 0.1}]]
    }
    # a gate net's met2 line at y0..y1 over strap extents (a list of {x0 x1}), via1 onto each,
    # on to the net's riser
    proc gline {net straps y0 y1} {
        variable XR
        lassign $XR($net) rx0 rx1
        set a [expr {$rx0 - 0.1}] ; set b [expr {$rx1 + 0.1}]
        foreach s $straps {
            lassign $s x0 x1
            set a [expr {min($a, $x0)}] ; set b [expr {max($b, $x1)}]
            r via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.03}] [expr {$x1 - 0.1}] [expr {$y1 - 0.03}]
        }
        r m2 $a $y0 $b $y1
        rvia $net $y0 $y1
    }
    # the row's sources (even stripes) and both dummies' outer columns to a rail at y; the
    # dummies' gates tied to their outer columns (pads on the side given by gates)
    proc srcs {D y} {
        colext $D e $y
        set up [expr {$y > [dict get $D yt]}]
        if {[dict get $D dum] eq ""} return
        foreach s {l r} {
            set dc [dict get $D dc$s] ; set dg [dict get $D dg$s]
            if {$up} { r m1 [expr {$dc-0.115}] [dict get $D yt] [expr {$dc+0.115}] $y } \
            else     { r m1 [expr {$dc-0.115}] $y [expr {$dc+0.115}] [dict get $D yb] }
        }
    }
    proc dtie {D side} {
        if {[dict get $D dum] eq ""} return
        foreach s {l r} {
            set dc [dict get $D dc$s] ; set dg [dict get $D dg$s]
            lassign [expr {$s eq "l" ? [list [expr {$dc - 0.115}] [expr {$dg + 0.1}]] \
                                     : [list [expr {$dg - 0.1}] [expr {$dc + 0.115}]]}] xa xb
            if {$side eq "top"} {
                r m1 $xa [dict get $D gy0] $xb [dict get $D gy1]
                r m1 [expr {$dc - 0.115}] [expr {[dict get $D yt] - 0.1}] [expr {$dc + 0.115}] [dict get $D gy0]
            } else {
                r m1 $xa [dict get $D by0] $xb [dict get $D by1]
                r m1 [expr {$dc - 0.115}] [dict get $D by1] [expr {$dc + 0.115}] [expr {[dict get $D yb] + 0.1}]
            }
        }
    }
    # one dummy tie across a shared gate band: D1's pads on top, D2's below (the same x)
    proc dtie2 {D1 D2} {
        foreach s {l r} {
            set dc [dict get $D1 dc$s] ; set dg [dict get $D1 dg$s]
            lassign [expr {$s eq "l" ? [list [expr {$dc - 0.115}] [expr {$dg + 0.1}]] \
                                     : [list [expr {$dg - 0.1}] [expr {$dc + 0.115}]]}] xa xb
            r m1 $xa [dict get $D1 gy0] $xb [dict get $D2 by1]
            r m1 [expr {$dc - 0.115}] [expr {[dict get $D1 yt] - 0.1}] [expr {$dc + 0.115}] [dict get $D1 gy0]
            r m1 [expr {$dc - 0.115}] [dict get $D2 by1] [expr {$dc + 0.115}] [expr {[dict get $D2 yb] + 0.1}]
        }
    }
    # a tap strip (psd or nsd) x0..x1 at y0..y1 with its contacts, li, met1 (and met2 for VDD)
    proc tstrip {tap x0 y0 x1 y1 {m2 0}} {
        set ct [dict get {psd psc nsd nsc} $tap]
        set ym [expr {($y0 + $y1) / 2.0}]
        r $tap $x0 $y0 $x1 $y1
        r li [expr {$x0+0.04}] [expr {$ym-0.165}] [expr {$x1-0.04}] [expr {$ym+0.165}]
        r $ct [expr {$x0+0.12}] [expr {$ym-0.085}] [expr {$x1-0.12}] [expr {$ym+0.085}]
        r mcon [expr {$x0+0.12}] [expr {$ym-0.085}] [expr {$x1-0.12}] [expr {$ym+0.085}]
        r m1 $x0 [expr {$ym-0.25}] $x1 [expr {$ym+0.25}]
        if {$m2} {
            r m2 $x0 [expr {$ym-0.25}] $x1 [expr {$ym+0.25}]
            r via1 [expr {$x0+0.3}] [expr {$ym-0.13}] [expr {$x1-0.3}] [expr {$ym+0.13}]
        }
    }
    # spread n units over k rows (sizes given), device by device: returns per row a dict tag -> units
    proc spread {sizes devs} {
        set k [llength $sizes]
        set rows {} ; foreach s $sizes { lappend rows [dict create] }
        set left $sizes
        foreach {t n} $devs {
            if {$t eq "MFF"} continue
            for {set i 0} {$i < $k} {incr i} {
                set m [expr {($n * ($i + 1)) / $k - ($n * $i) / $k}]
                lset rows $i [dict replace [lindex $rows $i] $t $m]
                lset left $i [expr {[lindex $left $i] - $m}]
            }
        }
        for {set i 0} {$i < $k} {incr i} { lset rows $i [dict replace [lindex $rows $i] MFF [lindex $left $i]] }
        return $rows
    }

    # PD's and PE's split of MO's (fmo) and M5's (fm5) fingers: PD MO a | M3 | MO b | M5 c | M4 |
    # M5 d and PE MO e | M5 f under PE's x extent being PD's (a + b + c + d = (fmo + fm5) / 2 - f05);
    # each part even and at least 2; the split with the least worse centroid error (in fingers) of
    # MO against M3 and of M5 against M4. Returns {a b c d e f}.
    proc pdsplit {f05 fmo fm5} {
        set x [expr {($fmo + $fm5) / 2 - $f05}]
        if {$x % 2 || $x < 8} { error "ebb_vco_reg: no PD/PE split of MO $fmo and M5 $fm5 fingers" }
        set best {} ; set be 1e9
        for {set a 2} {$a <= $x - 6} {incr a 2} {
            for {set b 2} {$a + $b <= $x - 4} {incr b 2} {
                for {set c 2} {$a + $b + $c <= $x - 2} {incr c 2} {
                    set d [expr {$x - $a - $b - $c}]
                    set e [expr {$fmo - $a - $b}] ; set f [expr {$fm5 - $c - $d}]
                    if {$e < 2 || $f < 2} continue
                    set m3 [expr {$a + $f05 / 2.0}]
                    set mo [expr {($a * $a / 2.0 + $b * ($a + $f05 + $b / 2.0) + $e * $e / 2.0) / $fmo}]
                    set c5 [expr {$a + $b + $f05}]
                    set m4 [expr {$c5 + $c + $f05 / 2.0}]
                    set m5 [expr {($c * ($c5 + $c / 2.0) + $d * ($c5 + $c + $f05 + $d / 2.0) \
                                  + $f * ($e + ($f / 2.0))) / $fm5}]
                    set er [expr {max(abs($mo - $m3), abs($m5 - $m4)) + 0.001 * abs($a - $b)}]
                    if {$er < $be} { set be $er ; set best [list $a $b $c $d $e $f] }
                }
            }
        }
        if {$best eq ""} { error "ebb_vco_reg: no PD/PE split of MO $fmo and M5 $fm5 fingers" }
        return $best
    }

    proc draw {} {
        variable XR
        global S
        set u [units]
        units microns
        cellname create ebb_vco_reg
        load ebb_vco_reg
        set C ebb_vco_reg
        set pf sky130_fd_pr__pfet_01v8_lvt ; set nf sky130_fd_pr__nfet_01v8
        foreach k {pl1 pl05 pair nl2 nl1 mb1} { foreach q {w l} { set $k$q [dict get $S($k) $q] } }
        # units of 2 fingers: the L = 1 um group in rows PA, PB, PC (PB and PC of one width)
        set U [expr {$S(n_mb2) + $S(n_mff) + $S(n_mb3)}]
        set ub [expr {($U + 2) / 3}] ; set ua [expr {$U - 2 * $ub}]
        set lrows [spread [list $ua $ub $ub] [list MB2 $S(n_mb2) MB3 $S(n_mb3) MFF $S(n_mff)]]
        # PD: MO M3 MO | M5 M4 M5 in fingers (M3 M4: pl05 nf each; MO n_mo and M5 n_m5 of them),
        # PE over it: MO | M5, the rest of MO's and M5's fingers; the two rows of one length. The
        # split (each part an even number of fingers, at least 2) puts MO's centroid in x on M3's
        # and M5's on M4's as near as the fingers allow: pdsplit below picks it.
        set f05 [dict get $S(pl05) nf] ; set fmo [expr {$S(n_mo) * $f05}] ; set fm5 [expr {$S(n_m5) * $f05}]
        lassign [pdsplit $f05 $fmo $fm5] mo1 mo2 m5a m5b pemo pem5
        set pdsegs [list MO $mo1 M3 $f05 MO $mo2 M5 $m5a M4 $f05 M5 $m5b]
        set pdn [expr {$mo1 + $mo2 + $m5a + $m5b + 2 * $f05}]
        # NA, NB: the pair, each device's fingers in four quarters; each row three diffusions
        # (M1's source s1 and M2's s2 are apart: no stripe is shared between M1 and M2), each with
        # its own dummy finger at both ends
        set pq [expr {[dict get $S(pair) nf] / 4}]
        set PG 0.5                                      ;# between two diffusions of a row
        set pairx [expr {(4 * $pq + 6) * ($pairl + 0.29) + 3 * 0.29 + 2 * $PG}]
        # NC, NC2: in each, MT's units either side of half of MB4's fingers
        set ft [expr {2 * $S(n_mt)}] ; set mta [expr {2 * (($ft / 2 + 1) / 2)}] ; set mtb [expr {$ft - $mta}]
        # RS1, RS2: beside ND (its row is narrow), one over the other, the same orientation
        set rsw [dict get $S(rs) w] ; set rsl [dict get $S(rs) l]
        # ND: M7 M6 M7 (one finger a unit)
        set m7a [expr {2 * (($S(n_m7) / 2 + 1) / 2)}] ; set m7b [expr {$S(n_m7) - $m7a}]
        # widths: the widest row sets the cell (P rows 2.86 um in from each side, N rows 1.5)
        set wp [expr {max(($pdn + 2) * ($pl05l + 0.29), (2 * $ub + 2) * ($pl1l + 0.29)) + 0.29}]
        set wn [expr {max($pairx - 0.29, ($ft + 4) * ($nl2l + 0.29), \
                          ($S(n_m6) + $S(n_m7) + 2) * ($nl1l + 0.29), [dict get $S(mb1) nf] * ($mb1l + 0.29)) + 0.29}]
        set W [expr {max($wp + 5.84, $wn + 3.0)}]
        set xc [expr {$W / 2.0}]
        # the risers (met3): x extents, VC wider (it carries MFF's, MO's and M7's current); s1 and
        # s2 (the pair's sources to RS1 and RS2) at both ends
        set k 0
        foreach {net wd} {s1 0.8 VINT 0.4 nb1 1.2 nb2 0.4 tail 0.8 VC 1.6 d3 0.8 d1 1.2 d2 1.2 s2 0.8} {
            set x [expr {$xc - 3.6 + $k}]
            set XR($net) [list $x [expr {$x + $wd}]]
            set k [expr {$k + $wd + 0.4}]
        }
        # rows in y
        set yNE 3.6
        set yND [expr {$yNE + $mb1w + 2.0}]
        set yT1 [expr {$yND + $nl1w + 0.45}]            ;# p+ tap rail ND / NC
        set yNC [expr {$yT1 + 0.95}]
        set yNC2 [expr {$yNC + $nl2w + 1.9}]            ;# NC2, gates facing NC's
        set yT2 [expr {$yNC2 + $nl2w + 0.45}]           ;# p+ tap strip NC2 / NB
        set yNB [expr {$yT2 + 2.1}]
        set yNA [expr {$yNB + $pairw + 1.0}]            ;# NA: sources and drains facing NB's (met2 strips)
        set yT3 [expr {$yNA + $pairw + 1.65}]           ;# p+ tap strip over NA
        set yNW [expr {$yT3 + 1.7}]                     ;# n-well's lower edge
        set rb  [expr {$yNW + 0.2}]                     ;# n-tap ring's lower edge
        set yPA [expr {$rb + 1.9}]
        set yR1 [expr {$yPA + $pl1w + 0.45}]            ;# n-tap rail PA / PB
        set yPB [expr {$yR1 + 0.95}]
        set yPC [expr {$yPB + $pl1w + 1.9}]
        set yR2 [expr {$yPC + $pl1w + 0.45}]            ;# n-tap rail PC / PD
        set yPD [expr {$yR2 + 1.45}]                    ;# (the rail 1.0 um: PD's sources carry half of MO)
        set yPE [expr {$yPD + $pl05w + 2.0}]            ;# PE, gates facing PD's
        set rt  [expr {$yPE + $pl05w + 1.15}]           ;# n-tap ring's upper edge (PE's VDD rail)
        set H   [expr {$rt + 1.4}]

        # --- rings, wells, rails -------------------------------------------------------------
        ring psd 0.2 0.2 [expr {$W-0.2}] [expr {$H-0.2}]
        r m1 0 0 0.8 $H ; r m1 [expr {$W-0.8}] 0 $W $H ; r m1 0 [expr {$H-0.8}] $W $H
        # the guard ring's sides 1.3 um wide on met1 up to the n-well: the p+ rails' current (M7's
        # among it) goes down them to the VSS rail
        r m1 0 0 1.3 $yNW ; r m1 [expr {$W-1.3}] 0 $W $yNW
        # VSS rail: met1 to met4 along the foot (the met4 runs on to the block's spine)
        r m1 0 0 $W 3.0 ; r m2 0 0.2 $W 2.8 ; r m3 0 0.2 $W 2.8 ; r m4 0 0 $W 3.0
        r via1 0.3 0.4 [expr {$W-0.3}] 2.6 ; r via2 0.3 0.4 [expr {$W-0.3}] 2.6 ; r via3 0.3 0.4 [expr {$W-0.3}] 2.6
        label VSS c m4
        r nwell 1.65 $yNW [expr {$W-1.77}] [expr {$rt+0.2}]
        ring nsd 1.85 $rb [expr {$W-1.97}] $rt
        # the n-tap ring's top and bottom sides widened on met1 and met2 (VDD rails of PA and PE)
        foreach {a b} [list [expr {$rb-0.15}] [expr {$rb+0.7}] [expr {$rt-0.7}] [expr {$rt+0.15}]] {
            r m1 1.85 $a [expr {$W-1.97}] $b ; r m2 1.85 $a [expr {$W-1.97}] $b
            r via1 2.3 [expr {$a+0.15}] [expr {$W-2.4}] [expr {$b-0.15}]
        }
        # VDD down both sides of the n-tap ring on met2 and met3 (the right one the block's VDD port)
        foreach {x0 x1} [list 0.9 2.26 [expr {$W-2.4}] [expr {$W-0.9}]] {
            r m2 $x0 [expr {$rb-0.15}] $x1 [expr {$rt+0.15}] ; r m3 $x0 [expr {$rb-0.15}] $x1 [expr {$rt-0.7}]
            r via2 [expr {$x0+0.1}] [expr {$rb+0.3}] [expr {$x1-0.1}] [expr {$rt-0.9}]
        }
        r via1 1.91 [expr {$rb+0.3}] 2.2 [expr {$rt-0.4}]
        r via1 [expr {$W-2.34}] [expr {$rb+0.3}] [expr {$W-2.03}] [expr {$rt-0.4}]
        # the p+ tap strips (VSS, to the guard ring's sides) and n-tap rails (VDD, to the ring's)
        # (yT1 on met2 too: ND's and NC's sources, M7's current among them, reach the guard ring's
        # sides along it)
        tstrip psd 0.2 $yT1 [expr {$W-0.2}] [expr {$yT1+0.5}] 1
        r m1 0.2 [expr {$yT1-0.25}] [expr {$W-0.2}] [expr {$yT1+0.75}] ; r m2 0.2 [expr {$yT1-0.25}] [expr {$W-0.2}] [expr {$yT1+0.75}]
        r via1 0.5 [expr {$yT1-0.15}] [expr {$W-0.5}] [expr {$yT1+0.65}]
        # (and the guard ring's sides 2.5 um wide from the VSS rail up to it: ND's and NC's sources)
        r m1 0 0 2.5 [expr {$yT1+0.75}] ; r m1 [expr {$W-2.5}] 0 $W [expr {$yT1+0.75}]
        foreach y [list $yT2 $yT3] { tstrip psd 0.2 $y [expr {$W-0.2}] [expr {$y+0.5}] }
        foreach y [list $yR1 $yR2] { tstrip nsd 1.85 $y [expr {$W-1.97}] [expr {$y+0.5}] 1 }
        r m1 1.85 $yR2 [expr {$W-1.97}] [expr {$yR2+1.0}] ; r m2 1.85 $yR2 [expr {$W-1.97}] [expr {$yR2+1.0}]
        r via1 2.3 [expr {$yR2+0.55}] [expr {$W-2.4}] [expr {$yR2+0.85}]
        # the risers (met3), each over the rows its net joins
        set ytop [expr {$yPD + $pl05w}]
        foreach {net y0 y1} [list VINT [expr {$yNE+$mb1w}] [expr {$yNA+$pairw+1.0}] \
                                  nb1 $yNE [expr {$yPC+$pl1w}] nb2 $yNC [expr {$yPC+$pl1w}] \
                                  VC $yND $H d3 [expr {$yND-1.0}] [expr {$yPE+$pl05w/2.0}] \
                                  d1 $yNB [expr {$ytop+1.35}] d2 $yNB [expr {$ytop+1.35}] \
                                  s1 [expr {$yND+3.8}] [expr {$yNA+$pairw}] s2 [expr {$yND+3.8}] [expr {$yNA+$pairw}]] {
            lassign $XR($net) x0 x1
            r m3 $x0 $y0 $x1 $y1
        }

        # --- NE: MB1 (no dummies: its fingers are 6 um long and match no other device, and two
        # more of them would make this row 3 um wider than the widest other row) ---------------
        set n1 [dict get $S(mb1) nf]
        set D [mrow $C XNE $nf $mb1w $mb1l [rowx $xc [expr {$n1-2}] $mb1l] $yNE top [list MB1 $n1] ""]
        srcs $D 2.9 ; dtie $D top
        set ym [expr {$yNE + $mb1w / 2.0}]
        dstrip $D nb1 MB1 [expr {$ym-0.65}] [expr {$ym+0.65}]   ;# 1.3 um: MB1's current on three drain stripes
        set g0 [dict get $D gy0]
        set s1 [gstrapt $D MB1 $g0 [expr {$g0+0.6}]]
        gline VINT [list $s1] [expr {$g0+0.1}] [expr {$g0+0.5}]
        # VINT leaves at the block's right edge on this line
        r m2 [lindex $XR(VINT) 0] [expr {$g0+0.1}] $W [expr {$g0+0.5}]
        set vint [list [expr {$g0+0.1}] [expr {$g0+0.5}]]
        set gNE [dict get $D gy1]

        # --- ND: M7 M6 M7 ---------------------------------------------------------------------
        # (1 um left of the centre: RS1 and RS2 at its right)
        set D [mrow $C XND $nf $nl1w $nl1l [expr {[rowx $xc [expr {$S(n_m6)+$S(n_m7)}] $nl1l] - 1.0}] $yND bot \
                  [list M7 $m7a M6 $S(n_m6) M7 $m7b]]
        srcs $D [expr {$yT1+0.25}] ; dtie $D bot
        # the source columns 1.0 um wide on met1 up to the rail: an inner one takes two fingers'
        # current (0.41 mA at ff 125 C, vcox's top), 1.8 mA/um on the generator's 0.23 um
        foreach c [cols $D e] { r m1 [expr {$c-0.5}] [dict get $D yb] [expr {$c+0.5}] [expr {$yT1+0.25}] }
        set ym [expr {$yND + $nl1w / 2.0}]
        # strips 2.5 um high: M5's current into M6's two drain stripes and M7's out of VC on its
        # two, each stripe's via1 a column of cuts the strip's height
        dstrip $D d3 M6 [expr {$ym-2.65}] [expr {$ym-0.15}]
        dstrip $D VC M7 [expr {$ym+0.15}] [expr {$ym+2.65}]
        set b1 [dict get $D by1]
        set s1 [gstrapt $D {M7 M6} [expr {$b1-0.6}] $b1]
        gline d3 [list $s1] [expr {$b1-0.5}] [expr {$b1-0.1}]

        # --- RS1 (s1 - tail) and RS2 (s2 - tail), beside ND at its right: the kit's generator (W 1.41,
        # L 2.66 um), turned a quarter (the resistor along x), one over the other 2.01 um apart, the
        # same orientation and the same wiring. Each end: via1 to via3 stacked over its met1 end
        # (1.9 x 1.0 um of each cut layer); the left ends on met4 lines to the s1 and s2 risers, the
        # right ends on one met4 bar and a line over RS2 to the tail riser, each line landing on its
        # riser by via3 (met4 is free over the regulator's rows).
        set xrs [expr {$xc + 15.8}]
        set yr1 [expr {$gNE + 1.305}] ; set yr2 [expr {$yr1 + 2.01}]
        foreach n {RS1 RS2} yr [list $yr1 $yr2] {
            set g [gen sky130_fd_pr__res_high_po_1p41 w $rsw l $rsl guard 0]
            box values 0 0 0 0
            getcell $g 90 child 0 0 parent [g $xrs]um [g $yr]um
            identify $n
            select clear
            foreach x0 [list [expr {$xrs - 3.28}] [expr {$xrs + 1.375}]] {
                foreach v {via1 via2 via3} { via $v $x0 [expr {$yr - 0.5}] [expr {$x0 + 1.905}] [expr {$yr + 0.5}] }
            }
        }
        set pl1 [expr {$xrs - 1.275}]
        # (each line's landing runs along its riser, so that it holds 4 to 7 via3 cuts: s1's up from
        # its line, s2's down to 0.3 um over s1's line, the tail's up from its line)
        foreach net {s1 s2} yr [list $yr1 $yr2] a [list [expr {$yr1 - 0.5}] [expr {$yr1 + 0.92}]] \
                b [list [expr {$yr1 + 2.5}] [expr {$yr2 + 0.5}]] {
            lassign $XR($net) rx0 rx1
            r m4 [expr {$rx0 - 0.1}] [expr {$yr - 0.56}] $pl1 [expr {$yr + 0.56}]
            via via3 [expr {$rx0 + 0.05}] $a [expr {$rx1 - 0.05}] $b
            r m3 $rx0 [expr {min($a, $yr - 0.5) - 0.06}] $rx1 [expr {$yND + 3.8}]
        }
        lassign $XR(tail) rx0 rx1
        r m2 [expr {$xrs + 1.275}] [expr {$yr1 - 0.56}] [expr {$xrs + 3.38}] [expr {$yr2 + 0.56}]
        r m4 [expr {$xrs + 1.275}] [expr {$yr1 - 0.56}] [expr {$xrs + 3.38}] [expr {$yr2 + 1.7}]
        r m4 [expr {$rx0 - 0.1}] [expr {$yr2 + 0.9}] [expr {$xrs + 3.38}] [expr {$yr2 + 1.7}]
        via via3 [expr {$rx0 + 0.05}] [expr {$yr2 + 0.96}] [expr {$rx1 - 0.05}] [expr {$yr2 + 3.9}]
        r m3 $rx0 [expr {$yr2 + 0.9}] $rx1 [expr {$yNC2 + $nl2w}]

        # --- NC, NC2: MT MB4 MT each (half of MB4 in each), gates facing: one nb2 strap ----------
        set nx [rowx $xc [expr {$ft+2}] $nl2l]
        set segs [list MT $mta MB4 2 MT $mtb]
        set C1 [mrow $C XNC $nf $nl2w $nl2l $nx $yNC top $segs]
        set C2 [mrow $C XNC2 $nf $nl2w $nl2l $nx $yNC2 bot $segs]
        srcs $C1 [expr {$yT1+0.25}] ; srcs $C2 [expr {$yT2+0.25}]
        foreach D [list $C1 $C2] y0 [list $yNC $yNC2] {
            set ym [expr {$y0 + $nl2w / 2.0}]
            dstrip $D tail MT [expr {$ym-0.65}] [expr {$ym-0.15}]
            dstrip $D nb2 MB4 [expr {$ym+0.15}] [expr {$ym+0.65}]
        }
        set s1 [gstrapt $C1 {MT MB4} [dict get $C1 gy0] [dict get $C2 by1]]
        set gm [expr {([dict get $C1 gy1] + [dict get $C2 by0]) / 2.0}]
        gline nb2 [list $s1] [expr {$gm-0.25}] [expr {$gm+0.25}]
        dtie2 $C1 $C2

        # --- NB (gates down) and NA (gates up): the pair, three diffusions a row; RS1 and RS2 between
        set xp [expr {$xc - $pairx / 2.0}]
        set DB [prow $C XNB $nf $pairw $pairl $xp $yNB bot [list M2 $pq M1 [expr {2*$pq}] M2 $pq] $PG]
        set DA [prow $C XNA $nf $pairw $pairl $xp $yNA top [list M1 $pq M2 [expr {2*$pq}] M1 $pq] $PG]
        foreach {t D} $DB { dtie $D bot }
        foreach {t D} $DA { dtie $D top }
        # in each row: d1 and d2 (drains), s1 and s2 (sources and the dummies' outer columns), each
        # a met2 strip across the row to its riser
        foreach R [list $DB $DA] y0 [list $yNB $yNA] {
            set ym [expr {$y0 + $pairw / 2.0}]
            pstrip $R d1 M1 o [expr {$ym-0.65}] [expr {$ym-0.15}]
            pstrip $R d2 M2 o [expr {$ym+0.15}] [expr {$ym+0.65}]
            pstrip $R s1 M1 e [expr {$ym-1.45}] [expr {$ym-0.95}]
            pstrip $R s2 M2 e [expr {$ym+0.95}] [expr {$ym+1.45}]
        }
        # NB's band: straps from by1 down; the VC line (the outer M2 devices) and the VINT line
        set b1 [dict get [lindex $DB 1] by1]
        set sl [gstrapt [lindex $DB 1] M2 [expr {$b1-1.1}] $b1]
        set sr [gstrapt [lindex $DB 5] M2 [expr {$b1-1.1}] $b1]
        set sm [gstrapt [lindex $DB 3] M1 [expr {$b1-1.1}] $b1]
        gline VC [list $sl $sr] [expr {$b1-1.05}] [expr {$b1-0.65}]
        gline VINT [list $sm] [expr {$b1-0.45}] [expr {$b1-0.05}]
        # NA's band: straps from gy0 up; the VINT line (outer M1 devices) and the VC line
        set g0 [dict get [lindex $DA 1] gy0]
        set sl [gstrapt [lindex $DA 1] M1 $g0 [expr {$g0+1.1}]]
        set sr [gstrapt [lindex $DA 5] M1 $g0 [expr {$g0+1.1}]]
        set sm [gstrapt [lindex $DA 3] M2 $g0 [expr {$g0+1.1}]]
        gline VINT [list $sl $sr] [expr {$g0+0.05}] [expr {$g0+0.45}]
        gline VC [list $sm] [expr {$g0+0.65}] [expr {$g0+1.05}]

        # --- PA, PB, PC: MB2 MB3 MFF (nb1) --------------------------------------------------------
        set i 0
        foreach y [list $yPA $yPB $yPC] gates {bot top bot} rl {0 1 1} {
            set rd [lindex $lrows $i]
            set nm [dict get $rd MFF] ; set nb [dict get $rd MB2] ; set n3 [dict get $rd MB3]
            set ma [expr {($nm + 1) / 2}] ; set ba [expr {($nb + 1) / 2}]
            set segs [list MFF [expr {2*$ma}] MB2 [expr {2*$ba}] MB3 [expr {2*$n3}] \
                           MB2 [expr {2*($nb-$ba)}] MFF [expr {2*($nm-$ma)}]]
            set nfi [expr {2 * ($nm + $nb + $n3)}]
            set D [mrow $C XP$i $pf $pl1w $pl1l [rowx $xc $nfi $pl1l] $y $gates $segs]
            set P($i) $D
            set ym [expr {$y + $pl1w / 2.0}]
            dstrip $D VC MFF [expr {$ym-1.05}] [expr {$ym-0.55}]
            dstrip $D nb1 MB2 [expr {$ym-0.25}] [expr {$ym+0.25}]
            dstrip $D nb2 MB3 [expr {$ym+0.55}] [expr {$ym+1.05}]
            incr i
        }
        srcs $P(0) [expr {$yR1+0.25}] ; srcs $P(1) [expr {$yR1+0.25}] ; srcs $P(2) [expr {$yR2+0.25}]
        # PA's gates (below it), and the strap shared by PB and PC
        set b1 [dict get $P(0) by1]
        set s1 [gstrapt $P(0) {MFF MB2 MB3} [expr {$b1-0.6}] $b1]
        gline nb1 [list $s1] [expr {$b1-0.5}] [expr {$b1-0.1}]
        dtie $P(0) bot
        set s1 [gstrapt $P(1) {MFF MB2 MB3} [dict get $P(1) gy0] [dict get $P(2) by1]]
        set gm [expr {([dict get $P(1) gy1] + [dict get $P(2) by0]) / 2.0}]
        gline nb1 [list $s1] [expr {$gm-0.25}] [expr {$gm+0.25}]
        dtie2 $P(1) $P(2)

        # --- PD: MO M3 MO (d1) and M5 M4 M5 (d2) ------------------------------------------------
        set D [mrow $C XPD $pf $pl05w $pl05l [rowx $xc $pdn $pl05l] $yPD top $pdsegs]
        srcs $D [expr {$yR2+0.25}] ; dtie $D top
        set ym [expr {$yPD + $pl05w / 2.0}]
        dstrip $D d1 M3 [expr {$ym-1.45}] [expr {$ym-0.95}]
        dstrip $D d2 M4 [expr {$ym-0.65}] [expr {$ym-0.15}]
        dstrip $D d3 M5 [expr {$ym+0.15}] [expr {$ym+0.65}]
        dstrip $D VC MO [expr {$ym+0.95}] [expr {$ym+1.45}]
        set g0 [dict get $D gy0]
        set s1 [gstrapt $D {MO M3} $g0 [expr {$g0+1.1}]]
        set s2 [gstrapt [dict replace $D segs [lrange [dict get $D segs] 9 end]] {M5 M4} $g0 [expr {$g0+1.1}]]
        gline d1 [list $s1] [expr {$g0+0.05}] [expr {$g0+0.45}]
        gline d2 [list $s2] [expr {$g0+0.65}] [expr {$g0+1.05}]
        # VC pad: met3 along the top edge, fed from MO's drain strip by met3 fingers
        pin VC m3 0 [expr {$H-1.6}] $W $H
        set ch0 [expr {[lindex $XR(VINT) 0] - 0.5}] ; set ch1 [expr {[lindex $XR(d2) 1] + 0.5}]
        foreach {t f0 n} [dict get $D segs] {
            if {$t ne "MO"} continue
            set cs [dcols $D $f0 $n]
            set a [expr {[lindex $cs 0] - 0.2}] ; set b [expr {[lindex $cs end] + 0.2}]
            # not over the risers
            if {$b > $ch0 && $a < $ch1} continue
            r m3 $a [expr {$ym+0.95}] $b $H
            via via2 [expr {$a+0.05}] [expr {$ym+1.01}] [expr {$b-0.05}] [expr {$ym+1.39}]
        }

        # --- PE: MO | M5, the rest of MO and of M5, a row of PD's x extent over it, gates down into
        # PD's gate band: MO's gate strap reaches down onto PD's MO/M3 strap (d1), M5's (along its
        # contacts) down onto PD's M5/M4 strap (d2) where the two overlap; sources up to the n-tap
        # ring's top side (VDD); MO's drains (VC) by via2 onto a met3 plate up to the VC pad, M5's
        # (d3) on a 1.3 um strip to the d3 riser (three quarters of M5's current)
        set E [mrow $C XPE $pf $pl05w $pl05l [rowx $xc $pdn $pl05l] $yPE bot [list MO $pemo M5 $pem5]]
        if {[dict get $E by0] < $g0 + 1.24} { error "ebb_vco_reg: PE's gate contacts within 0.14 um of PD's strap" }
        lassign $s1 sa sb ; lassign $s2 sc sd
        set e1 [gstrapt $E MO [expr {$g0+0.6}] [dict get $E by1]]
        if {[lindex $e1 0] < $sa || [lindex $e1 1] > $sb} { error "ebb_vco_reg: PE's MO gate strap beyond PD's MO/M3 strap" }
        set e2 [gstrapt $E M5 [dict get $E by0] [dict get $E by1]]
        set l0 [expr {max([lindex $e2 0], $sc)}] ; set l1 [expr {min([lindex $e2 1], $sd)}]
        if {$l1 - $l0 < 1.0 || $l0 - [lindex $e1 1] < 0.3} { error "ebb_vco_reg: PE's M5 gate strap does not land on PD's M5/M4 strap alone" }
        r m1 $l0 [expr {$g0+0.6}] $l1 [dict get $E by1]
        srcs $E [expr {$rt-0.35}] ; dtie $E bot
        set ym [expr {$yPE + $pl05w / 2.0}]
        dstrip $E d3 M5 [expr {$ym-1.45}] [expr {$ym-0.15}]
        dstrip $E VC MO [expr {$ym+0.15}] [expr {$ym+1.05}]
        set cs [tagcols $E MO]
        set a [expr {[lindex $cs 0] - 0.2}] ; set b [expr {[lindex $cs end] + 0.2}]
        r m3 $a [expr {$ym+0.15}] $b $H
        via via2 [expr {$a+0.05}] [expr {$ym+0.21}] [expr {$b-0.05}] [expr {$ym+0.99}]

        select clear
        units {*}$u
        return [dict create W $W H $H vdd [list [expr {$rb-0.15}] [expr {$rt-0.7}]] vint $vint]
    }
}

# ---------------------------------------------------------------------------------------------
# The decoupling (ebb_decap) in two cells, ebb_vco_decs (beside the regulator) and ebb_vco_deca
# (beside the ring), drawn by one proc: nfet_01v8 MOS capacitors, L = 2 um, fingers of 10 um, in
# rows; each row in segments of at most 10 fingers with a p+ tap bar between two segments (no
# n-diffusion more than 15 um from a substrate tap: LU.2), the p+ guard ring round the cell.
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
    # trim: how far the top VC band stops short of the right edge (a MIM's spacing beyond it);
    # bot: 0 leaves out the bottom VC band (where the cell's foot meets another net's met3)
    proc draw {name rows {trim 0} {bot 1}} {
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
        if {$bot} { r m3 0 0 $W 1.6 }
        r m3 0 [expr {$H-1.6}] [expr {$W - $trim}] $H
        label VC c m3
        set ys0 [lindex $vss 0 0] ; set ys1 [lindex $vss end 1]
        set xss {}
        for {set k 0} {2.965 + 4.58 * $k + 1.6 <= $W - 1.7} {incr k} {
            set xv [expr {2.965 + 4.58 * $k}] ; set xs [expr {$xv + 2.29}]
            r m3 $xv [expr {$bot ? 0 : 2.4}] [expr {$xv + 1.6}] $H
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
set RG [vco_reg::draw]
set RW [dict get $RG W] ; set RH [dict get $RG H]
lassign [vco_dec::draw ebb_vco_decs $DECS_ROWS 0 0] SW SH SXS
lassign [vco_dec::draw ebb_vco_deca $DECA_ROWS 0.6] AW AH AXS
load ebb_vco
select top cell

# The lower part: the decoupling's first cell at the left and the regulator at the right, their
# top edges level (the cells' VC bands meet there); over them the rest of the decoupling at the
# left and the ring at the right (the block's right edge, where the ring nodes and band bits
# leave), standing on the regulator's VC pad. The cells abut, so that their guard rings' met1
# and their VC bands meet.
set RINGW [expr {6.7 + 2 * (2 * $MIMX - 0.02) + $MIMX / 2.0 + ([dict get $S(mim) w] + 1.86) / 2.0 + 0.04}]
set W [expr {max($SW + $RW, $AW + 0.9 + $RINGW)}]
set XREG [expr {$W - $RW}]
set HL [expr {max($RH, $SH)}]
puts "sizes: reg $RW x $RH, decs $SW x $SH, deca $AW x $AH, block $W"
set YREG [expr {$HL - $RH}]
set YA $HL
foreach {c x y id} [list ebb_vco_reg $XREG $YREG xreg ebb_vco_decs [expr {$XREG - $SW}] [expr {$HL - $SH}] xdecs \
                         ebb_vco_deca 0 $YA xdeca] {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $c child 0 0
    identify $id
}
# the regulator's VSS rail (met4) on to the spine, under the decoupling's first cell
rect m4 0 $YREG $XREG [expr {$YREG + 3.0}]
# the ring: its VC strap (its foot, met3 and met4) on the regulator's VC pad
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
lassign [dict get $RG vdd] a b
pin VDD  1 m3 [expr {$W - 2.4}] [expr {$YREG + $a}] [expr {$W - 0.9}] [expr {$YREG + $b}]
pin VSS  2 m4 0 0 $SPINE $HT
lassign [dict get $RG vint] a b
pin VINT 3 m2 [expr {$W - 1.0}] [expr {$YREG + $a}] $W [expr {$YREG + $b}]
foreach n {B0 B1 B2} y [list $b0 $b1 $b2] i {4 5 6} {
    pin $n $i m2 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
foreach n {P1 P2 P3} y [list $t1 $t2 $t3] i {7 8 9} {
    pin $n $i m3 [expr {$XR - 0.5}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
pin VC 10 m3 [expr {$XREG - $SW}] [expr {$YA - 1.6}] [expr {$XREG - $SW + 1.5}] $YA

select top cell
set bb [box values]
puts "ebb_vco bbox (um): [expr {[lindex $bb 0]/200.0}] [expr {[lindex $bb 1]/200.0}] [expr {[lindex $bb 2]/200.0}] [expr {[lindex $bb 3]/200.0}]"
# the GDS before Magic's own DRC: after `drc check` in drc(full), Magic 8.3 writes the kit's
# high-po resistor cells without their RPM layer (86/20), and the extraction then reads RS1 and RS2
# as res_generic_po (a single resistor cell in a scratch run: RPM written before the check, none after)
gds write ebb_vco.gds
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
quit -noprompt
