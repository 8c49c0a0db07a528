# LugVband RF block layout

currents_from "signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 30 (extracted, mean plus three sigma), on the core of commit 5ef0118"

# Substrate ring of ptap strips around a group of units
# It is VSS on Metal1 alone, because only VSS may tap the substrate, and the
# stage grounds cross it on Metal2.
proc rf_ring {x1 y1 x2 y2} {
    set width 0.6
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
            [list $x1 [expr {$y2 - $width}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $width}] $y2] \
            [list [expr {$x2 - $width}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect ptap $a $b $c $d
        rect ptapc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect metal1 $a $b $c $d
    }
}

# One npn13G2 unit with its collector and base taken up to metal TOP
# The unit's collector strip grows upward into a narrow via stack and its
# base strip downward, narrow because their sides add to C and B. The
# emitter's Metal2 pad is left to the caller.
proc rf_unit {name x y collector_top base_top ma} {
    place $name [npn] $x $y
    wire "$name collector" 1 [expr {$x - 0.75}] [expr {$y + 1.01}] [expr {$x + 0.75}] [expr {$y + 3.0}] v $ma
    cuts "$name collector" 1 $collector_top [expr {$x - 0.45}] [expr {$y + 1.6}] [expr {$x + 0.45}] [expr {$y + 3.0}] $ma
    rect metal1 [expr {$x - 0.4}] [expr {$y - 2.9}] [expr {$x + 0.4}] [expr {$y - 1.02}]
    cuts "$name base" 1 $base_top [expr {$x - 0.25}] [expr {$y - 2.9}] [expr {$x + 0.25}] [expr {$y - 1.6}] 0.01
}

# Ground strap across a row between two units
# A VSS strap ties the ring on Metal1 too. A stage strap stays on Metal2.
proc rf_ground_strap {name x y1 y2 ma {substrate 0}} {
    if {$substrate} { stack 1 2 [expr {$x - 1.25}] $y1 [expr {$x + 1.25}] $y2 }
    wire $name 2 [expr {$x - 1.25}] $y1 [expr {$x + 1.25}] $y2 v $ma
}

# Resistor ends of a placed kit resistor, recorded with its body
proc rf_resistor {name kind width ma} {
    foreach end {0 1} {
        lassign [part $name ends $end] x1 y1 x2 y2
        contacts "$name end $end" $x1 $y1 $x2 $y2 $ma
    }
    if {$kind ne "rsil"} { body $name $kind $width $ma }
}

