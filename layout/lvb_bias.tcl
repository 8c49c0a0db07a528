# LugVband bias layout

currents_from "signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 30 (extracted, mean plus three sigma), on the core of commit 5ef0118"

# ---------------------------------------------------------------------------
# Helpers

# Poly bar under a row of gates, with contacts and a Metal1 strap
# STRAP narrows the strap where a source strip comes down beside it.
proc bias_gate_bar {x1 x2 bottom contacts {strap ""}} {
    rect poly $x1 [expr {$bottom - 0.95}] $x2 [expr {$bottom - 0.1}]
    foreach x $contacts {
        rect pc [expr {$x - 0.18}] [expr {$bottom - 0.72}] [expr {$x + 0.18}] [expr {$bottom - 0.36}]
    }
    if {$strap eq ""} { set strap [list $x1 $x2] }
    rect metal1 [lindex $strap 0] [expr {$bottom - 0.8}] [lindex $strap 1] [expr {$bottom - 0.3}]
}

# Well tie (n) or substrate tie (p) strip with Metal1 over it
proc bias_tie {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "ptap"}]
    set contact [expr {$kind eq "n" ? "nsc" : "ptapc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Via from a source or drain strip at VIA_Y, and a Metal2 lane up to a Metal3 bus
proc bias_riser {name x via_y bus_y1 bus_y2 ma} {
    set x1 [expr {$x - 0.145}]
    set x2 [expr {$x + 0.145}]
    rect metal1 $x1 [expr {$via_y - 0.05}] $x2 [expr {$via_y + 0.55}]
    cuts $name/via1 1 2 $x1 $via_y $x2 [expr {$via_y + 0.5}] $ma
    wire $name/lane 2 $x1 $via_y $x2 $bus_y2 v $ma
    cuts $name/via2 2 3 $x1 $bus_y1 $x2 $bus_y2 $ma
}

# Drain switches of stages 2 and 3 in one row (suffix A or B)
# Each output line runs from the switch to its VB line at LINE_X, and each
# leg bus from BUS_LEFT over the leg array to the switch.
proc bias_stage_switches {suffix cell switch_x line_x leg_bus bottom fingers ma bus_left y1 y2} {
    set bus [string tolower $suffix]
    foreach stage {2 3} {
        set name xbias/XMS${stage}${suffix}
        bias_switch $name $cell [dict get $switch_x $stage] $bottom [dict get $leg_bus $stage] [expr {$ma / $fingers}]
        lassign [part $name active] left - right
        lassign [dict get $line_x $stage] lx1 lx2
        wire $name/output 1 $left $y1 $lx2 $y2 h $ma
        cuts $name/output_stack 1 4 $lx1 $y1 $lx2 $y2 $ma
        lassign [dict get $leg_bus $stage] by1 by2
        wire xbias/d${stage}${bus}_bus 3 $bus_left $by1 $right $by2 h $ma
    }
}

# Current of each strip of a multi-finger cell, from the owner of each finger
proc bias_strip_currents {fingers finger_ma} {
    set strips {}
    for {set k 0} {$k <= [llength $fingers]} {incr k} {
        set ma 0.0
        foreach j [list [expr {$k - 1}] $k] {
            set owner [lindex $fingers $j]
            if {$j >= 0 && [dict exists $finger_ma $owner]} { set ma [expr {$ma + [dict get $finger_ma $owner]}] }
        }
        lappend strips $ma
    }
    return $strips
}

# Interdigitated PMOS array in one kit cell
# OWNERS names the device of each drain strip from left to right, and each
# drain strip serves the two fingers beside it. The end pairs are dummies
# whose gates, sources and drains tie to the VDD bus. Sources and dummy
# drains rise on Metal1 to the VDD bus over the well tie, the other drains
# on Metal2 lanes to the Metal3 bus of their owner in BUSES.
proc bias_finger_array {name cell x bottom owners buses finger_ma} {
    place $name $cell $x $bottom
    lassign [part $name active] left - right top
    set count [llength $::device($cell,sd)]
    if {$count != 2 * [llength $owners] + 1} { error "$name: [llength $owners] drain owners for $count strips" }
    set last [expr {$count - 2}]

    # gates: PBIAS bar under the middle, VDD bars under the dummy pairs
    set contacts {}
    for {set k 2} {$k < $last - 1} {incr k} { lappend contacts [centre_x [part $name gate $k]] }
    bias_gate_bar [lindex [part $name gate 2] 0] [lindex [part $name gate [expr {$last - 2}]] 2] $bottom $contacts
    bias_gate_bar [expr {$left - 0.9}] [lindex [part $name gate 1] 2] $bottom [list [expr {$left - 0.57}]]
    bias_gate_bar [lindex [part $name gate [expr {$last - 1}]] 0] [expr {$right + 0.9}] $bottom [list [expr {$right + 0.57}]]
    set bus_bottom [expr {$top + 0.8}]
    rect metal1 [expr {$left - 0.8}] [expr {$bottom - 0.8}] [expr {$left - 0.35}] $bus_bottom
    rect metal1 [expr {$right + 0.35}] [expr {$bottom - 0.8}] [expr {$right + 0.8}] $bus_bottom

    # sources and drains
    set fingers {}
    foreach owner $owners { lappend fingers $owner $owner }
    set strip_ma [bias_strip_currents $fingers $finger_ma]
    for {set k 0} {$k < $count} {incr k} {
        set strip [part $name sd $k]
        lassign $strip x1 - x2
        set ma [lindex $strip_ma $k]
        set owner [expr {$k % 2 ? [lindex $owners [expr {$k / 2}]] : "dummy"}]
        if {$ma == 0} {
            rect metal1 $x1 $top $x2 $bus_bottom
            continue
        }
        contacts $name/sd$k {*}$strip $ma
        if {$owner eq "dummy"} {
            wire $name/source$k 1 $x1 $top $x2 $bus_bottom v $ma
        } else {
            lassign [dict get $buses $owner] y1 y2
            bias_riser $name/drain$k [centre_x $strip] [expr {$top - 0.6}] $y1 $y2 $ma
        }
    }

    # well tie under the VDD bus
    bias_tie n $left [expr {$top + 1.3}] $right [expr {$top + 1.9}]
}

# Drain switch in one kit cell with its gate bar under it
# Even strips (the output) rise on Metal1 to the output bus over the cell,
# odd strips (the leg's drain) on Metal2 lanes to the leg's Metal3 bus.
proc bias_switch {name cell x bottom bus finger_ma} {
    place $name $cell $x $bottom
    lassign [part $name active] left - right top
    set count [llength $::device($cell,sd)]
    set first [lindex [part $name gate 0] 0]
    set end [lindex [part $name gate [expr {$count - 2}]] 2]
    set contacts {}
    for {set cx [expr {$first + 0.4}]} {$cx < $end - 0.3} {set cx [expr {$cx + 2.04}]} { lappend contacts $cx }
    bias_gate_bar $first $end $bottom $contacts
    lassign $bus y1 y2
    for {set k 0} {$k < $count} {incr k} {
        set strip [part $name sd $k]
        lassign $strip x1 - x2
        set ma [expr {($k == 0 || $k == $count - 1 ? 1 : 2) * $finger_ma}]
        contacts $name/sd$k {*}$strip $ma
        if {$k % 2 == 0} {
            wire $name/drain$k 1 $x1 $top $x2 [expr {$top + 0.8}] v $ma
        } else {
            bias_riser $name/source$k [centre_x $strip] [expr {$top - 0.6}] $y1 $y2 $ma
        }
    }
}

# Resistor of COUNT equal segments in series, PITCH apart from X, body from Y
# The first two segments join on the JOIN side and the joints alternate from
# there, so an even count leaves both free ends on the other side. Returns
# the free ends of the first and the last segment.
proc bias_resistor {name cell count x y pitch join ma} {
    lassign $::device($cell,body) bx1 by1
    for {set k 1} {$k <= $count} {incr k} {
        place ${name}_s$k $cell [expr {$x + ($k - 1) * $pitch - $bx1}] [expr {$y - $by1}]
    }
    for {set k 1} {$k < $count} {incr k} {
        set side [expr {($k % 2 == 1) == ($join eq "bottom") ? 0 : 1}]
        lassign [part ${name}_s$k ends $side] x1 y1
        lassign [part ${name}_s[expr {$k + 1}] ends $side] - - x2 y2
        wire $name/joint$k 1 $x1 $y1 $x2 $y2 h $ma
    }
    set free [expr {$join eq "bottom" ? 1 : 0}]
    set tail [expr {$count % 2 == 0 ? $free : 1 - $free}]
    return [list [part ${name}_s1 ends $free] [part ${name}_s$count ends $tail]]
}

# ---------------------------------------------------------------------------
# Block

proc draw_bias_block {} {
    global bias device

    # currents at ff_hot in high gain, mA
    set leg1_ma 0.285
    set leg_ma 0.313
    set ptat_ma 0.029
    set mirror_ma [expr {$leg1_ma + 2 * $leg_ma + 2 * $ptat_ma}]
    set gain_ma [expr {0.722 + 2 * 0.460}]
    set supply_ma 2.61
    set sense_ma 0.0028
    set mode_ma 0.01

    # outline and the columns that run the block's height
    set width 276.5
    set height 127.5
    set vb1_x {3.0 5.0}
    set vdd_x {162.5 166.5}
    set left_rail {0.0 2.0}
    set right_rail {274.5 276.5}

    # right of the leg rows: the lower VDD strap, then each stage's switches
    # and output line, which jogs over to the right of its decoupling MIM
    set vdd_low_x {210.0 214.0}
    set switch_x [dict create 2 215.5 3 238.0]
    set line_x [dict create 2 {234.0 236.0} 3 {256.5 258.5}]
    set upper_x [dict create 2 {225.6 227.6} 3 {270.5 272.5}]
    set jog_y {58.0 60.0}
    set vss_bar [list 124.5 $height]

    # rows, by the bottom of their active
    set gain_row 24.0
    set mirror_row 36.0
    set pbias_bus {46.4 47.0}
    set vbq_bus {47.6 48.2}
    set pbias_x {75.25 75.85}   ;# the PTAT collector trunk, carried down to both leg rows

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: mirror row"

    # XMP1, XMP2 (w=8 l=2 ng=2), XML1A (w=80 l=2 ng=20), XML2A and XML3A
    # (w=88 l=2 ng=22 each) share the 4 um by 2 um finger. Each leg's drain
    # strips are mirrored about the centre, and the mirror pair holds the two
    # middle ones. XML2A and XML3A have 11 strips each, so each takes the
    # odd one on its own side.
    set side {ML1A ML2A ML3A ML1A ML2A ML3A ML1A ML2A ML3A ML1A ML2A ML3A ML1A ML2A ML3A ML2A}
    set other [lreplace [lreverse $side] 0 0 ML3A]
    set owners [concat dummy $side MP1 MP2 $other dummy]
    set top [expr {$mirror_row + 4.0}]
    set d1a_bus [list [expr {$top + 3.4}] [expr {$top + 4.0}]]
    set leg_bus [dict create \
        2 [list [expr {$top + 4.3}] [expr {$top + 4.9}]] \
        3 [list [expr {$top + 5.2}] [expr {$top + 5.8}]]]
    set finger_ma [dict create ML1A [expr {$leg1_ma / 20}] ML2A [expr {$leg_ma / 22}] ML3A [expr {$leg_ma / 22}] \
        MP1 [expr {$ptat_ma / 2}] MP2 [expr {$ptat_ma / 2}]]
    set mirror_cell [pcell pmos w 288 l 2 ng 72]
    bias_finger_array mirror_array $mirror_cell 36.0 $mirror_row $owners \
        [list ML1A $d1a_bus ML2A [dict get $leg_bus 2] ML3A [dict get $leg_bus 3] MP1 $pbias_bus MP2 $vbq_bus] $finger_ma
    set mp2_strip [expr {2 * [lsearch $owners MP2] + 1}]
    lassign [part mirror_array active] mirror_left - mirror_right
    wire mirror_array/vdd_bus 1 [expr {$mirror_left - 0.8}] [expr {$top + 0.8}] [lindex $vdd_low_x 1] [expr {$top + 2.4}] h $mirror_ma
    cuts mirror_array/vdd_stack 1 6 [lindex $vdd_low_x 0] [expr {$top + 0.6}] [lindex $vdd_low_x 1] [expr {$top + 2.6}] $mirror_ma

    # switches XMS1A (w=80 l=0.13 ng=20), XMS2A and XMS3A (w=88 l=0.13 ng=22), gates on VSS
    set output_bus [list [expr {$top + 0.8}] [expr {$top + 2.3}]]
    bias_switch xbias/XMS1A [pcell pmos w 80 l 0.13 ng 20] 16.5 $mirror_row $d1a_bus [expr {0.339 / 24}]
    lassign [part xbias/XMS1A active] ms1a_left - ms1a_right
    lassign $output_bus y1 y2
    wire xbias/XMS1A/output 1 [lindex $vb1_x 0] $y1 $ms1a_right $y2 h $leg1_ma
    cuts xbias/XMS1A/output_stack 1 4 [lindex $vb1_x 0] $y1 [lindex $vb1_x 1] $y2 $leg1_ma
    wire xbias/d1a_bus 3 $ms1a_left [lindex $d1a_bus 0] [expr {$mirror_right - 2.0}] [lindex $d1a_bus 1] h $leg1_ma
    set switch_cell [pcell pmos w 88 l 0.13 ng 22]
    bias_stage_switches A $switch_cell $switch_x $line_x $leg_bus $mirror_row 22 $leg_ma [expr {$mirror_left + 2.0}] $y1 $y2
    lassign [part xbias/XMS2A active] ms2a_left
    lassign [part xbias/XMS3A active] - - ms3a_right

    # switch gates to the rails, XMS2A's through XMS3A's bar
    set y1 [expr {$mirror_row - 0.8}]
    set y2 [expr {$mirror_row - 0.3}]
    rect metal1 [lindex $left_rail 0] $y1 [lindex [part xbias/XMS1A gate 0] 0] $y2
    stack 1 3 [lindex $left_rail 0] [expr {$y1 - 0.25}] [lindex $left_rail 1] [expr {$y2 + 0.25}]
    rect metal1 [lindex [part xbias/XMS2A gate 21] 2] $y1 [lindex [part xbias/XMS3A gate 0] 0] $y2
    rect metal1 [lindex [part xbias/XMS3A gate 21] 2] $y1 [lindex $right_rail 1] $y2
    stack 1 3 [lindex $right_rail 0] [expr {$y1 - 0.25}] [lindex $right_rail 1] [expr {$y2 + 0.25}]

    # well ties over the switches, fed from the VDD bus
    set y1 [expr {$top + 2.6}]
    set y2 [expr {$top + 3.2}]
    bias_tie n $ms1a_left $y1 $mirror_left $y2
    rect metal1 [expr {$mirror_left - 0.8}] [expr {$top + 2.0}] $mirror_left $y2
    bias_tie n [expr {$ms2a_left - 0.6}] $y1 $ms3a_right $y2
    rect metal1 [expr {[lindex $vdd_low_x 1] - 1.0}] [expr {$top + 2.0}] [lindex $vdd_low_x 1] $y2
    rect metal1 [lindex $vdd_low_x 1] $y1 [expr {$ms2a_left - 0.6}] $y2

    rect nwell 15.3 [expr {$mirror_row - 1.4}] [expr {$ms3a_right + 1.3}] [expr {$top + 3.5}]

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: high-gain row"

    # XML1B (w=100 l=1 ng=50), XML2B and XML3B (w=64 l=1 ng=32 each) share
    # the 2 um by 1 um finger, in seven-strip groups mirrored about an XML1B
    # centre strip.
    set group {ML1B ML2B ML3B ML1B ML3B ML2B ML1B}
    set side [concat $group $group $group $group]
    set owners [concat dummy $side ML1B [lreverse $side] dummy]
    set top [expr {$gain_row + 2.0}]
    set switch_top [expr {$gain_row + 4.0}]
    set d1b_bus [list [expr {$gain_row + 7.5}] [expr {$gain_row + 8.3}]]
    set leg_bus [dict create \
        2 [list [expr {$gain_row + 8.6}] [expr {$gain_row + 9.2}]] \
        3 [list [expr {$gain_row + 9.5}] [expr {$gain_row + 10.1}]]]
    set finger_ma [dict create ML1B [expr {0.722 / 50}] ML2B [expr {0.460 / 32}] ML3B [expr {0.460 / 32}]]
    bias_finger_array gain_array [pcell pmos w 236 l 1 ng 118] 41.0 $gain_row $owners \
        [list ML1B $d1b_bus ML2B [dict get $leg_bus 2] ML3B [dict get $leg_bus 3]] $finger_ma
    lassign [part gain_array active] gain_left - gain_right

    # The bus carries the whole row from its strap, so it is 2.2 um wide.
    wire gain_array/vdd_bus 1 [expr {$gain_left - 0.8}] [expr {$top + 0.8}] [lindex $vdd_low_x 1] [expr {$top + 3.0}] h $gain_ma
    cuts gain_array/vdd_stack 1 6 [lindex $vdd_low_x 0] [expr {$top + 0.9}] [lindex $vdd_low_x 1] [expr {$top + 2.9}] $gain_ma

    # switches XMS1B (w=200 l=0.13 ng=50), XMS2B and XMS3B (w=128 l=0.13 ng=32), gates on hgb
    bias_switch xbias/XMS1B [pcell pmos w 200 l 0.13 ng 50] 8.2 $gain_row $d1b_bus [expr {0.716 / 50}]
    lassign [part xbias/XMS1B active] ms1b_left - ms1b_right
    set y1 [expr {$switch_top + 0.8}]
    set y2 [expr {$switch_top + 2.3}]
    wire xbias/XMS1B/output 1 [lindex $vb1_x 0] $y1 $ms1b_right $y2 h 0.716
    cuts xbias/XMS1B/output_stack 1 4 [lindex $vb1_x 0] $y1 [lindex $vb1_x 1] $y2 0.716
    wire xbias/d1b_bus 3 $ms1b_left [lindex $d1b_bus 0] [expr {$gain_right - 2.0}] [lindex $d1b_bus 1] h 0.716
    set switch_cell [pcell pmos w 128 l 0.13 ng 32]
    bias_stage_switches B $switch_cell $switch_x $line_x $leg_bus $gain_row 32 0.458 [expr {$gain_left + 2.0}] $y1 $y2
    lassign [part xbias/XMS2B active] ms2b_left
    lassign [part xbias/XMS3B active] - - ms3b_right

    # well ties over the switches, fed from the VDD bus
    set y1 [expr {$switch_top + 2.6}]
    set y2 [expr {$switch_top + 3.2}]
    bias_tie n $ms1b_left $y1 $gain_left $y2
    rect metal1 [expr {$gain_left - 0.8}] [expr {$top + 2.0}] $gain_left $y2
    bias_tie n [expr {$ms2b_left - 0.6}] $y1 $ms3b_right $y2
    rect metal1 [expr {[lindex $vdd_low_x 1] - 1.0}] [expr {$top + 2.0}] [lindex $vdd_low_x 1] $y2
    rect metal1 [lindex $vdd_low_x 1] $y1 [expr {$ms2b_left - 0.6}] $y2

    rect nwell 7.0 [expr {$gain_row - 1.4}] [expr {$ms3b_right + 1.4}] [expr {$switch_top + 3.5}]

    # outputs up to the top edge, VB2 and VB3 over to the right of their MIMs
    wire xbias/VB1 4 [lindex $vb1_x 0] [expr {$switch_top + 0.8}] [lindex $vb1_x 1] $height v 1.06
    lassign $jog_y jy1 jy2
    foreach stage {2 3} {
        lassign [dict get $line_x $stage] lx1 lx2
        lassign [dict get $upper_x $stage] ux1 ux2
        wire xbias/VB$stage 4 $lx1 [expr {$switch_top + 0.8}] $lx2 $jy2 v 0.74
        wire xbias/VB$stage/jog 4 [expr {min($lx1, $ux1)}] $jy1 [expr {max($lx2, $ux2)}] $jy2 h 0.74
        wire xbias/VB$stage/upper 4 $ux1 $jy1 $ux2 $height v 0.74
    }

    # PBIAS down to both gate bars
    lassign $pbias_x x1 x2
    foreach row [list $gain_row $mirror_row] {
        stack 1 4 $x1 [expr {$row - 0.8}] $x2 [expr {$row - 0.3}]
    }

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: mode pin, pull-down and inverter"

    # HG and hgb stay at the bottom edge, between VSS lines and under and
    # over VSS metal, because their 100 ps edges must not reach PBIAS, vbq,
    # ep or the outputs.

    # VSS bar along the bottom edge, with a substrate tie under it
    wire vss/bottom_metal1 1 0.0 0.0 $width 3.2 h $supply_ma
    wire vss/bottom 3 0.0 0.0 $width 2.5 h $supply_ma
    bias_tie p 2.5 0.4 234.5 1.6
    foreach x {8.0 40.0 100.0 200.0 220.0 250.0} {
        cuts vss/bottom_stack$x 1 3 $x 0.2 [expr {$x + 10.0}] 1.8 $supply_ma
    }

    # pull-down XRPD (rhigh w=0.5 l=73), eight segments
    set cell [pcell rhigh w 0.5 l 9.125 b 0]
    lassign [bias_resistor xbias/XRPD $cell 8 130.0 4.5 2.1 top $mode_ma] vss_end hg_end
    body xbias/XRPD rhigh 0.5 $mode_ma
    lassign $vss_end x1 y1 x2 y2
    wire xbias/XRPD/vss 1 $x1 2.0 $x2 $y2 v $mode_ma
    lassign $hg_end x1 y1 x2 y2
    rect metal1 144.7 [expr {$y1 - 0.12}] 145.2 [expr {$y2 + 0.12}]
    stack 1 2 144.7 [expr {$y1 - 0.12}] 145.2 [expr {$y2 + 0.12}]
    rect metal2 144.7 [expr {$y1 - 0.12}] 146.6 [expr {$y2 + 0.12}]

    # inverter XMIN (nmos w=0.3 l=8) and XMIP (pmos w=0.3 l=3), drains facing
    place xbias/XMIN [pcell nmos w 0.3 l 8 ng 1] 149.0 8.0
    place xbias/XMIP [pcell pmos w 0.3 l 3 ng 1] 162.0 8.0
    foreach name {xbias/XMIN xbias/XMIP} {
        lassign [part $name gate 0] gx1 - gx2
        set cx [expr {($gx1 + $gx2) / 2.0}]
        bias_gate_bar $gx1 $gx2 8.0 [list $cx] [list [expr {$cx - 0.3}] [expr {$cx + 0.3}]]
        stack 1 2 [expr {$cx - 0.3}] 7.2 [expr {$cx + 0.3}] 7.7
    }
    lassign [part xbias/XMIN sd 0] x1 - x2
    wire xbias/XMIN/source 1 $x1 2.0 $x2 8.0 v $mode_ma
    lassign [part xbias/XMIP sd 1] x1 - x2
    wire xbias/XMIP/source 1 $x1 8.3 $x2 10.0 v $mode_ma
    foreach name {xbias/XMIN xbias/XMIP} index {1 0} {
        set cx [centre_x [part $name sd $index]]
        rect metal1 [expr {$cx - 0.145}] 8.0 [expr {$cx + 0.145}] 8.95
        stack 1 2 [expr {$cx - 0.145}] 8.4 [expr {$cx + 0.145}] 8.9
    }
    rect metal2 [expr {[centre_x [part xbias/XMIN sd 1]] - 0.145}] 8.4 [expr {[centre_x [part xbias/XMIP sd 0]] + 0.145}] 8.9

    # XMIP well, its tie and VDD from the lower strap
    rect nwell 160.8 6.3 168.5 11.3
    bias_tie n 162.3 10.2 166.3 10.8
    wire xbias/XMIP/vdd 1 162.3 10.0 [lindex $vdd_low_x 1] 12.2 h $mode_ma
    cuts xbias/XMIP/vdd_stack 1 6 [lindex $vdd_low_x 0] 10.0 [lindex $vdd_low_x 1] 12.2 $mode_ma

    # HG from its pin to the pull-down and both gates, VSS lines beside it
    pin HG 2 146.0 0.0 146.6 1.0
    rect metal2 146.0 0.0 146.6 7.7
    rect metal2 146.0 7.2 [expr {[centre_x [part xbias/XMIP gate 0]] + 0.3}] 7.7
    rect metal2 145.0 0.3 145.5 3.4
    rect metal2 147.2 0.3 147.7 6.6
    rect metal2 147.2 6.1 165.0 6.6
    stack 1 2 145.0 0.3 145.5 1.7
    stack 1 2 147.2 0.3 147.7 1.7

    # hgb from the inverter up to its channel, VSS lines beside it
    rect metal2 159.6 8.4 160.2 18.3
    rect metal2 158.6 9.3 159.1 17.3
    rect metal2 160.7 9.3 161.2 17.3
    rect metal3 158.6 9.3 161.2 16.4

    # hgb channel under the high-gain row: VSS Metal1 under it, VSS Metal2
    # lines beside it and VSS Metal3 over it, out to the rails
    set stub_x {21.0 224.0 246.0}
    set channel_end 257.0
    rect metal1 6.0 16.4 $channel_end 19.6
    rect metal2 6.0 16.6 159.1 17.3
    rect metal2 160.7 16.6 $channel_end 17.3
    set from 6.0
    foreach x $stub_x {
        rect metal2 $from 18.7 [expr {$x - 1.1}] 19.4
        set from [expr {$x + 1.1}]
    }
    rect metal2 $from 18.7 $channel_end 19.4
    rect metal3 0.0 16.4 $width 19.6
    foreach x [list 6.0 [expr {$channel_end - 1.0}]] { stack 1 3 $x 16.4 [expr {$x + 1.0}] 19.6 }
    foreach x {40.0 70.0 100.0 130.0 150.0 180.0 205.0} {
        stack 1 3 $x 16.6 [expr {$x + 1.0}] 17.3
        stack 1 3 $x 18.7 [expr {$x + 1.0}] 19.4
    }
    rect metal2 [expr {[lindex $stub_x 0] - 0.3}] 17.7 [expr {[lindex $stub_x end] + 0.3}] 18.3

    # stubs up to the gate bars of XMS1B, XMS2B and XMS3B
    foreach x $stub_x {
        rect metal2 [expr {$x - 0.3}] 17.7 [expr {$x + 0.3}] [expr {$gain_row - 0.3}]
        stack 1 2 [expr {$x - 0.3}] [expr {$gain_row - 0.8}] [expr {$x + 0.3}] [expr {$gain_row - 0.3}]
        rect metal2 [expr {$x - 1.6}] 18.7 [expr {$x - 1.1}] [expr {$gain_row - 1.4}]
        rect metal2 [expr {$x + 1.1}] 18.7 [expr {$x + 1.6}] [expr {$gain_row - 1.4}]
        rect metal3 [expr {$x - 1.6}] 19.6 [expr {$x + 1.6}] [expr {$gain_row - 1.4}]
    }

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: PTAT array"

    # Eight small units (XQA) at the centre of 64 large ones (XQB), all
    # npn13G2 Nx=1, share one centroid inside a ring of dummies tied to VSS.
    # The grid is written top row first.
    set grid {
        {D D   D   D   D   D   D   D   D   D   D}
        {D B56 B57 B58 B59 B60 B61 B62 B63 B64 D}
        {D B47 B48 B49 B50 B51 B52 B53 B54 B55 D}
        {D B39 B40 B41 B42 A8  B43 B44 B45 B46 D}
        {D B33 B34 B35 A5  A6  A7  B36 B37 B38 D}
        {D B27 B28 B29 A2  A3  A4  B30 B31 B32 D}
        {D B19 B20 B21 B22 A1  B23 B24 B25 B26 D}
        {D B10 B11 B12 B13 B14 B15 B16 B17 B18 D}
        {D B1  B2  B3  B4  B5  B6  B7  B8  B9  D}
        {D D   D   D   D   D   D   D   D   D   D}
    }
    set grid [lreverse $grid]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set small_ma [expr {$ptat_ma / 8}]
    set large_ma [expr {$ptat_ma / 64}]
    set ptat_x 73.2
    set ptat_y 51.0
    set pitch_x 6.7             ;# kit npn13G2 cells abut on their pSD rings
    set pitch_y 7.11
    set ptat_right [expr {$ptat_x + $cols * $pitch_x}]
    set ptat_top [expr {$ptat_y + $rows * $pitch_y}]
    set xs {}
    set ys {}
    for {set k 0} {$k < $cols} {incr k} { lappend xs [expr {$ptat_x + 3.35 + $k * $pitch_x}] }
    for {set k 0} {$k < $rows} {incr k} { lappend ys [expr {$ptat_y + 3.33 + $k * $pitch_y}] }
    set dummy 0

    # units: B and C on Metal1 stubs left of the emitter, E on its Metal2 pad
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set unit [lindex $grid $row $col]
            set x [lindex $xs $col]
            set y [lindex $ys $row]
            set xb [expr {$x - 0.55}]
            set xe [expr {$x + 0.55}]
            if {$unit eq "D"} {
                place xptat/XQD[incr dummy] [npn] $x $y
                rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
                if {$col == 0} { rect metal1 [expr {$ptat_x - 1.0}] [expr {$y - 0.4}] [expr {$x - 0.9}] [expr {$y + 0.4}] }
                if {$col == $cols - 1} { rect metal1 [expr {$x + 0.9}] [expr {$y - 0.4}] [expr {$ptat_right + 1.0}] [expr {$y + 0.4}] }
                if {$row == 0} { rect metal1 [expr {$x - 0.4}] [expr {$ptat_y - 1.0}] [expr {$x + 0.4}] [expr {$y - 1.2}] }
                if {$row == $rows - 1} { rect metal1 [expr {$x - 0.4}] [expr {$y + 1.2}] [expr {$x + 0.4}] [expr {$ptat_top + 1.0}] }
                continue
            }
            set small [expr {[string index $unit 0] eq "A"}]
            place xptat/XQ$unit [npn] $x $y
            rect metal1 [expr {$xb - 0.25}] [expr {$y - 2.45}] [expr {$xb + 0.25}] [expr {$y - 1.02}]
            stack 1 3 [expr {$xb - 0.2}] [expr {$y - 2.45}] [expr {$xb + 0.2}] [expr {$y - 1.95}]
            rect metal1 [expr {$xb - 0.25}] [expr {$y + 1.01}] [expr {$xb + 0.25}] [expr {$y + 2.45}]
            stack 1 3 [expr {$xb - 0.2}] [expr {$y + 1.95}] [expr {$xb + 0.2}] [expr {$y + 2.45}]
            cuts xptat/XQ$unit/emitter 2 3 [expr {$xe - 0.2}] [expr {$y - 0.25}] [expr {$xe + 0.2}] [expr {$y + 0.25}] \
                [expr {$small ? $small_ma : $large_ma}]
            if {$small} {
                # collector to the base bus, emitter out over the column to a dummy
                rect metal4 [expr {$xb - 0.2}] [expr {$y - 2.45}] [expr {$xb + 0.2}] [expr {$y + 2.45}]
                stack 3 4 [expr {$xb - 0.2}] [expr {$y - 2.45}] [expr {$xb + 0.2}] [expr {$y - 1.95}]
                stack 3 4 [expr {$xb - 0.2}] [expr {$y + 1.95}] [expr {$xb + 0.2}] [expr {$y + 2.45}]

                # Small units in the same half of a column share one emitter line,
                # so each records the current of all of them.
                set column [lmap line $grid {lindex $line $col}]
                if {$row >= $rows / 2} {
                    set end [lindex $ys end]
                    set half [lrange $column [expr {$rows / 2}] end]
                } else {
                    set end [lindex $ys 0]
                    set half [lrange $column 0 [expr {$rows / 2 - 1}]]
                }
                set line_ma [expr {[llength [lsearch -all -glob $half A*]] * $small_ma}]
                stack 3 4 [expr {$xe - 0.2}] [expr {$y - 0.25}] [expr {$xe + 0.2}] [expr {$y + 0.25}]
                wire xptat/XQ$unit/emitter_line 4 [expr {$xe - 0.2}] $y [expr {$xe + 0.2}] $end v $line_ma
                cuts xptat/XQ$unit/emitter_tie 2 4 [expr {$xe - 0.2}] [expr {$end - 0.25}] [expr {$xe + 0.2}] [expr {$end + 0.25}] $line_ma
            }
        }
    }

    # row buses on Metal3; emitter and collector buses break around the small units
    for {set row 1} {$row < $rows - 1} {incr row} {
        set y [lindex $ys $row]
        set small_cols [lsearch -all -glob [lindex $grid $row] A*]
        rect metal3 $ptat_x [expr {$y - 2.45}] $ptat_right [expr {$y - 1.95}]
        foreach {bus y1 y2} [list emitter [expr {$y - 0.25}] [expr {$y + 0.25}] collector [expr {$y + 1.95}] [expr {$y + 2.45}]] {
            if {[llength $small_cols] > 0} {
                set gap_left [expr {[lindex $xs [expr {[lindex $small_cols 0] - 1}]] + 3.0}]
                set gap_right [expr {[lindex $xs [expr {[lindex $small_cols end] + 1}]] - 3.0}]
                wire xptat/${bus}_bus$row 3 $ptat_x $y1 $gap_left $y2 h $ptat_ma
                wire xptat/${bus}_bus${row}b 3 $gap_right $y1 $ptat_right $y2 h $ptat_ma
            } else {
                wire xptat/${bus}_bus$row 3 $ptat_x $y1 $ptat_right $y2 h $ptat_ma
            }
        }
    }

    # trunks over both dummy columns: base, collector, emitter
    foreach col [list 0 [expr {$cols - 1}]] {
        set x [lindex $xs $col]
        foreach {bus offset level} {base -2.2 -2.2 collector -1.0 2.2 emitter 0.2 0.0} {
            set tx [expr {$x + $offset}]
            set low [expr {[lindex $ys 1] + $level - 0.3}]
            set high [expr {[lindex $ys end-1] + $level + 0.3}]
            if {$col == 0 && $bus eq "base"} { set low [lindex $vbq_bus 0] }
            if {$col == 0 && $bus eq "collector"} { set low [expr {$gain_row - 0.8}] }
            wire xptat/${bus}_trunk$col 4 [expr {$tx - 0.3}] $low [expr {$tx + 0.3}] $high v $ptat_ma
            for {set row 1} {$row < $rows - 1} {incr row} {
                set by [expr {[lindex $ys $row] + $level}]
                cuts xptat/${bus}_trunk$col/row$row 3 4 [expr {$tx - 0.3}] [expr {$by - 0.25}] [expr {$tx + 0.3}] [expr {$by + 0.25}] $ptat_ma
            }
        }
    }

    # PBIAS and vbq along the bias channel to the mirror pair and XCPB
    lassign $pbias_bus y1 y2
    wire xptat/PBIAS_bus 3 [lindex $pbias_x 0] $y1 156.0 $y2 h $ptat_ma
    cuts xptat/PBIAS_tap 3 4 [lindex $pbias_x 0] $y1 [lindex $pbias_x 1] $y2 $ptat_ma
    set mp2_x [centre_x [part mirror_array sd $mp2_strip]]
    lassign $vbq_bus y1 y2
    set x [expr {[lindex $xs 0] - 2.2}]
    wire xptat/vbq_bus 3 [expr {$x - 0.3}] $y1 [expr {$mp2_x + 0.145}] $y2 h $ptat_ma
    cuts xptat/vbq_tap 3 4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 $ptat_ma

    # substrate tie ring
    set ring [list [expr {$ptat_x - 1.0}] [expr {$ptat_y - 1.0}] [expr {$ptat_right + 1.0}] [expr {$ptat_top + 1.0}]]
    lassign $ring rx1 ry1 rx2 ry2
    bias_tie p $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
    bias_tie p $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2
    bias_tie p $rx1 [expr {$ry1 + 0.6}] [expr {$rx1 + 0.6}] [expr {$ry2 - 0.6}]
    bias_tie p [expr {$rx2 - 0.6}] [expr {$ry1 + 0.6}] $rx2 [expr {$ry2 - 0.6}]
    foreach x {80.0 100.0 120.0 140.0} {
        wire xptat/vss_stub$x 1 $x [expr {$ry2 - 0.6}] [expr {$x + 1.0}] $height v [expr {2 * $ptat_ma}]
        cuts xptat/vss_stack$x 1 3 $x [expr {[lindex $vss_bar 0] + 0.2}] [expr {$x + 1.0}] [expr {$height - 0.2}] [expr {2 * $ptat_ma}]
    }

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: PTAT resistor and start-up"

    # XRP (rppd w=1 l=10) beside the ring, its top end level with the row 1 emitter bus
    set cell [pcell rppd w 1 l 10 b 0]
    set ep_y [lindex $ys 1]
    lassign $device($cell,ends) low high
    place xptat/XRP $cell 69.5 [expr {$ep_y - [centre_y $high]}]
    body xptat/XRP rppd 1 $ptat_ma
    rect metal1 69.5 [expr {$ep_y - 0.25}] 70.5 [expr {$ep_y + 0.25}]
    cuts xptat/XRP/ep 1 3 69.55 [expr {$ep_y - 0.25}] 70.45 [expr {$ep_y + 0.25}] $ptat_ma
    wire xptat/ep 3 69.5 [expr {$ep_y - 0.25}] $ptat_x [expr {$ep_y + 0.25}] h $ptat_ma
    pin xptat_ep 3 70.8 [expr {$ep_y - 0.25}] 71.8 [expr {$ep_y + 0.25}]
    lassign [part xptat/XRP ends 0] x1 y1 x2 y2
    wire xptat/XRP/vss 1 69.5 [expr {$y1 - 0.1}] [expr {$rx1 + 0.6}] [expr {$y2 + 0.1}] h $ptat_ma

    # XRS (rhigh w=0.5 l=200), eight segments with both ends at the top
    set cell [pcell rhigh w 0.5 l 25 b 0]
    lassign [bias_resistor xptat/XRS $cell 8 51.0 52.0 2.1 bottom $sense_ma] sense_end vss_end
    body xptat/XRS rhigh 0.5 $sense_ma
    lassign $vss_end x1 y1 x2 y2
    wire xptat/XRS/vss 1 [expr {$x1 - 0.02}] [expr {$y1 - 0.1}] [expr {$rx1 + 0.6}] [expr {$y2 + 0.1}] h $sense_ma
    lassign $sense_end x1 y1 x2 y2
    rect metal1 51.0 [expr {$y1 - 0.12}] 51.5 [expr {$y2 + 0.12}]
    stack 1 2 51.0 [expr {$y1 - 0.12}] 51.5 [expr {$y2 + 0.12}]
    rect metal2 51.0 [expr {$y1 - 0.12}] 51.5 93.9

    # start-up devices: XMS (pmos w=2 l=2), XMIP (pmos w=0.3 l=1) over
    # XMK (nmos w=0.5 l=1), XMIN (nmos w=0.3 l=1)
    place xptat/XMK [pcell nmos w 0.5 l 1 ng 1] 52.0 86.0
    place xptat/XMIN [pcell nmos w 0.3 l 1 ng 1] 57.0 86.0
    place xptat/XMS [pcell pmos w 2 l 2 ng 1] 52.0 92.0
    place xptat/XMIP [pcell pmos w 0.3 l 1 ng 1] 57.0 92.0
    foreach name {xptat/XMK xptat/XMIN xptat/XMS xptat/XMIP} {
        lassign [part $name gate 0] gx1 - gx2
        set cx [expr {($gx1 + $gx2) / 2.0}]
        set bottom [lindex [part $name active] 1]
        bias_gate_bar $gx1 $gx2 $bottom [list $cx] [list [expr {$cx - 0.3}] [expr {$cx + 0.3}]]
    }
    bias_tie p 51.8 83.0 60.0 83.6
    rect metal1 60.0 83.05 [expr {$rx1 + 0.6}] 83.55
    lassign [part xptat/XMK sd 0] x1 - x2
    rect metal1 $x1 83.55 $x2 86.0
    lassign [part xptat/XMIN sd 1] x1 - x2
    rect metal1 $x1 83.55 $x2 86.0

    # sense: XMS drain, XRS top, both inverter gates
    set cx [centre_x [part xptat/XMS sd 1]]
    rect metal1 [expr {$cx - 0.145}] 93.35 [expr {$cx + 0.145}] 93.95
    cuts xptat/XMS/drain 1 2 [expr {$cx - 0.145}] 93.4 [expr {$cx + 0.145}] 93.9 $sense_ma
    contacts xptat/XMS/sd1 {*}[part xptat/XMS sd 1] $sense_ma
    contacts xptat/XMS/sd0 {*}[part xptat/XMS sd 0] $sense_ma
    wire xptat/sense 2 51.0 93.4 57.985 93.9 h $sense_ma
    rect metal2 57.695 85.2 57.985 93.9
    stack 1 2 57.695 85.2 57.985 85.7
    stack 1 2 57.695 91.2 57.985 91.7

    # kick: inverter drains to the gate of XMK
    foreach name {xptat/XMIN xptat/XMIP} {
        lassign [part $name active] - - - top
        rect metal1 57.005 [expr {$top - 0.3}] 57.295 [expr {$top + 0.65}]
        stack 1 2 57.005 [expr {$top + 0.1}] 57.295 [expr {$top + 0.6}]
    }
    rect metal2 57.005 85.2 57.295 92.9
    rect metal2 52.695 85.2 57.295 85.7
    stack 1 2 52.695 85.2 52.985 85.7

    # PBIAS to the XMK drain and the XMS gate, from the top collector bus
    lassign [part xptat/XMK sd 1] x1 - x2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$cx - 0.145}] 86.2 [expr {$cx + 0.145}] 87.15
    stack 1 3 [expr {$cx - 0.145}] 86.6 [expr {$cx + 0.145}] 87.1
    rect metal3 [expr {$cx - 0.145}] 86.6 63.1 87.1
    stack 1 3 53.04 91.2 53.64 91.7
    rect metal3 53.04 91.2 63.1 91.7
    set y [expr {[lindex $ys end-1] + 2.2}]
    rect metal3 62.5 86.6 63.1 [expr {$y + 0.25}]
    rect metal3 62.5 [expr {$y - 0.25}] $ptat_x [expr {$y + 0.25}]

    # VDD: well, tie, sources and a stack up to the TopMetal1 branch
    rect nwell 50.5 89.8 60.5 97.0
    bias_tie n 52.0 95.6 59.5 96.2
    rect metal1 51.5 95.5 59.8 96.3
    rect metal1 52.0 95.5 55.0 99.5
    lassign [part xptat/XMS sd 0] x1 - x2
    wire xptat/XMS/source 1 $x1 94.0 $x2 95.5 v $sense_ma
    lassign [part xptat/XMIP sd 1] x1 - x2
    rect metal1 $x1 92.3 $x2 95.5
    cuts xptat/vdd_stack 1 6 52.0 97.3 55.0 99.5 $sense_ma
    wire xptat/vdd_riser 6 52.0 97.3 55.0 125.0 v $sense_ma

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: decoupling MIMs"

    # XCB1 (cmim 40x40) at the top left corner, right of its output line,
    # and XCB2 and XCB3 at the top right, each left of its line: top plate
    # out on TopMetal1 to the line, bottom plate up to the VSS bar
    set cell [pcell cmim w 40 l 40]
    foreach name {xbias/XCB1 xbias/XCB2 xbias/XCB3} x {8.0 184.0 229.0} line [list $vb1_x [dict get $upper_x 2] [dict get $upper_x 3]] {
        place $name $cell $x 71.0
        lassign [part $name bottom] bx1 by1 bx2 by2
        lassign $line lx1 lx2
        stack 4 6 $lx1 88.0 $lx2 90.0
        if {$lx1 < $bx1} {
            rect metal6 $lx1 88.0 [expr {$bx1 + 2.6}] 90.0
        } else {
            rect metal6 [expr {$bx2 - 2.6}] 88.0 $lx2 90.0
        }
        rect metal5 $bx1 $by2 $bx2 [expr {$height - 0.1}]
        stack 3 5 [expr {$bx1 + 1.6}] [expr {$by2 + 0.2}] [expr {$bx2 - 1.6}] [expr {$height - 0.2}]
    }

    # XCPB (cmim 30x30) right of the PTAT: bottom plate down to PBIAS, top plate under the VDD strap
    place xptat/XCPB [pcell cmim w 30 l 30] 151.0 47.8
    rect metal5 151.0 46.2 156.0 47.3
    stack 3 5 151.2 [lindex $pbias_bus 0] 155.8 [lindex $pbias_bus 1]

    # -----------------------------------------------------------------------
    puts "lvb_bias.tcl: supplies"

    # VSS rails and the top bar
    lassign $left_rail x1 x2
    wire vss/left_rail 3 $x1 0.0 $x2 $height v $supply_ma
    lassign $right_rail x1 x2
    wire vss/right_rail 3 $x1 0.0 $x2 $height v $supply_ma
    wire vss/top_bar 3 0.0 [lindex $vss_bar 0] $width $height h $supply_ma

    # VDD strap on TopMetal1, its TopMetal2 terminal and the branch to the start-up
    # The leg rows run under the strap's upper part, so a lower part beside
    # their right end feeds them and steps over to XCPB above them.
    lassign $vdd_low_x lx1 lx2
    lassign $vdd_x x1 x2
    wire vdd/lower_strap 6 $lx1 10.0 $lx2 49.0 v $supply_ma
    wire vdd/step 6 $x1 44.0 $lx2 49.0 h $supply_ma
    wire vdd/strap 6 $x1 44.0 $x2 $height v $supply_ma
    wire vdd/branch 6 52.0 122.5 $x2 125.0 h $sense_ma
    cuts vdd/terminal_via 6 7 $x1 123.0 $x2 $height $supply_ma
    wire vdd/terminal 7 $x1 123.0 $x2 $height v $supply_ma

    # outline and top-edge terminals, in block coordinates
    set bias(width) $width
    set bias(height) $height
    set bias(VB1) [list [lindex $vb1_x 0] 125.5 [lindex $vb1_x 1] $height]      ;# Metal4
    foreach stage {2 3} {
        lassign [dict get $upper_x $stage] x1 x2
        set bias(VB$stage) [list $x1 125.5 $x2 $height]                          ;# Metal4
    }
    set bias(VDD) [list [lindex $vdd_x 0] 123.0 [lindex $vdd_x 1] $height]      ;# TopMetal2
    set bias(VSS) [list 0.0 [lindex $vss_bar 0] $width $height]                 ;# Metal3
}

draw_bias_block
puts "lvb_bias.tcl: [llength $dc_records] DC paths recorded"
