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

# Split the folding sinks into two facing rows of w=3.2 l=4 fingers that read
# A B B A A A A B and B A A A A B B A, A on f1 and B on f2, so that both nets
# share one centroid at their 5 to 3 ratio.
set fold {w 3.2 l 4 guard 0 topc 1 botc 0 full_metal 1}
device Mfold_low   nfet_01v8 24.0 3.2 [concat $fold nf 8]
device Mfold_high  nfet_01v8 24.0 7.6 [concat $fold nf 8] v
device Mdummy_fold_1 nfet_01v8  3.695 3.2 [concat $fold nf 1]
device Mdummy_fold_2 nfet_01v8 44.305 3.2 [concat $fold nf 1]
device Mdummy_fold_3 nfet_01v8  3.695 7.6 [concat $fold nf 1] v
device Mdummy_fold_4 nfet_01v8 44.305 7.6 [concat $fold nf 1] v

tap ptap 0 0 48.0 0.6
tap ptap 0 10.2 70.0 10.8
tap ptap 0 0 0.6 10.8
tap ptap 47.4 0 48.0 10.8

# bias_n between the facing gate contacts
rect m1 7.005 4.805 40.995 5.995

# sources and dummies to the ring
foreach x {1.55 5.84 11.13 19.71 28.29 36.87 42.16 46.45} {
    line m1 0.23 $x 0.3 $x 1.5
    line m1 0.23 $x 9.3 $x 10.5
}
rect m1 5.4 4.5 5.955 5.035
rect m1 42.045 4.5 42.6 5.035
rect m1 5.4 5.765 5.955 6.3
rect m1 42.045 5.765 42.6 6.3

# f1 and f2 along each row, joined by met3 at x 18 and 30
line m2 0.4 6.84 2.4 32.58 2.4
foreach x {6.84 24.0 32.58} {via1 $x 2.4}
line m2 0.4 15.42 3.6 41.16 3.6
foreach x {15.42 41.16} {via1 $x 3.6}
line m2 0.4 6.84 7.2 32.58 7.2
foreach x {6.84 32.58} {via1 $x 7.2}
line m2 0.4 15.42 8.4 41.16 8.4
foreach x {15.42 24.0 41.16} {via1 $x 8.4}
via2 18.0 2.4
via2 18.0 8.4
via2 30.0 3.6
via2 30.0 7.2
line m3 0.4 18.0 2.4 18.0 16.0
line m3 0.4 30.0 3.6 30.0 17.0

# nmos cascodes and the catch diode
device Mcascode_n1 nfet_01v8 16.0 12.555 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mcascode_n2 nfet_01v8 32.0 12.555 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mcatch nfet_01v8 36.0 11.765 {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}
rect m1 15.77 13.56 32.23 13.79
via1 15.605 12.0
line m2 0.4 15.605 12.0 18.0 12.0
via2 18.0 12.0
via1 16.395 12.8
line m2 0.4 13.0 12.8 16.395 12.8
via2 13.0 12.8
via1 31.605 12.0
line m2 0.4 30.0 12.0 31.605 12.0
via2 30.0 12.0
via1 32.395 12.8
line m2 0.4 32.395 12.8 39.8 12.8
via2 39.8 12.8
rect m1 33.74 11.7 34.3 12.21
rect m1 31.49 10.95 33.97 11.2
rect m1 31.49 10.95 31.72 11.5
rect m1 33.74 10.95 33.97 11.5
line m1 0.23 38.145 10.5 38.145 11.5

# n-well with its two tap rails
rect nwell 11.0 14.5 67.0 29.6
tap ntap 11.5 19.9 66.5 20.5
tap ntap 11.5 28.6 40.5 29.2

