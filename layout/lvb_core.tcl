# LugVband core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set build $root/build/layout
set kit $::env(PDK_ROOT)/ihp-sg13g2

# Layout dimensions in um
set grid 0.005
set hbt_pitch_x 6.7             ;# kit npn13G2 cells abut on their pSD rings
set hbt_pitch_y 7.11
set pad_offset 0.55             ;# B and C pads left of the emitter centre, E pad right
set lane 0.3                    ;# Metal2 lanes from device terminals to tracks
set track 0.4                   ;# Metal3 tracks above a row
set track_pitch 0.8
set spine 0.6                   ;# Metal4 spines joining rows
set spine_pitch 1.2

# The kit's npn13G2 cell spans -3.35 to 3.35 and -3.33 to 3.78 around its
# origin. Its base strip (Metal1) lies at y -1.26 to -1.02, its collector
# strip at 1.01 to 1.25, and its emitter (Metal2) at -0.785 to 0.77.

# ---------------------------------------------------------------------------
# Netlists

# Return a value in um from a SPICE number
proc microns {text} {
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the size '$text'"
    }
    if {[regexp {^[0-9.]+e[-+]?[0-9]+$} $number] || $suffix eq ""} {
        set scale 1e6
    } else {
        set scale [dict get {f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3} [string index $suffix 0]]
    }
    if {$suffix ne "" && ![string match {[fpnum]*} $suffix]} { error "unknown unit in '$text'" }
    return [expr {double($number) * $scale}]
}

# Read subcircuits into subckt(NAME) = {ports elements}
proc read_spice {path} {
    global subckt
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] { if {![string match *=* $word]} { lappend ports $word } }
            set elements {}
        } elseif {$first eq ".ends"} {
            set subckt($name) [list $ports $elements]
            set name ""
        } elseif {$name ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
        }
    }
}

# Flatten a subcircuit into device(PATH) = {model nodes params}
proc flatten {name prefix connections} {
    global subckt device_paths device
    lassign $subckt($name) ports elements
    foreach element $elements {
        lassign $element instance nodes model params
        set flat {}
        foreach node $nodes {
            if {[dict exists $connections $node]} {
                lappend flat [dict get $connections $node]
            } else {
                lappend flat $prefix$node
            }
        }
        if {[info exists subckt($model)]} {
            flatten $model $prefix$instance/ [concat {*}[lmap port [lindex $subckt($model) 0] value $flat {list $port $value}]]
        } elseif {$model ne "cparasitic"} {
            set path $prefix$instance
            lappend device_paths $path
            set device($path) [list $model $flat $params]
        }
    }
}

proc connections {ports} {
    set pairs {}
    foreach port $ports { lappend pairs $port $port }
    return $pairs
}

foreach file [list $root/spice/lvb_core.spice {*}[glob $root/build/netlist/lvb_*.spice]] {
    read_spice $file
}
set device_paths {}
set core_ports [lindex $subckt(lvb_core) 0]
flatten lvb_core "" [connections $core_ports]

proc model_of {path} { return [lindex $::device($path) 0] }
proc nodes_of {path} { return [lindex $::device($path) 1] }
proc size_of {path key} { return [microns [dict get [lindex $::device($path) 2] $key]] }
proc count_of {path key} { return [dict get [lindex $::device($path) 2] $key] }

# Devices of a subcircuit instance whose names match a pattern, in netlist order
proc devices {pattern} {
    return [lsearch -all -inline -glob $::device_paths $pattern]
}

# ---------------------------------------------------------------------------
# Device cells

proc number {value} {
    return [string map {. p - m} [format %g $value]]
}

# Make a kit PCell once, read it into Magic and return its cell name
proc pcell {kind args} {
    global build kit device_cells
    set name $kind
    set settings {}
    foreach {key value} $args {
        append name _$key[number $value]
        if {$key in {ng b}} {
            lappend settings $key:$value
        } else {
            lappend settings $key:[format %gu $value]
        }
    }
    if {[info exists device_cells($name)]} { return $name }
    set gds $build/cells/$name.gds
    if {![file exists $gds] || [file mtime $gds] < [file mtime $::root/layout/pcell.py]} {
        file mkdir $build/cells
        set ::env(KLAYOUT_PATH) $kit/libs.tech/klayout
        exec klayout -zz -r $::root/layout/pcell.py -rd pcell=$kind -rd cell=$name \
            -rd out=$gds -rd params=[join $settings ,] >@ stdout 2>@ stderr
    }
    uplevel #0 [list source $build/cells/$name.tcl]
    gds readonly true
    gds read $gds
    set device_cells($name) 1
    return $name
}

# ---------------------------------------------------------------------------
# Drawing

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc box_at {x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Vias from metal LOW up to metal HIGH over one rectangle (6 is TopMetal1)
proc vias {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            # TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic draws
            rect metal6 $x1 $y1 $x2 $y2
            set inset 0.45
            if {abs($x2 - $x1) < 2 * $inset + 0.62 || abs($y2 - $y1) < 2 * $inset + 0.62} {
                error "TopVia1 needs a pad of [expr {2 * $inset + 0.62}] um at $x1 $y1 $x2 $y2"
            }
            rect via5 [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

proc metal {level} {
    return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $level]
}

# Net label on metal in the top cell
proc pin {text level x1 y1 x2 y2} {
    rect [metal $level] $x1 $y1 $x2 $y2
    box_at $x1 $y1 $x2 $y2
    label $text FreeSans 0.3 0 0 0 c [metal $level]
}

# Place a cell with its origin at x y
proc place {cell x y} {
    global placed
    set x [snap $x]
    set y [snap $y]
    getcell $cell child 0 0 parent ${x}um ${y}um
    set id [llength [array names placed]]
    set placed($id) [list $cell $x $y]
    return $id
}

# A rectangle of a placed cell in layout coordinates
proc moved {id rectangle} {
    lassign $::placed($id) cell x y
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc part {id key {index ""}} {
    set cell [lindex $::placed($id) 0]
    set value $::device($cell,$key)
    if {$index ne ""} { set value [lindex $value $index] }
    return [moved $id $value]
}

proc centre_x {rectangle} { return [expr {([lindex $rectangle 0] + [lindex $rectangle 2]) / 2.0}] }
proc centre_y {rectangle} { return [expr {([lindex $rectangle 1] + [lindex $rectangle 3]) / 2.0}] }

# ---------------------------------------------------------------------------
# Record of drawn devices, for a partial comparison while drawing

set drawn {}
proc drawn {args} {
    foreach path $args { if {$path ni $::drawn} { lappend ::drawn $path } }
}

# ---------------------------------------------------------------------------
# Rows and channels
#
# A row is a strip of devices. Each device terminal that leaves its device
# is a pin, a point on Metal2 from which a lane runs up into the channel
# above the row. The channel holds one Metal3 track for each net, and a net
# that several rows share runs on to its Metal4 spine at the left edge.

set spines {}
set spine_left 0.0

proc row_begin {y} {
    global row
    set row(pins) {}
    set row(top) $y
    set row(right) 0
}

proc row_pin {net x y} {
    lappend ::row(pins) [list $net [snap $x] [snap $y]]
}

proc row_reach {top right} {
    global row
    set row(top) [expr {max($row(top), $top)}]
    set row(right) [expr {max($row(right), $right)}]
}

proc spine_x {net} {
    global spines spine_left spine_pitch spine
    if {![dict exists $spines $net]} {
        dict set spines $net [list [expr {$spine_left + $spine / 2.0 + [dict size $spines] * $spine_pitch}] {}]
    }
    return [lindex [dict get $spines $net] 0]
}

proc spine_tap {net y} {
    global spines
    spine_x $net
    dict set spines $net [list [lindex [dict get $spines $net] 0] [concat [lindex [dict get $spines $net] 1] $y]]
}

# Lanes, tracks and spine vias of one channel; returns the channel's top
proc channel {pins base outward} {
    global lane track track_pitch spine
    set nets {}
    foreach pin $pins {
        lassign $pin net x y
        dict lappend nets $net $x
    }
    set spans {}
    dict for {net xs} $nets {
        set low [expr {min([tcl::mathfunc::min {*}$xs] - $lane / 2.0, [tcl::mathfunc::max {*}$xs] - 1.0)}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $lane / 2.0}]
        if {$net in $outward} { set low [expr {[spine_x $net] - $spine / 2.0}] }
        lappend spans [list $net $low $high]
    }
    set ends {}
    set place {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $low - 0.6} { set chosen $k; break }
        }
        if {$chosen < 0} { set chosen [llength $ends]; lappend ends 0 }
        lset ends $chosen $high
        dict set place $net [list [expr {$base + $track_pitch * $chosen + $track / 2.0}] $low $high]
    }
    dict for {net where} $place {
        lassign $where y low high
        hwire metal3 $y $low $high $track
        if {$net in $outward} {
            set x [spine_x $net]
            vias 3 4 [expr {$x - $spine / 2.0}] [expr {$y - $track / 2.0}] [expr {$x + $spine / 2.0}] [expr {$y + $track / 2.0}]
            spine_tap $net $y
        }
    }
    foreach pin $pins {
        lassign $pin net x y
        set top [lindex [dict get $place $net] 0]
        vwire metal2 $x $y [expr {$top + $track / 2.0}] $lane
        vias 2 3 [expr {$x - $lane / 2.0}] [expr {$top - $track / 2.0}] [expr {$x + $lane / 2.0}] [expr {$top + $track / 2.0}]
    }
    return [expr {$base + $track_pitch * [llength $ends]}]
}

