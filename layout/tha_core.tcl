# tha_core: sampling core drawn from the kit's npn13G2, npn13G2V and cmim cells
#
# The p half is drawn left of x = 0 and the n half is its mirror image. Geometry
# of a half is given in "r", the distance from the column centre towards x = 0,
# and absolute y. Run from the project root after layout/devices.py.

set build build/layout

# geometry, um
set column 14.0          ;# column centre to the centre line
set pitch 7.5            ;# device rows
set gap 5.0              ;# between hold capacitor units
set unit 18.2            ;# cmim side
set array_bottom 14.5    ;# lowest MIM edge

# npn13G2 cells: centre offset from the cell origin, half length of the bars
# (collector bar, base bar) and the bar heights
set offset(x4) 2.775
set offset(x3) 1.85
set bar(x4) 3.7
set bar(x3) 2.775
set c_lo 1.02
set c_hi 1.46
set b_lo -1.26
set b_hi -1.02

# npn13G2V cells (Nx = 4) of the track switch (le = 4 um) and the hold cascode
# (le = 2.5 um): half height, which is also the centre's offset from the cell origin
# in y, and the common centre offset in x and half lengths of the collector and base
# bars. The collector bar lies 1.45 to 2.1 um below the top edge, the base bar as far
# above the bottom edge.
set v_half(track) 5.1
set v_half(cascode) 4.35
set v_centre_x 7.38
set v_c_half 4.68
set v_b_half 4.035
set v_bar_half 0.325       ;# half height of either bar
foreach kind {track cascode} {
    set v_c_mid($kind) [expr {$v_half($kind) - 1.775}]
    set v_b_mid($kind) [expr {1.775 - $v_half($kind)}]
}

# tracks of a half over its column, as r ranges
set track(vee) {-10.4 -9.1}
set track(vcf) {-8.0 -6.5}
set track(b) {-5.4 -4.6}
set track(tail) {-2.5 -1.7}
set track(h) {-1.0 1.0}
set track(hc) {1.9 2.7}
set track(d) {4.6 5.4}

# nets of each half
array set net {
    -1,b b_p  -1,h h_p  -1,tail tail_sp
     1,b b_n   1,h h_n   1,tail tail_sn
}

# rows, top to bottom: follower and dummy alternate so both centroids sit on row 3
set rows {
    {dummy x3} {follower x4} {dummy x3} {follower x4} {dummy x3}
}

proc num {value} { return [format %.3f $value] }

