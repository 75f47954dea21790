source layout/common.tcl
source layout/esswin_comparator.tcl
source layout/esswin_precharge.tcl
source layout/esswin_bitcell.tcl

# a cell's top edge is where its column lines end; a via pad on one of them
# may stand over the edge, so the lowest end counts
proc top_of {cell} {
    load $cell
    set tops {}
    foreach x {1.60 2.45 5.55} {
        select clear
        box [um [expr {$x - 0.05}]] [um -1000] [um [expr {$x + 0.05}]] [um 1000]
        select area metal2,via1,via2
        lappend tops [lindex [select bbox] 3]
    }
    select clear
    return [tcl::mathfunc::min {*}$tops]
}

# the rectangle of a port's label in a leaf cell
proc label_of {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    set found [box values]
    if {$found eq {0 0 0 0}} {error "$cell has no label $name"}
    return $found
}

set comparator_top [top_of esswin_comparator]
set precharge_top [expr {$comparator_top + [top_of esswin_precharge]}]
set bitcell_height [top_of esswin_bitcell]

start_cell esswin_column

# comparator, precharge and rows 0 to 15, odd rows mirrored
getcell esswin_comparator child 0 0 parent 0 0
getcell esswin_precharge child 0 0 parent 0 [um $comparator_top]
for {set row 0} {$row < 16} {incr row} {
    set bottom [expr {$precharge_top + $row * $bitcell_height}]
    if {$row % 2} {
        getcell esswin_bitcell v child 0 0 parent 0 [um [expr {$bottom + $bitcell_height}]]
    } else {
        getcell esswin_bitcell child 0 0 parent 0 [um $bottom]
    }
}
set top [expr {$precharge_top + 16 * $bitcell_height}]

# precharge PCHB down to the comparator's, on Metal4 clear of the comparator's
# own Metal4
lassign [label_of esswin_comparator PCHB] - low - high
set comparator_pchb [expr {($low + $high) / 2.0}]
lassign [label_of esswin_precharge PCHB] - low - high
set precharge_pchb [expr {$comparator_top + ($low + $high) / 2.0}]
load esswin_column
set pchb_x 4.2
rect metal4 [expr {$pchb_x - 0.1}] [expr {$comparator_pchb - 0.15}] [expr {$pchb_x + 0.1}] [expr {$precharge_pchb + 0.15}]
via via3 $pchb_x $comparator_pchb
via via3 $pchb_x $precharge_pchb

# wordline ports on each row's lines
foreach name {RWL WWL} {
    lassign [label_of esswin_bitcell $name] x1 y1 x2 y2
    load esswin_column
    for {set row 0} {$row < 16} {incr row} {
        set bottom [expr {$precharge_top + $row * $bitcell_height}]
        if {$row % 2} {
            pin $name$row metal3 $x1 [expr {$bottom + $bitcell_height - $y2}] $x2 [expr {$bottom + $bitcell_height - $y1}]
        } else {
            pin $name$row metal3 $x1 [expr {$bottom + $y1}] $x2 [expr {$bottom + $y2}]
        }
    }
}

# write bitlines at the top row, which row 15 mirrors
foreach name {WBL WBLB} {
    lassign [label_of esswin_bitcell $name] x1 y1 x2 y2
    load esswin_column
    pin $name metal2 $x1 [expr {$top - $y2}] $x2 [expr {$top - $y1}]
}

# comparator ports, PCHB where the precharge has it
foreach {name layer} {REF metal3 REFS metal3 STROBE metal3 TM metal3 PRESET metal3 PVAL metal3 Q metal2} {
    lassign [label_of esswin_comparator $name] x1 y1 x2 y2
    load esswin_column
    pin $name $layer $x1 $y1 $x2 $y2
}
lassign [label_of esswin_precharge PCHB] x1 y1 x2 y2
load esswin_column
pin PCHB metal3 $x1 [expr {$comparator_top + $y1}] $x2 [expr {$comparator_top + $y2}]

# column lines at the top edge
pin VSS metal2 0.60 [expr {$top - 0.4}] 0.90 [expr {$top - 0.1}]
pin RBL metal2 1.50 [expr {$top - 0.4}] 1.70 [expr {$top - 0.1}]
pin VDD metal2 5.40 [expr {$top - 0.4}] 5.70 [expr {$top - 0.1}]

save_cell esswin_column
quit -noprompt