# Spines from their lowest to their highest tap
proc draw_spines {} {
    global spines spine
    dict for {net where} $spines {
        lassign $where x taps
        if {[llength $taps] < 2} continue
        vwire metal4 $x [expr {[tcl::mathfunc::min {*}$taps] - 0.3}] [expr {[tcl::mathfunc::max {*}$taps] + 0.3}] $spine
    }
}

# ---------------------------------------------------------------------------
# MOS devices in a row
#
# The kit's MOS PCell leaves its gates and wells open. Each device gets a
# poly bar under its gates with contacts and a Metal1 strap, and each
# source or drain strip a via up to its lane.

set mos_gap 1.6                 ;# between devices in a row
set gate_bar {-0.95 -0.1}       ;# poly bar under the active, relative to its bottom
set gate_strap {-0.8 -0.3}

# Place one MOS PCell with its active's lower left at x y; returns {id left bottom right top}
proc mos_place {cell x y nets gate_net} {
    global device gate_bar gate_strap lane
    lassign $device($cell,active) ax1 ay1 ax2 ay2
    set id [place $cell [expr {$x - $ax1}] [expr {$y - $ay1}]]
    set active [part $id active]
    lassign $active left bottom right top
    set gates $device($cell,gate)
    set length [expr {[lindex $gates 0 2] - [lindex $gates 0 0]}]

    # gate bar, contacts and strap
    rect poly [expr {$left - 0.9}] [expr {$bottom + [lindex $gate_bar 0]}] [expr {$right + 0.05}] [expr {$bottom + [lindex $gate_bar 1]}]
    set contacts [list [expr {$left - 0.57}]]
    if {$length >= 0.5} {
        foreach gate $gates { lappend contacts [centre_x [moved $id $gate]] }
    }
    foreach cx $contacts {
        rect pc [expr {$cx - 0.18}] [expr {$bottom - 0.72}] [expr {$cx + 0.18}] [expr {$bottom - 0.36}]
    }
    rect metal1 [expr {$left - 0.8}] [expr {$bottom + [lindex $gate_strap 0]}] [expr {[lindex $contacts end] + 0.25}] [expr {$bottom + [lindex $gate_strap 1]}]
    set gx [expr {$left - 0.575}]
    rect metal1 [expr {$gx - 0.2}] [expr {$bottom - 0.8}] [expr {$gx + 0.2}] [expr {$bottom - 0.3}]
    vias 1 2 [expr {$gx - $lane / 2.0}] [expr {$bottom - 0.8}] [expr {$gx + $lane / 2.0}] [expr {$bottom - 0.3}]
    row_pin $gate_net $gx [expr {$bottom - 0.55}]

    # source and drain strips
    set index 0
    foreach strip $device($cell,sd) {
        set s [moved $id $strip]
        set cx [centre_x $s]
        set net [lindex $nets [expr {$index % [llength $nets]}]]
        set via_bottom [expr {$top - $bottom >= 1.0 ? $top - 0.6 : $top + 0.1}]
        rect metal1 [expr {$cx - 0.145}] [expr {min($via_bottom, $top - 0.3)}] [expr {$cx + 0.145}] [expr {$via_bottom + 0.5}]
        vias 1 2 [expr {$cx - 0.145}] $via_bottom [expr {$cx + 0.145}] [expr {$via_bottom + 0.5}]
        row_pin $net $cx [expr {$via_bottom + 0.25}]
        incr index
    }
    row_reach $top [lindex [part $id bbox] 2]
    return [list $id $left $bottom $right $top]
}

# One device from the netlist: MOS nodes are d g s b
proc mos {path x y} {
    lassign [nodes_of $path] drain gate source body
    set kind [expr {[string match *pmos [model_of $path]] ? "pmos" : "nmos"}]
    set cell [pcell $kind w [size_of $path w] l [size_of $path l] ng [count_of $path ng]]
    drawn $path
    return [mos_place $cell $x $y [list $source $drain] $gate]
}

# Well tie strip under a MOS row, its Metal1 taken up at the left end
proc row_tie {kind net x1 x2 y} {
    global lane
    set diffusion [expr {$kind eq "ntap" ? "nsd" : "ptap"}]
    set contact [expr {$kind eq "ntap" ? "nsc" : "ptapc"}]
    rect $diffusion $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.48}]
    rect metal1 $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.55}]
    rect metal1 [expr {$x1 - 0.9}] [expr {$y + 0.05}] $x1 [expr {$y + 0.55}]
    set px [expr {$x1 - 0.6}]
    vias 1 2 [expr {$px - $lane / 2.0}] [expr {$y + 0.05}] [expr {$px + $lane / 2.0}] [expr {$y + 0.55}]
    row_pin $net $px [expr {$y + 0.3}]
}

# ---------------------------------------------------------------------------
# PTAT array
#
# The 4 small-group units sit at the centre of a 6 by 6 array of the 36
# units and the 32 large-group units around them, so both groups share one
# centroid. A ring of shorted dummies and a substrate tie ring close it.
# Bases, emitters and collectors rise to Metal3 buses along each row, which
# Metal4 trunks over the dummy columns join. The small group's collector
# reaches its base bus through a Metal4 stub, and its emitter leaves on
# Metal4 over its column to the dummy row, which is VSS.

set ptat_size 8                 ;# units on a side, dummies included
set ptat_small {{3 3} {4 3} {3 4} {4 4}}
set bus_y {base -2.2 emitter 0.0 collector 2.2}
set bus_width 0.5
set trunk_offset {base -2.2 collector -1.0 emitter 0.2}

proc npn_pads {x y} {
    global pad_offset
    set xb [expr {$x - $pad_offset}]
    set xe [expr {$x + $pad_offset}]
    rect metal1 [expr {$xb - 0.25}] [expr {$y - 2.45}] [expr {$xb + 0.25}] [expr {$y - 1.02}]
    vias 1 3 [expr {$xb - 0.2}] [expr {$y - 2.45}] [expr {$xb + 0.2}] [expr {$y - 1.95}]
    rect metal1 [expr {$xb - 0.25}] [expr {$y + 1.01}] [expr {$xb + 0.25}] [expr {$y + 2.45}]
    vias 1 3 [expr {$xb - 0.2}] [expr {$y + 1.95}] [expr {$xb + 0.2}] [expr {$y + 2.45}]
    vias 2 3 [expr {$xe - 0.2}] [expr {$y - 0.25}] [expr {$xe + 0.2}] [expr {$y + 0.25}]
}

