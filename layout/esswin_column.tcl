# draws esswin_column from the kit's device generators into build/layout/
# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/esswin_column.tcl

# comparator devices as in its netlist: name type w l fingers drain gate source. w is
# the total width, drawn as separate fingers (merged again by LVS), so a matched
# device can be interleaved with its partner
set comparator_devices {
    xpchinv    n 0.3  0.13 1 pch        PCHB       VSS
    xpchinvp   p 0.6  0.13 1 pch        PCHB       VDD
    xsamplen   n 0.3  0.13 1 REF        pch        ref_sample
    xsamplep   p 0.3  0.13 1 REF        PCHB       ref_sample
    xcjunction1 n 4.0 0.13 2 ref_sample VSS        ref_sample
    xcjunction2 n 4.0 0.13 2 ref_sample VSS        ref_sample
    xcgate     n 1.0  1.0  1 VSS        ref_sample VSS
    xtail      n 3.0  0.13 2 common     STROBE     VSS
    xresetc    p 2.0  0.13 2 common     STROBE     VDD
    xin1       n 8.0  0.3  4 d1         RBL        common
    xin2       n 8.0  0.3  4 d2         ref_sample common
    xlatchn1   n 3.6  0.3  3 x1         x2         d1
    xlatchn2   n 3.6  0.3  3 x2         x1         d2
    xlatchp1   p 0.6  0.2  2 x1         x2         VDD
    xlatchp2   p 0.6  0.2  2 x2         x1         VDD
    xresetx1   p 0.3  0.13 1 x1         STROBE     VDD
    xresetx2   p 0.3  0.13 1 x2         STROBE     VDD
    xresetd1   p 0.3  0.13 1 d1         STROBE     VDD
    xresetd2   p 0.3  0.13 1 d2         STROBE     VDD
    xhgate1    n 0.15 0.9  1 d1         STROBE     hyst1
    xhyst1     n 0.15 0.8  1 hyst1      hold1      VSS
    xhgate2    n 0.15 0.9  1 d2         STROBE     hyst2
    xhyst2     n 0.15 0.8  1 hyst2      hold0      VSS
    xtminvn    n 0.3  0.13 1 tmb        TM         VSS
    xtminvp    p 0.3  0.13 1 tmb        TM         VDD
    xnor1pa    p 0.3  0.13 1 nor1       tmb        REF
    xnor1pb    p 0.3  0.13 1 hold1      statebar   nor1
    xnor1na    n 0.3  0.13 1 hold1      tmb        VSS
    xnor1nb    n 0.3  0.13 1 hold1      statebar   VSS
    xnor0pa    p 0.3  0.13 1 nor0       tmb        REF
    xnor0pb    p 0.3  0.13 1 hold0      state      nor0
    xnor0na    n 0.3  0.13 1 hold0      tmb        VSS
    xnor0nb    n 0.3  0.13 1 hold0      state      VSS
    xsetn      n 0.3  0.13 1 set        x1         VSS
    xsetp      p 0.3  0.13 1 set        x1         VDD
    xrstn      n 0.3  0.13 1 rst        x2         VSS
    xrstp      p 0.3  0.13 1 rst        x2         VDD
    xprbn      n 0.3  0.13 1 presetb    PRESET     VSS
    xprbp      p 0.3  0.13 1 presetb    PRESET     VDD
    xpvbn      n 0.3  0.13 1 pvalb      PVAL       VSS
    xpvbp      p 0.3  0.13 1 pvalb      PVAL       VDD
    xpsetpa    p 0.3  0.13 1 psetm      presetb    VDD
    xpsetpb    p 0.3  0.13 1 pset       pvalb      psetm
    xpsetna    n 0.3  0.13 1 pset       presetb    VSS
    xpsetnb    n 0.3  0.13 1 pset       pvalb      VSS
    xpclrpa    p 0.3  0.13 1 pclrm      presetb    VDD
    xpclrpb    p 0.3  0.13 1 pclr       PVAL       pclrm
    xpclrna    n 0.3  0.13 1 pclr       presetb    VSS
    xpclrnb    n 0.3  0.13 1 pclr       PVAL       VSS
    xsbpa      p 0.8  0.13 1 sb1        set        VDD
    xsbpb      p 0.8  0.13 1 statebar   state      sb1
    xsbna      n 0.3  0.13 1 statebar   set        VSS
    xsbnb      n 0.3  0.13 1 statebar   state      VSS
    xsbnc      n 0.8  0.13 1 statebar   pset       VSS
    xstpa      p 0.8  0.13 1 st1        rst        VDD
    xstpb      p 0.8  0.13 1 state      statebar   st1
    xstna      n 0.3  0.13 1 state      rst        VSS
    xstnb      n 0.3  0.13 1 state      statebar   VSS
    xstnc      n 0.8  0.13 1 state      pclr       VSS
    xqinvn     n 0.3  0.13 1 qb         state      VSS
    xqinvp     p 0.6  0.13 1 qb         state      VDD
    xqoutn     n 0.8  0.13 1 Q          qb         VSS
    xqoutp     p 1.6  0.13 1 Q          qb         VDD
}

