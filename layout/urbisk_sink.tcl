load urbisk_sink -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# kit device, origin at x y
proc device {name type x y params {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    box values ${x}um ${y}um ${x}um ${y}um
    set instance [getcell $cell $orient child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
}

# met1 to met2 via on a 0.32 um landing
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap strip with contacts, li and met1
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

# mirror row in w=8 l=4 fingers
# dummy, O O O, D D, O O O, dummy
set finger {w 8 l 4 guard 0 topc 1 botc 0 full_metal 1}
device Mdummy_left  nfet_01v8  2.145 0 [concat $finger nf 1]
device Msink_left   nfet_01v8 11.725 0 [concat $finger nf 3]
device Msink_diode  nfet_01v8 23.450 0 [concat $finger nf 2]
device Msink_right  nfet_01v8 35.175 0 [concat $finger nf 3]
device Mdummy_right nfet_01v8 44.755 0 [concat $finger nf 1]

# substrate ring around the mirror, and the vss rail under the logic
tap ptap -1.6 -5.6 60.0 -5.0
tap ptap -1.6  5.0 48.5  5.6
tap ptap -1.6 -5.6 -1.0  5.6
tap ptap 47.9 -5.6 48.5  5.6

# bias_n along the gate contacts, joined to the diode drain
rect m1 5.455 4.005 41.445 4.235
rect m1 23.335 3.7 23.565 4.1
via1 23.45 4.12
rect m2 23.3 4.12 23.6 6.5

# diode sources and dummies to the ring
foreach x {0 4.29 19.16 27.74 42.61 46.90} {
    rect m1 [expr {$x - 0.115}] -5.3 [expr {$x + 0.115}] -4.0
}
rect m1 1.5 4.1 2.8 5.3
rect m1 44.1 4.1 45.4 5.3

# column and ns tracks on met2 across the row
rect m2 5.13 1.85 60.5 2.15
foreach x {5.29 13.87 33.03 41.61} {via1 $x 2.0}
rect m2 9.42 -1.65 50.78 -1.35
foreach x {9.58 18.16 28.74 37.32} {via1 $x -1.5}

# power-down switch, ns on the left strip and vss on the right
device Mswitch nfet_01v8 51.0 -1.0 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
via1 50.78 -1.5
rect m1 51.105 -5.3 51.335 -3.1
rect m1 50.855 1.1 51.145 1.6
via1 51.0 1.5

# power-down inverter, gates aligned so that one met1 line joins them
device Mpower_inv_n nfet_01v8 54.0 -1.0 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
device Mpower_inv_p pfet_01v8 57.5 -1.21 {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}
rect nwell 56.3 -3.0 60.0 1.0
tap ntap 58.8 -2.6 59.4 0.6
rect m1 53.855 -0.785 57.645 -0.555
rect m1 53.665 -5.3 53.895 -1.2
rect m1 54.105 -2.35 54.335 -1.2
rect m1 54.105 -2.35 57.395 -2.05
rect m1 57.165 -2.35 57.395 -1.6
rect m1 57.605 -1.6 59.4 -1.3

# pdb from the inverter to the switch gate
via1 54.22 -2.2
rect m2 54.07 -2.2 54.37 1.65
rect m2 51.0 1.35 54.37 1.65

# power_down out to the right edge
via1 55.8 -0.67
rect m2 55.8 -0.82 60.5 -0.52

pin vdd        m1 58.8 -2.6 59.4 0.6 1
pin vss        m1 -1.6 -5.6 60.0 -5.0 2
pin column     m2 60.0 1.85 60.5 2.15 3
pin bias_n     m2 23.3 6.0 23.6 6.5 4
pin power_down m2 60.0 -0.82 60.5 -0.52 5

select top cell
gds write urbisk_sink
quit -noprompt
