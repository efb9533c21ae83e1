# rf_col4 drawn core

# The kit's generators draw every device at the origin, so each cell is drawn
# 100 um to the right of its final place and moved back once it is complete.
# A new device is moved north or south first, while it is still clear of the
# cell, because paint that it passes over on the way would be cut away.
set shift 100.0

# Set the box in um, final coordinates
proc at {x0 y0 x1 y1} {
    global shift
    set xa [expr {min($x0, $x1) + $shift}]
    set xb [expr {max($x0, $x1) + $shift}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

# Paint a square of half-size h about a point
proc spot {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw one device with the kit's generator, centred on x y
proc device {type w l x y {nf 1}} {
    global shift
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    sky130::sky130_fd_pr__${type}_01v8_draw $p
    box values -8um -8um 8um 8um
    select area
    if {$y > 0} {move n [format %.3fum $y]} elseif {$y < 0} {move s [format %.3fum [expr {-$y}]]}
    move e [format %.3fum [expr {$x + $shift}]]
    select clear
}

# Contact poly to li, with the long enclosures vertical (v), horizontal (h),
# or vertical in poly and horizontal in li (m)
proc polycon {x y {dir v}} {
    spot pc $x $y 0.085
    if {$dir eq "h"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    if {$dir eq "v"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# Contact li to metal1, with a pad unless a wire covers it
proc licon1 {x y {pad 1}} {
    spot mcon $x $y 0.085
    if {$pad} {spot m1 $x $y 0.16}
}

# Via metal1 to metal2
proc via12 {x y} {
    spot via1 $x $y 0.13
    spot m1 $x $y 0.16
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Via metal2 to metal3
proc via23 {x y} {
    spot via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    spot m3 $x $y 0.165
}

# Stack li to metal2
proc stack12 {x y} {
    licon1 $x $y
    via12 $x $y
}

# Label a port on a layer at a point
proc pin {name layer x y} {
    at [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]
    label $name c $layer
}

# Run a li stub from a contact or gate contact to a track, with its mcon
proc stub {x y0 y1} {
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    spot mcon $x $y1 0.085
}

# Run li alone between two points
proc lirun {x y0 y1} {
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Draw a metal1 track between two pins
proc track {y x0 x1} {
    rect m1 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.13}]
}

# Draw a metal1 rail across the strip
proc rail {y} {
    global half
    rect m1 -$half [expr {$y - 0.17}] $half [expr {$y + 0.17}]
}

# Draw a metal2 jumper with a via at each landing
proc jumper {x args} {
    set ys [lsort -real $args]
    rect m2 [expr {$x - 0.07}] [lindex $ys 0] [expr {$x + 0.07}] [lindex $ys end]
    foreach y $ys {
        spot via1 $x $y 0.13
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Draw a wide metal2 strap between two heights
proc strap {x y0 y1} {
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Run a gate from its diffusion edge to a point
proc gate {x y0 y1 {l 0.15}} {
    rect poly [expr {$x - $l / 2}] $y0 [expr {$x + $l / 2}] $y1
}

# Join gates with a poly bar
proc bar {x0 x1 y} {
    rect poly [expr {$x0 - 0.075}] [expr {$y - 0.135}] [expr {$x1 + 0.075}] [expr {$y + 0.135}]
}

# Place a substrate or well tap on a rail
proc tap {kind x y {contact 1}} {
    if {$kind eq "p"} {set diff psd; set cut psc} else {set diff nsd; set cut nsc}
    spot $diff $x $y 0.205
    spot $cut $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$contact} {spot mcon $x $y 0.085}
}

# Move the finished cell back to its place
proc settle {} {
    box values -300um -300um 300um 300um
    select area
    move w 100um
    select clear
}

# Set the bit cell pitch and rows
# The storage part ends at the vdd rail yvdd, and the scan latch band above it ends at the
# top vss rail, which the mirrored word above shares.
set cellw 6.16
set yvdd 5.22
set cellh 9.05
set half [expr {$cellw / 2}]
set yrwl0 0.45
set yrwl1 0.82
set yread 1.425
set ywwl1 2.03
set ybridge 2.41
set ystore 3.045
set ywwl0 3.65
set ycross 4.00
set yrwl2 4.40
set ypull 4.535
set ynwell 3.90
set ytrack1 5.605
set ytrack2 5.975
set yrow1 6.25
set ysca 7.365
set yrow2 7.70
set ysob 8.025
set yscb 8.625

# Order the column tracks on metal2
# Port 2's stack shares the right pull-down's source, so rbl2 takes the centre
# and the storage pair stays mirrored about it.
set tracks {rbl0 -2.78 vss -2.27 wbl0 -1.76 wbl1 -1.32 vss -0.88 rbl2 0 vss 0.88 wblb1 1.32 wblb0 1.76 vss 2.27 rbl1 2.78}

# Draw the bit cell
load rf_cell
foreach s {-1 1} {
    # place devices, read stack and port 1 access
    device nfet 0.65 0.15 [expr {$s * 2.56}] $yread
    device nfet 0.65 0.15 [expr {$s * 2.12}] $yread
    device nfet 0.65 0.15 [expr {$s * 1.10}] $yread
    # place devices, pull-down and port 0 access
    device nfet 0.65 0.15 [expr {$s * 1.10}] $ystore
    device nfet 0.65 0.15 [expr {$s * 1.54}] $ystore
    # place devices, pull-up
    device pfet 0.42 0.15 [expr {$s * 1.10}] $ypull

    # run inverter gates from pull-down to pull-up
    rect poly [expr {$s * 1.025}] [expr {$ystore - 0.325}] [expr {$s * 1.175}] [expr {$ypull + 0.21}]

    # contact read and port 1 gates above the read row
    rect poly [expr {$s * 2.045}] [expr {$yread + 0.325}] [expr {$s * 2.195}] $ywwl1
    polycon [expr {$s * 2.04}] $ywwl1 h
    rect poly [expr {$s * 1.025}] [expr {$yread + 0.325}] [expr {$s * 1.175}] [expr {$ywwl1 + 0.135}]
    polycon [expr {$s * 0.88}] $ywwl1 h
    licon1 [expr {$s * 0.88}] $ywwl1 0

    # contact port 0 gates above the storage row
    rect poly [expr {$s * 1.465}] [expr {$ystore + 0.325}] [expr {$s * 1.615}] [expr {$ywwl0 + 0.135}]
    polycon [expr {$s * 1.78}] $ywwl0 h
    licon1 [expr {$s * 1.78}] $ywwl0 0

    # join storage node contacts from pull-up to read row
    rect li [expr {$s * 1.235}] [expr {$yread - 0.265}] [expr {$s * 1.405}] [expr {$ypull + 0.15}]

    # tie sources to the rails
    rect li [expr {$s * 1.815}] 0 [expr {$s * 1.985}] $yread
    rect li [expr {$s * 0.795}] $ypull [expr {$s * 0.965}] $yvdd

    # bring bitline and pull-down source contacts up to metal2
    # The port 1 contact steps out on metal1, because the inner vss track
    # above it takes the pull-down source.
    stack12 [expr {$s * 2.78}] $yread
    licon1 [expr {$s * 0.88}] $yread
    rect m1 [expr {$s * 0.72}] [expr {$yread - 0.16}] [expr {$s * 1.48}] [expr {$yread + 0.16}]
    via12 [expr {$s * 1.32}] $yread
    stack12 [expr {$s * 1.76}] $ystore
    stack12 [expr {$s * 0.88}] $ystore

    # place well and substrate taps
    spot psd [expr {$s * 1.0}] 0 0.205
    spot psc [expr {$s * 1.0}] 0 0.085
}
foreach x {-2.0 0} {
    spot nsd $x $yvdd 0.205
    spot nsc $x $yvdd 0.085
}

# place port 2's stack beside the right pull-down
device nfet 0.65 0.15 0.22 $ystore
device nfet 0.65 0.15 0.66 $ystore
stack12 0 $ystore

# contact read word gates below the read row, rwl0 left and rwl1 right
rect poly -2.635 $yrwl0 -2.485 [expr {$yread - 0.325}]
polycon -2.58 $yrwl0 h
licon1 -2.58 $yrwl0 0
rect poly 2.485 $yrwl1 2.635 [expr {$yread - 0.325}]
polycon 2.58 $yrwl1 h
licon1 2.58 $yrwl1 0

# contact the rwl2 gate above the storage pair
rect poly 0.145 [expr {$ystore + 0.325}] 0.295 $yrwl2
polycon 0.22 $yrwl2 m
licon1 0.22 $yrwl2 0

# cross-couple, q to the right gates and port 2's stack, qb to the left gates
rect poly 0.585 [expr {$ystore + 0.325}] 0.735 $ywwl0
rect poly 0.585 [expr {$ywwl0 - 0.135}] 1.175 [expr {$ywwl0 + 0.135}]
polycon 0.88 $ywwl0 h
rect li -1.405 [expr {$ywwl0 - 0.085}] 1.045 [expr {$ywwl0 + 0.085}]
rect poly -1.175 [expr {$ycross - 0.135}] -0.715 [expr {$ycross + 0.135}]
polycon -0.88 $ycross h
rect li -1.045 [expr {$ycross - 0.085}] 1.405 [expr {$ycross + 0.085}]

# take q to the read gates, left by li and right over a metal1 bridge
rect li -2.125 [expr {$ywwl1 - 0.085}] -1.235 [expr {$ywwl1 + 0.085}]
rect li 1.955 $ywwl1 2.125 [expr {$ybridge + 0.085}]
spot mcon -1.32 $ybridge 0.085
spot mcon 2.04 $ybridge 0.085
rect m1 -1.465 [expr {$ybridge - 0.115}] 2.185 [expr {$ybridge + 0.115}]

# draw rails with their taps
# The vdd rail is narrower than the vss rails, to leave room for the scan tracks above it,
# and its li is cut where the storage and latch nodes rise into the scan band.
rect li -$half -0.085 $half 0.085
rect m1 -$half -0.17 $half 0.17
foreach x {-2.5 -1.5 -0.5 0.5 1.5 2.5} {spot mcon $x 0 0.085}
foreach {x0 x1} {-3.08 -1.575 -1.065 -0.695 -0.185 1.065 2.235 2.605} {
    rect li $x0 [expr {$yvdd - 0.085}] $x1 [expr {$yvdd + 0.085}]
}
rect m1 -$half [expr {$yvdd - 0.13}] $half [expr {$yvdd + 0.13}]
foreach x {-2.5 -0.88 0.4 2.42} {spot mcon $x $yvdd 0.085}
rect li -$half [expr {$cellh - 0.085}] $half [expr {$cellh + 0.085}]
rect m1 -$half [expr {$cellh - 0.17}] $half [expr {$cellh + 0.17}]
foreach x {-2.5 -1.5 -0.5 0.5 1.5 2.5} {spot mcon $x $cellh 0.085}
foreach x {-2.5 0.2 2.5} {
    spot psd $x $cellh 0.205
    spot psc $x $cellh 0.085
}
rect nwell -$half $ynwell $half [expr {$yvdd + 0.385}]

# draw word lines on metal1
foreach y [list $yrwl0 $yrwl1 $ywwl1 $ywwl0 $yrwl2] {
    rect m1 -$half [expr {$y - 0.115}] $half [expr {$y + 0.115}]
}

# draw column tracks and tie the vss tracks to the rail
foreach {name x} $tracks {
    rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $cellh
    if {$name eq "vss"} {
        via12 $x 0
        via12 $x $cellh
    }
}

# Draw the scan latch band above the vdd rail
# The L2 pull-ups sit in the pull-up row beside the storage pair, and their gates run up
# across the rail into the L2 pull-downs of the first band row. The scan write stacks take
# q and qb straight from the storage nodes, and the capture stacks of the second row take
# them on poly, so no storage node is wired across the band.

# place the L2 pull-ups and pull-downs, so at 1.98, the supplies at 2.42, sob at 2.86
foreach x {2.20 2.64} {
    device pfet 0.42 0.15 $x $ypull
    device nfet 0.42 0.15 $x [expr {$yrow1 + 0.21}]
    gate $x [expr {$ypull + 0.34}] [expr {$yrow1 - 0.13}]
}

# place the scan write stacks, q from -1.32 leftwards and qb from -0.44 rightwards
foreach x {-1.98 -1.54 -0.22 0.22} {device nfet 0.84 0.15 $x [expr {$yrow1 + 0.42}]}

# place the capture stacks, sob at -1.32 and so at 0.88
# Their gates stay clear of the sca contacts below them.
foreach x {-1.10 -0.66 1.10 1.54} {device nfet 0.65 0.15 $x [expr {$yrow2 + 0.325}]}

# run so and sob up from the pull-ups into the band
rect li 1.895 [expr {$ycross - 0.085}] 2.065 [expr {$yrow1 + 0.44}]
rect li 2.775 [expr {$ypull - 0.23}] 2.945 [expr {$ysob + 0.085}]
rect li 2.335 [expr {$ypull + 0.23}] 2.505 $yvdd

# cross-couple the latch, sob to so's pull-up gate below it and so to sob's above it
polycon 2.64 $ycross m
gate 2.64 $ycross [expr {$ypull - 0.20}]
rect li 1.895 [expr {$ycross - 0.085}] 2.805 [expr {$ycross + 0.085}]
set yxc [expr {$yrow1 + 0.42 + 0.275}]
polycon 2.20 $yxc m
gate 2.20 [expr {$yrow1 + 0.55}] $yxc
rect li 2.035 [expr {$yxc - 0.085}] 2.945 [expr {$yxc + 0.085}]

# tie the pull-down sources to the vss track
spot mcon 2.42 [expr {$yrow1 + 0.21}] 0.085
rect m1 2.11 [expr {$yrow1 + 0.05}] 2.58 [expr {$yrow1 + 0.37}]
via12 2.27 [expr {$yrow1 + 0.21}]

# bring q up into its scan write stack and across to the capture gate on poly
rect li -1.405 [expr {$ypull + 0.15}] -1.235 [expr {$yrow1 + 0.1}]
rect li -1.405 [expr {$ytrack2 - 0.085}] -0.715 [expr {$ytrack2 + 0.085}]
polycon -0.88 $ytrack2 h
gate -0.88 $ytrack2 [expr {$ysca - 0.05}]
rect poly -0.955 [expr {$ysca - 0.20}] -0.585 [expr {$ysca - 0.05}]
gate -0.66 [expr {$ysca - 0.20}] [expr {$yrow2 - 0.12}]

# bring qb up into its scan write stack from the cross-couple strap
rect li -0.525 [expr {$ycross - 0.085}] -0.355 [expr {$yrow1 + 0.1}]

# take qb from the storage node to the capture gate on poly
rect li 1.235 [expr {$ypull + 0.15}] 1.405 [expr {$ytrack2 + 0.085}]
rect li 1.235 [expr {$ytrack2 - 0.085}] 1.705 [expr {$ytrack2 + 0.085}]
polycon 1.54 $ytrack2 h
gate 1.54 $ytrack2 [expr {$yrow2 - 0.12}]

# contact si and sib below the scan write stacks
polycon 0.22 $ytrack2 m
gate 0.22 $ytrack2 [expr {$yrow1 - 0.12}]
rect li 0.135 [expr {$ytrack1 - 0.085}] 0.305 $ytrack2
spot mcon 0.22 $ytrack1 0.085
polycon -1.98 $ytrack2 m
gate -1.98 $ytrack2 [expr {$yrow1 - 0.12}]
spot mcon -1.98 $ytrack2 0.085

# contact sca above the scan write stacks and scb above the capture stacks
foreach x {-1.54 -0.22} {
    gate $x [expr {$yrow1 + 0.84}] $ysca
    polycon $x $ysca m
    spot mcon $x $ysca 0.085
}
foreach x {-1.10 1.10} {
    gate $x [expr {$yrow2 + 0.65}] $yscb
    polycon $x $yscb m
    spot mcon $x $yscb 0.085
}

# tie the scan write sources to the vss tracks
foreach {x xt} {-2.20 -2.27 0.44 0.88} {
    spot mcon $x [expr {$yrow1 + 0.42}] 0.085
    rect m1 [expr {min($x, $xt) - 0.16}] [expr {$yrow1 + 0.29}] [expr {max($x, $xt) + 0.16}] [expr {$yrow1 + 0.55}]
    via12 $xt [expr {$yrow1 + 0.42}]
}

# tie the capture sources to the top rail
foreach x {-0.44 1.76} {rect li [expr {$x - 0.085}] [expr {$yrow2 + 0.3}] [expr {$x + 0.085}] $cellh}

# join so from the latch to the capture stack
rect li 0.795 [expr {$yrow1 + 0.115}] 2.065 [expr {$yrow1 + 0.285}]
rect li 0.795 [expr {$yrow1 + 0.115}] 0.965 [expr {$yrow2 + 0.3}]

# join sob from the latch to the capture stack over metal1
spot mcon -1.32 $ysob 0.085
spot mcon 2.86 $ysob 0.085
rect m1 -1.48 [expr {$ysob - 0.115}] 3.02 [expr {$ysob + 0.115}]

# draw the scan tracks, si and sib in from the left, so and sob out to the right
rect m1 -$half [expr {$ytrack1 - 0.115}] 0.38 [expr {$ytrack1 + 0.115}]
rect m1 -$half [expr {$ytrack2 - 0.115}] -1.82 [expr {$ytrack2 + 0.115}]
spot mcon 1.98 $ytrack1 0.085
rect m1 1.82 [expr {$ytrack1 - 0.115}] $half [expr {$ytrack1 + 0.115}]
spot mcon 2.86 $ytrack2 0.085
rect m1 2.70 [expr {$ytrack2 - 0.115}] $half [expr {$ytrack2 + 0.115}]
rect m1 -$half [expr {$ysca - 0.115}] $half [expr {$ysca + 0.115}]
rect m1 -$half [expr {$yscb - 0.115}] $half [expr {$yscb + 0.115}]

# label ports
set xpin [expr {0.2 - $half}]
pin wwl0 m1 $xpin $ywwl0
pin wwl1 m1 $xpin $ywwl1
pin rwl0 m1 $xpin $yrwl0
pin rwl1 m1 $xpin $yrwl1
pin rwl2 m1 $xpin $yrwl2
pin sca m1 $xpin $ysca
pin scb m1 $xpin $yscb
pin si m1 $xpin $ytrack1
pin sib m1 $xpin $ytrack2
pin so m1 [expr {$half - 0.2}] $ytrack1
pin sob m1 [expr {$half - 0.2}] $ytrack2
foreach {name x} $tracks {
    if {$name ne "vss"} {pin $name m2 $x [expr {$cellh / 2}]}
}
pin vdd m1 -2.5 $yvdd
pin vss m1 -0.6 0
settle

# Write the bit cell alone
file mkdir build/gds
gds write build/gds/rf_cell.gds

# Start the core, words 12 to 15 upwards from the sense strip
load rf_col4
foreach word {12 13 14 15} {
    set k [expr {$word - 12}]
    if {$k % 2 == 0} {
        box values 0 0 0 0
        getcell rf_cell child 0 0 parent [format %.3fum [expr {$shift}]] [format %.3fum [expr {$k * $cellh}]]
    } else {
        box values 0 0 0 0
        getcell rf_cell v child 0 0 parent [format %.3fum [expr {$shift}]] [format %.3fum [expr {($k + 1) * $cellh}]]
    }
}
set top [expr {4 * $cellh}]

# label word lines and scan lines, mirrored in words 13 and 15
# The scan data enters each word on the left edge and leaves it on the right.
set xout [expr {$half - 0.2}]
set vddrails {}
foreach word {12 13 14 15} {
    set k [expr {$word - 12}]
    foreach {name x y} [list wwl0 $xpin $ywwl0 wwl1 $xpin $ywwl1 rwl0 $xpin $yrwl0 rwl1 $xpin $yrwl1 \
            rwl2 $xpin $yrwl2 sca $xpin $ysca scb $xpin $yscb si $xpin $ytrack1 sib $xpin $ytrack2 \
            so $xout $ytrack1 sob $xout $ytrack2] {
        if {$k % 2 == 0} {set yy [expr {$k * $cellh + $y}]} else {set yy [expr {($k + 1) * $cellh - $y}]}
        rect m1 [expr {$x - 0.15}] [expr {$yy - 0.1}] [expr {$x + 0.15}] [expr {$yy + 0.1}]
        pin ${name}_$word m1 $x $yy
    }
    if {$k % 2 == 0} {lappend vddrails [expr {$k * $cellh + $yvdd}]} else {lappend vddrails [expr {($k + 1) * $cellh - $yvdd}]}
}

# Start the read port strip, a cell of its own below the cell rail at y = 0
# Every read port of the macro is this strip, so the macro simulates its extraction too.
load rf_read

# repeat the cell's vss rail on its own lines, so the strip is whole alone
rect li -$half -0.085 $half 0.085
rect m1 -$half -0.17 $half 0.17
foreach x {-2.0 -1.0 0 1.0 2.0} {spot mcon $x 0 0.085}
foreach x {-2.27 2.27} {via12 $x 0}

# Set the read bitline's track and the sense strip rows, from the cell rail at y = 0 downwards
set xrbl -2.78
set yka -0.45
set yda -0.85
set ytopna -1.05
set ypba -2.075
set ykfa -2.475
set yrba -2.875
set ywin -3.275
set ytoppa -3.60
set yrbv -4.85
set ykfv -5.25
set yvddv -5.69
set ypbv -6.13
set ypv -6.53
set ydov -6.93
set ybotpb -8.63
set ypbb -8.95
set ypb -9.35
set ydbb -9.75
set ykfl -9.55
set ykfb -9.70
set yarm -10.15
set ytopnb -10.43
set yon -11.52
set ypbn -11.92
set ypn -12.32
set yvssn -12.76
set ynwa -3.0
set ynwb -9.45

# place sense inverter and driver pull-down, row NA
device nfet 0.42 0.15 -1.32 [expr {$ytopna - 0.21}]
device nfet 0.75 0.15 0.0 [expr {$ytopna - 0.375}]
device nfet 0.75 0.15 0.44 [expr {$ytopna - 0.375}]

# place precharge, sense pull-up and keeper, row PA
foreach x {-1.76 -1.32 -0.88 -0.44} {device pfet 1.0 0.15 $x [expr {$ytoppa - 0.5}]}
device pfet 0.42 1.0 1.30 [expr {$ytoppa - 0.21}]

# place latch pull-ups and driver pull-up, row PB
# The latch fingers are as tall as the row allows, because they drive pb and p
# through several fF of strip wiring and the chopper pulse must not follow it.
set wpb 1.26
set ympb [expr {$ybotpb + $wpb / 2}]
foreach x {-1.76 -1.32 -0.88 -0.44 0.0 0.44} {device pfet $wpb 0.15 $x $ympb}
foreach x {1.44 1.88} {device pfet 1.5 0.15 $x [expr {$ybotpb + 0.75}]}

# place latch pull-downs, row NB
# The row is 0.84 um tall, because the set stack, kfb and the arm in series,
# needs that width to set the latch about as fast as one kfb device did.
set wnb 0.84
foreach x {-1.76 -1.32 -0.88 -0.44 0.0} {device nfet $wnb 0.15 $x [expr {$ytopnb - $wnb / 2}]}
device nfet 0.42 0.15 1.44 [expr {$ytopnb - 0.21}]

# wire gates of rows NA and PA
gate -1.32 [expr {$ytopna - 0.42}] [expr {$ytoppa}]
foreach x {0.0 0.44} {gate $x [expr {$ytopna - 0.75}] $ypba}
bar 0.0 0.44 $ypba
polycon 0.22 $ypba h
spot mcon 0.22 $ypba 0.085
foreach x {-1.76 -0.88 -0.44} {gate $x $ytoppa $ywin}
gate 1.30 [expr {$ytoppa}] $ywin 1.0
bar -1.32 -0.88 $ywin
foreach x {-1.76 -0.44} {polycon $x $ywin m; spot mcon $x $ywin 0.085}
polycon -1.10 $ywin h
stub -1.10 $ywin $yrba
polycon 1.30 $ywin m
stub 1.30 $ywin $ykfa

# wire source and drain stubs of rows NA and PA
lirun -1.54 [expr {$ytopna - 0.21}] 0
lirun 0.22 [expr {$ytopna - 0.375}] 0
stub -1.10 [expr {$ytopna - 0.21}] $yka
stub -0.22 [expr {$ytopna - 0.375}] $yda
stub 0.66 [expr {$ytopna - 0.375}] $yda
stub -1.98 [expr {$ytoppa - 0.5}] $yrbv
stub -0.22 [expr {$ytoppa - 0.5}] $yrbv
stub 1.94 [expr {$ytoppa - 0.21}] $yrbv
stub -1.10 [expr {$ytoppa - 0.5}] $ykfv
lirun -1.54 [expr {$ytoppa - 0.5}] $ympb
spot mcon -1.54 $yvddv 0.085
stub -0.66 [expr {$ytoppa - 0.5}] $yvddv
lirun 0.66 [expr {$ytoppa - 0.21}] $ympb
spot mcon 0.66 $yvddv 0.085

# wire source and drain stubs of row PB
stub -1.98 $ympb $ypbv
stub -1.10 $ympb $ypbv
stub -0.22 $ympb $yvddv
stub 0.22 $ympb $ypv
stub 1.22 [expr {$ybotpb + 0.75}] $ydov
stub 2.10 [expr {$ybotpb + 0.75}] $ydov
stub 1.66 [expr {$ybotpb + 0.75}] $yvddv

# wire gates of rows PB and NB
foreach x {-1.76 -1.32 -0.88 -0.44 1.44} {gate $x $ybotpb [expr {$ytopnb}]}
foreach x {0.0 0.44 1.88} {gate $x $ybotpb $ypbb}
gate 0.0 $yarm $ytopnb
bar 0.0 1.88 $ypbb
polycon 0.88 $ypbb h
spot mcon 0.88 $ypbb 0.085
bar -1.76 -1.32 $ypbb
polycon -1.54 $ypbb h
stub -1.54 $ypbb $ydbb
polycon -0.88 $ypbb m
stub -0.88 $ypbb $ypb
polycon -0.44 $ykfl
rect li -0.525 [expr {$ykfb - 0.085}] -0.135 [expr {$ykfb + 0.085}]
spot mcon -0.22 $ykfb 0.085
polycon 0.0 $yarm m
spot mcon 0.0 $yarm 0.085

# wire source and drain stubs of row NB
foreach x {-1.98 -1.10 0.22} {stub $x [expr {$ytopnb - 0.21}] $yon}
stub -0.66 [expr {$ytopnb - 0.21}] $ypbn
stub 1.22 [expr {$ytopnb - 0.21}] $ypn
foreach x {-1.54 1.66} {stub $x [expr {$ytopnb - 0.21}] $yvssn}

# draw tracks of the upper strip
track $yka -1.10 -0.66
track $yda -0.22 1.33
track $ypba 0.22 0.22
track $ykfa -0.66 1.30
track $yrba $xrbl -1.10
track $ywin -1.76 -0.44
track $yrbv $xrbl 1.94
track $ykfv -1.10 -0.22
rail $yvddv
track $ypbv -1.98 0.22
track $ypv -0.66 0.22
track $ydov 1.22 2.10
track $ypbb 0.22 0.88
track $ypb -0.88 -0.66
track $ydbb -1.54 -1.32
track $ykfb -0.22 -0.22
track $yarm -1.79 0.0
track $yon -1.98 0.22
track $ypbn -0.66 0.22
track $ypn -0.66 1.22
rail $yvssn

# draw wells and taps of the upper strip
rect nwell -$half $ynwb $half $ynwa
foreach x {-2.20 2.20} {tap n $x $yvddv}
tap p 2.20 $yvssn

# Draw the delay element of the chopper below the pulse latch
# Each row hangs from its top edge and the rows below follow the tallest
# device of the table, so the table alone sets the sizes. Devices that share
# a diffusion (xd_r with xd2_n, xa_n with xd1_n, xd_p with xd2_p, xa_p1 with
# xa_p2) must be equally tall,
# because the gate end of a shorter one would face the taller one's diffusion.
set delay {
    xd_c   nfet 4.2  1.93 -0.70  nc2
    xd1_n  nfet 0.42 0.5  -0.265 nc1
    xd_r   nfet 0.84 0.8  1.235  nc1
    xd2_n  nfet 0.84 0.15 2.00   nc1
    xa_n   nfet 0.42 0.15 -0.88  nc1
    xd1_p  pfet 3.0  0.15 0.12   pc
    xd_p   pfet 0.84 0.15 1.56   pc
    xd2_p  pfet 0.84 0.15 2.00   pc
    xa_p1  pfet 0.42 0.15 -1.50  pc
    xa_p2  pfet 0.42 0.15 -1.06  pc
}
foreach row {nc2 nc1 pc} {set height$row 0}
foreach {name type w l x row} $delay {
    set width($name) $w
    set height$row [expr {max([set height$row], $w)}]
}

# set its rows from the latch rail downwards
# The capacitor goes last, below the PMOS row, so that p, kfb and db reach
# the switching rows without passing it.
set ydbs [expr {$yvssn - 0.46}]
set ytopnc1 [expr {$ydbs - 0.20}]
set ytc [expr {$ytopnc1 - $heightnc1 - 0.28}]
set ylnc [expr {$ytc - 0.40}]
set ytk [expr {$ytc - 0.80}]
set ylpc [expr {$ytc - 1.30}]
set ytoppc [expr {$ytc - 1.66}]
set ynwc [expr {$ytc - 0.79}]
set ycp [expr {$ytoppc - $heightpc - 0.35}]
set ydbp [expr {$ycp - 0.40}]
set yvddb [expr {$ycp - 0.84}]
set ynwbottom [expr {$yvddb - 0.39}]
set ycc [expr {$yvddb - 0.46}]
set ytopnc2 [expr {$ycc - 0.28}]
set yvssc [expr {$ytopnc2 - $heightnc2 - 0.50}]
set ybottom [expr {$yvssc - 0.39}]

# place its devices
foreach {name type w l x row} $delay {
    set ytop [set ytop$row]
    device $type $w $l $x [expr {$ytop - $w / 2}]
}

# wire its gates, c from both rows, d from the PMOS row, kfb and p above it
gate -0.70 [expr {$ytopnc2 - $width(xd_c)}] $ycc 1.93
polycon -0.70 $ycc
spot mcon -0.70 $ycc 0.085
gate -0.265 [expr {$ytopnc1 - $width(xd1_n)}] $ytc 0.5
polycon -0.265 $ytc
spot mcon -0.265 $ytc 0.085
gate 1.235 [expr {$ytopnc1 - $width(xd_r)}] $ylnc 0.8
polycon 1.05 $ylnc
spot mcon 1.05 $ylnc 0.085
gate 2.00 [expr {$ytopnc1 - $width(xd2_n)}] $ytoppc
polycon 2.00 $ylpc
spot mcon 2.00 $ylpc 0.085

# run the recharge gate up into the source gate, as both are on p
gate 1.56 $ytoppc $ylnc

# take the detector gate down to c below the PMOS row, so that its drain
# reaches d above the row and d stays between the two rows
gate 0.12 [expr {$ytoppc - $width(xd1_p)}] $ycp
bar 0.12 0.70 $ycp
polycon 0.70 $ycp
rect li 0.615 [expr {$ycp - 0.165}] 0.985 [expr {$ycp + 0.165}]

# wire the arm's gates, kfb and p, from the tracks above the PMOS row
gate -1.50 $ytoppc $ytk
polycon -1.50 $ytk m
spot mcon -1.50 $ytk 0.085
gate -1.06 $ytoppc $ylnc
gate -0.88 [expr {$ytopnc1 - $width(xa_n)}] $ylnc
bar -1.06 -0.88 $ylnc
polycon -0.97 $ylnc h
spot mcon -0.97 $ylnc 0.085

# wire its source and drain stubs
foreach x {-1.81 0.41} {stub $x [expr {$ytopnc2 - $heightnc2 + 0.965}] $yvssc}
stub -0.66 [expr {$ytopnc1 - 0.21}] $yvssn
stub 0.13 [expr {$ytopnc1 - 0.21}] $ylpc
stub 0.69 [expr {$ytopnc1 - 0.21}] $ytc
lirun 1.78 [expr {$ytopnc1 - 0.21}] $yvssn
rect li 1.575 [expr {$yvssn - 0.085}] 1.865 [expr {$yvssn + 0.085}]
stub 2.22 [expr {$ytopnc1 - 0.21}] $ydbs
lirun -0.10 [expr {$ytoppc - 0.5}] $ylpc
rect li -0.185 [expr {$ylpc - 0.085}] 0.215 [expr {$ylpc + 0.085}]
stub 0.34 [expr {$ytoppc - 0.5}] $yvddb
stub 1.34 [expr {$ytoppc - 0.42}] $ycp
spot mcon 0.80 $ycp 0.085
stub 1.78 [expr {$ytoppc - 0.42}] $yvddb
stub 2.22 [expr {$ytoppc - 0.42}] $ydbp

# wire the arm's output and supply
set yarmp [expr {$ytoppc - 0.90}]
stub -1.10 [expr {$ytopnc1 - 0.21}] $ytc
stub -0.84 [expr {$ytoppc - 0.21}] $yarmp
stub -1.72 [expr {$ytoppc - 0.21}] $yvddb

# draw its tracks, well and taps
track $ydbs -1.32 2.22
track $ylnc -0.97 1.05
track $ytc -0.265 0.69
track $ytc -1.79 -1.10
track $ytk -1.50 -0.22
track $ylpc -0.10 2.00
track $ycp 0.22 1.34
track $yarmp -1.79 -0.84
rail $yvddb
rect nwell -$half $ynwbottom $half $ynwc
foreach x {-2.20 2.20} {tap n $x $yvddb}

# draw the capacitor's gate track, rail and tap
track $ycc -0.70 0.22
rail $yvssc
tap p 2.20 $yvssc

# Join the strip with metal2 jumpers
strap $xrbl [expr {$yrba + 0.16}] 0
rect m2 [expr {$xrbl - 0.07}] $ybottom [expr {$xrbl + 0.07}] $yrbv
jumper $xrbl $yrba $yrbv
jumper 2.27 $yvssn 0
jumper 1.79 $yvssn $yvssc
jumper 0.84 $yvddv $yvddb
# keep kfb between p and pb, which swing in opposite directions
# The via on yka takes a flat metal2 pad to clear the cell's vss via above it.
jumper -0.66 $ykfa
rect m2 -0.73 $yka -0.59 $ykfa
spot via1 -0.66 $yka 0.13
rect m1 -0.82 [expr {$yka - 0.13}] -0.50 [expr {$yka + 0.13}]
rect m2 -0.82 [expr {$yka - 0.13}] -0.50 [expr {$yka + 0.13}]
jumper -0.22 $ykfa $ykfv $ykfb $ytk
jumper -1.79 $yarm $ytc $yarmp
jumper -0.66 $ypv $ypb $ypn $ylnc
jumper 0.22 $ypba $ypbv $ypbb $ypbn
jumper -1.32 $ydbb $ydbs
jumper 2.22 $ydbs $ydbp
jumper 1.33 $yda $ydov
jumper 0.22 $ytc $ycp $ycc

# label the strip ports
pin rbl m2 $xrbl -0.30
pin win m1 -1.60 $ywin
pin dout m1 0.50 $yda
pin vdd m1 -1.20 $yvddv
pin vss m1 -1.20 $yvssn
settle

# Write the strip alone
gds write build/gds/rf_read.gds

# Place the strip under the cells
load rf_col4
box values 0 0 0 0
getcell rf_read child 0 0 parent [format %.3fum $shift] 0

# join the vdd rails of the cells to the strip's
# The strap steps in below the cells, because the cell's inner vss track
# lies over the strip's vdd jumper.
jumper 0.44 {*}$vddrails
rect m2 0.77 $yvddv 0.91 -0.32
rect m2 0.37 -0.58 0.91 -0.32
rect m2 0.37 -0.58 0.51 [lindex $vddrails 0]

# carry the other column tracks through the strip on metal3
# Tracks closer than the metal3 pitch step out on metal3 above the strip,
# so their lower ends lie further out than their upper ones. rbl1's via sits
# off its track, which its metal2 pad still covers.
set ythru [expr {$ybottom + 0.19}]
foreach {x xlow yvia} {-1.76 -2.22 1.30 -1.32 -1.32 0.50 0 0 0.50 1.32 1.32 0.50 1.76 2.22 1.30 2.86 2.86 0.50} {
    via23 $x $yvia
    rect m3 [expr {min($x, $xlow) - 0.165}] [expr {$yvia - 0.165}] [expr {max($x, $xlow) + 0.165}] [expr {$yvia + 0.165}]
    rect m3 [expr {$xlow - 0.15}] $ythru [expr {$xlow + 0.15}] $yvia
    via23 $xlow $ythru
    rect m2 [expr {$xlow - 0.07}] $ybottom [expr {$xlow + 0.07}] $ythru
}

# label the column tracks at the top and the strip ports
foreach {name x} $tracks {
    if {$name eq "vss"} continue
    rect m2 [expr {$x - 0.07}] [expr {$top - 0.3}] [expr {$x + 0.07}] $top
    pin $name m2 $x [expr {$top - 0.15}]
}
foreach {name x y} [list win0 -1.60 $ywin dout0 0.50 $yda vdd -1.20 $yvddv vss -1.20 $yvssn] {
    rect m1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name m1 $x $y
}
settle

# Write the core
gds write build/gds/rf_col4.gds
quit -noprompt