proc rf_draw {} {
    set pitch 6.7                   ;# npn13G2 cells abut on their pSD edges
    set row 66.0                    ;# unit origins
    set top 76.0                    ;# coil pins end here
    set right 200.6
    set pin_low [expr {$top - 3.0}]
    set ring_low [expr {$row - 4.53}]
    set ring_high [expr {$row + 4.98}]
    set band_high [expr {$row + 7.0}]

    # Currents at ff_hot, high gain, mean plus three sigma over mismatch, in mA
    # Every path is drawn for 1.2 times the current that it records. A unit
    # takes the largest unit of its device, Q2 and Q3 the larger of the two.
    set q1_unit 0.722
    set q1_total 4.89
    set e1_total 4.90
    set gain_unit 1.22
    set gain_total 3.34
    set reference1 0.56
    set reference2 0.77
    set reference3 0.77
    set vb1_feed 1.01
    set vb2_feed 0.78
    set vb3_feed 0.78
    set vdd_total 12.9
    set base 0.01                   ;# base currents and resistors without DC

    # ------------------------------------------------------------------
    # Input DC block and input pins
    puts "lvb_rf: input"

    # place Cin, its top plate leaves up the left edge toward RFIN
    place xin/XCin [pcell cmim w 7.85 l 7.85] 1.5 58.15   ;# 7.85 x 7.85
    rect metal6 0 60.0 2.3 66.6

    # take the bottom plate up to INAC above the capacitor
    rect metal5 4.0 66.0 7.0 70.2
    stack 5 7 4.0 67.6 7.0 70.2
    strap INAC 7 4.0 67.6 7.0 $top v
    pin INAC 7 4.0 $pin_low 7.0 $top

    # ------------------------------------------------------------------
    # Stage 1 row: QR1A, QR1B and the eight units of Q1
    puts "lvb_rf: stage 1"
    set left1 15.0
    set right1 [expr {$left1 + 2.4 + 10 * $pitch}]
    set x [expr {$left1 + 1.2 + 3.35}]
    foreach k {0 1 2 3 4 5 6 7 8 9} { set unit($k) [expr {$x + $k * $pitch}] }
    rf_unit xbias/XQR1A $unit(0) $row 4 3 $reference1   ;# npn13G2 Nx 1
    rf_unit xbias/XQR1B $unit(1) $row 4 3 $reference1   ;# npn13G2 Nx 1
    foreach k {2 3 4 5 6 7 8 9} {
        rf_unit xin/XQ1_[expr {$k - 1}] $unit($k) $row 3 4 $q1_unit   ;# npn13G2 Nx 1
    }
    rf_ring $left1 $ring_low $right1 $ring_high

    # join the reference emitters to the ring on Metal2
    wire "QR1 emitters" 2 $left1 [expr {$row - 0.785}] [expr {$unit(1) + 4.6}] [expr {$row + 0.77}] h [expr {2 * $reference1}]

    # ground straps beside the references
    foreach k {0 1} {
        set between [expr {$unit($k) + $pitch / 2.0}]
        rf_ground_strap "QR1 ground strap $k" $between $ring_low $ring_high [expr {2 * $reference1}] 1
    }

    # collector bus on Metal3 over the units, out to the C1 riser
    # Metal5 above the row is the bypass's bottom plate, so the bus keeps two
    # levels from it, since its coupling lies across the tank. The bus's left
    # half carries at most four units, so it is half as wide.
    set channel1 [expr {$right1 + 0.6}]
    set middle [expr {($unit(5) + $unit(6)) / 2.0}]
    wire "C1 bus left" 3 [expr {$unit(2) - 0.25}] [expr {$row + 1.55}] $middle [expr {$row + 3.3}] h [expr {4 * $q1_unit}]
    wire "C1 bus right" 3 $middle [expr {$row + 1.55}] [expr {$channel1 + 3.0}] [expr {$row + 4.5}] h $q1_total

    # base bus on Metal4 under the units
    rect metal4 [expr {$unit(1) + 1.85}] [expr {$row - 2.2}] [expr {$unit(9) + 0.25}] [expr {$row - 1.6}]

    # emitter bar on Metal2 through the pads, taken up at the middle of Q1
    wire "E1 bar left" 2 [expr {$unit(2) - 0.925}] [expr {$row - 0.785}] $middle [expr {$row + 0.77}] h [expr {$e1_total / 2}]
    wire "E1 bar right" 2 $middle [expr {$row - 0.785}] [expr {$unit(9) + 0.925}] [expr {$row + 0.77}] h [expr {$e1_total / 2}]
    # Via2 to Via4 sit inset in the pad, so the corner cuts keep their endcap enclosure
    foreach level {2 3 4 5} {
        rect [metal $level] [expr {$middle - 1.8}] [expr {$row - 1.3}] [expr {$middle + 1.8}] [expr {$row + 1.3}]
    }
    cuts E1 2 5 [expr {$middle - 1.7}] [expr {$row - 1.2}] [expr {$middle + 1.7}] [expr {$row + 1.2}] $e1_total
    cuts E1 5 7 [expr {$middle - 1.8}] [expr {$row - 1.3}] [expr {$middle + 1.8}] [expr {$row + 1.3}] $e1_total
    strap E1 7 [expr {$middle - 2.0}] [expr {$row - 1.3}] [expr {$middle + 2.0}] $top v $e1_total
    pin E1 7 [expr {$middle - 2.0}] $pin_low [expr {$middle + 2.0}] $top

    # RFIN pin beside E1, and its lead to Cin on TopMetal1
    # The input pad lands here, so that its ground lands with Le's return on
    # GIN. The lead runs over the row and down the left edge, under the INAC,
    # B1 and E1 straps, and is simulated as two straps from the pad to Cin.
    set rfin [expr {$middle + 4.0}]
    set lead_low [expr {$ring_high + 0.92}]
    strap RFIN 6 0 $lead_low $rfin $top h
    rect metal6 $rfin $lead_low [expr {$rfin + 3.0}] $top
    stack 6 7 $rfin $lead_low [expr {$rfin + 3.0}] $top
    pin RFIN 7 $rfin $pin_low [expr {$rfin + 3.0}] $top

    strap RFIN_DOWN 6 0 66.6 2.3 $lead_low v

    # ------------------------------------------------------------------
    # Stage 1 bypass: Cb1 over the row, from the tank's pin to GIN
    # The bottom plates (Metal5) are VC1 and the top plates (TopMetal1) are
    # GIN, the pad where Le's cold end and the input pad's ground land, so
    # the tank's return closes beside Le's. Cb1A lies over Q1's left half
    # and Cb1B over its right half, with E1's riser between them.
    place XCb1A [pcell cmim w 18.3 l 18.6] 33.5 52.0   ;# 18.3 x 18.6
    place XCb1B [pcell cmim w 18.3 l 18.6] 65.0 56.8   ;# 18.3 x 18.6
    lassign [part XCb1B top] - - apron -

    # join the bottom plates under E1's riser, and take VC1 to Ct1's plate
    rect metal5 52.0 56.2 64.8 [expr {$row - 1.6}]
    set tank1 [expr {$channel1 + 4.5 - 0.6}]
    rect metal5 83.0 [expr {$row + 5.3}] [expr {$tank1 + 0.3}] [expr {$row + 7.9}]

    # join the top plates under E1's riser
    lassign [part XCb1A top] - - left_plate -
    lassign [part XCb1B top] right_plate - - -
    rect metal6 [expr {$left_plate - 0.5}] 57.4 [expr {$right_plate + 0.5}] 63.0

    # GIN pad over Cb1B beside RFIN
    set tap [expr {$rfin + 5.0}]
    rect metal6 $tap [expr {$row + 5.3}] [expr {$tap + 4.0}] $top
    cuts "GIN pad" 6 7 $tap [expr {$row + 5.5}] [expr {$tap + 4.0}] [expr {$top - 1.0}] $e1_total
    pin GIN 7 $tap [expr {$row + 5.3}] [expr {$tap + 4.0}] $top

    # GIN down over the G1 mesh to Cd1's frame, where it joins G1
    # The join is drawn beside the core, so GIN stays a net of its own. The
    # plate keeps TopMetal1's spacing from Cd1's top plate below it.
    rect metal6 67.0 53.8 $apron 57.6
    wire "GIN plate" 6 67.0 53.8 $apron [expr {$top - 1.0}] v $e1_total
    join_cuts GIN_G1 5 6 67.5 54.2 [expr {$apron - 0.4}] 55.5 $e1_total

    # B1 riser at Q1's left end, to the B1 pin
    set b1 [expr {$unit(1) + 1.85}]
    stack 4 7 $b1 [expr {$row - 3.4}] [expr {$b1 + 3.0}] [expr {$row - 0.9}]
    strap B1 7 $b1 [expr {$row - 3.4}] [expr {$b1 + 3.0}] $top v
    pin B1 7 $b1 $pin_low [expr {$b1 + 3.0}] $top

    # ------------------------------------------------------------------
    # Stage 1 bias: Rb, RR1 and the VB1 feed on the left
    puts "lvb_rf: stage 1 bias"

    # VB1 feed on Metal4, up the left edge to the reference collectors
    wire VB1 4 12.0 0 13.6 [expr {$row + 3.3}] v $vb1_feed
    wire "VB1 collectors" 4 12.0 [expr {$row + 1.55}] [expr {$unit(1) + 0.8}] [expr {$row + 3.3}] h $vb1_feed

    # Rb under the B1 riser in a gap of the ground field, its VB1 end back to the feed
    set rb [expr {$b1 + 1.25}]
    place xin/XRb [pcell rppd w 0.5 l 3.62 b 0] $rb 55.4   ;# w 0.5 l 3.62
    rf_resistor xin/XRb rppd 0.5 $base
    rect metal1 $rb 59.15 [expr {$rb + 0.5}] 60.1
    cuts "xin/XRb B1" 1 5 $rb 59.5 [expr {$rb + 0.5}] 60.1 $base
    rect metal5 [expr {$rb - 0.05}] 59.5 [expr {$rb + 0.55}] [expr {$row - 1.6}]
    rect metal1 $rb 54.3 [expr {$rb + 0.5}] 55.27
    cuts "xin/XRb VB1" 1 4 $rb 54.3 [expr {$rb + 0.5}] 54.9 $base
    rect metal4 12.0 54.3 [expr {$rb + 0.5}] 54.9

    # RR1 from VB1 to the reference bases
    place xbias/XRR1 [pcell rppd w 1 l 30 b 0] 6.0 26.07   ;# w 1 l 30
    rf_resistor xbias/XRR1 rppd 1 $base
    rect metal1 6.0 56.2 7.0 57.2
    cuts "xbias/XRR1 br1" 1 3 6.0 56.5 7.0 57.2 $base
    rect metal3 6.0 56.5 [expr {$unit(0) + 0.5}] 57.2
    rect metal3 [expr {$unit(0) - 0.5}] 56.5 [expr {$unit(0) + 0.5}] [expr {$row - 1.6}]
    rect metal3 [expr {$unit(0) - 0.5}] [expr {$row - 2.9}] [expr {$unit(1) + 0.5}] [expr {$row - 1.6}]
    rect metal1 6.0 25.0 7.0 25.94
    cuts "xbias/XRR1 VB1" 1 4 6.0 25.0 7.0 25.6 $base
    rect metal4 6.0 25.0 13.6 25.6

    # ------------------------------------------------------------------
    # Channel 1: C1 riser, tank, coupling capacitor to Q2 and the VC1 strap
    puts "lvb_rf: stage 1 tank"
    set c1 $channel1
    cuts "C1 riser" 3 7 $c1 [expr {$row + 1.3}] [expr {$c1 + 3.0}] [expr {$row + 4.9}] $q1_total
    strap C1 7 $c1 [expr {$row + 1.3}] [expr {$c1 + 3.0}] $top v $q1_total
    pin C1 7 $c1 $pin_low [expr {$c1 + 3.0}] $top

    # Cc of stage 2 under the riser, top plate on C1
    place xg2/XCc [pcell cmim w 8.2 l 8.2] [expr {$c1 + 0.2}] [expr {$row - 8.2}]   ;# 8.2 x 8.2
    rect metal6 [expr {$c1 + 0.52}] [expr {$row - 1.0}] [expr {$c1 + 3.0}] [expr {$row + 1.35}]

    # Ct1 beside the riser
    place XCt1 [pcell cmim w 5.9 l 5.9] [expr {$c1 + 4.5}] [expr {$row + 2.0}]   ;# 5.9 x 5.9
    lassign [part XCt1 top] plate_left
    rect metal6 [expr {$c1 + 3.0}] [expr {$row + 1.55}] [expr {$plate_left + 0.4}] [expr {$row + 4.3}]

    # Rs1 over the riser, C1 end down onto it and VC1 end onto Ct1's bottom plate
    place XRs1 [pcell rppd w 1.65 l 1.28 b 0] [expr {$c1 + 0.5}] [expr {$row + 5.2}]   ;# w 1.65 l 1.28
    rf_resistor XRs1 rppd 1.65 $base
    rect metal1 [expr {$c1 + 0.5}] [expr {$row + 3.6}] [expr {$c1 + 1.85}] [expr {$row + 5.07}]
    cuts "XRs1 C1" 1 5 [expr {$c1 + 0.5}] [expr {$row + 3.6}] [expr {$c1 + 1.5}] [expr {$row + 4.3}] $base
    rect metal1 [expr {$c1 + 0.5}] [expr {$row + 6.4}] [expr {$c1 + 4.4}] [expr {$row + 6.91}]
    cuts "XRs1 VC1" 1 5 [expr {$c1 + 3.6}] [expr {$row + 6.4}] [expr {$c1 + 4.4}] [expr {$row + 6.91}] $base

    # tank node on Metal5 beside Ct1, up to its own coil pin
    # Ct1 and Rs1 land only here, and Cd1 and Rf1 on the filter strap, so each
    # strap has one landing and the coil's cold end joins the two pins.
    set vc1 [expr {$c1 + 12.0}]
    rect metal5 [expr {$c1 + 10.3}] [expr {$row + 2.0}] [expr {$vc1 + 2.0}] [expr {$row + 5.0}]
    stack 5 7 $vc1 [expr {$row + 2.0}] [expr {$vc1 + 2.0}] [expr {$row + 5.0}]
    strap VC1 7 $vc1 [expr {$row + 2.0}] [expr {$vc1 + 2.0}] $top v
    pin VC1 7 $vc1 $pin_low [expr {$vc1 + 2.0}] $top

    # filter strap from Cd1 and Rf1 up to the coil pin
    set vf1 [expr {$vc1 + 4.0}]
    strap VF1 7 $vf1 47.0 [expr {$vf1 + 4.4}] $top v $q1_total
    pin VF1 7 $vf1 $pin_low [expr {$vf1 + 4.4}] $top

    # ------------------------------------------------------------------
    # Stage 2 row: Q2
    puts "lvb_rf: stage 2"
    set left2 [expr {$channel1 + 20.8}]
    set right2 [expr {$left2 + 2.4 + 3 * $pitch}]
    set x [expr {$left2 + 4.55}]
    foreach k {1 2 3} {
        set unit2($k) [expr {$x + ($k - 1) * $pitch}]
        rf_unit xg2/XQ$k $unit2($k) $row 3 4 $gain_unit   ;# npn13G2 Nx 1
    }

    # QR2 one pitch left of Q2 in the same ring, emitter to VSS through a
    # strap on its far side, so Q2's emitter bar, band and mesh keep their extent
    set reference2_x [expr {$x - $pitch}]
    rf_unit xbias/XQR2 $reference2_x $row 4 3 $reference2   ;# npn13G2 Nx 1
    rf_ring [expr {$left2 - $pitch}] $ring_low $right2 $ring_high
    set strap2 [expr {$reference2_x - $pitch / 2.0}]
    rf_ground_strap "QR2 ground strap" $strap2 $ring_low $ring_high $reference2 1
    wire "QR2 emitter" 2 [expr {$strap2 - 1.05}] [expr {$row - 0.785}] [expr {$reference2_x + 0.925}] [expr {$row + 0.77}] h $reference2

    # join the emitters to the ground
    # Each unit's emitter current leaves to the straps on either side of it,
    # so the bar carries one unit.
    wire "Q2 emitters" 2 $left2 [expr {$row - 0.785}] $right2 [expr {$row + 0.77}] h $gain_unit
    foreach k {1 2} {
        rf_ground_strap "Q2 ground strap $k" [expr {$unit2($k) + $pitch / 2.0}] $ring_low $ring_high $gain_total
    }
    wire "G2 band" 2 $left2 [expr {$row + 4.38}] $right2 $band_high h $gain_total

    # B2 from Cc's bottom plate along the bases, C2 out to its riser
    # B2 drops to Metal4 and C2 runs on Metal3 under the bypass. B2 stays on
    # Metal5 past QR2's collector feed, which is Metal4.
    set base2_drop [expr {$left2 + 0.5}]
    rect metal5 [expr {$c1 + 8.8}] [expr {$row - 2.2}] [expr {$base2_drop + 0.8}] [expr {$row - 1.6}]
    stack 4 5 $base2_drop [expr {$row - 2.2}] [expr {$base2_drop + 0.8}] [expr {$row - 1.6}]
    rect metal4 $base2_drop [expr {$row - 2.2}] [expr {$unit2(3) + 0.5}] [expr {$row - 1.6}]
    set channel2 [expr {$right2 + 0.6}]
    wire "C2 bus" 3 [expr {$unit2(1) - 0.25}] [expr {$row + 1.55}] [expr {$channel2 + 3.0}] [expr {$row + 3.8}] h $gain_total

    # ------------------------------------------------------------------
    # Channel 2: C2 riser, tank, coupling capacitor to Q3 and the VC2 strap
    puts "lvb_rf: stage 2 tank"
    set c2 $channel2
    cuts "C2 riser" 3 7 $c2 [expr {$row + 1.3}] [expr {$c2 + 3.0}] [expr {$row + 4.3}] $gain_total
    strap C2 7 $c2 [expr {$row + 1.3}] [expr {$c2 + 3.0}] $top v $gain_total
    pin C2 7 $c2 $pin_low [expr {$c2 + 3.0}] $top

    place xg3/XCc [pcell cmim w 8.2 l 8.2] [expr {$c2 + 0.2}] [expr {$row - 8.2}]   ;# 8.2 x 8.2
    rect metal6 [expr {$c2 + 0.52}] [expr {$row - 1.0}] [expr {$c2 + 3.0}] [expr {$row + 1.35}]

    place XCt2 [pcell cmim w 2.5 l 2.5] [expr {$c2 + 4.5}] [expr {$row + 2.0}]   ;# 2.5 x 2.5
    # TopMetal1 covers the whole MIM, as its own top plate is narrower than TopMetal1's minimum
    rect metal6 [expr {$c2 + 3.0}] [expr {$row + 1.55}] [expr {$c2 + 6.3}] [expr {$row + 4.3}]

    place XRs2 [pcell rppd w 0.56 l 3.23 b 0] [expr {$c2 + 1.0}] [expr {$row + 5.2}]   ;# w 0.56 l 3.23
    rf_resistor XRs2 rppd 0.56 $base
    rect metal1 [expr {$c2 + 1.0}] [expr {$row + 3.6}] [expr {$c2 + 2.0}] [expr {$row + 5.07}]
    cuts "XRs2 C2" 1 5 [expr {$c2 + 1.0}] [expr {$row + 3.6}] [expr {$c2 + 2.0}] [expr {$row + 4.3}] $base
    rect metal1 [expr {$c2 + 1.0}] [expr {$row + 8.3}] [expr {$c2 + 4.3}] [expr {$row + 8.86}]
    cuts "XRs2 VC2" 1 5 [expr {$c2 + 3.5}] [expr {$row + 8.3}] [expr {$c2 + 4.3}] [expr {$row + 8.86}] $base
    rect metal5 [expr {$c2 + 3.5}] [expr {$row + 4.0}] [expr {$c2 + 4.3}] [expr {$row + 8.86}]

    set vc2 [expr {$c2 + 9.3}]
    rect metal5 [expr {$c2 + 6.0}] [expr {$row + 2.0}] [expr {$vc2 + 2.0}] [expr {$row + 5.0}]
    stack 5 7 $vc2 [expr {$row + 2.0}] [expr {$vc2 + 2.0}] [expr {$row + 5.0}]
    strap VC2 7 $vc2 [expr {$row + 2.0}] [expr {$vc2 + 2.0}] $top v
    pin VC2 7 $vc2 $pin_low [expr {$vc2 + 2.0}] $top

    set vf2 [expr {$vc2 + 4.0}]
    strap VF2 7 $vf2 47.0 [expr {$vf2 + 4.4}] $top v $gain_total
    pin VF2 7 $vf2 $pin_low [expr {$vf2 + 4.4}] $top

    # ------------------------------------------------------------------
    # Stage 3 row: QR3 beside Q2's channel, then Q3
    puts "lvb_rf: stage 3"
    set left3 [expr {$channel2 + 18.1}]
    set right3 [expr {$left3 + 2.4 + 4 * $pitch}]
    set x [expr {$left3 + 4.55}]
    set reference $x
    rf_unit xbias/XQR3 $reference $row 4 3 $reference3   ;# npn13G2 Nx 1
    foreach k {1 2 3} {
        set unit3($k) [expr {$x + $k * $pitch}]
        rf_unit xg3/XQ$k $unit3($k) $row 3 4 $gain_unit   ;# npn13G2 Nx 1
    }
    rf_ring $left3 $ring_low $right3 $ring_high

    # QR3's emitter to VSS through the strap beside it, Q3's to G3 as in Q2
    set g3_left [expr {$x + $pitch / 2.0 + 1.55}]
    wire "QR3 emitter" 2 [expr {$reference - 0.925}] [expr {$row - 0.785}] [expr {$g3_left - 0.5}] [expr {$row + 0.77}] h $reference3
    rf_ground_strap "QR3 ground strap" [expr {$x + $pitch / 2.0}] $ring_low $ring_high $reference3 1
    wire "Q3 emitters" 2 $g3_left [expr {$row - 0.785}] $right3 [expr {$row + 0.77}] h $gain_unit
    foreach k {1 2} {
        rf_ground_strap "Q3 ground strap $k" [expr {$x + $k * $pitch + $pitch / 2.0}] $ring_low $ring_high $gain_total
    }
    wire "G3 band" 2 $g3_left [expr {$row + 4.38}] $right3 $band_high h $gain_total

    # B3 and C3 as in stage 2, B3 dropping past the VB3 feed
    set base3_drop [expr {$reference + 1.65}]
    rect metal5 [expr {$c2 + 8.8}] [expr {$row - 2.2}] [expr {$base3_drop + 0.8}] [expr {$row - 1.6}]
    stack 4 5 $base3_drop [expr {$row - 2.2}] [expr {$base3_drop + 0.8}] [expr {$row - 1.6}]
    rect metal4 $base3_drop [expr {$row - 2.2}] [expr {$unit3(3) + 0.5}] [expr {$row - 1.6}]
    set channel3 [expr {$right3 + 0.8}]
    wire "C3 bus" 3 [expr {$unit3(1) - 0.25}] [expr {$row + 1.55}] [expr {$channel3 + 3.0}] [expr {$row + 3.8}] h $gain_total

    # VB3 feed on Metal4 straight up between Cd2 and Cd3 to QR3's collector
    set feed3 [expr {$reference - 0.25}]
    wire VB3 4 $feed3 0 [expr {$feed3 + 1.6}] [expr {$row + 3.3}] v $vb3_feed

    # RR3 beside the feed, br3 end up to QR3's base
    set rr3 [expr {$reference + 1.75}]
    place xbias/XRR3 [pcell rppd w 1 l 22.5 b 0] $rr3 37.07   ;# w 1 l 22.5
    rf_resistor xbias/XRR3 rppd 1 $base
    rect metal1 $rr3 59.7 [expr {$rr3 + 1.0}] 60.5
    cuts "xbias/XRR3 br3" 1 3 $rr3 60.0 [expr {$rr3 + 1.0}] 60.5 $base
    rect metal3 [expr {$reference - 0.5}] 60.0 [expr {$rr3 + 1.0}] 60.5
    rect metal3 [expr {$reference - 0.5}] 60.0 [expr {$reference + 0.5}] [expr {$row - 1.6}]
    rect metal1 $rr3 36.0 [expr {$rr3 + 1.0}] 36.94
    cuts "xbias/XRR3 VB3" 1 4 $rr3 36.0 [expr {$rr3 + 1.0}] 36.6 $base
    rect metal4 $feed3 36.0 [expr {$rr3 + 1.0}] 36.6

    # ------------------------------------------------------------------
    # Stage 2 bias: the VB2 feed, RR2 and QR2's return
    # They pass the ground band through the one gap between Cd1's frame cuts
    # and Cd2's, VB2 on Metal4 and the return and br2 on Metal3. Below it
    # the feed and the return run just right of Rf1's cuts.
    puts "lvb_rf: stage 2 bias"
    set feed2 [expr {$left2 + 2.6}]
    if {$feed2 < $vf1 + 7.0 + 0.3} { error "lvb_rf: the VB2 feed is too close to Rf1" }

    # VB2 feed up to the band, over to QR2's column and up to its collector
    wire VB2 4 $feed2 0 [expr {$feed2 + 1.6}] 57.6 v $vb2_feed
    set column2 [expr {$reference2_x - 0.25}]
    wire "VB2 to QR2" 4 $column2 56.3 [expr {$feed2 + 1.6}] 57.6 h $vb2_feed
    wire "VB2 collector" 4 $column2 56.3 [expr {$column2 + 1.6}] [expr {$row + 3.3}] v $vb2_feed

    # RR2 under Cd2's frame, VB2 end onto the feed
    set rr2 [expr {$feed2 + 2.1}]
    place xbias/XRR2 [pcell rppd w 1 l 22.5 b 0] $rr2 28.0   ;# w 1 l 22.5
    rf_resistor xbias/XRR2 rppd 1 $base
    rect metal1 $rr2 27.0 [expr {$rr2 + 1.0}] 27.87
    cuts "xbias/XRR2 VB2" 1 4 $rr2 27.0 [expr {$rr2 + 1.0}] 27.6 $base
    rect metal4 $feed2 27.0 [expr {$rr2 + 1.0}] 27.6

    # br2 end up through the gap and over to QR2's base
    set br2 [expr {$feed2 - 1.2}]
    rect metal1 $rr2 50.63 [expr {$rr2 + 1.0}] 51.9
    cuts "xbias/XRR2 br2" 1 3 $rr2 51.3 [expr {$rr2 + 1.0}] 51.9 $base
    rect metal3 $br2 51.3 [expr {$rr2 + 1.0}] 51.9
    rect metal3 $br2 51.3 [expr {$br2 + 0.5}] 59.3
    rect metal3 [expr {$reference2_x - 0.5}] 58.8 [expr {$br2 + 0.5}] 59.3
    rect metal3 [expr {$reference2_x - 0.5}] 58.8 [expr {$reference2_x + 0.5}] [expr {$row - 1.6}]

    # QR2's return from under its strap to the bias block's VSS bar on Metal3
    # The VSS line under the strap is the only VSS there with no stage mesh
    # on Metal2 beneath it, so the return starts there.
    set vss2 [expr {$strap2 - 0.6}]
    set drop2 [expr {$br2 - 1.3}]
    rect metal1 $vss2 59.0 [expr {$vss2 + 1.2}] $ring_low
    cuts "QR2 return" 1 3 $vss2 59.2 [expr {$vss2 + 1.2}] [expr {$ring_low - 0.5}] $reference2
    wire "QR2 return" 3 $vss2 57.2 [expr {$vss2 + 1.2}] [expr {$ring_low - 0.5}] v $reference2
    wire "QR2 return across" 3 $vss2 57.2 [expr {$drop2 + 1.0}] 58.2 h $reference2
    wire "QR2 return down" 3 $drop2 13.0 [expr {$drop2 + 1.0}] 58.2 v $reference2
    wire "QR2 return over" 3 $drop2 13.0 [expr {$feed2 + 1.2}] 14.0 h $reference2
    wire "QR2 return to the edge" 3 $feed2 0 [expr {$feed2 + 1.2}] 14.0 v $reference2

    # base resistors of Q2 and Q3 under the VC straps, each stage's bias along Metal4 just over the mesh
    wire "VB2 to the base" 4 [expr {$c1 + 12.0}] 56.3 $column2 56.9 h $base
    wire "VB3 to the base" 4 [expr {$c2 + 10.5}] 56.3 [expr {$feed3 + 1.6}] 56.9 h $base
    foreach {stage x} [list xg2 [expr {$c1 + 12.0}] xg3 [expr {$c2 + 10.5}]] {
        place $stage/XRb [pcell rppd w 0.5 l 3.62 b 0] $x 59.0   ;# w 0.5 l 3.62
        rf_resistor $stage/XRb rppd 0.5 $base
        rect metal1 $x 57.5 [expr {$x + 0.5}] 58.87
        cuts "$stage/XRb bias" 1 4 $x 57.5 [expr {$x + 0.5}] 58.2 $base
        rect metal4 $x 56.3 [expr {$x + 0.5}] 58.2
        rect metal1 $x 62.75 [expr {$x + 0.5}] 63.9
        cuts "$stage/XRb base" 1 5 $x 63.3 [expr {$x + 0.5}] 63.9 $base
    }

    # ------------------------------------------------------------------
    # Channel 3: C3 riser, tank, output DC block and pull-down, VC3 strap
    puts "lvb_rf: stage 3 tank and output"
    set c3 $channel3
    cuts "C3 riser" 3 7 $c3 [expr {$row + 1.3}] [expr {$c3 + 3.0}] [expr {$row + 4.3}] $gain_total
    strap C3 7 $c3 [expr {$row + 1.3}] [expr {$c3 + 3.0}] $top v $gain_total
    pin C3 7 $c3 $pin_low [expr {$c3 + 3.0}] $top

    place XCt3 [pcell cmim w 2.9 l 2.9] [expr {$c3 + 4.5}] [expr {$row + 2.0}]   ;# 2.9 x 2.9
    rect metal6 [expr {$c3 + 3.0}] [expr {$row + 1.55}] [expr {$c3 + 5.1}] [expr {$row + 4.3}]

    place XRs3 [pcell rppd w 0.74 l 3.52 b 0] [expr {$c3 + 1.0}] [expr {$row + 5.2}]   ;# w 0.74 l 3.52
    rf_resistor XRs3 rppd 0.74 $base
    rect metal1 [expr {$c3 + 1.0}] [expr {$row + 3.6}] [expr {$c3 + 2.0}] [expr {$row + 5.07}]
    cuts "XRs3 C3" 1 5 [expr {$c3 + 1.0}] [expr {$row + 3.6}] [expr {$c3 + 2.0}] [expr {$row + 4.3}] $base
    rect metal1 [expr {$c3 + 1.0}] [expr {$row + 8.6}] [expr {$c3 + 4.3}] [expr {$row + 9.15}]
    cuts "XRs3 VC3" 1 5 [expr {$c3 + 3.5}] [expr {$row + 8.6}] [expr {$c3 + 4.3}] [expr {$row + 9.15}] $base
    rect metal5 [expr {$c3 + 3.5}] [expr {$row + 5.5}] [expr {$c3 + 4.3}] [expr {$row + 9.15}]

    set vc3 [expr {$c3 + 9.3}]
    rect metal5 [expr {$c3 + 8.0}] [expr {$row + 2.0}] [expr {$vc3 + 2.0}] [expr {$row + 5.0}]
    stack 5 7 $vc3 [expr {$row + 2.0}] [expr {$vc3 + 2.0}] [expr {$row + 5.0}]
    strap VC3 7 $vc3 [expr {$row + 2.0}] [expr {$vc3 + 2.0}] $top v
    pin VC3 7 $vc3 $pin_low [expr {$vc3 + 2.0}] $top

    set vf3 [expr {$vc3 + 4.0}]
    strap VF3 7 $vf3 47.0 [expr {$vf3 + 4.4}] $top v $gain_total
    pin VF3 7 $vf3 $pin_low [expr {$vf3 + 4.4}] $top
    if {abs($vf3 + 4.4 + 5.9 - $right) > 0.001} { error "lvb_rf: the right edge is not 5.9 um past VF3" }

    # Cout under the riser, its bottom plate out to the right edge on Metal5
    # RFOUT crosses under the VF3 strap, so it stays on Metal5 until the edge.
    # The strap begins past Rpd's landing, which stays on Cout's lead.
    place XCout [pcell cmim w 3.95 l 3.95] [expr {$c3 + 5.5}] [expr {$row - 4.0}]   ;# 3.95 x 3.95
    # Its top plate lead drops under the riser and enters from the left, away from Ct3
    rect metal6 $c3 [expr {$row - 3.0}] [expr {$c3 + 3.0}] [expr {$row + 1.35}]
    rect metal6 $c3 [expr {$row - 3.0}] [expr {$c3 + 7.0}] [expr {$row - 1.0}]
    set rpd [expr {$c3 + 14.0}]
    rect metal5 [expr {$c3 + 9.8}] [expr {$row - 4.6}] [expr {$rpd + 1.4}] [expr {$row - 1.6}]
    strap RFOUT 5 [expr {$rpd + 1.4}] [expr {$row - 4.6}] [expr {$right - 3.0}] [expr {$row - 1.6}] h
    stack 5 7 [expr {$right - 3.0}] [expr {$row - 4.6}] $right [expr {$row - 1.6}]
    pin RFOUT 7 [expr {$right - 3.0}] [expr {$row - 4.6}] $right [expr {$row - 1.6}]

    # Rpd from RFOUT down to the stage 3 ground
    place XRpd [pcell rppd w 1 l 3.62 b 0] $rpd 57.5   ;# w 1 l 3.62
    rf_resistor XRpd rppd 1 $base
    cuts "XRpd RFOUT" 1 5 $rpd 61.25 [expr {$rpd + 1.0}] 61.9 $base
    rect metal1 $rpd 55.9 [expr {$rpd + 1.0}] 57.37
    cuts "XRpd G3" 1 2 $rpd 55.9 [expr {$rpd + 1.0}] 56.7 $base

    # output port's ground landing above RFOUT, and stage 3's beside it below
    # The plane outside the core joins the two.
    rect metal7 [expr {$right - 3.0}] [expr {$row + 0.4}] $right [expr {$row + 4.4}]
    pin GOUT 7 [expr {$right - 3.0}] [expr {$row + 0.4}] $right [expr {$row + 4.4}]

    # ------------------------------------------------------------------
    # Supply filters: Cd under each stage, Rf under each Cd, VDD bar at the bottom
    puts "lvb_rf: supply filters"
    set filters [list \
        1 XCd1 XRf1 7 2.8 [expr {$vf1 - 31.1}] $vf1 $q1_total \
        2 XCd2 XRf2 5 2 [expr {$vf2 - 29.2}] $vf2 $gain_total \
        3 XCd3 XRf3 5 2 [expr {$vf3 - 31.2}] $vf3 $gain_total]
    set cd_low 16.5
    set cd_high [expr {$cd_low + 36.0}]
    foreach {stage cap resistor rf_width rf_length cd_left strap_left ma} $filters {
        place $cap [pcell cmim w 36 l 36] $cd_left $cd_low   ;# 36 x 36
        set cd_right($stage) [expr {$cd_left + 36.0}]
        set cd_start($stage) $cd_left

        # bottom plate frame on Metal5, on the stage's ground
        rect metal5 [expr {$cd_left - 3.1}] [expr {$cd_high + 0.3}] [expr {$cd_left + 39.1}] [expr {$cd_high + 3.1}]
        rect metal5 [expr {$cd_left - 3.1}] [expr {$cd_low - 3.1}] [expr {$cd_left + 39.1}] [expr {$cd_low - 0.3}]
        rect metal5 [expr {$cd_left - 3.1}] [expr {$cd_low - 3.1}] [expr {$cd_left - 0.3}] [expr {$cd_high + 3.1}]
        rect metal5 [expr {$cd_left + 36.3}] [expr {$cd_low - 3.1}] [expr {$cd_left + 39.1}] [expr {$cd_high + 3.1}]

        # Rf with its VDD end down to the bar and VC end up to Cd's top plate
        # Rf1 is 7 um wide, so that its contact bars carry Q1's current
        set rx $strap_left
        set top_end [expr {7.0 + $rf_length + 0.07}]
        place $resistor [pcell rsil w $rf_width l $rf_length b 0] $rx 7.0   ;# w 5 l 2, Rf1 w 7 l 2.8
        rf_resistor $resistor rsil $rf_width $ma
        wire "$resistor VDD" 1 [expr {$rx - 0.5}] 3.0 [expr {$rx + $rf_width + 0.5}] 6.93 v $ma
        cuts "$resistor VDD" 1 7 $rx 3.0 [expr {$rx + $rf_width}] 6.2 $ma
        wire "$resistor VC$stage" 1 [expr {$rx - 0.5}] $top_end [expr {$rx + $rf_width + 0.5}] 12.6 v $ma
        cuts "$resistor VC$stage" 1 6 $rx [expr {$top_end + 0.53}] [expr {$rx + $rf_width}] 12.6 $ma
        # widen the stack's metals past its ends, where the cut grid can leave no endcap
        foreach level {1 2 3 4 5} {
            rect [metal $level] $rx [expr {$top_end + 0.47}] [expr {$rx + $rf_width}] 12.66
        }
        wire "VC$stage plate lead" 6 [expr {$rx + 0.5}] [expr {$top_end + 0.53}] [expr {$rx + 4.5}] 51.5 v $ma
        cuts "VC$stage landing" 6 7 $strap_left 47.0 [expr {$strap_left + 4.4}] 51.5 $ma
    }
    set frame_left [expr {$cd_start(1) - 3.1}]
    set frame_right [expr {$cd_right(3) + 3.1}]

    # draw the VDD bar
    wire VDD 7 $frame_left 0 $frame_right 4.0 h $vdd_total

    # ------------------------------------------------------------------
    # Grounds: VSS on Metal1, the stage grounds G1 to G3 on Metal2
    # Only VSS taps the substrate, so the stage grounds stay nets of their
    # own in the extraction. The meshes stay out from under the coupling
    # capacitors and Cout, whose bottom plates are B2, B3 and RFOUT, and clear
    # of RR3 and its feed.
    puts "lvb_rf: grounds"
    set mesh_low 53.3
    set under_channel 56.9
    set gap_left [expr {$feed3 - 0.8}]
    # Metal wider than 30 um needs slits, so the field under Q1 is split in two,
    # with Rb in the gap
    set field_split [expr {$rb - 1.05}]
    set field_right [expr {$field_split + 2.6}]
    set field_end [expr {$field_right + 29.6}]
    set references [expr {2 * $reference1}]

    # VSS fields under the references and Q1's left half, joined at the bottom
    # The stages' DC enters the left field through its join with G1.
    set rf_total [expr {$e1_total + 2 * $gain_total}]
    foreach {name x1 y1 x2 y2 dir ma} [list \
            "ground under the references" $left1 0 $field_split $ring_low v $references \
            "ground bridge" $field_split 0 $field_right 2.0 h $references \
            "ground left field" $field_right 0 $field_end $ring_low v [expr {$rf_total + $references}]] {
        rect metal1 $x1 $y1 $x2 $y2
        wire $name 2 $x1 $y1 $x2 $y2 $dir $ma
    }
    foreach {x1 x2} [list $left1 $field_split $field_right $field_end] {
        stack 1 2 [expr {$x1 + 0.3}] [expr {$mesh_low + 0.3}] [expr {$x2 - 0.3}] [expr {$mesh_low + 1.3}]
        for {set y 4.0} {$y < 50.0} {set y [expr {$y + 10.0}]} {
            stack 1 2 [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 1.0}]
        }
    }

    # VSS Metal2 across the Rb gap under QR1B's strap, which would leave notches
    rect metal2 $field_split [expr {$ring_low - 0.6}] $field_right [expr {$ring_low + 0.6}]

    # VSS line along the rings' lower sides, and under QR3
    rect metal1 $left1 [expr {$ring_low - 0.72}] $right3 $ring_low
    rect metal1 $left3 $mesh_low $gap_left $ring_low

    # QR3's return down to the bias block's VSS bar on Metal3
    set vss3 [expr {$reference + 3.0}]
    rect metal1 $vss3 59.0 [expr {$vss3 + 1.2}] $ring_low
    cuts "QR3 return" 1 3 $vss3 59.2 [expr {$vss3 + 1.2}] [expr {$ring_low - 0.5}] $reference3
    wire "QR3 return" 3 $vss3 0 [expr {$vss3 + 1.2}] $ring_low v $reference3

    # stage meshes on Metal2, with a gap between stages
    # Every stage returns its DC westward through the joins to VSS, so channel
    # 1 carries stages 2 and 3 on Metal2 and Metal3.
    set pieces [list \
        "G1 under Q1" [expr {$field_end + 0.3}] $mesh_low $right1 $ring_low h $rf_total \
        "G1 under channel 1" $right1 $mesh_low [expr {$left2 - 0.3}] $under_channel h $gain_total \
        "G1 riser to the join" [expr {$left2 - 2.0}] $mesh_low [expr {$left2 - 0.3}] $ring_low h [expr {2 * $gain_total}] \
        "G2 under Q2" $left2 $mesh_low $right2 $ring_low h [expr {2 * $gain_total}] \
        "G2 under channel 2" $right2 $mesh_low [expr {$left3 - 0.3}] $under_channel h $gain_total \
        "G3 under Q3" $g3_left $mesh_low $right3 $ring_low h $gain_total \
        "G3 under channel 3" $right3 $mesh_low $right $under_channel h $base]
    foreach {name x1 y1 x2 y2 dir ma} $pieces {
        wire $name 2 $x1 $y1 $x2 $y2 $dir $ma
    }
    pin G1 2 [expr {$field_end + 1.3}] [expr {$mesh_low + 0.5}] [expr {$field_end + 4.3}] [expr {$mesh_low + 3.0}]
    pin G2 2 [expr {$left2 + 1.0}] [expr {$mesh_low + 0.5}] [expr {$left2 + 4.0}] [expr {$mesh_low + 3.0}]
    wire "G1 under channel 1" 3 $right1 $mesh_low [expr {$left2 - 0.3}] $under_channel h $gain_total
    stack 2 3 [expr {$right1 + 0.2}] [expr {$mesh_low + 0.2}] [expr {$left2 - 0.5}] [expr {$under_channel - 0.2}]

    # joins between the grounds, drawn in a cell of their own
    # The core's extraction would merge them, so they stay out of lvb_core and
    # are simulated as links of the ground network.
    ground_join VSS_G1 2 $field_end $mesh_low [expr {$field_end + 0.3}] $ring_low h $rf_total
    ground_join G1_G2 2 [expr {$left2 - 0.3}] $mesh_low $left2 $ring_low h [expr {2 * $gain_total}]

    # each Cd's frame down to its own stage's mesh
    set stage_span [list \
        1 $frame_left [expr {$left2 - 0.5}] $e1_total \
        2 [expr {$cd_start(2) - 2.9}] [expr {$left3 - 0.5}] $gain_total \
        3 [expr {$g3_left + 0.2}] [expr {$frame_right - 0.2}] $gain_total]
    foreach {stage x1 x2 ma} $stage_span {
        cuts "Cd$stage frame" 2 5 [expr {$x1 + 0.2}] [expr {$cd_high + 0.9}] [expr {$x2 - 0.2}] [expr {$cd_high + 2.9}] $ma
    }
    rect metal2 $frame_left [expr {$cd_low - 3.1}] [expr {$frame_left + 2.8}] $mesh_low
    cuts "Cd1 frame left" 2 5 [expr {$frame_left + 0.2}] [expr {$cd_low - 2.9}] [expr {$frame_left + 2.6}] [expr {$cd_high + 2.9}] $base

    # Cd2's frame to Cd3's across the VB3 feed and QR3's return
    # Stage 3's DC crosses here and runs along both frames' tops to their cuts.
    ground_join G2_G3 5 [expr {$cd_right(2) + 3.1}] [expr {$cd_high + 0.3}] [expr {$cd_start(3) - 3.1}] [expr {$cd_high + 3.1}] h $gain_total
    wire "Cd2 frame top" 5 [expr {$cd_start(2) - 3.1}] [expr {$cd_high + 0.3}] [expr {$cd_right(2) + 3.1}] [expr {$cd_high + 3.1}] h $gain_total
    wire "Cd3 frame top" 5 [expr {$cd_start(3) - 3.1}] [expr {$cd_high + 0.3}] [expr {$cd_right(3) + 3.1}] [expr {$cd_high + 3.1}] h $gain_total

    # stage 3's ground landing at the right edge, below RFOUT
    cuts "G3 landing" 2 7 [expr {$right - 3.0}] $mesh_low $right $under_channel $base
    pin G3 7 [expr {$right - 3.0}] $mesh_low $right $under_channel

    # ------------------------------------------------------------------
    # Bypasses of stages 2 and 3 over their rows, from the tank's pin to the plate
    # Each top plate (TopMetal1) is a ground of its own (GT2, GT3), joined
    # beside the core to its stage's Cd frame, and each bottom plate (Metal5)
    # reaches Ct's plate over the riser. Each is as wide as the row allows
    # between the base's drop to Metal4 and the riser.
    puts "lvb_rf: stage 2 and 3 bypasses"
    set bypass_low [expr {$row - 9.2}]
    foreach {stage cap left width channel} [list \
            2 XCb2 [expr {$base2_drop + 1.64}] 19.2 $c2 \
            3 XCb3 [expr {$base3_drop + 1.64}] 20.4 $c3] {
        place $cap [pcell cmim w $width l 18.6] $left $bypass_low   ;# 19.2 and 20.4 x 18.6
        lassign [part $cap top] - - plate_right -
        rect metal5 [expr {$left + $width}] [expr {$row + 5.0}] [expr {$channel + 4.3}] [expr {$row + 7.6}]
        set frame_join [expr {$stage == 2 ? $left2 + 4.2 : $g3_left + 0.55}]
        rect metal6 $frame_join 53.8 $plate_right 57.6
        join_cuts GT${stage}_G$stage 5 6 [expr {$frame_join + 0.5}] 54.2 [expr {$plate_right - 0.4}] 55.5 ""
        pin GT$stage 6 $frame_join 53.8 [expr {$frame_join + 3.0}] 55.6

        # return from the plate's middle to the frame, then through the mesh
        set mesh [expr {$stage == 2 ? $right2 - $left2 : $right3 - $g3_left}]
        ground_return GT$stage TopMetal1 [expr {$bypass_low + 9.3 - 54.85}] [expr {$plate_right - $frame_join}]
        ground_return GT${stage}_MESH Metal2 [expr {$row - $cd_high - 1.9}] $mesh
    }

    # ------------------------------------------------------------------
    # Ground returns through the stage meshes
    # GIN returns from its pad down its plate to Cd1's frame, the others from
    # their Cd's frame to their emitters. Between the stages the mesh and the
    # frame tops under each channel carry the return to the next row, and
    # stage 3's output return runs from its landing at the right edge. The
    # meshes under the rows are as wide as they are long and are taken as
    # nodes.
    ground_return GIN_G1 TopMetal1 [expr {($row + 5.3 + $top) / 2.0 - 54.85}] [expr {$apron - 67.0}]
    ground_return G1_CHANNEL Metal2+Metal3+Metal5 [expr {$left2 - 0.3 - $right1}] [expr {$under_channel - $mesh_low}]
    ground_return G2_CHANNEL Metal2+Metal5 [expr {$cd_right(2) + 3.1 - $right2}] [expr {$under_channel - $mesh_low}]
    ground_return G2 Metal2 [expr {$row - $cd_high - 1.9}] [expr {$right2 - $left2}]
    ground_return G3 Metal2 [expr {$row - $cd_high - 1.9}] [expr {$right3 - $g3_left}]
    ground_return G3OUT Metal2+Metal5 [expr {$right - $right3}] [expr {$under_channel - $mesh_low}]

    # ------------------------------------------------------------------
    # Links outside the core, planned and not drawn
    # GOUT joins stage 3's landing through a TopMetal1 bar 10 um wide down
    # the right edge, past RFOUT. Each link is the length between the
    # centres of its landings. Each coil's cold end is a TopMetal2 bar 3 um
    # wide across its tank pin and its filter pin.
    planned G3_GOUT TopMetal1 [expr {$row + 2.4 - ($mesh_low + $under_channel) / 2.0}] 10.0
    foreach {stage tank filter} [list 1 $vc1 $vf1 2 $vc2 $vf2 3 $vc3 $vf3] {
        planned VF${stage}_BAR TopMetal2 [expr {$filter + 2.2 - $tank - 1.0}] 3.0
    }

    # return what was drawn at the bottom edge
    return [list width $right height $top \
        VB1 {12.0 0 13.6 1.6} \
        VB2 [list $feed2 0 [expr {$feed2 + 1.6}] 1.6] \
        VB3 [list $feed3 0 [expr {$feed3 + 1.6}] 1.6] \
        VDD [list $frame_left 0 $frame_right 4.0] \
        VSS [list $field_right 0 $field_end 2.0] \
        VSS2 [list $feed2 0 [expr {$feed2 + 1.2}] 1.6] \
        VSS3 [list $vss3 0 [expr {$vss3 + 1.2}] 1.6]]
}

set rf(drawn) [rf_draw]

# Block size and the terminals that the core joins to the bias block
set rf(width) 200.6
set rf(height) 76.0
set rf(VB1) {12.0 0 13.6 1.6}       ;# Metal4
set rf(VB2) {108.4 0 110.0 1.6}     ;# Metal4
set rf(VB3) {151.3 0 152.9 1.6}     ;# Metal4
set rf(VDD) {66.8 0 198.2 4.0}      ;# TopMetal2
set rf(VSS) {30.9 0 60.5 2.0}       ;# Metal2, with Metal1 under it
set rf(VSS2) {108.4 0 109.6 1.6}    ;# Metal3
set rf(VSS3) {154.55 0 155.75 1.6}  ;# Metal3

# check them against the drawing
dict for {key value} $rf(drawn) {
    if {[lmap number $value {format %.3f $number}] ne [lmap number $rf($key) {format %.3f $number}]} {
        error "lvb_rf: rf($key) is $rf($key) but the drawing has $value"
    }
}
unset rf(drawn)
puts "lvb_rf: block $rf(width) x $rf(height) um"
