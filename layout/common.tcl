# shared by the cell scripts: coordinates in um on the 5 nm grid

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a square cut of the given size centred on x y, with its metals
proc via {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one generator device with its lower left corner at x y
proc device {name type w l nf x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf $nf guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1 conn_gates [expr {$nf > 1}] {*}$args
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc start_cell {cell} {
    drc off
    snap internal
    file mkdir build/layout
    global current_cell
    set current_cell $cell
    cellname create $cell
    load $cell
}

proc save_cell {cell} {
    load $cell
    gds write build/layout/$cell.gds
}

# one generator device centred on x = gx with its channel centred on y = cy;
# the offsets come from a probe, once a size
proc fet {name type w l nf gx cy args} {
    global fet_offset current_cell
    set key "$type $w $l $nf $args"
    if {![info exists fet_offset($key)]} {
        device probe $type $w $l $nf 0 0 {*}$args
        load [instance list celldef probe]
        select top cell
        lassign [box values] llx lly
        findlabel [expr {$nf > 1 ? "D0" : "D"}]
        set dy [lindex [box values] 1]
        load $current_cell
        select cell probe
        delete
        set fet_offset($key) [list $llx [expr {$lly - $dy}]]
    }
    lassign $fet_offset($key) dx dy
    device $name $type $w $l $nf [expr {$gx + $dx}] [expr {$cy + $dy}] {*}$args
}
