source layout/common.tcl

proc box_of {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
proc m1 {args} {box_of metal1 {*}$args}
proc m2 {args} {box_of metal2 {*}$args}
proc m3 {args} {box_of metal3 {*}$args}
proc m4 {args} {box_of metal4 {*}$args}
proc poly {args} {box_of poly {*}$args}

# vias with their metal pads; h or v is the direction of the longer pad
proc v1 {x y {dir v}} {
    if {$dir eq "v"} {
        m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
        m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    via via1 $x $y
}
# a pad of the minimum area on a via that no wire of its layer meets
proc pad {layer x y dir} {
    if {$dir eq "v"} {
        box_of $layer [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    } else {
        box_of $layer [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
    }
}
proc v2 {x y {dir v} {lone {}}} {
    if {$dir eq "v"} {
        m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        m2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    foreach layer $lone {pad $layer $x $y $dir}
    via via2 $x $y
}
proc v3 {x y {dir v} {lone {}}} {
    if {$dir eq "v"} {
        m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        m4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    } else {
        m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
        m4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    }
    foreach layer $lone {pad $layer $x $y $dir}
    via via3 $x $y
}

# a gate contact at px py, joined by poly to the gate at gx from y0
proc flag {gx y0 px py {stretch out}} {
    poly [expr {$gx - 0.065}] $y0 [expr {$gx + 0.065}] $py
    poly [expr {min($gx - 0.065, $px - 0.15)}] [expr {$py - 0.15}] [expr {max($gx + 0.065, $px + 0.15)}] [expr {$py + 0.15}]
    rect pc [expr {$px - 0.08}] [expr {$py - 0.08}] [expr {$px + 0.08}] [expr {$py + 0.08}]
    if {$stretch eq "up"} {
        m1 [expr {$px - 0.145}] [expr {$py - 0.105}] [expr {$px + 0.145}] [expr {$py + 0.21}]
    } elseif {$stretch eq "down"} {
        m1 [expr {$px - 0.145}] [expr {$py - 0.21}] [expr {$px + 0.145}] [expr {$py + 0.105}]
    } elseif {$stretch eq "right"} {
        m1 [expr {$px - 0.145}] [expr {$py - 0.105}] [expr {$px + 0.305}] [expr {$py + 0.105}]
    } elseif {$stretch eq "left"} {
        m1 [expr {$px - 0.305}] [expr {$py - 0.105}] [expr {$px + 0.145}] [expr {$py + 0.105}]
    } elseif {$px > $gx + 0.01} {
        m1 [expr {$px - 0.145}] [expr {$py - 0.105}] [expr {$px + 0.305}] [expr {$py + 0.105}]
    } elseif {$px < $gx - 0.01} {
        m1 [expr {$px - 0.305}] [expr {$py - 0.105}] [expr {$px + 0.145}] [expr {$py + 0.105}]
    } else {
        m1 [expr {$px - 0.225}] [expr {$py - 0.105}] [expr {$px + 0.225}] [expr {$py + 0.105}]
    }
}

# a contact's first metal, from its strip to y
proc drop {x y1 y2} {m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}

# supply rail with a tap under it, across the cell
proc rail {y kind} {
    m1 0 [expr {$y - 0.15}] 6.0 [expr {$y + 0.15}]
    if {$kind eq "VSS"} {set diffusion psd; set contact psc} else {set diffusion nsd; set contact nsc}
    rect $diffusion 0.35 [expr {$y - 0.15}] 5.65 [expr {$y + 0.15}]
    rect $contact 0.42 [expr {$y - 0.08}] 5.58 [expr {$y + 0.08}]
}

# a y offset within the current row
proc y {offset} {
    global yb
    return [expr {$yb + $offset}]
}

start_cell esswin_comparator

# logic rows of 3.7 um: bottom devices end at 1.3, top devices start at 2.3, gate
# contacts on the tracks 1.52 and 2.08 between them; odd rows have their pmos below
rail 0.3 VSS
rail 4.0 VDD
rail 7.7 VSS
rail 11.4 VDD
rail 15.1 VSS
rect nwell 0 2.29 6.0 5.61
rect nwell 0 9.69 6.0 13.01

# row 1: q driver, q inverter, statebar latch
set yb 0.3
fet xqoutn n 0.8 0.13 1 0.60 [y 0.9] botc 0
fet xqoutp1 p 0.8 0.13 1 0.60 [y 2.7] botc 0
fet xqoutp2 p 0.8 0.13 1 1.11 [y 2.7] botc 0
flag 0.60 [y 1.3] 0.80 [y 1.52]
poly 0.535 [y 1.52] 0.665 [y 2.3]
poly 1.045 [y 1.52] 1.175 [y 2.3]
poly 0.65 [y 1.37] 1.175 [y 1.67]
drop 0.345 [y 0.57] [y 3.03]
v1 0.345 [y 2.7]
v1 1.365 [y 2.7]
m2 0.245 [y 2.6] 1.465 [y 2.8]
m2 0.245 0 0.445 [y 2.8]
drop 0.855 [y 0] [y 0.57]
drop 0.855 [y 3.03] [y 3.7]
drop 1.365 [y 2.37] [y 3.03]

fet xqinvn n 0.3 0.13 1 2.13 [y 1.15] botc 0
fet xqinvp p 0.6 0.13 1 2.13 [y 2.6] botc 0
flag 2.13 [y 1.3] 2.33 [y 1.52]
poly 2.065 [y 1.52] 2.195 [y 2.3]
drop 1.875 [y 1.07] [y 2.83]
m1 0.655 [y 1.415] 2.005 [y 1.625]
drop 2.385 [y 0] [y 1.23]
drop 2.385 [y 2.37] [y 3.7]

fet xsbna n 0.6 0.13 1 3.15 [y 1.0] botc 0
fet xsbnb n 0.6 0.13 1 3.66 [y 1.0] botc 0
fet xsbnc n 0.8 0.13 1 4.68 [y 0.9] botc 0
fet xsbpa p 0.8 0.13 1 3.15 [y 2.7] botc 0
fet xsbpb p 0.8 0.13 1 3.66 [y 2.7] botc 0
flag 3.15 [y 2.3] 2.95 [y 2.08]
poly 3.085 [y 1.3] 3.215 [y 2.08]
flag 3.66 [y 1.3] 3.86 [y 1.52]
poly 3.595 [y 1.52] 3.725 [y 2.3]
flag 4.68 [y 1.3] 4.68 [y 1.52]
m1 2.185 [y 1.415] 4.005 [y 1.625]
drop 2.895 [y 0.77] [y 1.23]
drop 3.915 [y 0.77] [y 1.23]
drop 4.425 [y 0.57] [y 1.23]
v1 2.895 [y 0.95]
v1 3.915 [y 0.95]
v1 4.425 [y 0.95]
m2 2.45 [y 0.85] 4.525 [y 1.05]
v1 3.915 [y 2.7]
m2 3.815 [y 0.85] 4.015 [y 2.8]
drop 3.405 [y 0] [y 1.23]
drop 4.935 [y 0] [y 0.57]
drop 2.895 [y 3.03] [y 3.7]

# row 2, pmos below: state latch, hold1 steering, test-mode inverter
set yb 4.0
fet xstpa p 0.8 0.13 1 3.15 [y 0.9] topc 0 botc 0
fet xstpb p 0.8 0.13 1 3.66 [y 0.9] topc 0 botc 0
fet xstna n 0.6 0.13 1 3.15 [y 2.6] botc 0
fet xstnb n 0.6 0.13 1 3.66 [y 2.6] botc 0
fet xstnc n 0.8 0.13 1 4.68 [y 2.7] botc 0
flag 3.15 [y 1.3] 2.95 [y 1.52] right
poly 3.085 [y 1.52] 3.215 [y 2.3]
flag 3.66 [y 2.3] 3.86 [y 2.08]
poly 3.595 [y 1.3] 3.725 [y 2.08]
flag 4.68 [y 2.3] 4.68 [y 2.08]
drop 2.895 [y 2.37] [y 2.83]
drop 3.915 [y 2.37] [y 2.83]
drop 4.425 [y 2.37] [y 3.03]
v1 2.895 [y 2.65]
v1 3.915 [y 2.65]
v1 4.425 [y 2.65]
m2 2.795 [y 2.55] 4.525 [y 2.75]
v1 3.915 [y 0.9]
m2 3.815 [y 0.8] 4.015 [y 2.75]
drop 3.405 [y 2.37] [y 3.7]
drop 4.935 [y 3.03] [y 3.7]
drop 2.895 [y 0] [y 0.57]

fet xnor1pa p 0.3 0.13 1 0.60 [y 1.15] topc 0 botc 0
fet xnor1pb p 0.3 0.13 1 1.11 [y 1.15] topc 0 botc 0
fet xnor1na n 0.3 0.13 1 0.60 [y 2.45] botc 0
fet xnor1nb n 0.3 0.13 1 1.11 [y 2.45] botc 0
flag 0.60 [y 1.3] 0.40 [y 1.52]
poly 0.535 [y 1.52] 0.665 [y 2.3]
flag 1.11 [y 2.3] 1.31 [y 2.08]
poly 1.045 [y 1.3] 1.175 [y 2.08]
v1 0.855 [y 2.45]
drop 0.855 [y 2.37] [y 2.73]
drop 0.855 [y 0.87] [y 1.23]
drop 1.365 [y 0.855] [y 1.23]
v1 1.365 [y 1.0]
m2 0.755 [y 0.9] 0.955 [y 2.55]
m2 0.755 [y 0.9] 1.465 [y 1.1]
drop 0.345 [y 2.37] [y 3.7]
drop 1.365 [y 2.37] [y 3.7]

fet xtminvp p 0.3 0.13 1 2.13 [y 1.15] topc 0 botc 0
fet xtminvn n 0.3 0.13 1 2.13 [y 2.45] botc 0
flag 2.13 [y 1.3] 2.33 [y 1.52] up
poly 2.065 [y 1.52] 2.195 [y 2.3]
drop 1.875 [y 1.07] [y 1.625]
v1 1.875 [y 1.52]
v1 1.875 [y 2.52]
drop 1.875 [y 2.37] [y 2.73]
m2 1.775 [y 1.52] 1.975 [y 2.6]
m1 0.255 [y 1.415] 1.875 [y 1.625]
drop 2.385 [y 0] [y 1.23]
drop 2.385 [y 2.37] [y 3.7]
m1 1.165 [y 1.975] 4.005 [y 2.185]

# row 3: hold0 steering, preset inverter, pset gate
set yb 7.7
fet xnor0na n 0.3 0.13 1 0.60 [y 1.15] botc 0
fet xnor0nb n 0.3 0.13 1 1.11 [y 1.15] botc 0
fet xnor0pa p 0.3 0.13 1 0.60 [y 2.45] botc 0
fet xnor0pb p 0.3 0.13 1 1.11 [y 2.45] botc 0
flag 0.60 [y 1.3] 0.40 [y 1.52]
poly 0.535 [y 1.52] 0.665 [y 2.3]
flag 1.11 [y 2.3] 1.31 [y 2.08] left
poly 1.045 [y 1.3] 1.175 [y 2.08]
drop 0.855 [y 0.855] [y 1.23]
v1 0.855 [y 1.0]
drop 0.855 [y 2.37] [y 2.73]
drop 1.365 [y 2.37] [y 2.745]
v1 1.365 [y 2.6]
m2 0.755 [y 0.9] 0.955 [y 2.7]
m2 0.755 [y 2.5] 1.465 [y 2.7]
drop 0.345 [y 0] [y 1.23]
drop 1.365 [y 0] [y 1.23]

fet xprbn n 0.3 0.13 1 2.13 [y 1.15] botc 0
fet xprbp p 0.3 0.13 1 2.13 [y 2.45] botc 0
flag 2.13 [y 1.3] 2.33 [y 1.52]
poly 2.065 [y 1.52] 2.195 [y 2.3]
drop 1.875 [y 1.07] [y 2.53]
drop 2.385 [y 0] [y 1.23]
drop 2.385 [y 2.37] [y 3.7]

fet xpsetna n 0.3 0.13 1 3.15 [y 1.15] botc 0
fet xpsetnb n 0.3 0.13 1 3.66 [y 1.15] botc 0
fet xpsetpa p 0.3 0.13 1 3.15 [y 2.45] botc 0
fet xpsetpb p 0.3 0.13 1 3.66 [y 2.45] botc 0
flag 3.15 [y 2.3] 2.95 [y 2.08]
poly 3.085 [y 1.3] 3.215 [y 2.08]
flag 3.66 [y 1.3] 3.86 [y 1.52]
poly 3.595 [y 1.52] 3.725 [y 2.3]
m1 1.745 [y 1.975] 3.095 [y 2.185]
drop 3.405 [y 0.855] [y 1.23]
v1 3.405 [y 1.0]
drop 3.405 [y 2.37] [y 2.73]
drop 3.915 [y 2.37] [y 2.745]
v1 3.915 [y 2.6]
m2 3.305 [y 0.9] 3.505 [y 2.7]
m2 3.305 [y 2.5] 4.015 [y 2.7]
drop 2.895 [y 0] [y 1.23]
drop 3.915 [y 0] [y 1.23]
drop 2.895 [y 2.37] [y 3.7]

# row 4, pmos below: pclr gate, set and rst inverters, precharge and pval inverters
set yb 11.4
fet xpclrpa p 0.3 0.13 1 0.60 [y 1.15] topc 0 botc 0
fet xpclrpb p 0.3 0.13 1 1.11 [y 1.15] topc 0 botc 0
fet xpclrna n 0.3 0.13 1 0.60 [y 2.45] botc 0
fet xpclrnb n 0.3 0.13 1 1.11 [y 2.45] botc 0
flag 0.60 [y 1.3] 0.40 [y 1.52]
poly 0.535 [y 1.52] 0.665 [y 2.3]
flag 1.11 [y 2.3] 1.31 [y 2.08] down
poly 1.045 [y 1.3] 1.175 [y 2.08]
drop 1.365 [y 0.855] [y 1.23]
v1 1.365 [y 1.0]
v1 0.855 [y 2.45]
drop 0.855 [y 2.37] [y 2.73]
drop 0.855 [y 0.87] [y 1.23]
m2 0.755 [y 0.9] 0.955 [y 2.55]
m2 0.755 [y 0.9] 1.465 [y 1.1]
drop 0.345 [y 0] [y 1.23]
drop 0.345 [y 2.37] [y 3.7]
drop 1.365 [y 2.37] [y 3.7]

fet xsetp p 0.6 0.13 1 2.13 [y 1.0] topc 0 botc 0
fet xsetn n 0.3 0.13 1 2.13 [y 2.45] botc 0
flag 2.13 [y 1.3] 2.33 [y 1.52] up
poly 2.065 [y 1.52] 2.195 [y 2.3]
drop 1.875 [y 0.77] [y 2.53]
drop 2.385 [y 0] [y 1.23]
drop 2.385 [y 2.37] [y 3.7]

fet xrstp p 0.6 0.13 1 3.15 [y 1.0] topc 0 botc 0
fet xrstn n 0.3 0.13 1 3.15 [y 2.45] botc 0
flag 3.15 [y 1.3] 3.35 [y 1.52] up
poly 3.085 [y 1.52] 3.215 [y 2.3]
drop 2.895 [y 0.77] [y 2.53]
drop 3.405 [y 0] [y 1.23]
drop 3.405 [y 2.37] [y 3.7]

fet xpchinvp p 0.6 0.13 1 4.17 [y 1.0] topc 0 botc 0
fet xpchinvn n 0.3 0.13 1 4.17 [y 2.45] botc 0
flag 4.17 [y 1.3] 4.37 [y 1.52] up
poly 4.105 [y 1.52] 4.235 [y 2.3]
drop 3.915 [y 0.77] [y 2.53]
drop 4.425 [y 0] [y 1.23]
drop 4.425 [y 2.37] [y 3.7]

fet xpvbp p 0.3 0.13 1 5.19 [y 1.15] topc 0 botc 0
fet xpvbn n 0.3 0.13 1 5.19 [y 2.45] botc 0
flag 5.19 [y 1.3] 5.39 [y 1.52] up
poly 5.125 [y 1.52] 5.255 [y 2.3]
drop 4.935 [y 1.07] [y 2.53]
drop 5.445 [y 0] [y 1.23]
drop 5.445 [y 2.37] [y 3.7]

# ports across the logic
m3 0 4.4 6.0 4.6
m3 0 4.85 6.0 5.05
m3 0 8.1 6.0 8.3
m3 0 13.9 6.0 14.1
pin REFS metal3 0 4.4 0.3 4.6
pin TM metal3 0 4.85 0.3 5.05
pin PRESET metal3 0 8.1 0.3 8.3
pin PVAL metal3 0 13.9 0.3 14.1
pin Q metal2 0.245 0 0.445 0.3

# statebar, row 1 to 2
v2 2.6 1.25 h metal3
v3 2.6 1.25
v1 2.6 6.08 h
v2 2.6 6.08 h metal2
v3 2.6 6.08 h metal3
m4 2.5 1.1 2.7 6.23

# state, row 2 to rows 1 and 3
v1 3.1 1.82 h
v2 3.1 1.82 h metal2
v3 3.1 1.82 h metal3
v2 3.1 6.65 h
v3 3.1 6.65 h metal3
m4 3.0 1.67 3.2 9.93
v3 3.1 9.3 h
m3 1.21 9.2 3.245 9.4
v2 1.31 9.3 h
m2 1.21 9.2 1.41 9.925
v1 1.31 9.78 h

# tmb, row 2 to row 3
v2 1.875 5.85 v
m3 0.40 5.75 1.875 5.95
v3 0.40 5.85
m4 0.30 5.7 0.50 9.37
v3 0.40 9.22 v metal3
v2 0.40 9.22 v metal2
v1 0.40 9.22 h

# refs: the hold gates' pmos sources
v1 0.345 5.0
drop 0.345 4.855 5.23
m2 0.245 4.4 0.445 5.145
v2 0.345 4.5 h
v3 0.95 4.5 h
m4 0.85 4.4 1.05 10.9
v1 0.345 10.3
drop 0.345 10.07 10.445
m2 0.245 10.155 0.445 10.85
v2 0.345 10.75 h
m3 0.345 10.65 0.95 10.85
v3 0.95 10.75 h

# set, row 4 to row 1
v1 1.875 13.45
v2 1.875 13.45 v metal2
m3 1.6 13.305 2.35 13.595
v3 2.1 13.45
m4 2.0 2.23 2.2 13.6
v3 2.1 2.38 h
m3 2.1 2.28 2.95 2.48
v2 2.95 2.38 h metal2
v1 2.95 2.38 h

# rst, row 4 to row 2
v1 2.895 13.45
v2 2.895 13.45 v metal2
m3 2.75 13.305 3.745 13.595
v3 3.6 13.45
m4 3.5 5.37 3.7 13.6
v3 3.6 5.52 h
m3 2.95 5.42 3.6 5.62
v2 2.95 5.52 h metal2
v1 2.95 5.52 h

# pset, row 3 to row 1
m2 3.305 8.6 4.825 8.8
v2 4.68 8.7 h
v3 4.68 8.7 h metal3
m4 4.58 1.67 4.78 8.85
v3 4.68 1.82 h metal3
v2 4.68 1.82 h metal2
v1 4.68 1.82 h

# pclr, row 4 to row 2
v2 0.855 12.35 v
m3 0.855 12.25 4.2 12.45
v3 4.2 12.35
m4 4.1 5.93 4.3 12.5
v3 4.2 6.08 h
m3 4.2 5.98 4.68 6.18
v2 4.68 6.08 h metal2
v1 4.68 6.08 h

# presetb, row 3 to its pset gate and row 4
v1 2.6 9.78 h
v2 2.6 9.78 h metal2
v3 2.6 9.78 h metal3
m4 2.5 9.63 2.7 13.07
v3 2.6 12.92 h
m3 0.40 12.82 2.6 13.02
v2 0.40 12.92 v metal2
v1 0.40 12.92 h

# pvalb, row 4 to the pset gate
v1 4.935 12.55
m2 4.835 9.12 5.035 12.69
m2 3.76 9.12 5.035 9.32
v1 3.86 9.22 h

# ports onto their gates
m2 2.23 4.85 2.43 5.52
v2 2.33 4.95 h
v1 2.33 5.52 h
m2 2.23 8.1 2.43 9.22
v2 2.33 8.2 h
v1 2.33 9.22 h
m2 1.21 13.48 1.41 14.0
v1 1.31 13.48 h
v2 1.31 14.0
m2 5.29 12.92 5.49 14.0
v1 5.39 12.92 h
v2 5.39 14.0

# hold1 and hold0 up to the hysteresis pair
v2 0.855 6.45
m3 0.855 6.35 1.5 6.55
v3 1.5 6.45
m4 1.4 6.3 1.6 14.75
v2 0.855 10.0
m3 0.255 9.9 1.0 10.1
v3 0.40 10.0
m4 0.30 9.85 0.50 23.6

# latch row: the nmos pair below, its pmos and the x resets above, each inverter
# on one poly line; x1 crosses to the right gate on Metal2, x2 to the left on Metal3
fet xlatchn1 n 1.2 0.3 3 1.37 16.2 topc 0 botc 0
fet xlatchn2 n 1.2 0.3 3 4.63 16.2 topc 0 botc 0
poly 0.54 16.87 3.0 17.17
poly 3.35 16.87 5.46 17.17
rect pc 2.77 16.94 2.93 17.10
m1 2.705 16.91 2.995 17.23
rect pc 3.42 16.94 3.58 17.10
m1 3.355 16.91 3.645 17.23
fet xlatchp1 p 0.6 0.2 1 2.05 18.1 topc 0 botc 0
fet xlatchp2 p 0.6 0.2 1 3.95 18.1 topc 0 botc 0
poly 1.985 17.02 2.115 17.8
poly 3.885 17.02 4.015 17.8
fet xresetx1 p 0.3 0.13 1 0.995 17.95 topc 0 botc 0
fet xresetx2 p 0.3 0.13 1 5.005 17.95 topc 0 botc 0
flag 0.995 18.1 1.195 18.35 up
flag 5.005 18.1 4.805 18.35 up

# x1 and x2 on the upper track, each joining its nmos and pmos drains
m1 0.22 17.475 1.89 17.685
drop 0.35 16.73 17.66
drop 1.71 16.73 17.66
drop 1.25 17.5 18.03
drop 1.76 17.5 18.33
m1 4.11 17.475 5.78 17.685
drop 5.65 16.73 17.66
drop 4.29 16.73 17.66
drop 4.75 17.5 18.03
drop 4.24 17.5 18.33
v1 1.8 17.58 h
m2 1.655 17.48 3.6 17.68
m2 3.4 16.875 3.6 17.68
v1 3.5 17.02 h
v1 4.3 17.58 h
v2 4.3 17.58 h metal2
m3 2.75 17.48 4.445 17.68
m3 2.75 16.92 2.95 17.68
v2 2.85 17.02 v metal2
v1 2.85 17.02 h

# latch pmos and reset supplies
drop 2.34 18.33 18.85
drop 3.66 18.33 18.85
drop 0.74 18.03 18.85
drop 5.26 18.03 18.85
rail 19.0 VDD
rect nwell 0 17.49 6.0 19.4

# d1 and d2 join on Metal3 across their sources
foreach {x} {1.03 2.39 3.61 4.97} {
    v1 $x 16.2
    v2 $x 16.2 v metal2
}
m3 0.93 16.055 2.49 16.345
m3 3.51 16.055 5.07 16.345

# x1 and x2 down to the set and rst inverters
v1 2.33 12.92 h
v1 3.35 12.92 h
m2 1.80 15.3 2.00 17.58
v2 1.90 15.4 v
m3 1.755 15.3 2.475 15.5
v2 2.33 15.4 v
m2 2.23 12.92 2.43 15.545
m2 2.75 15.255 2.95 17.02
v2 2.85 15.4 v
m3 2.705 15.3 3.495 15.5
v2 3.35 15.4 v
m2 3.25 12.92 3.45 15.545

# strobe across the cell, onto the x resets
m3 0 18.25 6.0 18.45
pin STROBE metal3 0 18.25 0.3 18.45
v1 1.195 18.35 h
v2 1.195 18.35 h metal2
v1 4.805 18.35 h
v2 4.805 18.35 h metal2

# reset row, pmos below: the d resets and the tail reset over the tail and the
# hysteresis pair's strobe devices, every gate on one strobe bar
fet xresetd1 p 0.3 0.13 1 0.685 20.15 topc 0 botc 0
fet xresetc p 0.5 0.13 2 3.0 20.05 topc 0 botc 0
fet xresetd2 p 0.3 0.13 1 5.315 20.15 topc 0 botc 0
fet xhgate1 n 0.15 0.9 1 1.1 21.475 topc 0 botc 0
fet xtail n 1.0 0.13 2 3.0 21.9 topc 0 botc 0
fet xhgate2 n 0.15 0.9 1 4.9 21.475 topc 0 botc 0
rect nwell 0 19.4 6.0 20.61
poly 0.535 20.93 5.465 21.23
foreach x {0.685 2.745 3.255 5.315} {
    poly [expr {$x - 0.065}] 20.3 [expr {$x + 0.065}] 20.93
}
rect pc 0.87 21.0 1.03 21.16
m1 0.80 20.975 1.45 21.185
v1 0.95 21.08 h
m2 0.85 18.35 1.05 21.08
m2 0.85 18.25 1.34 18.45

# d1, common and d2 from the pmos to the nmos
drop 0.43 20.07 21.6
drop 2.49 19.87 22.33
drop 3.51 19.87 22.33
drop 5.57 20.07 21.6
drop 0.94 19.15 20.23
drop 3.0 19.15 20.23
drop 5.06 19.15 20.23
drop 3.0 21.47 22.75
rail 22.9 VSS

# hysteresis nodes up across the rail
drop 1.77 21.4 22.545
v1 1.77 22.4
m2 1.67 22.4 1.87 23.475
drop 4.23 21.4 22.545
v1 4.23 22.4
m2 4.13 22.4 4.33 23.475

# hold devices above the rail, their gates onto the hold lanes
fet xhyst1 n 0.15 0.8 1 1.15 23.475 topc 0 botc 0
fet xhyst2 n 0.15 0.8 1 4.85 23.475 topc 0 botc 0
v1 1.77 23.475 h
v1 4.23 23.475 h
m1 1.545 23.37 1.995 23.58
m1 4.005 23.37 4.455 23.58
drop 0.53 23.05 23.555
drop 5.47 23.05 23.555
foreach x {1.15 4.85} {
    poly [expr {$x - 0.4}] 23.55 [expr {$x + 0.4}] 24.05
    rect pc [expr {$x - 0.08}] 23.82 [expr {$x + 0.08}] 23.98
}
m1 0.925 23.795 2.495 24.005
v1 2.35 23.9 h
v2 2.35 23.9 h metal2
v3 2.35 23.9 h metal3
v3 2.35 14.6 h metal3
m3 1.5 14.5 2.35 14.7
v3 1.5 14.6 h
m4 2.25 14.45 2.45 24.05
m1 4.625 23.795 5.075 24.005
m1 4.72 23.3 4.98 24.005
v1 4.85 23.4 h
v2 4.85 23.4 h metal2
m3 0.40 23.3 4.995 23.5
v3 0.40 23.4 v

# input pair, common-centroid: RBL devices at the ends, their gates on a bar
# below; REF devices in the middle, gates above
fet xin1a n 2.0 0.3 2 0.96 25.6 topc 0 botc 1
fet xin2a n 2.0 0.3 2 2.32 25.6 topc 1 botc 0
fet xin2b n 2.0 0.3 2 3.68 25.6 topc 1 botc 0
fet xin1b n 2.0 0.3 2 5.04 25.6 topc 0 botc 1
m1 0.15 24.30 5.85 24.46
foreach x {0.28 1.64 3.00 4.36 5.72} {
    v1 $x 25.6
    v2 $x 25.6 v metal2
}
foreach x {0.96 5.04} {
    v1 $x 25.0
    v2 $x 25.0 v metal2
}
foreach x {2.32 3.68} {
    v1 $x 26.2
    v2 $x 26.2 v metal2
}
m3 0.86 24.855 5.14 25.145
m3 0.18 25.455 5.82 25.745
m3 0.86 26.055 5.14 26.345

# d1, d2 and common down to the latch and the reset row
v3 1.3 25.0 v
v3 1.3 16.2 v
m4 1.2 16.1 1.4 25.145
v3 4.7 26.2 v
v3 4.7 16.2 v
m4 4.6 16.1 4.8 26.3
v1 0.43 20.45
v2 0.43 20.45 v metal2
m3 0.43 20.35 1.3 20.55
v3 1.3 20.45 v
v1 5.57 20.45
v2 5.57 20.45 v metal2
m3 4.7 20.35 5.57 20.55
v3 4.7 20.45 v
v1 2.49 21.0
v2 2.49 21.0 v metal2
v1 3.51 21.0
v2 3.51 21.0 v metal2
m3 2.39 20.9 3.61 21.1
v3 3.0 21.0 h
v3 3.0 25.6 v
m4 2.9 20.9 3.1 25.745

# sampling switch and capacitor over the REF devices' gate bar, which reaches
# each switch; the capacitor's gate joins the bar in poly
m1 0.725 26.74 5.39 26.90
fet xsamplen n 0.3 0.13 1 0.6 27.5 topc 0 botc 0
drop 0.855 26.9 27.58
flag 0.6 27.65 0.85 27.98 up
fet xcgate n 2.0 0.50 1 1.85 28.35 topc 0 botc 0
poly 1.83 26.9 2.10 27.35
fet xcjunction n 2.0 0.13 2 3.35 28.35 topc 1 botc 0
foreach x {2.84 3.35 3.86} {
    drop $x 26.9 27.42
}
fet xsamplep p 0.3 0.13 1 5.045 27.85 topc 0 botc 0
flag 5.045 27.7 5.045 27.38
rect nwell 4.33 27.39 5.84 28.99
rect nsd 5.05 28.45 5.6 28.75
rect nsc 5.12 28.52 5.53 28.68
m1 5.05 28.45 5.6 28.75
v1 5.30 27.85 h
m1 5.17 27.745 5.43 28.1
m2 5.20 26.82 5.40 27.95
v1 5.30 26.82 h

# caps' VSS bar, to the VSS line and the trunk
drop 1.41 29.28 29.675
drop 2.29 29.28 29.675
m1 1.255 29.465 5.18 29.675
v1 2.45 29.57 h
v1 4.98 29.57 v
v2 4.98 29.57 v metal2
v3 4.98 29.57 v metal3

# ports: PCHB onto the switch pmos, pch onto the nmos, REF on both
m3 0 26.95 6.0 27.15
pin PCHB metal3 0 26.95 0.3 27.15
v3 4.2 27.05 v
v2 4.2 27.05 v
m2 4.1 26.9 4.3 27.62
m2 4.1 27.28 4.6 27.48
v1 4.45 27.38 h
m1 4.305 27.275 5.27 27.485
v1 0.85 27.98 h
m2 0.75 27.45 0.95 28.17
v2 0.85 27.6 v
# pch across on Metal4, 0.3 um under REF's Metal3 and a layer apart: on Metal3
# beside REF it coupled 0.59 fF and pulled REF 3.8 mV down at every clock edge
m3 0.75 27.5 1.4 27.7
v3 1.25 27.6 h
m4 1.105 27.5 3.7 27.7
m3 0 28.0 6.0 28.2
pin REF metal3 0 28.0 0.3 28.2
v1 0.345 27.5
m1 0.215 27.355 0.475 27.72
m2 0.245 27.5 0.445 28.1
v2 0.345 28.1 h
v1 4.79 27.85 h
m1 4.66 27.745 4.92 28.1
m2 4.645 27.7 4.935 28.2
v2 4.79 28.1 h

# RBL from its column line to the RBL devices' gate bar
m2 1.5 29.55 1.7 30.1
v2 1.6 29.7 h metal2
v3 1.6 29.7 h metal3
m4 0.30 29.6 1.745 29.8
m4 0.30 24.38 0.50 29.8
v3 0.40 24.38 v metal3
v2 0.40 24.38 h metal2
v1 0.40 24.38 h

# column lines at the top edge
m2 2.3 29.45 2.6 30.1
m2 5.4 28.45 5.7 30.1
v1 5.55 28.6 h
v2 5.6 28.6 h metal3
v3 5.65 28.6 v
pin RBL metal2 1.5 29.8 1.7 30.1
pin VSS metal2 2.3 29.8 2.6 30.1
pin VDD metal2 5.4 29.8 5.7 30.1

# shields beside d1, as the PCHB lane and the VSS trunk lie beside d2, so that
# both see the same load; the hold lanes would otherwise load d1 alone
v1 0.85 15.1 h
v2 0.85 15.1 h metal2
v3 0.85 15.1 v
pad metal3 0.85 15.1 h
m4 0.75 14.955 0.95 24.0
v1 1.8 19.0 h
v2 1.8 19.0 h metal2
v3 1.8 19.0 v
pad metal3 1.8 19.0 h
m4 1.7 16.1 1.9 26.3

# pch and PCHB from the logic up to the sampling switch
v1 3.915 14.6
drop 3.915 13.93 14.745
v2 3.915 14.6 h metal2
m3 3.455 14.455 4.06 14.745
v3 3.6 14.6 v
m4 3.5 14.455 3.7 27.75
v1 4.37 12.92 h
v2 4.37 12.92 h metal2
m3 4.05 12.775 4.55 13.065
v3 4.2 12.92 v
# PCHB on to the top edge, where the column joins the precharge's
m4 4.1 12.77 4.3 30.0

# supplies: a trunk each on Metal4, a stack on every rail
set top 30.0
foreach {net x rails} {VSS 5.15 {0.3 7.7 15.1 22.9} VDD 5.65 {4.0 11.4 19.0}} {
    foreach yr $rails {
        v1 $x $yr h
        v2 $x $yr h metal2
        v3 $x $yr v
        pad metal3 $x $yr h
    }
    m4 [expr {$x - 0.1}] 0.05 [expr {$x + 0.1}] $top
}

save_cell esswin_comparator
