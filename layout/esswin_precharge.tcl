source layout/common.tcl

set height 2.315

start_cell esswin_precharge

# devices: nmos row below, pmos row above, gate contacts facing the gap between them
device xmn_sense n 0.15 0.13 1 3.015 0.09 topc 1 botc 0
device xmp_pre p 0.5 0.13 2 0.63 0.745
device xmp_sense p 0.3 0.13 1 2.735 0.805 botc 0
device xmp_keep p 0.15 0.6 1 3.855 0.805

# ties
rect psd 2.23 0.195 2.67 0.495
rect psc 2.30 0.265 2.60 0.425
rect metal1 2.30 0.265 2.60 0.425
rect nsd 0.28 1.115 0.72 1.415
rect nsc 0.35 1.185 0.65 1.345
rect metal1 0.35 1.185 0.65 1.345
rect nwell 0 0.805 6.0 1.925

# column lines
rect metal2 0.60 0 0.90 $height
rect metal2 1.50 0 1.70 $height
rect metal2 2.30 0 2.60 $height
rect metal2 5.40 0 5.70 $height

# vss strap from the sense nmos source to both shields
rect metal1 0.60 0.235 3.295 0.455
via via1 0.75 0.345
via via1 2.45 0.345

# vdd rail, joined to the neighbouring columns
rect metal1 0 1.725 6.0 1.985
via via1 5.55 1.855
foreach x {0.50 1.09 2.11 3.195 5.355} {
    rect metal1 [expr {$x - 0.13}] 1.185 [expr {$x + 0.13}] 1.725
}

# rbl: the precharge's middle junction sits under the line
via via1 1.60 1.365
rect metal3 0 0.30 6.0 0.50
rect metal3 1.45 1.25 4.46 1.45
via via2 1.60 1.35

# sense gates, one contact on the nmos side, up to the rbl hop
rect metal1 3.30 0.635 3.60 0.975
rect poly 3.385 0.85 3.515 0.95
via via1 3.44 0.805
rect metal2 3.34 0.635 3.54 1.50
via via2 3.44 1.35

# keeper drain to the rbl hop
rect metal1 4.185 1.185 4.445 1.54
via via1 4.315 1.34
rect metal2 4.215 0.90 4.415 1.62
via via2 4.315 1.35

# keep_b: both sense drains and the keeper gate
rect metal1 3.575 1.16 3.995 1.40
via via1 3.85 1.265
rect metal1 3.605 0.235 4.96 0.455
via via1 3.85 0.345
rect metal2 3.75 0.20 3.95 1.41
rect metal1 4.70 0.245 4.96 0.90

# pchb from the precharge gates up to its line
rect metal1 2.11 0.79 3.105 1.0
via via1 2.96 0.895
rect metal2 2.81 0.25 3.11 1.045
via via2 2.96 0.40

pin VSS metal2 0.60 [expr {$height - 0.4}] 0.90 [expr {$height - 0.1}]
pin RBL metal2 1.50 [expr {$height - 0.4}] 1.70 [expr {$height - 0.1}]
pin VDD metal2 5.40 [expr {$height - 0.4}] 5.70 [expr {$height - 0.1}]
pin PCHB metal3 0 0.30 0.3 0.50

save_cell esswin_precharge