# x of a point at distance r from the column centre towards the centre line
proc xat {side r} {
    global column
    return [expr {$side * ($column - $r)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [num [expr {min($x1, $x2)}]] [num [expr {min($y1, $y2)}]] \
        [num [expr {max($x1, $x2)}]] [num [expr {max($y1, $y2)}]]
    paint $layer
}

proc hrect {side layer r1 y1 r2 y2} {
    rect $layer [xat $side $r1] $y1 [xat $side $r2] $y2
}

proc trunk {side name y1 y2} {
    global track
    lassign $track($name) r1 r2
    hrect $side m3 $r1 $y1 $r2 $y2
}

proc tag {name layer x y} {
    box [num [expr {$x - 0.1}]] [num [expr {$y - 0.1}]] [num [expr {$x + 0.1}]] [num [expr {$y + 0.1}]]
    label $name FreeSans 0.4 0 0 0 c $layer
}

# stacked cuts from metal "low" up to metal "high", each metal with a landing pad
proc via {low high x y} {
    for {set m $low} {$m <= $high} {incr m} {
        rect m$m [expr {$x - 0.43}] [expr {$y - 0.43}] [expr {$x + 0.43}] [expr {$y + 0.43}]
    }
    for {set m $low} {$m < $high} {incr m} {
        rect via$m [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# cuts onto a device bar: the pads stay inside the bar height, clear of the emitter
proc barvia {x y} {
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    }
    foreach layer {via1 via2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# a bar of a device run out to a track and lifted to metal 3 there
proc tap {side y r_bar r_track y_lo y_hi} {
    set reach [expr {$r_track > $r_bar ? $r_track + 0.4 : $r_track - 0.4}]
    hrect $side m1 $r_bar $y_lo $reach $y_hi
    set y [expr {($y_lo + $y_hi) / 2.0}]
    via 1 3 [xat $side $r_track] $y
}

# devices
gds readonly true
foreach cell {npn13G2_x4 npn13G2_x3 npn13G2v_x4 npn13G2v_x4_le4 cmim_18p2} {
    gds read $build/$cell.gds
}
load tha_core
box 0 0 0 0

set row_y {}
for {set k 0} {$k < [llength $rows]} {incr k} {
    lappend row_y [expr {-$pitch * $k}]
}

# Below them the track switch, the hold switch and the hold switch's cascode, spaced to
# keep the 0.39 um between guard rings that the other rows have. An npn13G2 cell
# reaches 3.78 um above its centre and 3.33 um below it.
set y_track [expr {[lindex $row_y end] - 3.33 - 0.39 - $v_half(track)}]
set y_hold [expr {$y_track - $v_half(track) - 0.39 - 3.78}]
set y_cascode [expr {$y_hold - 3.33 - 0.39 - $v_half(cascode)}]

# the d lines cross below the cascodes, and the pins end at the lower cell edge
set y_cross [expr {$y_cascode - 4.93}]
set bottom [expr {$y_cascode - 7.93}]

# a cell with its origin dx inside the column edge and at origin_y, mirrored on the right
proc place {cell side dx origin_y} {
    set x [num [expr {[xat $side 0] + $side * $dx}]]
    if {$side < 0} {
        getcell $cell child 0 0 parent $x [num $origin_y]
    } else {
        getcell $cell h child 0 0 parent $x [num $origin_y]
    }
}

foreach side {-1 1} {
    foreach device $rows y $row_y {
        set size [lindex $device 1]
        place npn13G2_$size $side $offset($size) $y
    }
    place npn13G2v_x4_le4 $side $v_centre_x [expr {$y_track - $v_half(track)}]
    place npn13G2_x4 $side $offset(x4) $y_hold
    place npn13G2v_x4 $side $v_centre_x [expr {$y_cascode - $v_half(cascode)}]
}

# follower and dummy rows
foreach side {-1 1} {
    foreach device $rows y $row_y {
        lassign $device role size
        set half $bar($size)

        # emitter onto the hold node
        rect m2 [expr {[xat $side 0] - 0.23}] [expr {$y - 0.23}] [expr {[xat $side 0] + 0.23}] [expr {$y + 0.23}]
        rect via2 [expr {[xat $side 0] - 0.13}] [expr {$y - 0.13}] [expr {[xat $side 0] + 0.13}] [expr {$y + 0.13}]

        # collector outwards to vcf
        tap $side $y -$half -7.25 [expr {$y + $c_lo}] [expr {$y + $c_hi}]

        # follower base outwards to b, dummy base inwards to the opposite d
        if {$role eq "follower"} {
            tap $side $y -$half -5.0 [expr {$y + $b_lo}] [expr {$y + $b_hi}]
        } else {
            tap $side $y $half 5.0 [expr {$y + $b_lo}] [expr {$y + $b_hi}]
        }
    }
}

# switch rows
set c_mid [expr {($c_lo + $c_hi) / 2.0}]
set b_mid [expr {($b_lo + $b_hi) / 2.0}]
foreach side {-1 1} {
    # track switch: collector on h, emitter on the tail
    barvia [xat $side 0] [expr {$y_track + $v_c_mid(track)}]
    via 2 3 [xat $side -2.1] $y_track

    # hold switch: collector on the cascode's emitter, emitter on the tail
    barvia [xat $side 2.3] [expr {$y_hold + $c_mid}]
    via 2 3 [xat $side -2.1] $y_hold

    # cascode: collector outwards to b, emitter on hc
    set y [expr {$y_cascode + $v_c_mid(cascode)}]
    tap $side $y_cascode -$v_c_half -5.0 [expr {$y - $v_bar_half}] [expr {$y + $v_bar_half}]
    via 2 3 [xat $side 2.3] $y_cascode

    # bases run in on metal 1 and meet their mirror at x = 0
    hrect $side m1 $bar(x4) [expr {$y_hold + $b_lo}] $column [expr {$y_hold + $b_hi}]
    foreach kind {track cascode} y [list $y_track $y_cascode] {
        set y_bar [expr {$y + $v_b_mid($kind)}]
        hrect $side m1 $v_b_half [expr {$y_bar - $v_bar_half}] $column [expr {$y_bar + $v_bar_half}]
    }
}

# clock and cascode bias pins
set y_clkp [expr {$y_track + $v_b_mid(track)}]
set y_clkn [expr {$y_hold + $b_mid}]
via 1 2 -1.0 $y_clkp
rect m2 -1.2 $y_clkp -0.8 $bottom
via 1 2 1.0 $y_clkn
rect m2 0.8 $y_clkn 1.2 $bottom

# trunks of each half
set y_top_h 7.1
set y_vcf 5.0
foreach side {-1 1} {
    trunk $side h [expr {$y_track + $v_c_mid(track) - 0.13}] $y_top_h
    trunk $side vcf [expr {[lindex $row_y 4] + $c_mid}] [expr {$y_vcf + 0.43}]
    trunk $side b [expr {$b_mid + 0.43}] $bottom
    trunk $side d [expr {$b_mid + 0.43}] [expr {$y_cross - 0.4}]
    trunk $side tail [expr {$y_track + 0.13}] $bottom
    trunk $side hc [expr {$y_hold + $c_mid + 0.13}] [expr {$y_cascode - 0.13}]
    via 2 3 [xat $side -7.25] $y_vcf
}
rect m2 [xat -1 -8.0] [expr {$y_vcf - 0.4}] [xat 1 -8.0] [expr {$y_vcf + 0.4}]

# cross-coupled d lines cross once below the switch rows, in equal runs,
# d_n on metal 3 and d_p on metal 4
rect m3 [xat -1 4.6] [expr {$y_cross - 0.4}] 3.4 [expr {$y_cross + 0.4}]
rect m3 2.6 [expr {$y_cross - 0.4}] 3.4 $bottom
via 3 4 [xat 1 5.0] $y_cross
rect m4 [xat 1 4.6] [expr {$y_cross - 0.4}] -3.4 [expr {$y_cross + 0.4}]
rect m4 -3.4 [expr {$y_cross - 0.4}] -2.6 $bottom

# substrate ties along both outer edges, tied to vee on metal 3
set y_tie_top 3.0
set y_tie_bottom [expr {$y_cascode - 3.0}]
foreach side {-1 1} {
    hrect $side ptap -10.2 [expr {$y_tie_bottom - 0.2}] -9.3 [expr {$y_tie_top + 0.2}]
    hrect $side ptapc -10.0 $y_tie_bottom -9.5 $y_tie_top
    hrect $side m1 -10.1 $y_tie_bottom -9.4 $y_tie_top
    foreach y [concat $row_y $y_track $y_hold $y_cascode] {
        via 1 3 [xat $side -9.75] [expr {$y + 2.5}]
    }
    trunk $side vee $bottom [expr {$array_bottom + 1.5}]
}

# hold capacitors in a cross quad: p at upper left and lower right
set centre_y [expr {$array_bottom + $unit + $gap / 2.0}]
set left [expr {-$gap / 2.0 - $unit}]
set right [expr {$gap / 2.0}]
set low $array_bottom
set high [expr {$centre_y + $gap / 2.0}]
foreach {x y} [list $left $high $right $high $left $low $right $low] {
    getcell cmim_18p2 child 0 0 parent [num $x] [num $y]
}

# bottom plates joined into one vee sheet that reaches the vee tracks
set sheet_bottom [expr {$array_bottom - 0.6}]
set sheet_top [expr {$high + $unit + 0.6}]
rect m5 [xat -1 -10.6] $sheet_bottom [xat 1 -10.6] $sheet_top
foreach side {-1 1} {
    via 3 5 [xat $side -9.75] [expr {$array_bottom + 0.8}]
}

# hold nodes up to top metal 2 below the array
foreach side {-1 1} {
    set x [xat $side 0]
    via 3 4 $x 6.7
    rect m4 [expr {$x - 0.43}] 6.3 [expr {$x + 0.43}] 9.0
    via 4 5 $x 8.6
    rect m5 [expr {$x - 0.9}] 8.17 [expr {$x + 0.9}] 10.8
    rect m6 [expr {$x - 1.3}] 9.0 [expr {$x + 1.3}] 12.6
    rect via5 [expr {$x - 0.5}] 9.4 [expr {$x + 0.5}] 10.4
    rect m7 [expr {$x - 1.3}] 10.0 [expr {$x + 1.3}] 12.6
    rect via6 [expr {$x - 0.95}] 10.4 [expr {$x + 0.95}] 12.3
}

# top metal 2 from each hold node to its two units, with no crossing:
# up the own column to the upper unit, across to the opposite lower unit
proc strap {x1 y1 x2 y2} {
    rect m7 [expr {$x1 - 1.3}] [expr {$y1 - 1.3}] [expr {$x2 + 1.3}] [expr {$y2 + 1.3}]
}
proc drop {x y} {
    rect m6 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}
set upper_y [expr {$centre_y + 14.0}]
foreach side {-1 1} run {-8.0 -14.0} {
    set x [xat $side 0]
    set y_run [expr {$centre_y + $run}]
    strap $x 11.3 $x $upper_y
    drop $x $upper_y
    strap [expr {min($x, -8.0 * $side)}] $y_run [expr {max($x, -8.0 * $side)}] $y_run
    drop [expr {-8.0 * $side}] $y_run
}

# pins
foreach side {-1 1} {
    tag $net($side,b) m3 [xat $side -5.0] [expr {$bottom + 0.5}]
    tag $net($side,tail) m3 [xat $side -2.1] [expr {$bottom + 0.5}]
    tag $net($side,h) m3 [xat $side 0] [expr {$y_track + 4.0}]
}
tag d_n m3 3.0 [expr {$bottom + 0.5}]
tag d_p m4 -3.0 [expr {$bottom + 0.5}]
tag clkp m2 -1.0 [expr {$bottom + 0.5}]
tag clkn m2 1.0 [expr {$bottom + 0.5}]
tag vhc m1 0.0 [expr {$y_cascode + $v_b_mid(cascode)}]
tag vcf m2 0.0 $y_vcf
tag vee m3 [xat -1 -9.75] [expr {$bottom + 0.5}]

# write only a layout that Magic's own rules pass; the kit's deck judges it after
select top cell
drc check
drc catchup
set errors [drc listall why]
if {$errors eq ""} {
    puts "magic drc: clean"
    gds write $build/tha_core.gds
} else {
    puts "magic drc: $errors"
}
quit -noprompt