# comparator rows, bottom up; name/k is k single fingers of a device, name:k one
# device of k fingers on shared diffusion, dummy:n:w:l a dummy
set comparator_rows {
    {ptap xnor0na xnor1na xpclrnb xpclrna xpsetnb xpsetna xtminvn xpvbn xprbn
     xprbp xpvbp xtminvp xpsetpa xpsetpb xpclrpa xpclrpb xnor1pa xnor0pa ntap}
    {ptap xsbnc xnor1nb xsbna xsbnb xstnb xstna xnor0nb xstnc xqoutn xqinvn
     xqinvp xqoutp xstpa xstpb xnor0pb xsbpb xsbpa xnor1pb ntap}
    {ntap xsetp xresetx1 dummy:p:0.3:0.2 xlatchp1/1 xlatchp2/1 xlatchp2/1 xlatchp1/1 dummy:p:0.3:0.2
     xresetx2 xrstp xresetd1 xresetd2 xresetc:2 ntap}
    {ptap xsetn dummy:n:1.2:0.3 xlatchn1/1 xlatchn2/1 xlatchn2/1 xlatchn1/1 xlatchn1/1 xlatchn2/1 dummy:n:1.2:0.3 xrstn
     xhgate1 xhyst1 xhyst2 xhgate2 ptap}
    {ptap dummy:n:2.0:0.3 xin1:2 xin2:2 xin2:2 xin1:2 dummy:n:2.0:0.3 xtail:2 ptap xcjunction1:2 xcgate
     xcjunction2:2 xsamplen xpchinv xpchinvp xsamplep ntap}
}

set bitcell_devices {
    xaxl n 0.3  0.13 1 WBL  WWL q
    xpdl n 0.5  0.13 1 q    qb  VSS
    xpdr n 0.5  0.13 1 qb   q   VSS
    xaxr n 0.3  0.13 1 WBLB WWL qb
    xrd  n 0.5  0.13 1 rs   qb  VSS
    xra  n 0.5  0.13 1 RBL  RWL rs
    xpul p 0.15 0.13 1 q    qb  VDD
    xpur p 0.15 0.13 1 qb   q   VDD
}
set bitcell_rows {{xra xrd ptap xaxl xpdl xpdr xaxr xpul xpur ntap}}
# track order, nearest the row first; RBL's drop from the read port is short
set bitcell_order {RBL VDD VSS q qb WBL WBLB}

set precharge_devices {
    xmp_pre   p 1.0  0.13 1 RBL    PCHB VDD
    xmp_sense p 0.3  0.13 1 keep_b RBL  VDD
    xmn_sense n 0.15 0.13 1 keep_b RBL  VSS
    xmp_keep  p 0.15 0.6  1 RBL    keep_b VDD
}
set precharge_rows {{ptap xmn_sense xmp_pre xmp_sense xmp_keep ntap}}

