load urbisk_ota -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# centre line of a straight wire, square ends
proc line {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# kit device, origin at x y, orient v for gate pads below
proc device {name type x y params {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    box values ${x}um ${y}um ${x}um ${y}um
    set instance [getcell $cell $orient child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tap {type x1 y1 x2 y2} {
    if {$type eq "ptap"} {set contact psc} else {set contact nsc}
    rect $type $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

set small {l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}

# sizes that may still move by a few percent
set crate_side 15
set load_side 3
set feed_extra {w 0.55 l 20}
set boost_ref_w 8
set boost_col_w 2
set precharge_length 4
set replica_feed_length 20
set precharge_out_width 2
set replica_follower_width 6
# The replica column keeps its wiring for the precharge device down to l=4 and
# its output device up to w=4.

# Split each folding device into two w=1 l=14 fingers in two columns that
# read A B, D D, B A from the bottom between dummy rows, A fold_1 on f1, B
# fold_2 on f2 and D the diode, so that all three share one centroid.
set fold {w 1 l 14 nf 1 guard 0 topc 1 botc 0 full_metal 1}
set fold_rows {
    {Mdummy_fold_1 Mdummy_fold_2}
    {Mfold_1_a Mfold_2_a}
    {Mfold_diode_a Mfold_diode_b}
    {Mfold_2_b Mfold_1_b}
    {Mdummy_fold_3 Mdummy_fold_4}
}
set y 1.8
foreach row $fold_rows {
    device [lindex $row 0] nfet_01v8 8.6 $y $fold
    device [lindex $row 1] nfet_01v8 26.0 $y $fold
    # sources to the side rings
    rect m1 0.6 [expr {$y - 0.655}] 1.57 [expr {$y + 0.345}]
    rect m1 33.03 [expr {$y - 0.655}] 34.0 [expr {$y + 0.345}]
    set y [expr {$y + 1.8}]
}
# dummy gates and drains to their sources
foreach y {1.8 9.0} {
    foreach x1 {1.34 15.5 18.74 32.9} {
        rect m1 $x1 [expr {$y + 0.2}] [expr {$x1 + 0.36}] [expr {$y + 0.735}]
    }
}
# diode gates to their drains
rect m1 15.5 5.6 15.86 6.135
rect m1 18.74 5.6 19.1 6.135
# gates of each column
line m1 0.3 15.0 4.105 15.0 7.935
line m1 0.3 19.5 4.105 19.5 7.935

tap ptap 0 0 48.0 0.6
tap ptap 0 10.2 70.0 10.8
tap ptap 0 0 0.6 10.8
tap ptap 34.0 0 34.6 10.8
tap ptap 47.4 0 48.0 10.8

# drains to f1, fold_gate and f2 between the columns
rect m1 15.63 3.33 16.76 3.56
via1 16.6 3.445
rect m1 17.84 3.33 18.97 3.56
via1 18.0 3.445
rect m1 15.63 5.13 18.97 5.36
via1 17.3 5.245
rect m1 15.63 7.275 18.16 7.505
via1 18.0 7.39
rect m1 16.44 6.585 18.97 6.815
via1 16.6 6.7
line m2 0.3 16.6 3.445 16.6 12.6
line m2 0.3 17.3 5.245 17.3 11.9
line m2 0.3 18.0 3.445 18.0 11.2

# f2, fold_gate and f1 out to the right
line m2 0.3 18.0 11.2 37.155 11.2
line m2 0.3 17.3 11.9 28.5 11.9
line m2 0.3 16.6 12.6 40.855 12.6

# cascodes and catch diodes
set cascode {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mcascode_n2 nfet_01v8 35.8 7.8 $cascode
device Mcatch_2 nfet_01v8_lvt 37.8 7.8 {w 0.42 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mcascode_n1 nfet_01v8 39.605 7.8 $cascode
device Mcatch nfet_01v8 43.0 7.8 {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}
rect m1 35.57 8.805 39.835 9.035
rect m1 37.04 7.7 37.4 8.245
rect m1 40.74 7.7 41.1 8.245
rect m1 45.03 7.435 47.4 7.855
foreach {x y} {35.405 8.0 37.155 7.645} {
    via1 $x $y
    line m2 0.3 $x $y $x 11.2
}
foreach {x y} {38.445 7.645 40.0 8.0 40.855 7.645} {
    via1 $x $y
    line m2 0.3 $x $y $x 12.6
}
# out2 below the row to the branch switch
line m1 0.23 36.195 5.6 36.195 6.8
via1 36.195 5.6
line m2 0.3 36.195 5.6 45.28 5.6
via1 45.28 5.6
line m1 0.23 45.28 3.9 45.28 5.6

# boost fold, its copy and the branch switch
set boost_fold {w 1 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mboost_copy nfet_01v8 38.065 3.5 $boost_fold
device Mboost_diode nfet_01v8 42.145 3.5 $boost_fold
device Mbranch_switch nfet_01v8 45.5 3.5 [concat $small w 0.84] v
line m1 0.23 36.92 0.3 36.92 3.0
line m1 0.23 43.29 0.3 43.29 3.0
rect m1 40.885 3.7 41.25 4.235
rect m1 39.045 4.005 41.165 4.235
# reset from the output switch down to the branch switch
line m1 0.29 45.5 2.3 45.5 2.9
via1 45.5 2.3
line m2 0.3 45.5 2.3 46.5 2.3
line m2 0.3 46.5 2.3 46.5 13.2
line m2 0.4 46.5 13.2 51.0 13.2

# x1, boost_fold and out risers
foreach y {3.345 8.0 15.6} {
    via1 39.21 $y
    via2 39.21 $y
}
line m3 0.4 39.21 3.345 39.21 29.8
via3 39.21 29.8
via1 41.0 3.345
via2 41.0 3.345
line m3 0.4 41.0 3.345 41.0 30.0
via1 45.72 3.655
via2 45.72 3.655
line m3 0.4 45.72 3.655 45.72 17.2

# Draw the rate capacitor flipped, so that its bottom plate contact faces the
# column pin, and leave its plate's surroundings free of other met3.
device Crate cap_mim_m3_1 9.03 23.3 [list w $crate_side l $crate_side] h
set crate_low [expr {23.3 - $crate_side / 2.0 - 0.2}]
rect m3 0.6 14.0 1.4 [expr {$crate_low + 0.1}]
via2 1.0 14.2
set crate_right [expr {9.03 + $crate_side / 2.0 + 0.535}]
line m4 0.4 [expr {$crate_right - 0.6}] 29.8 39.21 29.8

# input pair in its own well on tail, dummy A B B A dummy in w=5 l=1 fingers
rect nwell 20.1 14.6 36.9 21.6
set pair {w 5 l 1 guard 0 topc 1 botc 0 full_metal 1}
device Mdummy_pair_1 pfet_01v8 21.315 17.59 [concat $pair nf 1] v
device Minput_a_1    pfet_01v8 23.94  17.59 [concat $pair nf 2] v
device Minput_b      pfet_01v8 28.5   17.59 [concat $pair nf 4] v
device Minput_a_2    pfet_01v8 33.06  17.59 [concat $pair nf 2] v
device Mdummy_pair_2 pfet_01v8 35.685 17.59 [concat $pair nf 1] v
tap ntap 20.5 20.75 36.5 21.35
foreach x {20.67 21.96 22.65 25.23 25.92 28.5 31.08 31.77 34.35 35.04 36.33} {
    line m1 0.23 $x 20.2 $x 20.9
}
# dummy gates to tail
foreach x1 {20.555 21.73 34.925 36.1} {
    rect m1 $x1 14.835 [expr {$x1 + 0.345}] 15.4
}
# vref and column under the gate pads, out to the left edge
line m2 0.4 -1.0 14.95 34.4 14.95
foreach x {23.295 24.585 32.415 33.705} {via1 $x 14.95}
line m2 0.4 -1.0 14.2 35.2 14.2
foreach x {26.565 27.855 29.145 30.435} {
    line m1 0.3 $x 14.2 $x 14.95
    via1 $x 14.2
}
# f1 and f2 down to the folding rows
line m2 0.3 23.94 16.0 33.06 16.0
foreach x {23.94 33.06} {via1 $x 16.0}
via2 33.06 16.0
line m3 0.4 33.06 12.6 33.06 16.0
via2 33.06 12.6
line m2 0.3 27.21 16.7 29.79 16.7
foreach x {27.21 29.79} {via1 $x 16.7}
via2 29.79 16.7
line m3 0.4 29.79 11.2 29.79 16.7
via2 29.79 11.2

# tail and feed units as dummy, T T F F T T, dummy in w=2 l=2 fingers
rect nwell 18.0 23.0 39.0 28.6
tap ntap 18.4 23.2 39.6 23.8
line m1 0.3 39.3 20.2 39.3 23.5
set unit {w 2 l 2 guard 0 topc 1 botc 0 full_metal 1}
device Mdummy_tail_1 pfet_01v8 19.795 25.4 [concat $unit nf 1]
device Mtail_feed    pfet_01v8 28.5   25.4 [concat $unit nf 6]
device Mdummy_tail_2 pfet_01v8 37.205 25.4 [concat $unit nf 1]
foreach x {18.65 20.94 36.06 38.35} {line m1 0.23 $x 23.5 $x 24.4}
foreach x1 {18.535 20.69 35.945 38.1} {
    rect m1 $x1 26.1 [expr {$x1 + 0.365}] 26.655
}
# extra feed device above, gate pad down against the unit gates
set extra_half [expr {[dict get $feed_extra l] / 2.0 + 0.145}]
device Mfeed_extra pfet_01v8 28.5 27.5 [concat $feed_extra {nf 1 guard 0 topc 1 botc 0 full_metal 1}] v
# bias_p across both rows of gate pads
rect m1 21.795 26.425 35.205 27.2
# tail down to the well tap
foreach x {23.92 33.08} {
    via1 $x 24.6
    line m2 0.3 $x 21.05 $x 24.6
    via1 $x 21.05
}
# vdd_ota along the sources, and fold_gate down to the folding rows
line m2 0.3 18.355 25.9 46.78 25.9
foreach x {21.63 26.21 30.79 35.37} {via1 $x 25.9}
set extra_left [expr {28.5 - $extra_half}]
set extra_right [expr {28.5 + $extra_half}]
line m2 0.3 $extra_left 25.9 $extra_left 27.68
via1 $extra_left 27.68
via1 28.5 24.8
via2 28.5 24.8
via1 $extra_right 27.68
line m2 0.3 28.5 27.68 $extra_right 27.68
via2 28.5 27.68
line m3 0.4 28.5 11.9 28.5 27.68
via2 28.5 11.9

# vdd well of the mirror, supply, boost group and logic
rect nwell 38.2 14.5 67.0 33.2
tap ntap 38.6 19.9 66.5 20.5

# mirror pair side by side, x1 left and out right of the shared source
device Mmirror pfet_01v8 41.5 17.2 {w 4 l 2 nf 2 guard 0 topc 1 botc 0 full_metal 1}
rect m1 39.375 19.225 43.625 19.455
rect m1 39.095 18.9 39.45 19.455
via1 41.5 18.0
line m2 0.3 41.5 18.0 41.5 25.9
via1 43.79 17.2
via2 43.79 17.2

# supply switch under the load capacitor
device Msupply pfet_01v8 44.0 22.18 [concat $small w 2]
line m1 0.23 43.78 20.2 43.78 21.1
via1 44.22 22.6
line m2 0.3 41.5 22.6 44.22 22.6
line m1 0.3 44.0 23.35 44.0 24.9
via1 44.0 24.9
via2 44.0 24.9
via3 44.0 24.9

# boost switch, boost tail and the boost pair
device Mboost_switch pfet_01v8 47.0 26.4 [concat $small w 1]
via1 46.78 25.9
rect m1 47.105 25.8 50.17 26.1
via1 47.0 27.04
via2 47.0 27.04
line m3 0.4 47.0 24.8 47.0 27.04
device Mboost_tail pfet_01v8 51.2 26.6 {w 4 l 2 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mboost_col pfet_01v8 50.5 30.7 [list w $boost_col_w l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1]
device Mboost_ref pfet_01v8 58.5 27.9 [list w $boost_ref_w l 1 nf 8 guard 0 topc 1 botc 0 full_metal 1]
rect m1 52.35 28.3 52.76 29.6
line m2 0.3 52.345 24.9 62.37 24.9
foreach x {52.345 54.63 57.21 59.79 62.37} {via1 $x 24.9}
rect m1 53.505 31.925 63.495 32.155
# boost_ref drains to vss down the right edge
line m2 0.3 53.34 31.2 67.8 31.2
foreach x {53.34 55.92 58.5 61.08 63.66} {via1 $x 31.2}
via2 67.8 31.2
line m3 0.4 67.8 10.5 67.8 31.2
via1 67.8 10.5
via2 67.8 10.5
# boost_fold down to the fold diode
via1 48.355 30.0
line m2 0.3 41.0 30.0 48.355 30.0
via2 41.0 30.0
# bias_p over to the boost tail on met4
via1 30.0 26.8
via2 30.0 26.8
line m3 0.4 30.0 26.8 30.0 28.74
via3 30.0 28.74
line m4 0.4 30.0 28.74 51.2 28.74
via1 51.2 28.74
via2 51.2 28.74
via3 51.2 28.74
# column and vref over to the boost pair on met4
via2 35.2 14.2
line m3 0.4 35.2 14.2 35.2 31.84
via3 35.2 31.84
line m4 0.4 35.2 31.84 48.7 31.84
via1 48.7 31.84
via2 48.7 31.84
via3 48.7 31.84
via2 34.4 14.95
line m3 0.4 34.4 14.95 34.4 32.9
via3 34.4 32.9
line m4 0.4 34.4 32.9 58.5 32.9
via3 58.5 32.9
line m3 0.4 58.5 32.04 58.5 32.9
via1 58.5 32.04
via2 58.5 32.04

# output switch, hold, clamp and logic
device Mhold         nfet_01v8 48.5 11.765 [concat $small w 0.42]
device Moutput_n     nfet_01v8 51.0 11.765 [concat $small w 0.42]
device Moutput_p     pfet_01v8 51.0 15.365 [concat $small w 0.42] v
device Mclamp        nfet_01v8 54.0 11.975 [concat $small w 0.84]
device Mreset_inv_n  nfet_01v8 57.0 11.765 [concat $small w 0.42]
device Mreset_inv_p  pfet_01v8 57.0 15.575 [concat $small w 0.84] v
device Mclamp_nor_n1 nfet_01v8 60.0 11.765 [concat $small w 0.42]
device Mclamp_nor_p1 pfet_01v8 60.0 15.575 [concat $small w 0.84] v
device Mclamp_nor_n2 nfet_01v8 63.0 11.765 [concat $small w 0.42]
device Mclamp_nor_p2 pfet_01v8 63.0 15.575 [concat $small w 0.84] v
device Mclamp_inv_n  nfet_01v8 66.0 11.765 [concat $small w 0.42]
device Mclamp_inv_p  pfet_01v8 66.0 15.575 [concat $small w 0.84] v
foreach x {48.28 54.22 56.78 59.78 63.22 65.78} {line m1 0.23 $x 10.5 $x 11.5}
foreach x {56.78 59.78 65.78} {line m1 0.23 $x 16.0 $x 20.2}
# gates of each nfet and pfet pair
foreach x {57.0 60.0 63.0 66.0} {line m1 0.29 $x 12.2 $x 15.0}

# reset and reset_b
line m1 0.3 51.0 12.2 51.0 13.2
via1 51.0 13.2
line m2 0.4 51.0 13.2 57.0 13.2
via1 57.0 13.2
line m1 0.3 48.5 12.2 48.5 13.8
via1 48.5 13.8
line m1 0.3 51.0 13.8 51.0 15.0
via1 51.0 13.8
line m2 0.4 48.5 13.8 57.82 13.8
rect m1 57.105 11.4 57.98 11.72
via1 57.82 11.56
rect m1 57.105 15.855 57.98 16.175
via1 57.82 16.015
line m2 0.4 57.82 11.56 57.82 16.4
via2 57.82 16.4
line m3 0.4 57.82 16.4 57.82 24.8
line m3 0.4 47.0 24.8 57.82 24.8

# clamp_b, c1 and clamp
rect m1 60.105 10.95 62.895 11.3
rect m1 60.105 10.95 60.335 11.5
rect m1 62.665 10.95 62.895 11.5
via1 61.5 11.125
line m2 0.4 61.5 11.125 63.82 11.125
line m2 0.4 63.82 11.125 63.82 16.015
rect m1 63.105 15.855 63.98 16.175
via1 63.82 16.015
line m2 0.4 63.82 14.0 66.0 14.0
via1 66.0 14.0
rect m1 60.105 16.4 62.895 16.7
line m1 0.23 60.22 16.0 60.22 16.7
line m1 0.23 62.78 16.0 62.78 16.7
rect m1 66.105 11.4 66.98 11.72
via1 66.82 11.56
rect m1 66.105 15.855 66.98 16.175
via1 66.82 16.015
line m2 0.4 66.82 11.56 66.82 16.015
via2 66.82 12.6
line m3 0.4 54.0 12.6 66.82 12.6
via1 54.0 12.6
via2 54.0 12.6

# power_down from the nor over reset_b on met4 to the supply switch
via1 63.0 13.4
via2 63.0 13.4
line m3 0.4 63.0 13.4 63.0 24.9
via3 63.0 24.9
line m4 0.4 44.0 24.9 63.0 24.9

# out from the hold and output switch
rect m1 48.605 11.4 49.48 11.72
via1 49.32 11.56
via2 49.32 11.56
rect m1 49.98 11.4 50.895 11.72
via1 50.14 11.56
via2 50.14 11.56
line m3 0.4 49.32 11.56 50.14 11.56
rect m1 49.98 15.435 50.895 15.755
via1 50.14 15.595
via2 50.14 15.595
line m3 0.4 50.14 11.56 50.14 17.2
line m3 0.4 43.79 17.2 50.14 17.2

# gate_bus to the output switch and clamp
rect m1 51.105 11.4 51.98 11.72
via1 51.82 11.56
via2 51.82 11.56
rect m1 51.105 15.435 51.98 15.755
via1 51.82 15.595
via2 51.82 15.595
rect m1 53.02 11.4 53.895 11.72
via1 53.18 11.56
via2 53.18 11.56
line m3 0.4 51.82 11.56 53.18 11.56
line m3 0.4 51.82 11.56 51.82 22.8
via3 51.82 22.8

# Reach both plates of the load on met4, the bottom one through the
# generator's contact strip, since no other met3 may come within 1.2 um of
# the bottom plate.
device Cload cap_mim_m3_1 45.5 20.5 [list w $load_side l $load_side]
line m4 0.6 45.0 21.0 45.0 22.8
line m4 0.6 45.0 22.8 51.82 22.8
# vss to the bottom plate
via1 51.0 10.5
via2 51.0 10.5
line m3 0.4 51.0 10.5 51.0 18.6
via3 51.0 18.6
rect m4 47.43 18.3 47.91 19.5
line m4 0.6 47.67 18.6 51.0 18.6

# Put the replica pixel and the precharge in their own column past the logic,
# clear of Crate, the column and vref wires and the gate bus.
set single {nf 1 guard 0 topc 1 botc 0 full_metal 1}
set precharge_x [expr {76.29 + $precharge_length / 2.0}]
set precharge_source [expr {$precharge_x + $precharge_length / 2.0 + 0.145}]
set feed_x [expr {68.8 + $replica_feed_length / 2.0 + 0.145}]
set feed_drain [expr {$feed_x + $replica_feed_length / 2.0 + 0.145}]
set column_right [expr {max($precharge_x + $precharge_length / 2.0 + 0.77, $feed_drain + 0.7, 89.6)}]
rect nwell 67.0 19.9 $column_right 33.2
tap ptap 69.0 10.2 $column_right 10.8
tap ntap 69.0 31.6 [expr {$column_right - 0.6}] 32.2

# precharge pfets
# Level the tops of in and out, so that one strap joins their gates above the row.
set out_bottom [expr {24.4 - $precharge_out_width}]
device Mprecharge_out pfet_01v8 71.0 [expr {24.4 - $precharge_out_width / 2.0 + 0.18}] [concat [list w $precharge_out_width l 2] $single]
device Mprecharge_in  pfet_01v8 74.2 22.58 [concat {w 4 l 2} $single]
device Mprecharge     pfet_01v8 $precharge_x 20.79 [concat [list w 0.42 l $precharge_length] $single]
# fold diode and copy under the drains
device Mprecharge_copy  nfet_01v8 74.2  18.845 [concat {w 1 l 2} $single] v
device Mprecharge_diode nfet_01v8 77.29 18.845 [concat {w 1 l 2} $single] v

# precharge_in
rect m1 71.98 24.605 73.22 24.835
rect m1 75.0 24.3 75.46 24.835
line m1 0.23 75.345 19.4 75.345 20.5
# precharge_fold
line m1 0.23 76.145 19.4 76.145 20.5
rect m1 76.03 18.11 76.4 18.6
rect m1 75.18 18.11 76.31 18.34
# fold source to vss
via1 78.435 19.0
line m2 0.3 78.435 19.0 78.435 10.5
via1 78.435 10.5

# Keep replica_diode to one strap between reset and clear and a stub down to
# the follower gate, since its capacitance sets how the replica tracks the gate
# bus. The follower grows down from its gate, which leaves room up to w=6.5.
device Mreplica_clear    nfet_01v8     68.5   18.9 [concat {w 0.42 l 0.15} $single]
device Mreplica_reset    nfet_01v8_lvt 69.855 18.9 [concat {w 0.42 l 0.5} $single]
set follower_y [expr {18.035 - $replica_follower_width / 2.0 - 0.235}]
device Mreplica_follower nfet_01v8_lvt 69.14 $follower_y [concat [list w $replica_follower_width l 0.5] $single]
# replica_diode
rect m1 68.605 18.535 69.575 18.9
line m1 0.23 69.14 18.0 69.14 18.6
# clear source down to the tap
line m1 0.23 68.28 18.8 68.28 10.6

# vdd_ota down to the replica drains
rect m1 72.03 23.6 73.17 24.0
line m1 0.23 72.145 17.25 72.145 [expr {$out_bottom + 0.1}]
rect m1 69.42 17.1 72.26 17.4
line m1 0.23 70.25 17.25 70.25 18.6
# vdd_ota over from the boost switch on met4
via2 46.0 25.9
via3 46.0 25.9
line m4 0.4 46.0 25.9 72.6 25.9
line m4 0.4 72.6 25.9 72.6 23.8
via3 72.6 23.8
via2 72.6 23.8
via1 72.6 23.8

# out over from the hold on met4
via3 50.14 17.2
line m4 0.4 50.14 17.2 66.5 17.2
line m4 0.4 66.5 17.2 66.5 21.0
line m4 0.4 66.5 21.0 69.855 21.0
via3 69.855 21.0
via2 69.855 21.0
via1 69.855 21.0
# out down to the reset gate
line m1 0.23 69.855 19.25 69.855 [expr {$out_bottom + 0.1}]

# reset_b from the inverter to the clear gate
via2 57.82 19.9
line m2 0.3 57.82 19.9 68.5 19.9
via1 68.5 19.9
line m1 0.29 68.5 19.3 68.5 19.9

# replica feed, sink and bias
device Mreplica_feed pfet_01v8 $feed_x 26.2 [concat [list w 0.55 l $replica_feed_length] $single]
device Mreplica_sink nfet_01v8 81.945 12.7 [concat {w 1 l 4} $single]
device Mreplica_bias nfet_01v8 86.945 12.7 [concat {w 1 l 4} $single]
# sink and bias gates, the bias diode and their sources
rect m1 83.925 13.205 84.965 13.435
rect m1 88.8 12.95 89.205 13.435
rect m1 83.975 10.6 84.915 12.5
# feed source on the vdd_ota line
via3 68.8 26.02
via2 68.8 26.02
via1 68.8 26.02
# bias_p on met4 down to the feed gate
line m4 0.4 51.2 28.74 71.0 28.74
via3 71.0 28.74
line m3 0.4 71.0 26.615 71.0 28.74
via2 71.0 26.615
via1 71.0 26.615
# replica_bias down to the bias diode on met3
via1 $feed_drain 26.02
via2 $feed_drain 26.02
line m3 0.4 $feed_drain 26.02 $feed_drain 12.55
line m3 0.4 $feed_drain 12.55 89.09 12.55
via2 89.09 12.55
via1 89.09 12.55
# replica_column to the sink and the precharge gate
via1 68.745 14.0
via2 68.745 14.0
line m3 0.4 68.745 14.0 79.8 14.0
via2 79.8 14.0
via1 79.8 12.55
line m2 0.3 79.8 12.55 79.8 21.14
via1 79.8 21.14

# tail_boost over to the precharge source
line m2 0.3 62.37 24.9 67.0 24.9
line m2 0.3 67.0 24.9 67.0 25.3
line m2 0.3 67.0 25.3 $precharge_source 25.3
line m2 0.3 $precharge_source 25.3 $precharge_source 20.61
via1 $precharge_source 20.61

# Put the precharge window in a column of its own past the replica feed, which
# leaves the feed room up to l=21 and keeps every other met3 1.4 um or more
# from Cwindow.
rect nwell $column_right 19.9 98.2 33.2
tap ptap $column_right 10.2 98.2 10.8
tap ntap [expr {$column_right - 0.6}] 31.6 97.6 32.2
device Mwindow_sink       nfet_01v8 91.945 12.7 [concat {w 1 l 4} $single]
device Mprecharge_enable  nfet_01v8 96.6   12.7 [concat {w 1 l 0.15} $single]
device Cwindow            cap_mim_m3_1 94.0 17.1 {w 3 l 3}
device Mwindow_set        pfet_01v8 94.6   21.0 [concat {w 0.42 l 0.15} $single]

# replica_bias to the sink gate
rect m1 89.205 13.205 89.965 13.435
# sink and enable sources to the tap
line m1 0.23 89.8 10.6 89.8 12.4
line m1 0.23 96.82 10.6 96.82 12.4

# precharge_window through the top plate
rect m1 93.975 12.6 94.415 13.045
line m1 0.23 94.3 12.8 94.3 13.85
rect m1 94.185 13.205 96.745 13.435
foreach y {13.85 20.3} {
    via1 94.3 $y
    via2 94.3 $y
    via3 94.3 $y
}
line m4 0.4 94.3 13.85 94.3 20.3
rect m1 94.14 20.14 94.935 20.46
rect m1 94.705 20.3 94.935 20.7

# bottom plate to vss on met4
line m4 0.4 96.17 10.5 96.17 16.0
via3 96.17 10.5
via2 96.17 10.5
via1 96.17 10.5

# precharge_source to the enable drain
line m2 0.3 73.055 19.0 73.055 16.5
via1 73.055 19.0
via2 73.055 16.5
line m3 0.4 73.055 16.5 88.0 16.5
via2 88.0 16.5
line m2 0.3 88.0 16.5 88.0 11.4
line m2 0.3 88.0 11.4 96.38 11.4
line m2 0.3 96.38 11.4 96.38 12.3
via1 96.38 12.3

# vdd_ota down to the set source
line m4 0.4 72.6 25.9 93.9 25.9
line m4 0.4 93.9 25.9 93.9 21.5
via3 93.9 21.5
via2 93.9 21.5
via1 93.9 21.5
rect m1 93.74 20.7 94.06 21.66
rect m1 93.74 20.7 94.495 21.0

# Bring reset under the tap row and up the right edge, since a wire across the
# replica column would couple into the follower gate and replica_bias.
line m2 0.3 46.5 9.4 97.8 9.4
line m2 0.3 97.8 9.4 97.8 21.9
line m2 0.3 97.8 21.9 94.6 21.9
via1 94.6 21.9
line m1 0.29 94.6 21.35 94.6 21.9

pin vdd        m1 38.6 19.9 66.5 20.5 1
pin vss        m1 0 0 48.0 0.6 2
pin column     m2 -1.15 14.05 -0.5 14.35 3
pin vref       m2 -1.15 14.8 -0.5 15.1 4
pin bias_p     m1 21.795 26.425 35.205 26.655 5
pin bias_cn    m1 35.57 8.805 39.835 9.035 6
pin reset      m1 56.855 14.2 57.145 15.0 7
pin sample     m1 59.855 14.2 60.145 15.0 8
pin power_down m1 62.855 14.2 63.145 15.0 9
pin gate_bus   m3 51.62 17.0 52.02 19.0 10

select top cell
gds write urbisk_ota
quit -noprompt
