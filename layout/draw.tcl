# LugVband layout helpers

set root [file normalize [file join [file dirname [info script]] ..]]
# A caller may set build first to keep its cells and records apart
if {![info exists build]} { set build $root/build/layout }
set kit $::env(PDK_ROOT)/ihp-sg13g2
set grid 0.005
set origin {0 0}
set dc_records {}
set strap_records {}
set join_rects {}
set dc_source ""

# Block origin
# Every block file draws in its own coordinates, and the core sets where
# they land before it sources the file.
proc at {x y} {
    set ::origin [list $x $y]
}

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

# Rectangle in the current block's coordinates, normalised and snapped
proc span {x1 y1 x2 y2} {
    lassign $::origin ox oy
    return [list [snap [expr {min($x1, $x2) + $ox}]] [snap [expr {min($y1, $y2) + $oy}]] \
                 [snap [expr {max($x1, $x2) + $ox}]] [snap [expr {max($y1, $y2) + $oy}]]]
}

proc select_span {x1 y1 x2 y2} {
    lassign [span $x1 $y1 $x2 $y2] left bottom right top
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    select_span $x1 $y1 $x2 $y2
    paint $layer
}

proc metal {level} {
    return [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $level]
}

proc layer_name {level} {
    return [lindex {- Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} $level]
}