# column-long Metal4 lines: net, centre x, width. the VSS lines either side of RBL
# are its shields, 2 um away, because sidewall coupling at that distance is a quarter
# of that at 0.5 um and counts fully in the bitline's load
set array_lines {
    VDD 0.6 0.8  WBL 1.6 0.2  WBLB 2.2 0.2  VSS 3.4 0.8  RBL 6.0 0.2  VSS 8.2 0.2
}
set lower_lines {
    VDD 0.6 0.8  PCHB 2.65 0.2  VSS 3.4 0.8  RBL 6.0 0.2  VSS 8.2 0.2
}
set device_x 9.0
set track_pitch 0.42
set nmos_to_pmos 1.2

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one generator device; its terminal offsets are read once per size from the D, S and G
# labels. with several fingers the contacts alternate drain, source, drain from the left,
# at the pitch between the first drain and the first shared source
proc device {cell name type w l nf x y} {
    global offsets
    set key $type/$w/$l/$nf
    if {$::dry && [info exists offsets($key)]} {return $offsets($key)}
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf $nf guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 1 conn_gates [expr {$nf > 1}]
    if {![info exists offsets($key)]} {
        set def [instance list celldef $name]
        load $def
        select top cell
        set bbox [box values]
        set result [list [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
                         [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
        set labels [expr {$nf == 1 ? {D G S} : {D0 G S1}}]
        foreach label $labels {
            findlabel $label
            set at [box values]
            lappend result [expr {[lindex $at 0] - [lindex $bbox 0]}] \
                           [expr {[lindex $at 1] - [lindex $bbox 1]}]
        }
        load $cell
        set offsets($key) $result
    }
    if {$::dry} {
        select cell $name
        delete
    }
    return $offsets($key)
}

proc tie {kind x y} {
    set dot [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set implant [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    rect $implant [expr {$x - 0.07}] [expr {$y + 0.23}] [expr {$x + 0.37}] [expr {$y + 0.67}]
    rect $dot $x [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 0.6}]
    rect metal1 $x [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 0.6}]
    if {!$::rails} {via via1 [expr {$x + 0.15}] [expr {$y + 0.45}]}
    return [list [expr {$x + 0.15}] [expr {$y + 0.45}]]
}

# a row of single-finger devices and ties; returns its height and terminals {x y up|down net}
proc place_row {cell devices items x y} {
    global nmos_to_pmos
    foreach {name type w l fingers drain gate source} $devices {
        set table($name) [list $type $w $l $fingers $drain $gate $source]
    }
    set units {}
    foreach item $items {
        if {$item eq "ptap" || $item eq "ntap"} {
            lappend units [list $item]
        } elseif {[string match dummy:* $item]} {
            lassign [split $item :] - type w l
            set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
            lappend units [list dummy$type[incr ::dummies] $type $w $l $rail $rail $rail]
        } elseif {[string match *:* $item]} {
            lassign [split $item :] name nf
            lassign $table($name) type w l fingers drain gate source
            set width [expr {$w * $nf / $fingers}]
            lappend units [list ${name}_[incr ::fingers($name)] $type $width $l $drain $gate $source $nf]
            incr ::fingers($name) [expr {$nf - 1}]
        } else {
            lassign [split $item /] name count
            lassign $table($name) type w l fingers drain gate source
            if {$count eq ""} {set count $fingers}
            for {set k 0} {$k < $count} {incr k} {
                set finger [expr {$w / $fingers}]
                lappend units [list ${name}_[incr ::fingers($name)] $type $finger $l $drain $gate $source]
            }
        }
    }

    set terminals {}
    set height 1.0
    set previous ""
    set well {}
    set pads 0
    foreach unit $units {
        set kind [lindex $unit 0]
        if {$kind eq "ptap" || $kind eq "ntap"} {
            set type [expr {$kind eq "ptap" ? "n" : "p"}]
        } else {
            set type [lindex $unit 1]
        }
        if {$previous ne "" && $previous ne $type} {
            set x [expr {$x + $nmos_to_pmos}]
        }
        set previous $type
        if {$kind eq "ptap" || $kind eq "ntap"} {
            lassign [tie $kind [expr {$x + 0.1}] $y] tx ty
            set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
            if {$::rails} {
                lappend supply($net) $tx $ty
            } else {
                lappend terminals [list $tx $ty up $net]
            }
            if {$kind eq "ntap"} {lappend well [list [expr {$x - 0.3}] [expr {$x + 0.9}]]}
            set x [expr {$x + 0.9}]
            continue
        }
        lassign $unit name type w l drain gate source nf
        if {$nf eq ""} {set nf 1}
        lassign [device $cell $name $type [expr {$w / $nf}] $l $nf $x $y] cw ch dx dy gx gy sx sy
        set top [expr {$dy + $w / $nf / 2.0}]
        set yv [expr {$y + ($top > 0.65 ? $top : 0.65)}]
        set contacts [list $dx $drain $sx $source]
        if {$nf > 1} {
            set contacts {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend contacts [expr {$dx + $k * ($sx - $dx)}] [expr {$k % 2 ? $source : $drain}]
            }
        }
        foreach {tx net} $contacts {
            set tx [expr {$x + $tx}]
            rect metal1 [expr {$tx - 0.13}] [expr {$y + 0.44}] [expr {$tx + 0.13}] [expr {$yv + 0.145}]
            set pads [tcl::mathfunc::max $pads [expr {$yv + 0.145}]]
            if {$::rails && ($net eq "VSS" || $net eq "VDD")} {
                lappend supply($net) $tx $yv
                continue
            }
            if {[lsearch -exact $::linked $net] >= 0} {
                lappend link($net) $tx $yv
                continue
            }
            via via1 $tx $yv
            lappend terminals [list $tx $yv up $net]
        }
        set tx [expr {$x + $gx}]
        set ty [expr {$y + $gy}]
        # the via sits below the generator's gate contact, which is too close to a
        # dog-bone drain contact for a wider pad
        set ty [expr {$ty - 0.2}]
        rect metal1 [expr {$tx - 0.13}] [expr {$ty - 0.19}] [expr {$tx + 0.13}] [expr {$ty + 0.28}]
        via via1 $tx $ty
        lappend terminals [list $tx $ty down $gate]
        if {$type eq "p"} {lappend well [list $x [expr {$x + $cw}]]}
        if {$ch > $height} {set height $ch}
        set x [expr {$x + $cw + 0.3}]
    }
    # neighbours joined on Metal1, with no drop or track
    foreach net [array names link] {
        set xs [dict keys $link($net)]
        set ly [lindex $link($net) 1]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$ly - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$ly + 0.145}]
    }
    if {[llength $well]} {
        set left [lindex $well 0 0]
        set right [lindex $well end 1]
        rect nwell [expr {$left - 0.1}] [expr {$y - 0.1}] [expr {$right + 0.1}] [expr {$y + $height + 0.2}]
    }

    # supply contacts rise straight to Metal1 rails above the row, VSS below VDD, and
    # each rail steps up to its column line left of the devices
    if {$::rails} {
        set low [expr {$pads + 0.2}]
        foreach net {VSS VDD} {
            if {![info exists supply($net)]} continue
            set xs [dict keys $supply($net)]
            foreach {tx ty} $supply($net) {
                rect metal1 [expr {$tx - 0.13}] $ty [expr {$tx + 0.13}] [expr {$low + 0.3}]
            }
            set ry [expr {$low + 0.15}]
            set lines [expr {$net eq "VSS" ? {8.2 3.4} : {0.6}}]
            set step [expr {$net eq "VSS" ? -0.5 : 0.5}]
            set reach [tcl::mathfunc::max {*}$xs]
            set start $reach
            foreach cx $lines {
                set mx [expr {$cx + $step}]
                set sx [expr {$cx + 2 * $step}]
                via via3 $cx $ry
                rect metal3 [expr {min($cx, $mx) - 0.15}] [expr {$ry - 0.15}] [expr {max($cx, $mx) + 0.15}] [expr {$ry + 0.15}]
                via via2 $mx $ry
                rect metal2 [expr {min($mx, $sx) - 0.15}] [expr {$ry - 0.15}] [expr {max($mx, $sx) + 0.15}] [expr {$ry + 0.15}]
                via via1 $sx $ry
                set start [tcl::mathfunc::min $start $sx]
            }
            rect metal1 [expr {$start - 0.15}] $low [expr {$reach + 0.13}] [expr {$low + 0.3}]
            set low [expr {$low + 0.5}]
        }
        set height [tcl::mathfunc::max $height [expr {$low - $y - 0.5}]]
    }
    return [list $height $x $terminals]
}

# each net of a row has one Metal3 track above the row (drains and sources) and one
# below it (gates); Metal2 drops reach them, and Metal4 lines join a net's tracks.
# packed, the nets of one side share tracks where their spans allow
proc draw_cell {cell devices rows lines edge_nets {order {}} {from_top {}} {packed 0}} {
    global device_x track_pitch
    load $cell
    set y 0.35
    set tracks {}
    if {$packed} {
        # a dry pass finds the terminals, so that nets share tracks and every join's
        # place is known before the tracks are packed around it
        set counters [array get ::fingers]
        set dummies $::dummies
        set ::dry 1
        set index 0
        foreach items $rows {
            set dry_terminals($index) [lindex [place_row $cell $devices $items $device_x 0] 2]
            foreach terminal $dry_terminals($index) {
                lassign $terminal tx ty side net
                lappend spots($net) $tx
                lappend rows_of($net) [expr {$index * 2 + ($side eq "up")}]
            }
            incr index
        }
        set ::dry 0
        array set ::fingers $counters
        set ::dummies $dummies
        # the column's own lines are obstacles for the joins
        set joins {}
        foreach {net cx width} $lines {
            set global($net) 1
            lappend joins [list $cx -1000 1000]
        }
        foreach net [lsort [array names spots]] {
            if {[info exists global($net)] || [llength [lsort -unique $rows_of($net)]] < 2} continue
            set low [expr {[tcl::mathfunc::min {*}$rows_of($net)] * 10.0}]
            set high [expr {[tcl::mathfunc::max {*}$rows_of($net)] * 10.0}]
            set sx [join_x $spots($net) $joins $low $high]
            lappend joins [list $sx $low $high]
            set ::join_at($net) $sx
        }
        array unset global
    }
    set index 0
    foreach items $rows {
        set x $device_x
        if {$packed} {
            set terminals $dry_terminals($index)
            incr index
            lassign [pack $terminals down $order $lines $edge_nets seen] lower slots
            set k [expr {[tcl::mathfunc::max -1 {*}[dict values $slots]] + 1}]
            foreach net $lower {
                set track_y($net,down) [expr {$y + ($k - 1 - [dict get $slots $net]) * $track_pitch}]
            }
        } else {
            set lower [lreverse [lsort -command [list by_order $order] [gate_nets $devices $items]]]
            set lower [spread $lower]
            set k 0
            foreach net $lower {
                set track_y($net,down) [expr {$y + $k * $track_pitch}]
                incr k
            }
        }
        set row_y [expr {$y + $k * $track_pitch + 0.3}]
        lassign [place_row $cell $devices $items $x $row_y] height xend terminals
        if {$packed} {
            lassign [pack $terminals up $order $lines $edge_nets seen] upper slots
            set k [expr {[tcl::mathfunc::max -1 {*}[dict values $slots]] + 1}]
            foreach net $upper {
                set track_y($net,up) [expr {$row_y + $height + 0.7 + [dict get $slots $net] * $track_pitch}]
            }
        } else {
            set upper {}
            foreach terminal $terminals {
                lassign $terminal tx ty side net
                if {$side eq "up" && [lsearch -exact $upper $net] < 0} {lappend upper $net}
            }
            set upper [spread [lsort -command [list by_order $order] $upper]]
            set k 0
            foreach net $upper {
                set track_y($net,up) [expr {$row_y + $height + 0.7 + $k * $track_pitch}]
                incr k
            }
        }
        foreach terminal $terminals {
            lassign $terminal tx ty side net
            set ky $track_y($net,$side)
            if {$side eq "up"} {
                rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.145}] [expr {$tx + 0.1}] [expr {$ky + 0.145}]
            } else {
                rect metal2 [expr {$tx - 0.1}] [expr {$ky - 0.145}] [expr {$tx + 0.1}] [expr {$ty + 0.145}]
            }
            lappend xs($net,$ky) $tx
            lappend drops($net,$ky) $tx
        }
        foreach net $lower {if {$net ne "-"} {lappend tracks [list $net $track_y($net,down)]}}
        foreach net $upper {if {$net ne "-"} {lappend tracks [list $net $track_y($net,up)]}}
        set y [expr {$row_y + $height + 0.7 + $k * $track_pitch}]
        array unset track_y
    }
    set height [expr {$y + 0.2}]
    foreach track $tracks {
        lassign $track net ky
        lappend ys($net) $ky
    }

    # column-long lines; RBL and PCHB stop at their lowest track in the comparator
    foreach {net cx width} $lines {
        set half [expr {$width / 2.0}]
        set bottom 0
        if {[lsearch -exact $from_top $net] >= 0} {
            set bottom [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.145}]
        }
        rect metal4 [expr {$cx - $half}] $bottom [expr {$cx + $half}] $height
        if {[info exists ys($net)]} {
            foreach ky $ys($net) {lappend xs($net,$ky) $cx; lappend vias($net,$ky) $cx}
        }
        set global($net) 1
    }

    # a net on several tracks gets a Metal4 join near the middle of its drops, clear
    # of its own drops' vias and 1 um from the other joins, to keep coupling low
    set joins {}
    foreach net [lsort [array names ys]] {
        if {[info exists global($net)] || [llength $ys($net)] < 2} continue
        set low [expr {[tcl::mathfunc::min {*}$ys($net)] - 0.145}]
        set high [expr {[tcl::mathfunc::max {*}$ys($net)] + 0.145}]
        set at {}
        foreach ky $ys($net) {lappend at {*}$drops($net,$ky)}
        if {[info exists ::join_at($net)]} {
            set sx $::join_at($net)
        } else {
            set sx [join_x $at $joins $low $high]
        }
        lappend joins [list $sx $low $high]
        rect metal4 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] $high
        foreach ky $ys($net) {lappend xs($net,$ky) $sx; lappend vias($net,$ky) $sx}
    }

    # tracks, with the first track of a port reaching the left edge for its label
    foreach track $tracks {
        lassign $track net ky
        if {[lsearch -exact $edge_nets $net] >= 0 && ![info exists edge($net)]} {
            set edge($net) $ky
            lappend xs($net,$ky) 0.15
        }
        set left [tcl::mathfunc::min {*}$xs($net,$ky)]
        set right [tcl::mathfunc::max {*}$xs($net,$ky)]
        # a lone drop still needs the Metal3 minimum area
        if {$right - $left < 0.5} {set right [expr {$left + 0.5}]}
        rect metal3 [expr {$left - 0.15}] [expr {$ky - 0.1}] [expr {$right + 0.15}] [expr {$ky + 0.1}]
        foreach tx $drops($net,$ky) {via via2 $tx $ky}
        if {[info exists vias($net,$ky)]} {
            foreach tx $vias($net,$ky) {via via3 $tx $ky}
        }
    }

    set width 0
    foreach track $tracks {
        lassign $track net ky
        set width [tcl::mathfunc::max $width {*}$xs($net,$ky)]
    }
    return [list [expr {$width + 0.4}] $height $tracks [array get edge]]
}