# Short a dummy's terminals on Metal1
proc npn_short {x y} {
    rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
}

# Substrate tie ring with Metal1 over it
proc tie_ring {x1 y1 x2 y2 width} {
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

# Draw the array with its lower left corner at x0 y0; returns its top right
proc ptat_array {x0 y0} {
    global ptat_size ptat_small hbt_pitch_x hbt_pitch_y bus_y bus_width trunk_offset pad_offset lane
    set margin 1.3
    set last [expr {$ptat_size - 1}]
    set cx1 [expr {$x0 + $margin}]
    set cy1 [expr {$y0 + $margin}]
    set cx2 [expr {$cx1 + $ptat_size * $hbt_pitch_x}]
    set cy2 [expr {$cy1 + $ptat_size * $hbt_pitch_y}]
    set small [devices xptat/XQA*]
    set large [devices xptat/XQB*]
    drawn {*}$small {*}$large {*}[devices xptat/XQD*]
    if {[llength $small] != [llength $ptat_small] || [llength $large] != ($ptat_size - 2) ** 2 - [llength $ptat_small]} {
        error "the PTAT array has room for [llength $ptat_small] and [expr {($ptat_size - 2) ** 2 - [llength $ptat_small]}] units"
    }
    set cell [pcell_npn]
    set x_of {}
    set y_of {}
    for {set k 0} {$k < $ptat_size} {incr k} {
        lappend x_of [expr {$cx1 + 3.35 + $k * $hbt_pitch_x}]
        lappend y_of [expr {$cy1 + 3.33 + $k * $hbt_pitch_y}]
    }

    # units and their pads
    for {set row 0} {$row < $ptat_size} {incr row} {
        for {set col 0} {$col < $ptat_size} {incr col} {
            set x [lindex $x_of $col]
            set y [lindex $y_of $row]
            place $cell $x $y
            if {$row == 0 || $col == 0 || $row == $last || $col == $last} {
                npn_short $x $y
                if {$col == 0} { rect metal1 [expr {$cx1 - 1.0}] [expr {$y - 0.4}] [expr {$x - 0.9}] [expr {$y + 0.4}] }
                if {$col == $last} { rect metal1 [expr {$x + 0.9}] [expr {$y - 0.4}] [expr {$cx2 + 1.0}] [expr {$y + 0.4}] }
                if {$row == 0} { rect metal1 [expr {$x - 0.4}] [expr {$cy1 - 1.0}] [expr {$x + 0.4}] [expr {$y - 1.2}] }
                if {$row == $last} { rect metal1 [expr {$x - 0.4}] [expr {$y + 1.2}] [expr {$x + 0.4}] [expr {$cy2 + 1.0}] }
            } else {
                npn_pads $x $y
            }
        }
    }

    # row buses, broken around the small group
    set left_gap [expr {[lindex $x_of 2] + 3.0}]
    set right_gap [expr {[lindex $x_of 5] - 3.0}]
    for {set row 1} {$row < $last} {incr row} {
        set y [lindex $y_of $row]
        dict for {bus offset} $bus_y {
            set by [expr {$y + $offset}]
            if {$bus ne "base" && ($row == 3 || $row == 4)} {
                hwire metal3 $by $cx1 $left_gap $bus_width
                hwire metal3 $by $right_gap $cx2 $bus_width
            } else {
                hwire metal3 $by $cx1 $cx2 $bus_width
            }
        }
    }

    # small group: collector to base bus, emitter out to a dummy
    foreach unit $ptat_small {
        lassign $unit col row
        set x [lindex $x_of $col]
        set y [lindex $y_of $row]
        set xc [expr {$x - $pad_offset}]
        set xe [expr {$x + $pad_offset}]
        vwire metal4 $xc [expr {$y - 2.45}] [expr {$y + 2.45}] 0.4
        vias 3 4 [expr {$xc - 0.2}] [expr {$y - 2.45}] [expr {$xc + 0.2}] [expr {$y - 1.95}]
        vias 3 4 [expr {$xc - 0.2}] [expr {$y + 1.95}] [expr {$xc + 0.2}] [expr {$y + 2.45}]
        set dummy [lindex $y_of [expr {$row >= $ptat_size / 2 ? $last : 0}]]
        vwire metal4 $xe $y $dummy 0.4
        vias 3 4 [expr {$xe - 0.2}] [expr {$y - 0.25}] [expr {$xe + 0.2}] [expr {$y + 0.25}]
        vias 2 4 [expr {$xe - 0.2}] [expr {$dummy - 0.25}] [expr {$xe + 0.2}] [expr {$dummy + 0.25}]
    }

    # trunks over both dummy columns; the left ones leave at the top
    set exit_y [expr {$cy2 + 2.0}]
    foreach col [list 0 $last] {
        dict for {bus offset} $trunk_offset {
            set x [expr {[lindex $x_of $col] + $offset}]
            set low [expr {[lindex $y_of 1] + [dict get $bus_y $bus] - 0.3}]
            set high [expr {[lindex $y_of [expr {$last - 1}]] + [dict get $bus_y $bus] + 0.3}]
            if {$col == 0} { set high [expr {$exit_y + 0.25}] }
            vwire metal4 $x $low $high 0.6
            for {set row 1} {$row < $last} {incr row} {
                set by [expr {[lindex $y_of $row] + [dict get $bus_y $bus]}]
                vias 3 4 [expr {$x - 0.3}] [expr {$by - 0.25}] [expr {$x + 0.3}] [expr {$by + 0.25}]
            }
            if {$col == 0} {
                vias 2 4 [expr {$x - 0.3}] [expr {$exit_y - 0.25}] [expr {$x + 0.3}] [expr {$exit_y + 0.25}]
                set net [dict get {base xptat/vbq collector PBIAS emitter xptat/ep} $bus]
                row_pin $net $x $exit_y
                if {$bus eq "emitter"} { set ::ep_trunk [list $x $exit_y] }
            }
        }
    }

    # substrate ties around the array, taken up at the top right
    tie_ring [expr {$cx1 - 1.0}] [expr {$cy1 - 1.0}] [expr {$cx2 + 1.0}] [expr {$cy2 + 1.0}] 0.6
    set vx [expr {$cx2 - 2.0}]
    rect metal1 [expr {$vx - 0.3}] [expr {$cy2 + 0.4}] [expr {$vx + 0.3}] [expr {$exit_y + 0.25}]
    vias 1 2 [expr {$vx - $lane / 2.0}] [expr {$exit_y - 0.25}] [expr {$vx + $lane / 2.0}] [expr {$exit_y + 0.25}]
    row_pin VSS $vx $exit_y
    row_reach [expr {$exit_y + 0.3}] [expr {$cx2 + 1.0}]
    return [list [expr {$cx2 + 1.0}] [expr {$cy2 + 1.0}]]
}

# The kit's own npn13G2 cell
proc pcell_npn {} {
    global kit device_cells
    if {![info exists device_cells(npn13G2)]} {
        gds readonly true
        gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
        set device_cells(npn13G2) 1
    }
    return npn13G2
}

# ---------------------------------------------------------------------------
# Output

# The drawn devices as a netlist of their own, for a partial comparison
proc write_drawn {path} {
    set ports {}
    set lines {}
    foreach device $::drawn {
        set nodes [lmap node [nodes_of $device] {string map {/ _} $node}]
        foreach node $nodes { if {$node in $::core_ports && $node ni $ports} { lappend ports $node } }
        set params [lindex $::device($device) 2]
        set words [list X[string map {/ _} $device] {*}$nodes [model_of $device]]
        dict for {key value} $params { lappend words $key=$value }
        lappend lines [join $words]
    }
    set handle [open $path w]
    puts $handle "* drawn part of lvb_core\n.subckt lvb_core [join $ports]\n[join $lines \n]\n.ends"
    close $handle
}

# ---------------------------------------------------------------------------
# Resistors
#
# A long resistor is drawn as equal straight segments in series, joined
# alternately at top and bottom, so that no segment exceeds the longest
# that fits a row. Its free ends rise to lanes beside the first and last
# segments.

set segment_longest 25.0
set segment_space 1.6           ;# between segment bodies

proc segments {length} {
    set count 1
    while {$length / $count > $::segment_longest + 1e-9 || abs(round($length / $count / 0.005) * 0.005 - $length / $count) > 1e-9} {
        incr count
    }
    return $count
}

# Metal1 pad over a resistor end; returns its centre
proc end_pad {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set cx [centre_x $rectangle]
    set cy [centre_y $rectangle]
    rect metal1 [expr {$cx - 0.25}] [expr {$cy - 0.25}] [expr {$cx + 0.25}] [expr {$cy + 0.25}]
    return [list $cx $cy]
}

# Resistor from the netlist with its lower left body corner at x y; returns its right edge
proc resistor {path x y} {
    global device segment_space lane
    lassign [nodes_of $path] first second
    set model [model_of $path]
    set kind [dict get {rppd rppd rhigh rhigh rsil rsil} $model]
    set width [size_of $path w]
    set length [size_of $path l]
    set count [segments $length]
    set cell [pcell $kind w $width l [expr {$length / $count}] b 0]
    drawn $path
    set ids {}
    for {set k 0} {$k < $count} {incr k} {
        lassign $device($cell,body) bx1 by1 bx2 by2
        lappend ids [place $cell [expr {$x + $k * ($width + $segment_space) - $bx1}] [expr {$y - $by1}]]
    }

    # joints between segments
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? 1 : 0}]
        set a [part [lindex $ids $k] ends $end]
        set b [part [lindex $ids [expr {$k + 1}]] ends $end]
        rect metal1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $b 3]
    }

    # free ends: the first segment's bottom and the last one's top or bottom
    set low [part [lindex $ids 0] ends 0]
    lassign [end_pad $low] cx cy
    set px [expr {[lindex $low 0] - 0.7}]
    rect metal1 [expr {$px - 0.2}] [expr {$cy - 0.25}] $cx [expr {$cy + 0.25}]
    vias 1 2 [expr {$px - $lane / 2.0}] [expr {$cy - 0.25}] [expr {$px + $lane / 2.0}] [expr {$cy + 0.25}]
    row_pin $first $px $cy
    set last [lindex $ids end]
    if {$count % 2 == 1} {
        lassign [end_pad [part $last ends 1]] cx cy
        vias 1 2 [expr {$cx - $lane / 2.0}] [expr {$cy - 0.25}] [expr {$cx + $lane / 2.0}] [expr {$cy + 0.25}]
        row_pin $second $cx $cy
        set right [expr {$cx + 0.3}]
    } else {
        set high [part $last ends 0]
        lassign [end_pad $high] cx cy
        set px [expr {[lindex $high 2] + 0.7}]
        rect metal1 $cx [expr {$cy - 0.25}] [expr {$px + 0.2}] [expr {$cy + 0.25}]
        vias 1 2 [expr {$px - $lane / 2.0}] [expr {$cy - 0.25}] [expr {$px + $lane / 2.0}] [expr {$cy + 0.25}]
        row_pin $second $px $cy
        set right [expr {$px + 0.3}]
    }
    set top [lindex [part $last bbox] 3]
    row_reach $top $right
    return [expr {max($right, [lindex [part $last bbox] 2])}]
}