# input pair as dummy A B B A dummy, w=4 l=1 fingers
set pair {w 4 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mdummy_pair_1 pfet_01v8 19.775 17.155 $pair v
device Minput_a1     pfet_01v8 22.065 17.155 $pair v
device Minput_b1     pfet_01v8 23.355 17.155 $pair v
device Minput_b2     pfet_01v8 24.645 17.155 $pair v
device Minput_a2     pfet_01v8 25.935 17.155 $pair v
device Mdummy_pair_2 pfet_01v8 28.225 17.155 $pair v
# boost pair
device Mboost_a pfet_01v8 34.0 16.655 {w 3 l 1 nf 4 guard 0 topc 1 botc 0 full_metal 1} v
device Mboost_b pfet_01v8 38.5 15.655 {w 1 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1} v
rect m1 20.0 14.9 20.535 15.45
rect m1 27.465 14.9 28.0 15.45
foreach x {19.13 20.42 27.58 28.87} {line m1 0.23 $x 19.2 $x 20.2}

# vref and column under the gate pads, out to the left edge
line m2 0.4 -1.0 14.95 35.935 14.95
foreach x {22.065 25.935 32.065 33.355 34.645 35.935} {via1 $x 14.95}
line m2 0.4 -1.0 14.2 38.5 14.2
foreach x {23.355 24.645 38.5} {
    line m1 0.3 $x 14.2 $x 14.95
    via1 $x 14.2
}

# pair and boost tracks
line m2 0.4 18.0 16.0 26.58 16.0
foreach x {21.42 26.58} {via1 $x 16.0}
via2 18.0 16.0
line m2 0.4 24.0 17.0 30.0 17.0
via1 24.0 17.0
via2 30.0 17.0
line m2 0.4 22.71 18.2 25.29 18.2
foreach x {22.71 25.29} {via1 $x 18.2}
via2 24.0 18.2
line m3 0.4 24.0 18.2 24.0 21.4
line m2 0.4 32.71 16.0 37.855 16.0
foreach x {32.71 35.29 37.855} {via1 $x 16.0}
via2 33.5 16.0
line m3 0.4 33.5 16.0 33.5 21.4
line m2 0.4 31.0 17.6 36.58 17.6
foreach x {31.42 34.0 36.58} {via1 $x 17.6}
via2 31.0 17.6
line m3 0.4 31.0 10.5 31.0 17.6
via1 31.0 10.5
via2 31.0 10.5
via1 39.145 16.0
line m2 0.4 39.145 16.0 39.8 16.0
via2 39.8 16.0
line m3 0.4 39.8 12.8 39.8 26.4

# tail units, boost tail units and switches
set unit {w 2 l 2 guard 0 topc 1 botc 0 full_metal 1}
device Mdummy_tail_1 pfet_01v8 19.565 22.18 [concat $unit nf 1]
device Mtail         pfet_01v8 24.0   22.18 [concat $unit nf 2]
device Mdummy_tail_2 pfet_01v8 28.435 22.18 [concat $unit nf 1]
device Mboost_tail   pfet_01v8 32.87  22.18 [concat $unit nf 2]
device Mdummy_tail_3 pfet_01v8 37.305 22.18 [concat $unit nf 1]
device Mboost_switch pfet_01v8 41.0 21.68 [concat $small w 1]
device Msupply       pfet_01v8 44.0 22.18 [concat $small w 2]
rect m1 18.305 22.9 18.8 23.435
rect m1 27.175 22.9 27.7 23.435
rect m1 36.045 22.9 36.55 23.435
foreach x {18.42 20.71 27.29 29.58 36.16 38.45 43.78} {line m1 0.23 $x 20.2 $x 21.1}

# bias_p above the unit gates
foreach x {22.855 25.145 31.725 34.015} {line m1 0.3 $x 23.2 $x 24.05}
line m1 0.3 22.705 24.05 34.165 24.05

# tail, boost tail, vdd_boost and vdd_ota tracks
line m2 0.4 21.71 21.4 26.29 21.4
foreach x {21.71 26.29} {via1 $x 21.4}
via2 24.0 21.4
line m2 0.4 30.58 21.4 35.16 21.4
foreach x {30.58 35.16} {via1 $x 21.4}
via2 33.5 21.4
line m2 0.4 32.87 22.0 40.2 22.0
via1 32.87 22.0
rect m1 40.04 21.0 40.895 21.36
via1 40.2 21.2
line m2 0.4 40.2 21.2 40.2 22.0
line m2 0.4 16.0 22.6 44.22 22.6
foreach x {24.0 44.22} {via1 $x 22.6}
rect m1 41.105 21.0 41.96 21.36
via1 41.8 21.2
line m2 0.4 41.8 21.2 41.8 22.6
via2 16.0 22.6
line m3 0.4 16.0 22.6 16.0 27.6

# top mirror, one y2 finger and five y1 fingers
set top {w 2 guard 0 topc 1 botc 0 full_metal 1}
device Mmirror     pfet_01v8 20.0 26.855 [concat $top l 2 nf 6] v
# pmos cascodes
device Mcascode_p1 pfet_01v8 31.0 26.855 [concat $top l 0.5 nf 5] v
device Mcascode_p2 pfet_01v8 35.5 26.855 [concat $top l 0.5 nf 2] v
rect m1 13.295 25.6 26.705 25.83
rect m1 29.19 25.6 36.125 25.83
line m2 0.4 17.71 26.4 32.975 26.4
foreach x {17.71 22.29 26.87 29.815 31.395 32.975} {via1 $x 26.4}
line m2 0.4 34.71 26.4 39.8 26.4
foreach x {34.71 36.29} {via1 $x 26.4}
via2 39.8 26.4
line m2 0.4 13.13 27.0 35.5 27.0
foreach x {13.13 35.5} {via1 $x 27.0}
line m2 0.4 15.42 27.6 24.58 27.6
foreach x {15.42 20.0 24.58} {via1 $x 27.6}
via2 16.0 27.6
line m2 0.4 26.5 27.6 32.185 27.6
foreach x {29.025 30.605 32.185} {via1 $x 27.6}
via2 26.5 27.6
via1 26.5 25.7
via2 26.5 25.7
line m3 0.4 26.5 25.7 26.5 27.6

# x1 from the nmos cascode up to the mirror gates
line m3 0.4 13.0 12.8 13.0 25.7
via2 13.0 25.7
line m2 0.4 13.0 25.7 13.5 25.7
via1 13.5 25.7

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
line m3 0.4 41.0 24.8 57.82 24.8
via2 41.0 24.8
via1 41.0 24.8
line m1 0.3 41.0 22.35 41.0 24.8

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

# power_down from the nor up to the supply switch
via1 63.0 13.4
via2 63.0 13.4
line m3 0.4 63.0 13.4 63.0 25.5
line m3 0.4 44.0 25.5 63.0 25.5
via2 44.0 25.5
via1 44.0 25.5
line m1 0.3 44.0 23.35 44.0 25.5

# out from the hold, output switch and boost pair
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
line m3 0.4 39.8 17.2 50.14 17.2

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
device Cload cap_mim_m3_1 45.5 20.5 {w 3 l 3}
line m4 0.6 45.0 21.0 45.0 22.8
line m4 0.6 45.0 22.8 51.82 22.8
# vss to the bottom plate
via1 51.0 10.5
via2 51.0 10.5
line m3 0.4 51.0 10.5 51.0 18.6
via3 51.0 18.6
rect m4 47.43 18.3 47.91 19.5
line m4 0.6 47.67 18.6 51.0 18.6

pin vdd        m1 11.5 19.9 66.5 20.5 1
pin vss        m1 0 0 48.0 0.6 2
pin column     m2 -1.15 14.05 -0.5 14.35 3
pin vref       m2 -1.15 14.8 -0.5 15.1 4
pin bias_n     m1 7.005 4.805 40.995 5.995 5
pin bias_p     m1 22.705 23.9 34.165 24.2 6
pin bias_cn    m1 15.77 13.56 32.23 13.79 7
pin bias_cp    m1 29.19 25.6 36.125 25.83 8
pin reset      m1 56.855 14.2 57.145 15.0 9
pin sample     m1 59.855 14.2 60.145 15.0 10
pin power_down m1 62.855 14.2 63.145 15.0 11
pin gate_bus   m3 51.62 17.0 52.02 19.0 12

select top cell
gds write urbisk_ota
quit -noprompt
