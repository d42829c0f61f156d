load urbisk_pixel
snap internal
box 0 0 0 0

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
    if {[string match pfet* $type]} {set offset -0.18}
    box 0 0 0 0
    getcell $cell child 0 ${offset}um parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# devices
# Keep the contacts on the diode's devices short and without metal, since each contact edge
# beside the follower gate or an rg gate adds capacitance to the photodiode node.
device xm3 nfet_01v8 0.84 0.15 bottom 1.9 1.195
device xm2 nfet_01v8_lvt 2 0.5 top 3.1 3.6 viasrc 0 viadrn 0 viagate 0 diffcov 25
device xm5 nfet_01v8 0.42 0.15 none 3.425 5.6 viasrc 0 viadrn 0 diffcov 40
device xm1 nfet_01v8_lvt 0.42 0.5 none 4.6 5.6 viasrc 0 viadrn 0 diffcov 40

# vertical lines on met2, horizontal lines on met3
rect metal2 0.25 0 0.59 10
rect metal2 0.85 0 1.19 10
rect metal2 3.75 0 4.15 10
rect metal2 7.70 0 8.10 10
rect metal3 0 0.25 10 0.65
rect metal3 0 0.95 10 1.35
rect metal3 0 7.75 10 8.15

# column to the select source
rect metal1 0.25 1.05 1.795 1.35
rect via1 0.29 1.07 0.55 1.33

# sel to the select gate
rect metal1 1.74 0.27 2.06 0.615
rect via1 1.77 0.30 2.03 0.56
rect metal2 1.72 0.245 2.08 0.615
rect via2 1.76 0.29 2.04 0.57

# follower from select drain to follower source
rect metal1 2.005 1.45 2.235 3.745
rect metal1 2.005 3.455 2.82 3.745
rect mcon 2.62 3.515 2.79 3.685

# follower drain to vdd
rect mcon 3.41 3.515 3.58 3.685
rect metal1 3.38 3.4 4.12 3.8
rect via1 3.84 3.47 4.10 3.73

# reset drain to the vdd plate
rect mcon 4.91 5.515 5.08 5.685
rect metal1 4.835 5.44 5.155 5.76
rect via1 4.865 5.47 5.125 5.73

# vdd plate over the diode's devices
# Keep this plate over the diode's poly and contacts. It takes their far fringe off rge, rge_b,
# gate_bus and the middle plate and leaves the diode's total almost unchanged, because the
# diode has no metal under it.
rect metal2 2.8 2.4 5.2 5.9

# vdd fence beside the rg poly
# Keep this fence between the gate_bus line and the rg poly, where it stops the line's fringe.
# It stays left of the diode's contacts, so the diode's total does not grow.
rect metal2 2.3 5.6 2.8 6.8

# diode on local interconnect
rect locali 2.85 4.79 3.73 4.96
rect locali 3.12 4.79 3.29 5.44
rect locali 3.56 4.79 3.73 5.44
rect locali 3.73 5.515 4.12 5.685

# rg gates joined on poly
# Run rg on poly where it passes the diode. Local interconnect there couples edge to edge
# over microns, while a thin poly line takes only a little fringe.
rect poly 3.35 5.9 3.5 6.65
rect poly 4.525 5.9 4.675 6.65
rect poly 3.35 6.5 4.675 6.65
rect poly 4.5 6.41 4.83 6.74
rect polycont 4.58 6.49 4.75 6.66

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

# rg up into the switch drain
rect locali 4.58 6.41 5.215 6.74
rect locali 5.045 6.41 5.215 7.42
rect locali 5.045 6.8 7.0 7.0

# gate_bus to the switch source
# Reach the source from the side away from rg and run the strap above M4, clear of the rg
# poly and the drain.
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
# pad. They stop the fringe of the strap and the pad before it reaches rg and the diode.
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
set side 1.44
set left 8.4
set right [expr {$left + $side}]
set lower 2.69
set upper [expr {$lower + $side + 0.84}]
rect metal3 [expr {$left - 0.14}] [expr {$lower - 0.14}] [expr {$right + 0.14}] [expr {$upper + $side + 0.14}]
foreach y [list $lower $upper] {
    rect mimcap $left $y $right [expr {$y + $side}]
    rect mimcc [expr {$left + 0.2}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$y + $side - 0.2}]
    rect metal4 [expr {$left + 0.15}] [expr {$y + 0.15}] [expr {$right - 0.15}] [expr {$y + $side - 0.15}]
}

# rge up from the rge line to the lower capacitor
rect metal4 8.9 0.95 9.3 [expr {$lower + 0.5}]
rect via3 8.94 0.99 9.26 1.31

# rg from the bar to the upper capacitor
rect mcon 6.715 6.815 6.885 6.985
rect metal1 6.63 6.74 6.97 7.06
rect via1 6.67 6.77 6.93 7.03
rect metal2 6.625 6.71 6.975 7.09
rect via2 6.66 6.76 6.94 7.04
rect metal3 6.55 6.6 7.05 7.2
rect via3 6.64 6.74 6.96 7.06
rect metal4 6.59 6.7 9.3 7.1
rect metal4 8.9 [expr {$upper + 0.5}] 9.3 7.1

# ports
# Put the diode pin on the follower gate contact in local interconnect, as the kit's cells do,
# since a metal1 pad there would add about 0.1 fF to the photodiode node.
pin vdd metal2 3.75 0 4.15 10 1
pin vss metal2 7.70 0 8.10 10 2
pin diode locali 2.85 4.79 3.35 4.96 3
pin rg metal1 6.63 6.74 6.97 7.06 4
pin sel metal3 0 0.25 10 0.65 5
pin rge_b metal3 0 7.75 10 8.15 6
pin column metal2 0.25 0 0.59 10 7
pin gate_bus metal2 0.85 0 1.19 10 8
pin rge metal3 0 0.95 10 1.35 9
# benches probe the follower node by name
box 2.005um 3.455um 2.82um 3.745um
label follower c metal1

gds write urbisk_pixel
quit -noprompt