# ---------------------------------------------------------------------------
# MIM capacitors
#
# The top plate leaves on TopMetal1 past the top edge of the bottom plate
# and drops to Metal2 there. The bottom plate drops to Metal2 from its own
# margin beside that. Both become pins of the row.

proc mim_cell {path} {
    drawn $path
    return [pcell cmim w [size_of $path w] l [size_of $path l]]
}

# Place a MIM with its lower left MIM corner at x y; returns its right edge
proc mim {path x y} {
    global device lane
    lassign [nodes_of $path] plate bottom_net
    set cell [mim_cell $path]
    lassign $device($cell,mim) mx1 my1 mx2 my2
    set id [place $cell [expr {$x - $mx1}] [expr {$y - $my1}]]
    lassign [part $id top] tx1 ty1 tx2 ty2
    lassign [part $id bottom] bx1 by1 bx2 by2
    set cx [expr {$tx1 + 2.0}]
    set sy [expr {$by2 + 1.6}]
    rect metal6 [expr {$cx - 0.9}] $ty2 [expr {$cx + 0.9}] [expr {$sy + 0.9}]
    vias 2 6 [expr {$cx - 0.9}] [expr {$sy - 0.9}] [expr {$cx + 0.9}] [expr {$sy + 0.9}]
    row_pin $plate $cx $sy
    set bx [expr {$tx2 - 1.0}]
    vias 2 5 [expr {$bx - 0.3}] [expr {$by2 - 0.5}] [expr {$bx + 0.3}] [expr {$by2 - 0.05}]
    row_pin $bottom_net $bx [expr {$by2 - 0.3}]
    row_reach [expr {$by2 + 2.5}] $bx2
    return $bx2
}

# ---------------------------------------------------------------------------
# Leg row
#
# Every PMOS that mirrors PBIAS with the mirror's finger shares one long
# device. Its drain strips are dealt out so that each device's drains spread
# evenly over the row, which puts the PTAT mirror pair at its centre. A dummy of two
# fingers with its gate on VDD closes each end.

proc leg_devices {} {
    set found {}
    foreach path $::device_paths {
        if {[model_of $path] ne "sg13_lv_pmos" || $path in $::drawn} continue
        lassign [nodes_of $path] drain gate source body
        if {$gate ne "PBIAS" || $source ne "VDD"} continue
        if {abs([size_of $path l] - $::leg_length) > 1e-6} continue
        if {abs([size_of $path w] / [count_of $path ng] - $::leg_finger) > 1e-6} continue
        lappend found $path
    }
    return $found
}

proc leg_row {x y} {
    global mos_gap
    set legs [leg_devices]
    set slots {}
    set total 0
    foreach path $legs {
        set fingers [count_of $path ng]
        if {$fingers % 2} { error "$path has an odd number of fingers, so its drains cannot all be shared" }
        incr total $fingers
    }
    set drains [expr {$total / 2}]
    foreach path $legs {
        set count [expr {[count_of $path ng] / 2}]
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) * $drains / $count}] [lindex [nodes_of $path] 0]]
        }
    }
    set nets {}
    foreach slot [lsort -real -index 0 $slots] {
        lappend nets VDD [lindex $slot 1]
    }
    lappend nets VDD
    drawn {*}$legs

    set dummy [pcell pmos w [expr {2 * $::leg_finger}] l $::leg_length ng 2]
    set main [pcell pmos w [expr {$total * $::leg_finger}] l $::leg_length ng $total]
    set left [mos_place $dummy $x $y {VDD} VDD]
    set x [expr {[lindex $left 3] + $mos_gap}]
    set row [mos_place $main $x $y $nets PBIAS]
    set x [expr {[lindex $row 3] + $mos_gap}]
    set right [mos_place $dummy $x $y {VDD} VDD]
    return [lindex $right 3]
}

# ---------------------------------------------------------------------------
# Generic MOS rows

proc mos_row {paths kind x y} {
    global mos_gap
    set start $x
    set x [expr {$x + 1.5}]
    set top $y
    foreach path $paths {
        set placed [mos $path $x $y]
        set x [expr {[lindex $placed 3] + $mos_gap}]
        set top [expr {max($top, [lindex $placed 4])}]
    }
    set right [expr {$x - $mos_gap + 0.3}]
    if {$kind eq "pmos"} {
        row_tie ntap VDD [expr {$start + 0.8}] $right [expr {$y - 2.0}]
        rect nwell [expr {$start - 0.3}] [expr {$y - 2.4}] [expr {$right + 0.4}] [expr {$top + 0.35}]
    } else {
        row_tie ptap VSS [expr {$start + 0.8}] $right [expr {$y - 2.0}]
    }
    row_reach $top $right
    return $right
}

