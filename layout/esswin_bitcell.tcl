source layout/common.tcl

# a substrate or well tie centred on y, contacts 0.16 um tall
proc tie {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

# a poly contact with its pad and first metal, the metal's end caps along x
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# via1 with its first metal, end caps along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    via via1 $x $y
}

set cell esswin_bitcell
set height 3.13
start_cell $cell

# channel centres: access row, read and pull-down row, pull-ups
set ya 0.81
set yn 1.46
set yp 2.715

# read stack and left pull-down on one diffusion, joined at pitch 0.51 so that
# neighbouring contacts coincide; the right pull-down on its own
fet xra n 0.5 0.13 1 1.855 $yn
fet xrd n 0.5 0.13 1 2.365 $yn botc 0
fet xpdl n 0.5 0.13 1 2.875 $yn botc 0
fet xpdr n 0.5 0.13 1 5.23 $yn botc 0

# access devices in a row of their own: a 0.3 um device sharing a contact with a
# 0.5 um one leaves its gate 0.04 um from the wider diffusion (Gat.d)
fet xaxl n 0.3 0.13 1 3.385 $ya
fet xaxr n 0.3 0.13 1 4.72 $ya

# pull-ups
fet xpul p 0.15 0.13 1 2.875 $yp botc 0
fet xpur p 0.15 0.13 1 5.23 $yp botc 0

# gates: qb joins the read gate, the left pull-down and the left pull-up; q the right pair
rect poly 2.30 1.71 2.43 2.005
rect poly 2.81 1.71 2.94 2.64
rect poly 5.165 1.71 5.295 2.64
rect poly 2.30 1.875 4.985 2.005
rect poly 3.12 2.27 5.295 2.40
gate_contact 4.835 1.94
gate_contact 3.27 2.335

# storage nodes
rect metal1 3.03 0.73 3.26 2.795
rect metal1 4.845 0.73 5.075 2.795

# supply rails with their ties, shared with the mirrored neighbour
rect metal1 0 -0.15 6.0 0.15
rect metal1 0 [expr {$height - 0.15}] 6.0 [expr {$height + 0.15}]
tie psd psc 0.40 1.20 0
tie nsd nsc 0.40 1.20 $height
rect nwell 0 2.25 6.0 [expr {$height + 0.39}]
rect metal1 2.54 0.15 2.70 1.30
rect metal1 5.405 0.15 5.565 1.30
rect metal1 2.51 2.65 2.67 [expr {$height - 0.15}]
rect metal1 5.435 2.65 5.595 [expr {$height - 0.15}]

# column lines; each supply line drops to its rail
rect metal2 0.60 0 0.90 $height
rect metal2 1.50 0 1.70 $height
rect metal2 2.30 0 2.60 $height
rect metal2 3.54 0 3.74 $height
rect metal2 4.365 0 4.565 $height
rect metal2 5.40 0 5.70 $height
rect metal2 0.60 -0.15 0.90 0.15
rect metal2 2.30 -0.15 2.60 0.15
rect metal2 5.40 [expr {$height - 0.15}] 5.70 [expr {$height + 0.15}]
via via1 0.75 0
via via1 2.45 0
via via1 5.55 $height

# bitline contacts
via1 1.60 $yn
rect metal1 3.495 0.70 3.785 1.02
rect metal1 4.32 0.70 4.61 1.02
via1 3.64 $ya
via1 4.465 $ya

# read wordline: gate contact to a stack at the left edge, clear of the shields
rect metal1 0.25 0.91 1.985 1.07
rect metal2 0.15 0.84 0.35 1.65
via1 0.25 0.99
via via2 0.25 1.50
rect metal3 0 1.35 6.0 1.65

# write wordline: both access gates on one bar, a stack between the shield and WBL
rect metal1 3.10 0.36 4.85 0.52
rect metal2 3.00 0.29 3.20 1.02
via1 3.10 0.44
via via2 3.10 0.70
rect metal3 0 0.55 6.0 0.85

# ports
pin RBL metal2 1.50 2.5 1.70 2.7
pin WBL metal2 3.54 2.5 3.74 2.7
pin WBLB metal2 4.365 2.5 4.565 2.7
pin VDD metal2 5.40 2.5 5.70 2.7
pin VSS metal2 0.60 2.5 0.90 2.7
pin RWL metal3 0.10 1.40 0.40 1.60
pin WWL metal3 0.10 0.60 0.40 0.80

save_cell $cell