# a join near the middle of a net's drops, clear of its own drops' vias and 1 um from
# the other joins, to keep coupling low
proc join_x {at joins low high} {
    set centre [expr {round(20.0 * ([tcl::mathfunc::max {*}$at] + [tcl::mathfunc::min {*}$at]) / 2.0) / 20.0}]
    for {set step 0} {$step < 2000} {incr step} {
        set sx [expr {$centre + (($step % 2) ? 1 : -1) * ($step / 2) * 0.05}]
        if {$sx < $::device_x} continue
        set clear 1
        foreach join $joins {
            lassign $join jx jlow jhigh
            if {abs($jx - $sx) < 1.2 && $jlow < $high + 0.3 && $jhigh > $low - 0.3} {set clear 0; break}
        }
        foreach tx $at {
            if {abs($tx - $sx) < 0.25} {set clear 0; break}
        }
        if {$clear} {return $sx}
    }
    error "no room for a Metal4 join"
}

# nets of one side of a row on shared tracks, the busiest nearest the row; a net takes
# the first track where its span, widened to its column line, join or port, is free.
# an isolated net also keeps the tracks either side free over its span, except for
# VSS and VDD, which shield it
proc pack {terminals side order lines edge_nets seen_name} {
    upvar $seen_name seen
    set nets {}
    foreach terminal $terminals {
        lassign $terminal tx ty where net
        if {$where ne $side} continue
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        lappend at($net) $tx
    }
    set nets [lsort -command [list by_order $order] $nets]
    foreach {net cx width} $lines {lappend column($net) $cx}
    set slots {}
    set taken {}
    foreach net $nets {
        set xs $at($net)
        if {[info exists column($net)]} {lappend xs {*}$column($net)}
        if {[info exists ::join_at($net)]} {lappend xs $::join_at($net)}
        if {[lsearch -exact $edge_nets $net] >= 0 && ![info exists seen($net)]} {
            set seen($net) 1
            lappend xs 0.15
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
        if {$right - $left < 1.7} {set right [expr {$left + 1.7}]}
        set apart [expr {[lsearch -exact $::isolated $net] >= 0}]
        set shield [expr {$net eq "VSS" || $net eq "VDD"}]
        for {set slot 0} {1} {incr slot} {
            set free 1
            foreach span $taken {
                lassign $span other low high lonely guard
                set reach [expr {($apart || $lonely) && !($shield || $guard) ? 1 : 0}]
                if {abs($other - $slot) <= $reach && $low < $right && $high > $left} {set free 0; break}
            }
            if {$free} break
        }
        lappend taken [list $slot $left $right $apart $shield]
        dict set slots $net $slot
    }
    return [list $nets $slots]
}

# an empty track beside every net in isolated, because Metal3 at minimum space
# couples about 0.2 fF/um to each neighbour
proc spread {nets} {
    global isolated
    set result {}
    foreach net $nets {
        set last [lindex $result end]
        set apart [expr {[lsearch -exact $isolated $net] >= 0 || [lsearch -exact $isolated $last] >= 0}]
        if {$last ne "" && $last ne "-" && $apart} {lappend result -}
        lappend result $net
    }
    return $result
}

proc by_order {order a b} {
    set ia [lsearch -exact $order $a]
    set ib [lsearch -exact $order $b]
    if {$ia < 0} {set ia 1000}
    if {$ib < 0} {set ib 1000}
    return [expr {$ia - $ib}]
}

proc gate_nets {devices items} {
    foreach {name type w l fingers drain gate source} $devices {set gates($name) $gate}
    set nets {}
    foreach item $items {
        if {$item eq "ptap" || $item eq "ntap"} continue
        if {[string match dummy:n* $item]} {
            set net VSS
        } elseif {[string match dummy:p* $item]} {
            set net VDD
        } else {
            set net $gates([lindex [split $item /:] 0])
        }
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}

# own labels of a leaf cell, for its own LVS
proc label_cell {size lines edge_nets} {
    lassign $size width height tracks edge
    foreach {net cx w} $lines {
        if {[info exists done($net)]} continue
        set done($net) 1
        pin $net metal4 [expr {$cx - 0.1}] [expr {$height - 0.4}] [expr {$cx + 0.1}] [expr {$height - 0.2}]
    }
    foreach {net ky} $edge {
        pin $net metal3 0.0 [expr {$ky - 0.1}] 0.3 [expr {$ky + 0.1}]
    }
}

drc off
snap internal
set dry 0
set rails 0
set dummies 0
file mkdir build/layout

# bitcell; the read stack's middle node is a Metal1 strap between its two devices
set isolated {RBL}
set linked {rs}
cellname create esswin_bitcell
set bitcell [draw_cell esswin_bitcell $bitcell_devices $bitcell_rows $array_lines {WWL RWL} $bitcell_order]
label_cell $bitcell $array_lines {WWL RWL}
gds write build/layout/esswin_bitcell.gds

# precharge and comparator
set linked {}
cellname create esswin_precharge
set precharge [draw_cell esswin_precharge $precharge_devices $precharge_rows $lower_lines {}]
label_cell $precharge $lower_lines {}
gds write build/layout/esswin_precharge.gds

set comparator_ports {REF STROBE TM PRESET PVAL Q}
set isolated {RBL d1 d2 x1 x2 common ref_sample set rst state statebar PCHB STROBE pch qb Q REF}
# track order, nearest the row first, so that the busiest nets have the shortest drops.
# the gate-side VSS track of the input pair's dummies lies between RBL and the sampled
# reference, because the 0.44 fF between their tracks pulled the sample 10 mV down
# in a read of 0
set comparator_order {common d1 d2 RBL VSS VDD ref_sample x1 x2 set rst state statebar Q STROBE}
cellname create esswin_comparator
set rails 1
set comparator [draw_cell esswin_comparator $comparator_devices $comparator_rows $lower_lines \
    $comparator_ports $comparator_order {RBL PCHB} 1]
label_cell $comparator $lower_lines $comparator_ports
gds write build/layout/esswin_comparator.gds

# column: comparator at the bottom, then the precharge and rows 0 to 15
cellname create esswin_column
load esswin_column
getcell esswin_comparator child 0 0 parent 0 0
set y [lindex $comparator 1]
getcell esswin_precharge child 0 0 parent 0 [um $y]
set y [expr {$y + [lindex $precharge 1]}]
set array_bottom $y
for {set row 0} {$row < 16} {incr row} {
    getcell esswin_bitcell child 0 0 parent 0 [um $y]
    foreach {net ky} [lindex $bitcell 3] {
        pin $net$row metal3 0.0 [expr {$y + $ky - 0.1}] 0.3 [expr {$y + $ky + 0.1}]
    }
    set y [expr {$y + [lindex $bitcell 1]}]
}

# column ports
foreach {net cx width} $array_lines {
    if {[info exists pinned($net)]} continue
    set pinned($net) 1
    pin $net metal4 [expr {$cx - 0.1}] [expr {$y - 0.4}] [expr {$cx + 0.1}] [expr {$y - 0.2}]
}
pin PCHB metal4 2.55 [expr {$array_bottom - 0.4}] 2.75 [expr {$array_bottom - 0.2}]
foreach {net ky} [lindex $comparator 3] {
    pin $net metal3 0.0 [expr {$ky - 0.1}] 0.3 [expr {$ky + 0.1}]
}
gds write build/layout/esswin_column.gds
quit -noprompt