# Nets that a list of devices brings to its row
proc row_nets {paths} {
    set nets {}
    foreach path $paths {
        set model [model_of $path]
        switch -glob $model {
            sg13_lv_pmos { lappend nets {*}[lrange [nodes_of $path] 0 2] VDD }
            sg13_lv_nmos { lappend nets {*}[lrange [nodes_of $path] 0 2] VSS }
            default { lappend nets {*}[lrange [nodes_of $path] 0 1] }
        }
    }
    return [lsort -unique $nets]
}

# Nets that appear in more than one group, plus the given ones
proc shared_nets {groups extra} {
    set seen {}
    foreach group $groups {
        foreach net [lsort -unique $group] { dict incr seen $net }
    }
    set shared $extra
    dict for {net count} $seen { if {$count > 1 && $net ni $shared} { lappend shared $net } }
    return $shared
}

# ---------------------------------------------------------------------------
# Bias block: PTAT array, resistors and MIMs, NMOS row, PMOS row, leg row

set row_space 3.2               ;# from a channel's top to the next row's active

proc bias_block {x y outward} {
    global row_space
    row_begin $y
    lassign [ptat_array $x $y] right top
    foreach path $::bias_rows(base) {
        set right [expr {$right + 2.0}]
        switch -glob [model_of $path] {
            cap_cmim { set right [mim $path $right [expr {$y + 1.3}]] }
            default { set right [resistor $path [expr {$right + 0.9}] [expr {$y + 1.3}]] }
        }
    }
    set y [expr {[channel $::row(pins) [expr {$::row(top) + 1.0}] $outward] + $row_space}]

    foreach kind {nmos pmos} {
        row_begin $y
        mos_row $::bias_rows($kind) $kind $x $y
        set y [expr {[channel $::row(pins) [expr {$::row(top) + 1.0}] $outward] + $row_space}]
    }

    row_begin $y
    leg_row [expr {$x + 1.0}] $y
    rect nwell [expr {$x + 0.2}] [expr {$y - 2.4}] [expr {$::row(right) + 0.4}] [expr {$::row(top) + 0.35}]
    row_tie ntap VDD [expr {$x + 1.0}] $::row(right) [expr {$y - 2.0}]
    return [channel $::row(pins) [expr {$::row(top) + 1.0}] $outward]
}

# Sort the bias devices into rows before anything is drawn
proc plan_bias {rf} {
    global bias_rows leg_length leg_finger
    set leg_length [size_of xptat/XMP1 l]
    set leg_finger [expr {[size_of xptat/XMP1 w] / [count_of xptat/XMP1 ng]}]
    set legs [leg_devices]
    foreach kind {base nmos pmos} { set bias_rows($kind) {} }
    foreach path $::device_paths {
        if {$path in $rf || $path in $legs || [string match xptat/XQ* $path]} continue
        switch -glob [model_of $path] {
            sg13_lv_pmos { lappend bias_rows(pmos) $path }
            sg13_lv_nmos { lappend bias_rows(nmos) $path }
            rppd - rhigh - rsil - cap_cmim { lappend bias_rows(base) $path }
            default { error "no place for $path ([model_of $path])" }
        }
    }
    return [list \
        [concat {xptat/vbq PBIAS xptat/ep VSS} [row_nets $bias_rows(base)]] \
        [row_nets $bias_rows(nmos)] \
        [row_nets $bias_rows(pmos)] \
        [concat [row_nets $legs] VDD PBIAS]]
}

# ---------------------------------------------------------------------------
# RF stages
#
# Each stage is one row of unit HBTs between substrate tie strips. Short
# Metal1 stubs take the collectors up to a narrow Metal4 bus and the bases
# to a Metal2 bus, both over the units, and the emitters join on a Metal2
# and Metal3 bar through the row. The buses stay narrow and high because
# the first collector and the gain stage bases are the nodes whose wiring
# capacitance costs most noise figure. Reference HBTs stand at the ends of
# the rows that they mirror, on their own pads. Under the rows run the bias
# feeds, the substrate bar (VSS) and the base feed resistors, which sit just
# under their buses to keep the base leads short. Above the rows lie the
# tanks, the supply filters and their MIMs.

set feed_y {VB1 1.0 xbias/br1 2.0 VB23 3.0 xbias/br23 4.0}
set feed_width 0.5
set rb_gap 1.9                  ;# base feed resistor body to its base bus
set vss_bar {5.4 6.9}
set base_bus {-2.4 -1.8}        ;# Metal2 over the units, just under their base strips
set collector_bus {1.6 2.6}     ;# Metal4 over the units, just above their collector strips
set unit_y 16.45                ;# row origin over the RF block's bottom
set tie_width 0.6
set stack_height 1.8            ;# TopMetal1 is at least 1.64 um wide
set strap 1.2                   ;# emitter straps from the rows to the substrate bar

# MIM with its lower left MIM corner at x y
proc cap_at {path x y} {
    global device
    set cell [mim_cell $path]
    lassign $device($cell,mim) mx1 my1 mx2 my2
    return [place $cell [expr {$x - $mx1}] [expr {$y - $my1}]]
}

proc cap_span {path} {
    return [list [size_of $path w] [size_of $path l]]
}

