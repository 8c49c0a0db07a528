# LugVband core layout

source [file join [file dirname [info script]] draw.tcl]
load lvb_core

# bias block at the bottom, RF block over it
# The RF block's right edge meets the bias block's, so RFOUT is at the core's
# edge. The 10 um channel between them holds the VB1, VB2 and VB3 joins.
at 0 0
source $root/layout/lvb_bias.tcl
set rf_width 200.6
set rf_x [expr {$bias(width) - $rf_width}]
set channel [expr {$bias(height) + 1.0}]
set rf_y [expr {$bias(height) + 10.0}]
at $rf_x $rf_y
source $root/layout/lvb_rf.tcl
if {$rf(width) != $rf_width} { error "the RF block is $rf(width) um wide, not $rf_width" }
at 0 0
currents_from "signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 30 (extracted, mean plus three sigma), on the core of commit 5ef0118"

# Terminal of a block in core coordinates
proc terminal {block key} {
    lassign [set ::${block}($key)] x1 y1 x2 y2
    set dx [expr {$block eq "rf" ? $::rf_x : 0}]
    set dy [expr {$block eq "rf" ? $::rf_y : 0}]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Metal4 join from a bias terminal to an RF terminal through a channel track
proc feed {name track half ma} {
    lassign [terminal bias $name] bx1 by1 bx2 by2
    lassign [terminal rf $name] rx1 ry1 rx2 ry2
    wire "$name from bias" 4 $bx1 $by1 $bx2 [expr {$track + $half}] v $ma
    wire "$name across" 4 [expr {min($bx1, $rx1)}] [expr {$track - $half}] [expr {max($bx2, $rx2)}] [expr {$track + $half}] h $ma
    wire "$name to RF" 4 $rx1 [expr {$track - $half}] $rx2 $ry2 v $ma
}

# join the bias feeds
# VB3 takes the top track, because its rise from the bias block lies right
# of VB2's track and its drop from the RF block right of VB2's rise.
feed VB1 [expr {$channel + 2.0}] 1.0 1.06
feed VB2 [expr {$channel + 4.5}] 0.8 0.77
feed VB3 [expr {$channel + 7.0}] 0.8 0.77

# join the supplies, labelled in the channel
# The supply pads land here: VDD feeds the RF bar above and the bias
# block below, and VSS takes the return of both.
lassign [terminal bias VDD] x1 y1 x2 y2
lassign [terminal rf VDD] rx1 ry1 rx2 ry2
wire "VDD join" 7 $x1 $y1 $x2 $ry2 v 12.5
pin VDD 7 $x1 [expr {$channel + 3.0}] $x2 [expr {$channel + 5.0}]

lassign [terminal rf VSS] x1 y1 x2 y2
lassign [terminal bias VSS] bx1 by1 bx2 by2
wire "VSS join" 3 $x1 $by1 $x2 $y2 v 12.5
cuts "VSS join" 2 3 $x1 $y1 $x2 $y2 12.5
pin VSS 3 $x1 [expr {$channel + 3.0}] $x2 [expr {$channel + 5.0}]

# each reference's return straight down to the bias block's VSS bar
foreach stage {2 3} {
    lassign [terminal rf VSS$stage] x1 y1 x2 y2
    wire "QR$stage return join" 3 $x1 $by1 $x2 $y2 v 0.762
}

# write the layout and its records
select top cell
gds write $build/lvb_core.gds
write_joins
write_records
puts "lvb_core.tcl: wrote $build/lvb_core.gds, [expr {$rf_y + $rf(height)}] um high and [expr {max($bias(width), $rf_x + $rf(width))}] um wide"
quit -noprompt
