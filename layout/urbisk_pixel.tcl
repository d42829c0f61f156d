load urbisk_pixel
snap internal
box 0 0 0 0

# sizes
# M2 grows to the left from its gate contact, so a width of 4 um needs no other change.
set follower_width 3
set coupling_side 0.8
set step_side 1.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a kit device with its channel centre at x y, gate contact top, bottom or none
proc device {name type w l gate x y args} {
    set top [expr {$gate eq "top"}]
    set bottom [expr {$gate eq "bottom"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf 1 guard 0 topc $top botc $bottom {*}$args]
    # Shift by the channel offset, since gencell centres the device with its one gate contact.
    set offset [expr {$top ? -0.155 : $bottom ? 0.155 : 0}]
    box 0 0 0 0
    getcell $cell child 0 ${offset}um parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# vertical lines on met2, horizontal lines on met3
rect metal2 0.25 0 0.59 10
rect metal2 0.85 0 1.19 10
rect metal2 3.75 0 4.15 10
rect metal2 7.70 0 8.10 10
rect metal3 0 0.25 10 0.65
rect metal3 0 0.95 10 1.35
rect metal3 0 7.75 10 8.15

# row select M3
device xm3 nfet_01v8 0.84 0.15 bottom 1.9 1.195

# column to the select source
rect metal1 0.25 1.05 1.795 1.35
rect via1 0.29 1.07 0.55 1.33

# sel to the select gate
rect metal1 1.74 0.27 2.06 0.615
rect via1 1.77 0.30 2.03 0.56
rect metal2 1.72 0.245 2.08 0.615
rect via2 1.76 0.29 2.04 0.57

# follower M2
# Lay M2 along x with its gate contact at the right end, nearest M1 and C_f, so that the
# photodiode node stays short whatever the width.
set right 5.40
set left [expr {$right - $follower_width}]
rect ndiff $left 1.95 $right 3.03
rect nfetlvt $left 2.24 $right 2.74
rect poly [expr {$left - 0.13}] 2.24 5.88 2.74
set contacts [expr {int(($follower_width - 0.37) / 0.34) + 1}]
set first [expr {$left + ($follower_width - 0.34 * $contacts + 0.17) / 2}]
for {set i 0} {$i < $contacts} {incr i} {
    set x [expr {$first + 0.34 * $i}]
    rect ndiffc $x 2.015 [expr {$x + 0.17}] 2.185
    rect ndiffc $x 2.795 [expr {$x + 0.17}] 2.965
}
rect locali [expr {$first - 0.08}] 2.015 [expr {$x + 0.25}] 2.185
rect locali [expr {$first - 0.08}] 2.795 [expr {$x + 0.25}] 2.965

# follower from the select drain to the follower source
set tap [expr {$left + 0.1}]
rect mcon $tap 2.015 [expr {$tap + 0.17}] 2.185
rect metal1 2.005 1.45 2.235 2.25
rect metal1 [expr {min(2.005, $tap - 0.06)}] 1.95 [expr {max(2.235, $tap + 0.23)}] 2.25
# strap the follower source along M2
rect metal1 $tap 1.95 [expr {$right - 0.1}] 2.25

# follower drain to vdd
rect mcon 3.865 2.795 4.035 2.965
rect metal1 3.78 2.72 4.12 3.05
rect via1 3.82 2.755 4.08 3.015

# vdd plate over the follower
# Keep this plate over the follower gate. Magic couples the rge line's fringe into the gate
# edge through any gap, about 28 aF along the follower, and the plate stops it.
rect metal2 [expr {max($left - 0.2, 1.33)}] 1.45 [expr {$right + 0.7}] 3.2

# reset transistor M1
# Draw M1 on the follower drain, which is its own drain, so that it needs no vdd wiring.
rect ndiff 4.98 3.03 5.40 3.92
rect nfetlvt 4.98 3.13 5.40 3.63
rect poly 4.27 3.13 5.53 3.63
rect ndiffc 5.105 3.685 5.275 3.855

# photodiode on local interconnect, from the follower gate to the M1 source
rect polycont 5.60 2.405 5.77 2.575
rect locali 5.60 2.325 5.77 3.855
rect locali 5.025 3.685 5.77 3.855

# C_f, an rg plate on metal3 over the photodiode's metal2 landing
# Keep the rg plate 0.3 um beyond the landing on every side, so that it takes the landing's
# whole upward fringe and the value is set by the landing's side alone.
set middle 5.685
set margin 0.3
set plate_left [expr {$middle - $coupling_side / 2}]
set plate_right [expr {$middle + $coupling_side / 2}]
# The landing grows upward from a fixed lower edge, which keeps it clear of the vdd plate.
set plate_lower 3.52
set plate_upper [expr {$plate_lower + $coupling_side}]
rect mcon 5.60 3.685 5.77 3.855
rect metal1 5.525 3.61 5.845 3.93
rect via1 5.555 3.64 5.815 3.90
rect metal2 $plate_left $plate_lower $plate_right $plate_upper
rect metal3 [expr {$plate_left - $margin}] [expr {$plate_lower - $margin}] \
    [expr {$plate_right + $margin}] [expr {$plate_upper + $margin}]

# rg from the M1 gate to the switch and the step capacitor
# rg bar at the height of the upper capacitor's middle
set bar [expr {2.69 + 1.5 * $step_side + 0.84}]
rect polycont 4.35 3.295 4.52 3.465
rect locali 4.35 3.215 4.52 3.545
rect mcon 4.35 3.295 4.52 3.465
rect metal1 4.30 3.22 4.57 [expr {$bar + 0.16}]
rect metal1 4.30 [expr {$bar - 0.16}] 6.97 [expr {$bar + 0.16}]

# reset-gate switch M4
# Draw M4 by hand with its two contacts in opposite corners of the diffusion, since the
# generator puts the gate_bus and rg contacts face to face and Magic couples them by about 14 aF.
rect pdiff 4.235 7.21 4.525 7.63
rect pfetlvt 4.525 7.21 4.875 7.63
rect pdiff 4.875 7.21 5.165 7.63
rect poly 4.525 7.08 4.875 8.115
rect polycont 4.615 7.865 4.785 8.035
rect locali 4.525 7.865 4.875 8.035
rect pdiffc 4.30 7.42 4.47 7.59
rect locali 3.89 7.42 4.55 7.59
rect pdiffc 4.93 7.25 5.10 7.42
rect locali 4.85 7.25 5.215 7.42

# rg from its plate up to the switch drain
rect metal1 5.0 [expr {$bar - 0.16}] 5.3 6.95
rect mcon 5.045 6.70 5.215 6.87
rect locali 5.045 6.62 5.215 7.42

# gate_bus to the switch source
# Reach the source from the side away from rg and run the strap above M4, clear of the rg
# wiring and the drain.
rect mcon 3.95 7.42 4.12 7.59
rect metal1 3.89 7.35 4.18 8.7
rect metal1 0.85 8.4 4.18 8.7
rect via1 0.89 8.42 1.15 8.68

# rge_b to the switch gate
rect mcon 4.615 7.865 4.785 8.035
rect metal1 4.54 7.79 4.86 8.11
rect via1 4.57 7.82 4.83 8.08
rect metal2 4.515 7.79 4.885 8.11
rect via2 4.56 7.81 4.84 8.09

# n-well tie under vdd
# Run the tie's local interconnect and metal1 under the gate_bus strap and up beside the source
# pad. They stop the fringe of the strap and the pad before it reaches rg.
rect nwell 3.1 6.55 5.75 8.4
rect nsubdiff 3.45 6.73 3.95 7.1
rect nsubdiffcont 3.615 6.815 3.785 6.985
rect locali 3.3 6.815 4.355 6.985
rect mcon 3.615 6.815 3.785 6.985
rect metal1 3.3 6.74 4.49 7.06
rect metal1 4.32 6.74 4.49 7.63
rect via1 3.79 6.77 4.05 7.03

# substrate tie under vss
rect psubdiff 7.65 1.75 8.15 2.25
rect psubdiffcont 7.815 1.915 7.985 2.085
rect locali 7.815 1.83 7.985 2.17
rect mcon 7.815 1.915 7.985 2.085
rect metal1 7.74 1.84 8.06 2.16
rect via1 7.77 1.87 8.03 2.13

# C_s, two MIM capacitors in series on one floating bottom plate
# Keep both capacitors 1.34 um from the rge and rge_b lines (capm.11), which caps the side
# at 1.44 um.
set step_left 8.4
set step_right [expr {$step_left + $step_side}]
set centre [expr {$step_left + $step_side / 2}]
set lower 2.69
set upper [expr {$lower + $step_side + 0.84}]
rect metal3 [expr {$step_left - 0.14}] [expr {$lower - 0.14}] [expr {$step_right + 0.14}] [expr {$upper + $step_side + 0.14}]
foreach base [list $lower $upper] {
    rect mimcap $step_left $base $step_right [expr {$base + $step_side}]
    rect mimcc [expr {$step_left + 0.2}] [expr {$base + 0.2}] [expr {$step_right - 0.2}] [expr {$base + $step_side - 0.2}]
    rect metal4 [expr {$step_left + 0.15}] [expr {$base + 0.15}] [expr {$step_right - 0.15}] [expr {$base + $step_side - 0.15}]
}

# rge up from the rge line to the lower capacitor
rect metal4 [expr {$centre - 0.2}] 0.95 [expr {$centre + 0.2}] [expr {$lower + $step_side / 2}]
rect via3 [expr {$centre - 0.16}] 0.99 [expr {$centre + 0.16}] 1.31

# rg from its plate to the upper capacitor
rect metal3 [expr {$plate_right + $margin - 0.1}] [expr {$plate_lower - $margin}] 7.05 [expr {$plate_upper + $margin}]
rect metal3 6.55 [expr {$plate_lower - $margin}] 7.05 [expr {$bar + 0.3}]
rect via1 6.67 [expr {$bar - 0.13}] 6.93 [expr {$bar + 0.13}]
rect metal2 6.625 [expr {$bar - 0.19}] 6.975 [expr {$bar + 0.19}]
rect via2 6.66 [expr {$bar - 0.14}] 6.94 [expr {$bar + 0.14}]
rect via3 6.64 [expr {$bar - 0.16}] 6.96 [expr {$bar + 0.16}]
rect metal4 6.59 [expr {$bar - 0.2}] $centre [expr {$bar + 0.2}]

# ports
pin vdd metal2 3.75 0 4.15 10 1
pin vss metal2 7.70 0 8.10 10 2
pin diode metal2 $plate_left $plate_lower $plate_right $plate_upper 3
pin rg metal1 6.63 [expr {$bar - 0.16}] 6.97 [expr {$bar + 0.16}] 4
pin sel metal3 0 0.25 10 0.65 5
pin rge_b metal3 0 7.75 10 8.15 6
pin column metal2 0.25 0 0.59 10 7
pin gate_bus metal2 0.85 0 1.19 10 8
pin rge metal3 0 0.95 10 1.35 9
# benches probe the follower node and the floating plate by name
box 2.005um 1.45um 2.235um 1.9um
label follower c metal1
box [expr {$step_left - 0.1}]um [expr {$lower + $step_side + 0.2}]um [expr {$step_left + 0.3}]um [expr {$upper - 0.2}]um
label step_plate c metal3

gds write urbisk_pixel
quit -noprompt