# Substrate tie strip beside a row
proc tie_strip {x y1 y2} {
    global tie_width
    rect ptap $x $y1 [expr {$x + $tie_width}] $y2
    rect ptapc [expr {$x + 0.12}] [expr {$y1 + 0.12}] [expr {$x + $tie_width - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x $y1 [expr {$x + $tie_width}] $y2
}

# Unit HBTs of an RF device on shared buses, with collector via stacks
# STUB wide; returns {left right}
proc rf_units {paths x0 uy stub} {
    global hbt_pitch_x base_bus collector_bus
    set cell [pcell_npn]
    set xs {}
    set k 0
    foreach path $paths {
        set x [expr {$x0 + $k * $hbt_pitch_x}]
        place $cell $x $uy
        set cy1 [expr {$uy + [lindex $collector_bus 0]}]
        set cy2 [expr {$uy + [lindex $collector_bus 1]}]
        set by1 [expr {$uy + [lindex $base_bus 0]}]
        set by2 [expr {$uy + [lindex $base_bus 1]}]
        rect metal1 [expr {$x - $stub / 2.0}] [expr {$uy + 1.01}] [expr {$x + $stub / 2.0}] $cy2
        vias 1 4 [expr {$x - $stub / 2.0}] $cy1 [expr {$x + $stub / 2.0}] $cy2
        rect metal1 [expr {$x - 0.4}] $by1 [expr {$x + 0.4}] [expr {$uy - 1.02}]
        vias 1 2 [expr {$x - 0.4}] $by1 [expr {$x + 0.4}] $by2
        lappend xs $x
        incr k
    }
    drawn {*}$paths
    set left [expr {[lindex $xs 0] - 0.975}]
    set right [expr {[lindex $xs end] + 0.975}]

    # collector bus on Metal4 and base bus on Metal2, narrow and away from the substrate
    rect metal4 $left $cy1 $right $cy2
    rect metal2 $left $by1 $right $by2

    # emitter bar
    rect metal2 [expr {[lindex $xs 0] - 0.925}] [expr {$uy - 0.785}] [expr {[lindex $xs end] + 0.925}] [expr {$uy + 0.77}]
    foreach x $xs {
        vias 2 3 [expr {$x - 0.7}] [expr {$uy - 0.6}] [expr {$x + 0.7}] [expr {$uy + 0.6}]
    }
    rect metal3 [expr {[lindex $xs 0] - 0.925}] [expr {$uy - 0.785}] [expr {[lindex $xs end] + 0.925}] [expr {$uy + 0.77}]
    return [list $left $right]
}

# Reference HBT on its own pads, collector and base dropped on Metal4 to
# their feeds, emitter on Metal3 to the substrate bar
proc rf_reference {path x uy y0} {
    global pad_offset collector_bus base_bus feed_y vss_bar
    lassign [nodes_of $path] collector base
    place [pcell_npn] $x $uy
    drawn $path
    set cy1 [expr {$uy + [lindex $collector_bus 0]}]
    set cy2 [expr {$uy + [lindex $collector_bus 1]}]
    set by1 [expr {$uy + [lindex $base_bus 0]}]
    set by2 [expr {$uy + [lindex $base_bus 1]}]
    rect metal1 [expr {$x - 0.925}] [expr {$uy + 1.01}] [expr {$x + 0.925}] $cy2
    rect metal1 [expr {$x - 0.975}] $by1 [expr {$x + 0.975}] [expr {$uy - 1.02}]
    set xc [expr {$x - $pad_offset}]
    set xb [expr {$x + $pad_offset}]
    vias 1 4 [expr {$xc - 0.3}] $cy1 [expr {$xc + 0.3}] $cy2
    vias 1 4 [expr {$xb - 0.3}] $by1 [expr {$xb + 0.3}] $by2
    foreach {xl net top} [list $xc $collector $cy2 $xb $base $by2] {
        set fy [expr {$y0 + [dict get $feed_y $net]}]
        vwire metal4 $xl [expr {$fy - 0.25}] $top 0.6
        vias 3 4 [expr {$xl - 0.3}] [expr {$fy - 0.25}] [expr {$xl + 0.3}] [expr {$fy + 0.25}]
        feed_reach $net $xl
    }
    vias 2 3 [expr {$xc - 0.3}] [expr {$uy - 0.6}] [expr {$xc + 0.3}] [expr {$uy + 0.6}]
    vwire metal3 $xc [expr {$y0 + [lindex $vss_bar 0]}] [expr {$uy + 0.6}] 0.6
}

proc feed_reach {net x} {
    global feed_end
    if {![info exists feed_end($net)] || $feed_end($net) < $x} { set feed_end($net) $x }
}

# Base feed resistor just under a base bus: VB end down to its feed across
# the substrate bar, other end up into the bus
proc rf_base_resistor {path x y0 bus_bottom} {
    global device feed_y rb_gap
    lassign [nodes_of $path] feed base
    set cell [pcell rppd w [size_of $path w] l [size_of $path l] b 0]
    drawn $path
    lassign $device($cell,body) bx1 by1 bx2 by2
    set id [place $cell [expr {$x - $bx1}] [expr {$bus_bottom - $rb_gap - $by2}]]
    set low [part $id ends 0]
    set high [part $id ends 1]
    set cx [centre_x $low]
    rect metal1 [expr {$cx - 0.25}] [expr {[lindex $high 1] - 0.05}] [expr {$cx + 0.25}] [expr {$bus_bottom + 0.6}]
    vias 1 2 [expr {$cx - 0.25}] $bus_bottom [expr {$cx + 0.25}] [expr {$bus_bottom + 0.6}]
    set fy [expr {$y0 + [dict get $feed_y $feed]}]
    rect metal1 [expr {$cx - 0.25}] [expr {$fy - 0.25}] [expr {$cx + 0.25}] [expr {[lindex $low 3] + 0.05}]
    vias 1 3 [expr {$cx - 0.25}] [expr {$fy - 0.25}] [expr {$cx + 0.25}] [expr {$fy + 0.25}]
    feed_reach $feed $cx
}

# Vias from a resistor end up to metal HIGH; returns the end's centre
proc end_stack {rectangle high} {
    lassign $rectangle x1 y1 x2 y2
    set cy [centre_y $rectangle]
    vias 1 $high [expr {$x1 + 0.13}] [expr {$cy - 0.25}] [expr {$x2 - 0.13}] [expr {$cy + 0.25}]
    return [list [centre_x $rectangle] $cy]
}

# Stack from a Metal3 bus up to TopMetal1, and a TopMetal1 lead to a MIM top plate
proc c_stack {x1 y1 x2 y2} {
    vias 4 5 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 [expr {$y1 + $::stack_height}]
    vias 5 6 $x1 $y1 $x2 [expr {$y1 + $::stack_height}]
}

# Collector bus to a MIM on its right, whose top plate spans the bus
proc plate_lead {id x1 y1 x2 y2} {
    c_stack $x1 $y1 $x2 $y2
    lassign [part $id top] tx1 ty1 tx2 ty2
    rect metal6 $x1 $y1 [expr {$tx1 + 1.0}] [expr {$y1 + $::stack_height}]
}

# MIM placed so that its top plate spans a collector stack's height
proc cap_beside {path x cy1} {
    global device
    set cell [mim_cell $path]
    lassign $device($cell,mim) mx1 my1 mx2 my2
    lassign $device($cell,top) tx1 ty1 tx2 ty2
    return [cap_at $path $x [expr {$cy1 + $::stack_height + ($my2 - $ty2) + 0.2 - ($my2 - $my1)}]]
}

# A row of units between tie strips; returns {row_left before_x units_left after_x row_right}
proc rf_row {left uy units before after {stub 0.8}} {
    global hbt_pitch_x tie_width
    set cell_low [expr {$uy - 3.33}]
    set cell_high [expr {$uy + 3.78}]
    tie_strip $left $cell_low $cell_high
    set x [expr {$left + $tie_width + 0.6 + 3.35}]
    set first [expr {$x + [llength $before] * $hbt_pitch_x}]
    rf_units $units $first $uy $stub
    set after_x [expr {$first + [llength $units] * $hbt_pitch_x}]
    set right_tie [expr {$after_x + ([llength $after] - 1) * $hbt_pitch_x + 3.35 + 0.6}]
    tie_strip $right_tie $cell_low $cell_high
    return [list $left $x $first $after_x [expr {$right_tie + $tie_width}]]
}

proc rf_block {x0 y0} {
    global unit_y vss_bar feed_y feed_width feed_end hbt_pitch_x tie_width base_bus collector_bus rf_pins strap device
    set uy [expr {$y0 + $unit_y}]
    set by1 [expr {$uy + [lindex $base_bus 0]}]
    set by2 [expr {$uy + [lindex $base_bus 1]}]
    set cy1 [expr {$uy + [lindex $collector_bus 0]}]
    set cy2 [expr {$uy + [lindex $collector_bus 1]}]
    set vy1 [expr {$y0 + [lindex $vss_bar 0]}]
    set vy2 [expr {$y0 + [lindex $vss_bar 1]}]
    set straps {}

    # input DC block, its plates are RFIN and INAC
    lassign [cap_span xin/XCin] w l
    set cin [cap_at xin/XCin [expr {$x0 + 0.6}] [expr {$uy - $l / 2.0}]]
    lassign [part $cin top] tx1 ty1 tx2 ty2
    pin RFIN 6 $tx1 $ty1 $tx2 $ty2
    lassign [part $cin bottom] mx1 my1 mx2 my2
    rect metal5 $mx1 [expr {$my1 - 1.0}] [expr {$mx1 + 2.0}] $my1
    pin INAC 5 $mx1 [expr {$my1 - 1.0}] [expr {$mx1 + 2.0}] [expr {$my1 - 0.2}]

    # input stage, its references on its left
    # The references stand left of Q1 so that its collector lead to the next
    # coupling MIM stays short. Q1's collector stacks are half as wide as the
    # gain stages' to cut the capacitance of C1. Their two vias a level carry
    # 0.2 mA each at 0.4 mA a unit, close to the 0.17 mA of a gain stage
    # stack's four.
    set q1 [devices xin/XQ1_*]
    set refs1 [devices xbias/XQR1*]
    lassign [rf_row [expr {$mx2 + 1.5}] $uy $q1 $refs1 {} 0.4] row1_left ref_x q1_left after_x row1_right
    foreach path $refs1 {
        rf_reference $path $ref_x $uy $y0
        set ref_x [expr {$ref_x + $hbt_pitch_x}]
    }
    set q1_right [expr {$q1_left + ([llength $q1] - 1) * $hbt_pitch_x}]
    lappend straps [expr {$row1_left + $tie_width / 2.0}] [expr {$row1_right - $tie_width / 2.0}]
    rf_base_resistor xin/XRb [expr {$q1_left + 1.2}] $y0 $by1
    pin B1 2 [expr {$q1_left - 0.975}] $by1 [expr {$q1_left}] $by2
    pin E1 3 [expr {$q1_left - 0.925}] [expr {$uy - 0.7}] [expr {$q1_left}] [expr {$uy + 0.7}]
    pin C1 4 [expr {$q1_left - 0.925}] $cy1 [expr {$q1_left}] $cy2

    # gain stages, each with its coupling MIM in front
    set left [expr {$row1_right + 1.5}]
    set c_node [list [expr {$q1_right - 1.0}] [expr {$q1_right + 0.925}]]
    foreach stage {xg2 xg3} {
        lassign [cap_span $stage/XCc] w l
        set cc [cap_beside $stage/XCc [expr {$left + 0.6}] $cy1]
        lassign [part $cc bottom] mx1 my1 mx2 my2
        plate_lead $cc {*}[lindex $c_node 0] $cy1 [lindex $c_node 1] $cy2
        set units [devices $stage/XQ*]
        set after [expr {$stage eq "xg2" ? [devices xbias/XQR23] : {}}]
        lassign [rf_row [expr {$mx2 + 1.5}] $uy $units {} $after] row_left first_x unit_left after_x row_right
        set unit_right [expr {$unit_left + ([llength $units] - 1) * $hbt_pitch_x}]
        foreach path $after {
            rf_reference $path $after_x $uy $y0
            rect metal2 $unit_right [expr {$uy - 0.785}] $after_x [expr {$uy + 0.77}]
        }
        lappend straps [expr {$row_left + $tie_width / 2.0}] [expr {$row_right - $tie_width / 2.0}]
        rect metal3 [expr {$row_left}] [expr {$uy - 0.785}] [expr {$row_right}] [expr {$uy + 0.77}]

        # coupling MIM bottom plate to the base bus
        rect metal5 [expr {$mx2 - 1.5}] $by1 [expr {$unit_left - 0.3}] $by2
        rect metal5 [expr {$mx2 - 1.5}] $by1 $mx2 $my1
        vias 2 5 [expr {$unit_left - 0.975}] $by1 [expr {$unit_left - 0.3}] $by2
        rf_base_resistor $stage/XRb [expr {$unit_left + 1.2}] $y0 $by1
        set c_node [list [expr {$unit_right - 1.0}] [expr {$unit_right + 0.925}]]
        set stage_right($stage) $unit_right
        set left [expr {$row_right + 1.5}]
    }
    pin C2 4 [expr {$stage_right(xg2) - 0.9}] $cy1 [expr {$stage_right(xg2)}] $cy2
    pin C3 4 [expr {$stage_right(xg3) - 0.9}] $cy1 [expr {$stage_right(xg3)}] $cy2

    # output DC block
    lassign [cap_span XCout] w l
    set cout [cap_beside XCout [expr {$left + 0.6}] $cy1]
    plate_lead $cout {*}[lindex $c_node 0] $cy1 [lindex $c_node 1] $cy2
    lassign [part $cout bottom] mx1 my1 mx2 my2
    rect metal5 [expr {$mx2 - 2.0}] [expr {$my1 - 1.0}] $mx2 $my1
    pin RFOUT 5 [expr {$mx2 - 2.0}] [expr {$my1 - 1.0}] $mx2 [expr {$my1 - 0.2}]

    # output pull-down beside the DC block, its VSS end dropped to the substrate bar
    set cell [pcell rppd w [size_of XRpd w] l [size_of XRpd l] b 0]
    drawn XRpd
    lassign $device($cell,body) bx1 by1 bx2 by2
    set rpd [place $cell [expr {$mx2 + 0.8 - $bx1}] [expr {$my1 - 0.78 - $by2}]]
    lassign [end_stack [part $rpd ends 0] 3] ex ey
    vwire metal3 $ex $vy1 [expr {$ey + 0.25}] 0.7
    lassign [end_stack [part $rpd ends 1] 5] ex ey
    rect metal5 [expr {$mx2 - 0.5}] [expr {min($ey - 0.25, $my1 - 1.0)}] [expr {$ex + 0.35}] [expr {max($ey + 0.25, $my1 - 0.5)}]
    set right [lindex [part $rpd bbox] 2]

    # substrate bar, emitter straps and ties
    hwire metal3 [expr {($vy1 + $vy2) / 2.0}] [expr {[spine_x VSS] - 0.3}] $right [expr {$vy2 - $vy1}]
    spine_tap VSS [expr {($vy1 + $vy2) / 2.0}]
    vias 3 4 [expr {[spine_x VSS] - 0.3}] $vy1 [expr {[spine_x VSS] + 0.3}] $vy2
    foreach x $straps {
        vwire metal3 $x $vy1 [expr {$uy + 0.77}] $strap
        vias 1 3 [expr {$x - 0.3}] [expr {$uy - 3.0}] [expr {$x + 0.3}] [expr {$uy + 3.4}]
    }

    # bias feeds from their spines
    dict for {net y} $feed_y {
        if {![info exists feed_end($net)]} continue
        hwire metal3 [expr {$y0 + $y}] [expr {[spine_x $net] - 0.3}] [expr {$feed_end($net) + 0.3}] $feed_width
        vias 3 4 [expr {[spine_x $net] - 0.3}] [expr {$y0 + $y - 0.25}] [expr {[spine_x $net] + 0.3}] [expr {$y0 + $y + 0.25}]
        spine_tap $net [expr {$y0 + $y}]
    }
    set rf_pins(stages) [list [list $q1_left $q1_right] [list $stage_right(xg2)] [list $stage_right(xg3)]]
    return [list $right $cy1]
}

# ---------------------------------------------------------------------------
# Tanks, supply filters
#
# Over each stage's collector stack lie its tank MIM and, on the MIM's right,
# its tank resistor. Above them run a VDD bar on Metal5, each stage's
# silicided filter resistor, and its filter MIM, whose bottom plates join a
# VSS bar on Metal5 along their top. A Metal4 column at each filter's VC node
# comes down under the VDD bar to the tank's VC taps.

set filter_resistors {XRf1 XRf2 XRf3}
set filter_caps {XCd1 XCd2 XCd3}

# Tank MIM and resistor of a stage over its collector stack; returns the
# top of the drawing, the MIM's VC tap on Metal5 and the resistor's on Metal4
proc tank {stage node sy1} {
    global device stack_height
    set sx1 [expr {$node - 1.0}]
    set sx2 [expr {$node + 0.925}]
    set sy2 [expr {$sy1 + $stack_height}]

    # MIM centred over the stack, top plate on a TopMetal1 riser
    lassign [cap_span XCt$stage] w l
    set ct [cap_at XCt$stage [expr {($sx1 + $sx2 - $w) / 2.0}] [expr {$sy2 + 1.8}]]
    lassign [part $ct top] tx1 ty1 tx2 ty2
    rect metal6 $sx1 $sy1 $sx2 [expr {$ty1 + 0.5}]
    lassign [part $ct bottom] bx1 by1 bx2 by2

    # resistor on the MIM's right, its C end dropped onto the stack's TopMetal1 lead
    set path XRs$stage
    set cell [pcell rppd w [size_of $path w] l [size_of $path l] b 0]
    drawn $path
    lassign $device($cell,body) rx1 ry1 rx2 ry2
    set rs [place $cell [expr {$bx2 + 0.6 - $rx1}] [expr {$sy2 + 1.4 - $ry1}]]
    lassign [end_stack [part $rs ends 0] 5] ex ey
    rect metal5 [expr {$ex - 0.3}] [expr {$sy2 - 0.1}] [expr {$ex + 0.3}] [expr {$ey + 0.25}]
    rect metal5 [expr {$ex - 0.78}] $sy1 [expr {$ex + 0.78}] $sy2
    vias 5 6 [expr {$ex - 0.78}] $sy1 [expr {$ex + 0.78}] $sy2
    lassign [end_stack [part $rs ends 1] 4] rx ry
    set top [expr {max($by2, [lindex [part $rs bbox] 3])}]
    return [list $top [list $bx2 [expr {$by2 - 1.0}]] [list $rx $ry]]
}

proc supply_block {sy1 nodes right_limit} {
    global filter_resistors filter_caps device
    set top 0
    foreach node $nodes stage {1 2 3} {
        lassign [tank $stage $node $sy1] tank_top plate_tap($stage) resistor_tap($stage)
        set top [expr {max($top, $tank_top)}]
    }
    set vdd_y [expr {$top + 3.0}]

    # VDD bar
    hwire metal5 [expr {$vdd_y + 1.0}] [expr {[spine_x VDD] - 0.3}] $right_limit 2.0
    vias 4 5 [expr {[spine_x VDD] - 0.3}] $vdd_y [expr {[spine_x VDD] + 0.3}] [expr {$vdd_y + 2.0}]
    spine_tap VDD [expr {$vdd_y + 1.0}]

    # one filter for each stage, its MIM's right edge over the stage's output
    # where the MIM to its left leaves room
    set cap_y [expr {$vdd_y + 8.5}]
    set top_y $cap_y
    set cd_right -1e9
    foreach resistor $filter_resistors cap $filter_caps node $nodes stage {1 2 3} {
        lassign [cap_span $cap] w l
        set cd_right [expr {max($node + 4.0, $cd_right + 2.0 + $w)}]
        set cd [cap_at $cap [expr {$cd_right - $w}] $cap_y]
        lassign [part $cd top] tx1 ty1 tx2 ty2
        lassign [part $cd bottom] bx1 by1 bx2 by2
        set lx [expr {$tx2 - 1.0}]
        rect metal6 [expr {$lx - 1.0}] [expr {$by1 - 2.2}] [expr {$lx + 1.0}] [expr {$ty1 + 1.0}]
        vias 4 6 [expr {$lx - 1.0}] [expr {$by1 - 2.2}] [expr {$lx + 1.0}] [expr {$by1 - 0.6}]
        set top_y [expr {max($top_y, $by2)}]
        set plate($stage) [list $bx1 $by2 $bx2]

        # filter resistor under the MIM, VDD end down to the bar
        set path $resistor
        lassign [nodes_of $path] supply filtered
        set cell [pcell rsil w [size_of $path w] l [size_of $path l]]
        drawn $path
        lassign $device($cell,body) rx1 ry1 rx2 ry2
        set rw [expr {$rx2 - $rx1}]
        set id [place $cell [expr {$lx + 2.0 - $rx1}] [expr {$vdd_y + 3.5 - $ry1}]]
        set low [part $id ends 0]
        set high [part $id ends 1]
        rect metal1 [lindex $low 0] [expr {[lindex $low 1] - 0.1}] [lindex $low 2] [expr {[lindex $low 3] + 0.1}]
        vias 1 5 [lindex $low 0] [expr {[lindex $low 1] - 0.1}] [lindex $low 2] [expr {[lindex $low 3] + 0.1}]
        rect metal5 [lindex $low 0] [expr {$vdd_y + 1.0}] [lindex $low 2] [lindex $low 3]
        rect metal1 [lindex $high 0] [expr {[lindex $high 1] - 0.1}] [lindex $high 2] [expr {[lindex $high 3] + 0.1}]
        vias 1 4 [lindex $high 0] [expr {[lindex $high 1] - 0.1}] [lindex $high 2] [expr {[lindex $high 3] + 0.1}]
        rect metal4 [expr {$lx - 1.0}] [expr {[lindex $high 1] - 0.1}] [lindex $high 2] [expr {$by1 - 0.6}]
        pin VC$stage 4 [expr {$lx - 1.0}] [expr {$by1 - 2.2}] [expr {$lx + 1.0}] [expr {$by1 - 0.6}]

        # VC column down to the tank
        lassign $plate_tap($stage) px py
        lassign $resistor_tap($stage) rx ry
        rect metal4 [expr {$lx - 1.0}] [expr {min($py, $ry) - 0.3}] $lx [expr {$by1 - 0.6}]
        rect metal5 [expr {min($px - 0.5, $lx - 1.0)}] [expr {$py - 0.3}] [expr {max($px, $lx)}] [expr {$py + 0.3}]
        vias 4 5 [expr {$lx - 1.0}] [expr {$py - 0.3}] $lx [expr {$py + 0.3}]
        rect metal4 [expr {min($rx - 0.35, $lx - 1.0)}] [expr {$ry - 0.25}] [expr {max($rx + 0.35, $lx)}] [expr {$ry + 0.25}]
    }

    # VSS bar over the filter MIMs
    set bar_y [expr {$top_y + 1.0}]
    hwire metal5 $bar_y [expr {[spine_x VSS] - 0.3}] [lindex $plate(3) 2] 1.6
    foreach stage {1 2 3} {
        lassign $plate($stage) bx1 by2 bx2
        rect metal5 $bx1 [expr {$by2 - 0.1}] $bx2 $bar_y
    }
    vias 4 5 [expr {[spine_x VSS] - 0.3}] [expr {$bar_y - 0.8}] [expr {[spine_x VSS] + 0.3}] [expr {$bar_y + 0.8}]
    spine_tap VSS $bar_y
    return [expr {$bar_y + 0.8}]
}

# ---------------------------------------------------------------------------
# Core

load lvb_core
set rf_devices [concat [devices xin/*] [devices xg2/*] [devices xg3/*] [devices xbias/XQR*] \
    [devices XCout] [devices XRpd] [devices XCt*] [devices XRs*] [devices XRf*] [devices XCd*]]
set outward [shared_nets [plan_bias $rf_devices] {VDD VSS VB1 VB23 HG xbias/br1 xbias/br23}]
foreach net $outward { spine_x $net }
set left [expr {[dict size $spines] * $spine_pitch + 2.0}]

# bias rows, RF stages over them, supply filters on top
set bias_top [bias_block $left 0 $outward]
lassign [rf_block $left [expr {$bias_top + 3.0}]] rf_right stack_bottom
lassign $rf_pins(stages) first second third
set core_top [supply_block $stack_bottom [list [lindex $first 1] [lindex $second 0] [lindex $third 0]] $rf_right]
draw_spines

# supply and mode pins on their spines, the probed PTAT node on its trunk
foreach net {VDD VSS HG} {
    set x [spine_x $net]
    set y [tcl::mathfunc::max {*}[lindex [dict get $spines $net] 1]]
    pin $net 4 [expr {$x - 0.3}] [expr {$y - 1.0}] [expr {$x + 0.3}] [expr {$y - 0.2}]
}
lassign $ep_trunk x y
pin xptat_ep 4 [expr {$x - 0.3}] [expr {$y - 2.0}] [expr {$x + 0.3}] [expr {$y - 1.0}]

# write the layout and the list of drawn devices
select top cell
gds write $build/lvb_core.gds
write_drawn $build/drawn.spice
set missing [lmap path $device_paths {expr {$path in $drawn ? [continue] : $path}}]
if {$missing ne ""} { puts "lvb_core.tcl: not drawn: $missing" }
puts "lvb_core.tcl: wrote $build/lvb_core.gds"
quit -noprompt