# Via stack from metal LOW up to metal HIGH over one rectangle (6 is TopMetal1, 7 TopMetal2)
# TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic leaves, so
# TopVia1 is drawn inset in a pad of its own. TopVia2 gets Magic's 0.5 um.
proc stack {low high x1 y1 x2 y2} {
    set wide [expr {abs($x2 - $x1)}]
    set tall [expr {abs($y2 - $y1)}]
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            set inset 0.45
            if {$wide < 2 * $inset + 0.62 || $tall < 2 * $inset + 0.62} {
                error "TopVia1 needs a pad of [expr {2 * $inset + 0.62}] um at $x1 $y1 $x2 $y2"
            }
            rect metal5 $x1 $y1 $x2 $y2
            rect metal6 $x1 $y1 $x2 $y2
            rect via5 [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
                [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
        } elseif {$level == 6} {
            if {$wide < 1.9 || $tall < 1.9} {
                error "TopVia2 needs a pad of 1.9 um at $x1 $y1 $x2 $y2"
            }
            rect via6 $x1 $y1 $x2 $y2
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# Net label on metal in the top cell, for a port or a probed inner net
proc pin {text level x1 y1 x2 y2} {
    rect [metal $level] $x1 $y1 $x2 $y2
    select_span $x1 $y1 $x2 $y2
    label $text FreeSans 0.3 0 0 0 c [metal $level]
}

# ---------------------------------------------------------------------------
# Kit cells

proc number {value} {
    return [string map {. p - m} [format %g $value]]
}

# Make a kit PCell once, read it into Magic and return its cell name
# Its terminals land in device(CELL,KEY), as written by pcell.py.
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

# The kit's own npn13G2 cell
# It spans -3.35 to 3.35 and -3.33 to 3.78 around its origin. Its base strip
# (Metal1) lies at y -1.26 to -1.02, its collector strip at 1.01 to 1.25, and
# its emitter pad (Metal2, eight Via1 cuts) at -0.925 to 0.925, -0.785 to 0.77.
proc npn {} {
    global kit device_cells
    if {![info exists device_cells(npn13G2)]} {
        gds readonly true
        gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
        set device_cells(npn13G2) 1
    }
    return npn13G2
}

# Place a device by its schematic name with the cell's origin at x y
proc place {name cell x y} {
    global placed
    if {[info exists placed($name)]} { error "$name is placed twice" }
    lassign $::origin ox oy
    set x [snap $x]
    set y [snap $y]
    getcell $cell child 0 0 parent [snap [expr {$x + $ox}]]um [snap [expr {$y + $oy}]]um
    identify [string map {/ _} $name]
    set placed($name) [list $cell $x $y]
    return $name
}

# A terminal of a placed device in the block's coordinates
proc part {name key {index ""}} {
    lassign $::placed($name) cell x y
    set value $::device($cell,$key)
    if {$index ne ""} { set value [lindex $value $index] }
    lassign $value x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc centre_x {rectangle} { return [expr {([lindex $rectangle 0] + [lindex $rectangle 2]) / 2.0}] }
proc centre_y {rectangle} { return [expr {([lindex $rectangle 1] + [lindex $rectangle 3]) / 2.0}] }

# ---------------------------------------------------------------------------
# DC paths and RF straps
#
# Each DC path is drawn with the current that it carries at the corner that
# draws most, so that layout/check_layout.py can hold its width or its cuts
# to the kit's current limits in the written GDS.

# Name the run that the following currents come from
proc currents_from {text} {
    set ::dc_source $text
}

# Wire on one metal, current in mA; DIR h or v is the direction of flow
proc wire {name level x1 y1 x2 y2 dir ma} {
    rect [metal $level] $x1 $y1 $x2 $y2
    lappend ::dc_records [list $name wire [layer_name $level] [span $x1 $y1 $x2 $y2] $dir $ma $::dc_source]
}

# Via stack carrying a current in mA from metal LOW to HIGH
proc cuts {name low high x1 y1 x2 y2 ma} {
    stack $low $high $x1 $y1 $x2 $y2
    lappend ::dc_records [list $name cuts $low-$high [span $x1 $y1 $x2 $y2] - $ma $::dc_source]
}

# Contacts already drawn by a kit cell (diffusion or poly to Metal1) over a rectangle
proc contacts {name x1 y1 x2 y2 ma} {
    lappend ::dc_records [list $name cuts 0-1 [span $x1 $y1 $x2 $y2] - $ma $::dc_source]
}

# Resistor body of a kit cell: KIND rppd, rhigh or rsil, width in um
proc body {name kind width ma} {
    lappend ::dc_records [list $name resistor $kind [list $width] - $ma $::dc_source]
}

# RF strap between a device and a coil pin; DIR h or v is its length
# The strap's inductance is simulated from spice/lvb_straps.spice, whose
# lengths and widths must agree with these.
proc strap {name level x1 y1 x2 y2 dir {ma ""}} {
    rect [metal $level] $x1 $y1 $x2 $y2
    lassign [span $x1 $y1 $x2 $y2] left bottom right top
    set along [expr {$dir eq "h" ? $right - $left : $top - $bottom}]
    set across [expr {$dir eq "h" ? $top - $bottom : $right - $left}]
    lappend ::strap_records [list $name strap [layer_name $level] [format %.2f $along] [format %.2f $across] \
        [join [lmap value [list $left $bottom $right $top] {format %.3f $value}] " "] $dir]
    if {$ma ne ""} {
        lappend ::dc_records [list $name wire [layer_name $level] [list $left $bottom $right $top] $dir $ma $::dc_source]
    }
}

# Ground return through a drawn mesh or bar, recorded as a strap
proc ground_return {name layers length width} {
    lappend ::strap_records [list $name return $layers [format %.2f $length] [format %.2f $width] "" ""]
}

# Join between two ground nets, drawn in the cell lvb_joins beside the core
# Magic would merge the two nets if the join were in the core, so it is
# drawn apart and simulated as a link of the ground network.
proc ground_join {name level x1 y1 x2 y2 dir ma} {
    set box [span $x1 $y1 $x2 $y2]
    lassign $box left bottom right top
    set along [expr {$dir eq "h" ? $right - $left : $top - $bottom}]
    set across [expr {$dir eq "h" ? $top - $bottom : $right - $left}]
    lappend ::join_rects [list [metal $level] $box]
    lappend ::strap_records [list $name return [layer_name $level] [format %.2f $along] [format %.2f $across] "" ""]
    lappend ::dc_records [list $name wire [layer_name $level] $box $dir $ma $::dc_source]
}

# Cuts joining two ground nets on different metals, drawn in lvb_joins
# They join a plate to the frame under it, so the link simulated is the
# plate's own return, recorded apart. An empty current records no DC path.
proc join_cuts {name low high x1 y1 x2 y2 ma} {
    set box [span $x1 $y1 $x2 $y2]
    for {set level $low} {$level < $high} {incr level} {
        lappend ::join_rects [list via$level $box]
    }
    if {$ma ne ""} {
        lappend ::dc_records [list $name cuts $low-$high $box - $ma $::dc_source]
    }
}

# Link of the ground plane or a coil terminal outside the core, planned and not drawn
proc planned {name layers length width} {
    lappend ::strap_records [list $name planned $layers [format %.2f $length] [format %.2f $width] "" ""]
}

# Joins in their own cell, and the IP's layout with the core beside them
proc write_joins {} {
    load lvb_joins
    foreach piece $::join_rects {
        lassign $piece layer box
        lassign $box left bottom right top
        box values ${left}um ${bottom}um ${right}um ${top}um
        paint $layer
    }
    gds write $::build/lvb_joins.gds
    load lvb_ip
    getcell lvb_core child 0 0 parent 0 0
    getcell lvb_joins child 0 0 parent 0 0
    gds write $::build/lvb_ip.gds
}

proc write_records {} {
    file mkdir $::build
    set handle [open $::build/paths.csv w]
    puts $handle "name,kind,layer,box,dir,ma,run"
    foreach record $::dc_records {
        lassign $record name kind layer box dir ma source
        puts $handle [join [list $name $kind $layer [join $box " "] $dir $ma "\"$source\""] ,]
    }
    close $handle
    set handle [open $::build/straps.csv w]
    puts $handle "name,kind,layer,length_um,width_um,box,dir"
    foreach record $::strap_records {
        puts $handle [join $record ,]
        lassign $record name kind layer length width
        puts "$kind $name: $layer, $length um long, $width um wide"
    }
    close $handle
}
