set loads 8 ;# unit MIMs on each bitline, at most 16

set pitch 5.27
set xc [expr {$pitch / 2}]
set H 4.25 ;# cell pair
set yc [expr {$H / 2}]
set top [expr {8 * $H}]
set oy 0
set pins {}

proc rect {layer x0 y0 x1 y1} {
    set y0 [expr {$y0 + $::oy}]
    set y1 [expr {$y1 + $::oy}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc flipx {x} { expr {2 * $::xc - $x} }
proc flipy {y} { expr {2 * $::yc - $y} }
proc mx {layer x0 y0 x1 y1} { rect $layer $x0 $y0 $x1 $y1; rect $layer [flipx $x1] $y0 [flipx $x0] $y1 }
proc my {layer x0 y0 x1 y1} { rect $layer $x0 $y0 $x1 $y1; rect $layer $x0 [flipy $y1] $x1 [flipy $y0] }
proc mxy {layer x0 y0 x1 y1} { mx $layer $x0 $y0 $x1 $y1; mx $layer $x0 [flipy $y1] $x1 [flipy $y0] }
proc label_at {name layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}
proc pin {name layer x0 y0 x1 y1} {
    set y0 [expr {$y0 + $::oy}]
    set y1 [expr {$y1 + $::oy}]
    lappend ::pins [list $name $layer $x0 $y0 $x1 $y1]
    label_at $name $layer $x0 $y0 $x1 $y1
}

if {$loads < 1 || $loads > 16} {
    error "loads must be 1 to 16: the cell pairs hold two MIM rows each"
}

# CELL PAIR
# Cell 0 is drawn below the pair's centre line and mirrored into cell 1. On each side the
# access and pull-down legs meet in one bar of diffusion, which the tie gate (CTRL) crosses,
# so the ties need no contacts of their own. The N-taps are butted to the ends of the pull-up
# legs at the pair boundary and are shared with the next pair, as the VSS and bitline
# contacts are.
load column_pair -force
edit
set t [expr {$yc + 0.165}]

# wells and diffusion
mxy nwell -0.02 -0.38 0.835 1.445
mxy nsd 0.235 -0.2 0.655 0.2
mxy pdiff 0.235 0.2 0.655 1.265
mxy ndiff 1.25 -0.125 1.67 1.785
mxy ndiff 1.94 -0.125 2.36 1.785
mxy ndiff 0.68 1.785 2.36 $yc
mx psd -0.2 [expr {$yc - 0.205}] 0.2 [expr {$yc + 0.205}]

# word line, inverter gates, tie gate
mxy poly 1.81 0.14 $xc 0.54
mxy poly 2.50 0.14 $xc 0.55
mxy poly 0.105 0.5 0.84 1.0
mxy poly 0.84 0.5 1.11 1.0
mxy poly 1.11 0.85 1.80 1.0
mx poly 0.55 [expr {$yc - 0.075}] $xc [expr {$yc + 0.075}]
mx poly 2.50 [expr {$yc - 0.165}] $xc [expr {$yc + 0.165}]

# local interconnect
mxy li 0.36 -0.505 0.53 0.505
mxy li 0.36 -0.085 0.835 0.085
mxy li 1.295 -0.085 1.625 0.085
mxy li 1.985 -0.085 2.315 0.085
my li 2.55 0.22 2.72 0.55
my li 0.89 0.505 1.06 0.85
my li 0.36 0.975 0.53 1.995
my li 0.36 1.825 1.03 1.995
my li 4.21 0.505 4.38 1.22
my li 4.74 0.68 4.91 1.995
my li 4.24 1.825 4.91 1.995
rect li 2.55 1.435 2.72 $t
mx li -0.085 1.755 0.085 $t

# contacts
mxy nsc 0.36 -0.085 0.53 0.085
mxy pdc 0.36 0.255 0.53 0.425
mxy pdc 0.36 1.055 0.53 1.225
mxy ndc 1.375 -0.085 1.545 0.085
mxy ndc 2.065 -0.085 2.235 0.085
mxy ndc 0.78 1.825 0.95 1.995
my pc 2.55 0.30 2.72 0.47
mxy pc 0.89 0.585 1.06 0.755
rect pc 2.55 [expr {$yc - 0.085}] 2.72 [expr {$yc + 0.085}]
mx psc -0.085 [expr {$yc - 0.085}] 0.085 [expr {$yc + 0.085}]

# metal1
# Q and QB cross the column on a metal1 track each: the access legs in the middle leave no
# room for the gate poly to cross.
mxy m1 0.59 -0.13 0.91 0.13
mxy m1 1.30 -0.13 1.62 0.13
mxy m1 1.99 -0.13 2.31 0.13
my m1 0 0.27 $pitch 0.50
my m1 0.83 0.65 4.97 0.88
my m1 0.30 1.02 4.44 1.25
rect m1 0 1.39 $pitch 1.65
mx m1 -0.16 1.79 0.16 2.05
mxy mcon 0.665 -0.085 0.835 0.085
mxy mcon 1.375 -0.085 1.545 0.085
mxy mcon 2.065 -0.085 2.235 0.085
my mcon 2.55 0.30 2.72 0.47
my mcon 0.89 0.68 1.06 0.85
my mcon 0.36 1.05 0.53 1.22
my mcon 4.74 0.68 4.91 0.85
my mcon 4.21 1.05 4.38 1.22
rect mcon 2.55 1.435 2.72 1.605
mx mcon -0.085 1.835 0.085 2.005

# metal2 and vias
mx m2 0.6 -0.16 0.9 [expr {$H + 0.16}]
mx m2 2.0 -0.16 2.3 [expr {$H + 0.16}]
mxy m2 1.31 -0.185 1.61 0.185
mx m2 -0.15 1.735 0.15 2.105
mxy via1 0.62 -0.13 0.88 0.13
mxy via1 1.33 -0.13 1.59 0.13
mxy via1 2.02 -0.13 2.28 0.13
mx via1 -0.13 1.79 0.13 2.05
mxy via2 1.32 -0.14 1.60 0.14
mx via2 -0.14 1.78 0.14 2.06

# COLUMN
load column_drawn -force
edit
for {set p 0} {$p < 8} {incr p} {
    set y [expr {$p * $H}]
    box 0um [format %.3fum $y] 0um [format %.3fum $y]
    getcell column_pair child 0 0
    pin WL[expr {2 * $p}] metal1 0 [expr {$y + 0.27}] $pitch [expr {$y + 0.50}]
    pin WL[expr {2 * $p + 1}] metal1 0 [expr {$y + $H - 0.50}] $pitch [expr {$y + $H - 0.27}]
    rect via1 2.505 [expr {$y + 1.39}] 2.765 [expr {$y + 1.65}]
}
rect m2 2.485 1.36 2.785 [expr {3 * $H + 1.68}]
rect m2 2.485 [expr {4 * $H + 1.36}] 2.785 [expr {7 * $H + 1.68}]
pin CTRL0 metal1 0 1.39 $pitch 1.65
pin CTRL1 metal1 0 [expr {4 * $H + 1.39}] $pitch [expr {4 * $H + 1.65}]

# BITLINE LOADS
# The bottom plate of the loads is VSS for the whole array, reached through the via2 at every
# pair boundary and tie. Capm must clear those vias, so two MIM rows fit in a pair.
rect m3 -0.165 -0.36 [expr {$pitch + 0.165}] [expr {$top + 0.36}]
set placed 0
for {set p 7} {$p >= 0 && $placed < $loads} {incr p -1} {
    foreach y0 [list [expr {$H - 1.5}] 0.5] {
        if {$placed == $loads} break
        set y [expr {$p * $H + $y0}]
        mx mimcap 0.8 $y 1.8 [expr {$y + 1}]
        mx mimcc 1.14 [expr {$y + 0.34}] 1.46 [expr {$y + 0.66}]
        incr placed
    }
}
mx m4 1.1 -8.9 1.5 [expr {$top - 0.3}]

# bitlines from metal4 to metal2, 1.34 um clear of every capm
mx m3 1.08 -1.3 2.32 -0.92
mx via3 1.14 -1.27 1.46 -0.95
mx via2 2.01 -1.25 2.29 -0.97
rect via2 2.495 -0.32 2.775 -0.04

# ARRAY SUPPLIES
mx m2 0.6 -0.78 0.9 0
mx via1 0.62 -0.75 0.88 -0.49
rect m1 0 -0.78 $pitch -0.46
pin VDD metal1 0 -0.78 $pitch -0.46

# PRECHARGE AND EQUALISER
rect nwell 0 -6.4 $pitch -1.65
mx pdiff 1.25 -2.74 2.09 -2.25
rect pdiff 1.25 -2.25 [flipx 1.25] -1.83
rect poly 1.12 -2.475 [flipx 1.12] -2.325
rect poly 2.56 -2.325 2.71 -1.70
rect poly 2.50 -2.815 2.77 -2.475
rect pc 2.55 -2.735 2.72 -2.565
rect li 2.55 -2.815 2.72 -2.485
rect mcon 2.55 -2.735 2.72 -2.565
foreach x {1.58 1.98} {
    mx pdc $x -2.125 [expr {$x + 0.17}] -1.955
}
foreach x {1.40 1.77} {
    mx pdc $x -2.7 [expr {$x + 0.17}] -2.53
}
mx li 1.5 -2.125 2.23 -1.955
mx mcon 1.98 -2.125 2.15 -1.955
mx m1 1.92 -2.17 2.31 -1.91
mx via1 2.02 -2.17 2.28 -1.91
mx li 1.32 -2.7 2.02 -2.53
mx li 1.195 -3.305 1.59 -2.53
rect m1 0 -2.78 $pitch -2.52
pin PREB metal1 0 -2.78 $pitch -2.52

# VDDP RAIL AND WELL TAPS
rect m1 0 -3.35 $pitch -3.09
pin VDDP metal1 0 -3.35 $pitch -3.09
mx nsd 0.3 -3.42 0.72 -3.0
mx nsc 0.425 -3.305 0.595 -3.135
mx li 0.425 -3.385 0.595 -3.055
foreach x {0.425 1.195 1.885 2.55} {
    mx mcon $x -3.305 [expr {$x + 0.17}] -3.135
}

# SENSE AMPLIFIER: RESET DEVICES
foreach x {1.07 1.76} {
    mx pdiff $x -4.07 [expr {$x + 0.42}] -3.39
    mx pdc [expr {$x + 0.125}] -3.6 [expr {$x + 0.295}] -3.43
    mx pdc [expr {$x + 0.125}] -4.03 [expr {$x + 0.295}] -3.86
}
rect poly 0.94 -3.805 [flipx 0.94] -3.655
mx poly 0.615 -3.895 0.94 -3.565
mx pc 0.665 -3.815 0.835 -3.645
mx li 0.665 -3.895 0.835 -3.565
mx mcon 0.665 -3.815 0.835 -3.645
mx li 1.115 -3.6 1.445 -3.43
mx li 1.805 -3.6 2.135 -3.43
mx li 1.195 -3.6 1.59 -3.055
mx li 1.885 -3.6 2.055 -3.055
mx li 1.115 -4.03 1.445 -3.86
rect m1 0 -3.86 $pitch -3.6
pin SAE metal1 0 -3.86 $pitch -3.6
mx li 1.805 -4.03 2.135 -3.86
mx li 1.885 -4.36 2.055 -3.86
mx mcon 1.885 -4.3 2.055 -4.13
mx m1 1.54 -4.36 2.085 -4.07
mx via1 1.57 -4.345 1.83 -4.085

# SENSE AMPLIFIER: CROSS PAIR AND INPUTS
set oy -0.2
rect pdiff 1.09 -6.02 [flipx 1.09] -4.34
mx poly 1.37 -9.23 1.67 -4.01
mx poly 1.995 -11.6 2.495 -6.97
rect ndiff 1.1 -9.1 1.745 -7.1
rect ndiff [flipx 1.745] -9.1 [flipx 1.1] -7.1
rect ndiff 1.745 -11.1 [flipx 1.745] -7.1
for {set k 0} {$k < 5} {incr k} {
    set y [expr {-4.57 - 0.34 * $k}]
    foreach x {1.145 1.77 2.55} {
        mx pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}
rect li 1.69 -5.93 [flipx 1.69] -4.40
rect li 2.55 -4.40 2.72 -2.855
for {set k 0} {$k < 6} {incr k} {
    set y [expr {-7.33 - 0.34 * $k}]
    foreach x {1.145 1.77} {
        mx ndc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}
for {set k 0} {$k < 11} {incr k} {
    set y [expr {-7.33 - 0.34 * $k}]
    rect ndc 2.55 $y 2.72 [expr {$y + 0.17}]
}
mx li 1.145 -9.11 1.365 -3.58
mx li 1.77 -9.11 1.94 -7.08
rect li 2.55 -12.01 2.72 -7.08

# cross coupling
rect poly 1.37 -6.54 1.78 -6.21
rect pc 1.56 -6.46 1.73 -6.29
rect li 1.56 -6.54 1.73 -6.21
rect mcon 1.56 -6.46 1.73 -6.29
rect poly [flipx 1.78] -6.91 [flipx 1.37] -6.58
rect pc [flipx 1.73] -6.83 [flipx 1.56] -6.66
rect li [flipx 1.73] -6.91 [flipx 1.56] -6.58
rect mcon [flipx 1.73] -6.83 [flipx 1.56] -6.66
rect mcon [flipx 1.315] -6.46 [flipx 1.145] -6.29
rect mcon 1.145 -6.83 1.315 -6.66
rect m1 1.50 -6.49 [flipx 1.085] -6.26
rect m1 1.085 -6.86 [flipx 1.50] -6.63

# internal nodes to metal2
mx mcon 1.77 -7.99 1.94 -7.82
mx m1 1.54 -8.05 2.0 -7.76
mx via1 1.57 -8.04 1.83 -7.78
mx m2 1.55 -8.07 1.85 -3.85
mx mcon 1.145 -8.67 1.315 -8.50
mx m1 1.085 -8.73 1.86 -8.44
mx via1 1.57 -8.72 1.83 -8.46

# bitlines to the input gates
mx pc 2.16 -11.52 2.33 -11.35
mx li 2.16 -11.6 2.33 -11.27
mx mcon 2.16 -11.52 2.33 -11.35
mx m1 1.99 -11.58 2.36 -11.29
mx via1 2.02 -11.565 2.28 -11.305

# tail
rect ndiff 1.635 -12.48 [flipx 1.635] -11.8
foreach x {1.72 2.55 3.38} {
    rect ndc $x -12.01 [expr {$x + 0.17}] -11.84
}
foreach x {1.72 2.14 2.55 2.97 3.38} {
    rect ndc $x -12.44 [expr {$x + 0.17}] -12.27
}
rect li 1.64 -12.01 3.63 -11.84
rect li 1.64 -12.44 3.63 -12.27
rect poly 1.15 -12.215 3.765 -12.065
rect poly 1.15 -12.305 1.42 -11.975
rect pc 1.2 -12.225 1.37 -12.055
rect li 1.2 -12.305 1.37 -11.975
rect mcon 1.2 -12.225 1.37 -12.055
rect m1 0.29 -12.285 1.43 -11.995
rect via1 0.32 -12.27 0.58 -12.01
rect m2 0.3 -12.3 0.6 -3.37
rect via1 0.32 -3.66 0.58 -3.4

# VSS RAIL AND SUBSTRATE TAPS
rect m1 0 -12.95 $pitch -12.69
pin VSS metal1 0 -12.95 $pitch -12.69
foreach x {1.72 3.38} {
    rect li $x -12.905 [expr {$x + 0.17}] -12.27
    rect mcon $x -12.905 [expr {$x + 0.17}] -12.735
}
mx psd 0.14 -13.03 0.56 -12.61
mx psc 0.265 -12.905 0.435 -12.735
mx li 0.265 -12.985 0.435 -12.655
mx mcon 0.265 -12.905 0.435 -12.735
rect via1 2.505 -12.95 2.765 -12.69

# PLATE DRIVER AND DATA INVERTER
mx ndiff 0.6 -13.75 1.55 -13.33
rect pdiff 0.6 -15.27 1.55 -14.85
rect pdiff [flipx 1.55] -15.69 [flipx 0.6] -14.85
rect nwell 0 -16.46 $pitch -14.67
rect poly 1.0 -15.40 1.15 -13.20
rect poly 0.40 -14.605 1.0 -14.455
rect poly 0.13 -14.695 0.40 -14.365
rect pc 0.18 -14.615 0.35 -14.445
rect li 0.18 -14.695 0.35 -14.365
rect mcon 0.18 -14.615 0.35 -14.445
rect m1 0 -14.675 $pitch -14.385
pin MRS metal1 0 -14.675 $pitch -14.385
rect poly [flipx 1.15] -15.82 [flipx 1.0] -13.20
rect poly [flipx 1.0] -14.105 4.87 -13.955
rect poly 4.87 -14.19 5.14 -13.86
rect pc 4.92 -14.11 5.09 -13.94
rect li 4.92 -14.19 5.09 -13.86
rect mcon 4.92 -14.11 5.09 -13.94
rect m1 4.66 -14.17 5.15 -13.88
rect via1 4.69 -14.155 4.95 -13.895
mx ndc 0.7 -13.625 0.87 -13.455
mx ndc 1.265 -13.625 1.435 -13.455
rect pdc 0.7 -15.145 0.87 -14.975
rect pdc 1.265 -15.145 1.435 -14.975
foreach y {-15.06 -15.56} {
    foreach x {3.835 4.40} {
        rect pdc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}
mx li 0.7 -13.705 0.87 -12.86
mx mcon 0.7 -12.905 0.87 -12.735
rect li 1.265 -15.225 1.435 -13.375
rect li 3.835 -15.64 4.005 -13.375
rect li 0.7 -16.155 0.87 -14.895
rect li 4.40 -16.155 4.57 -14.81
rect mcon 1.265 -14.17 1.435 -14.0
rect m1 0.89 -14.23 1.495 -13.94
rect via1 0.92 -14.215 1.18 -13.955
rect m2 0.9 -14.38 1.2 -13.92
rect mcon 3.835 -14.11 4.005 -13.94
rect m1 2.45 -14.17 4.06 -13.88
rect via1 2.505 -14.155 2.765 -13.895
rect m2 2.485 -16.685 2.785 -13.865
rect via1 2.505 -16.655 2.765 -16.395

# VDDP RAIL
rect m1 0 -16.2 $pitch -15.94
foreach x {0.7 4.40} {
    rect mcon $x -16.155 [expr {$x + 0.17}] -15.985
}
rect nsd 0.2 -16.28 0.62 -15.86
rect nsc 0.325 -16.155 0.495 -15.985
rect li 0.325 -16.235 0.495 -15.905
rect mcon 0.325 -16.155 0.495 -15.985
rect via1 4.09 -16.2 4.35 -15.94
rect m2 4.07 -16.23 4.37 -2.86
rect via1 4.09 -3.15 4.35 -2.89

# WRITE DRIVER
mx ndiff 0.85 -18.3 1.94 -16.8
mx poly 1.14 -18.43 1.29 -16.36
mx poly 1.0 -16.69 1.29 -16.36
mx pc 1.05 -16.61 1.22 -16.44
mx li 1.05 -16.69 1.22 -16.36
mx mcon 1.05 -16.61 1.22 -16.44
rect m1 0.99 -16.67 2.8 -16.38
rect m1 [flipx 1.28] -16.67 4.98 -16.38
rect via1 4.69 -16.655 4.95 -16.395
mx poly 1.50 -18.43 1.65 -16.67
rect poly 1.50 -18.58 [flipx 1.50] -18.43
rect poly 2.5 -18.74 2.77 -18.43
rect pc 2.55 -18.66 2.72 -18.49
rect li 2.55 -18.74 2.72 -18.41
rect mcon 2.55 -18.66 2.72 -18.49
rect m1 0 -18.72 $pitch -18.43
pin WEN metal1 0 -18.72 $pitch -18.43
for {set k 0} {$k < 4} {incr k} {
    set y [expr {-17.03 - 0.34 * $k}]
    mx ndc 0.90 $y 1.07 [expr {$y + 0.17}]
    mx ndc 1.71 $y 1.88 [expr {$y + 0.17}]
}
mx li 1.63 -18.05 1.96 -16.86
mx mcon 1.71 -18.15 1.88 -17.98
mx m1 1.65 -18.21 2.31 -17.92
mx via1 2.02 -18.195 2.28 -17.935
mx li 0.82 -18.05 1.15 -16.86
mx li 0.90 -19.155 1.07 -17.88
mx mcon 0.90 -19.155 1.07 -18.985
rect m1 0 -19.2 $pitch -18.94
mx psd 0.14 -19.28 0.56 -18.86
mx psc 0.265 -19.155 0.435 -18.985
mx li 0.265 -19.235 0.435 -18.905
mx mcon 0.265 -19.155 0.435 -18.985

# VERTICAL WIRES
mx m2 2.0 -18.225 2.3 0.2
mx m2 1.55 -19.3 1.85 -8.43
rect m2 [flipx 0.6] -19.3 [flipx 0.3] -13.865
set oy 0
rect m2 2.485 -13.18 2.785 0.005

# margin-read capacitor on BL, dummy on BLB
mx mimcap 0.8 -9.2 1.8 -8.2
mx m3 0.66 -9.8 1.94 -8.06
mx mimcc 1.14 -8.86 1.46 -8.54
rect via2 [flipx 1.19] -9.7 [flipx 0.91] -9.42
# plate down on metal3, 0.6 um clear of SOB and 1.34 um from the next column's dummy capm: on
# metal2 beside SOB its step coupled 0.54 fF into the latch and cut the margin-read offset from
# 64 to 44 mV. Its old metal2 track is a VSS shield, so SOB keeps the static load that SO has
# from the VDDP wire.
rect m3 0.56 -14.62 0.96 -9.5
rect m3 0.56 -14.62 1.3 -14.1
rect via2 0.91 -14.5 1.19 -14.22
rect m2 0.9 -13.95 1.2 -8.9
rect via1 0.92 -13.15 1.18 -12.89

# PORTS AT THE BOTTOM EDGE
set oy -0.2
rect m2 0.3 -19.23 0.6 -12.66
rect via1 0.32 -12.95 0.58 -12.69
rect via1 0.32 -19.2 0.58 -18.94
pin SOB metal2 1.55 -19.3 1.85 -19.0
pin SO metal2 [flipx 1.85] -19.3 [flipx 1.55] -19.0
pin D metal2 [flipx 0.6] -19.3 [flipx 0.3] -19.0
set oy 0

# Implants are made from the flattened column, so that the butted taps shared by two pairs
# get one junction and not an nsdm of one pair over the pdiff of the next.
flatten column
load column
gds write column.gds

# TWO ABUTTED COLUMNS
load column_abutted_drawn -force
edit
foreach x [list 0 $pitch] {
    box [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell column child 0 0
}
foreach entry $pins {
    lassign $entry name layer x0 y0 x1 y1
    if {$name in {D SO SOB}} {
        label_at ${name}0 $layer $x0 $y0 $x1 $y1
        label_at ${name}1 $layer [expr {$x0 + $pitch}] $y0 [expr {$x1 + $pitch}] $y1
    } else {
        label_at $name $layer $x0 $y0 $x1 $y1
    }
}
flatten column_abutted
load column_abutted
gds write column_abutted.gds
quit -noprompt
