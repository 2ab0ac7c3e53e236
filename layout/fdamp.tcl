proc fdamp_um {v} {
    return [format %.3fum [fdamp_grid $v]]
}

proc fdamp_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc fdamp_rect {layer x1 y1 x2 y2} {
    box [fdamp_um $x1] [fdamp_um $y1] [fdamp_um $x2] [fdamp_um $y2]
    paint $layer
}

proc fdamp_pin {name net layer x1 y1 x2 y2} {
    box [fdamp_um $x1] [fdamp_um $y1] [fdamp_um $x2] [fdamp_um $y2]
    label $net c $layer
    port make
    set ::pins($name,$net) [list $layer [fdamp_grid $x1] [fdamp_grid $y1] [fdamp_grid $x2] [fdamp_grid $y2]]
}

# unit devices, generated once a session
# generate into the cell being drawn, then delete the instance and keep the cell
proc fdamp_device {kind} {
    global fdamp_dev
    if {[info exists fdamp_dev($kind)]} {
        return $fdamp_dev($kind)
    }
    set w [expr {$kind eq "n" ? 0.15 : 0.45}]
    set before [cellname list allcells]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_${kind}mos fdamp_tmp_$kind w $w l 4 nf 1 \
        polycov 90 viasrc 0 viadrn 0 viagate 0
    foreach c [cellname list allcells] {
        if {[lsearch -exact $before $c] < 0} { set fdamp_dev($kind) $c }
    }
    select cell fdamp_tmp_$kind
    delete
    select clear
    return $fdamp_dev($kind)
}

# columns left to right: outp's main and drive units, outp's sense units, the
# common-mode units on the axis, then outn's mirrored. every unit is drawn alike and
# never flipped, drain to the left, so matched units share one orientation
proc fdamp_cell {name units} {
    if {$units != 1 && $units != 2} {
        error "fdamp_cell: units must be 1 or 2"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "fdamp_cell: cell $name exists already"
    }
    set caller [cellname list window]
    # box values fails while there is no box yet
    if {[catch {box values} callbox]} { set callbox {} }
    # create first, so that load does not read a stale .mag from disk
    cellname create $name
    load $name
    set ndev [fdamp_device n]
    set pdev [fdamp_device p]
    set u $units

    # gate, drain of each unit from the middle outwards, the same list for both stacks
    set half [expr {$u % 2 == 0 ? $u / 2 : 0}]
    set odd [expr {$u % 2}]
    set col(0) [concat [lrepeat [expr {2 * $u}] {inp outp}] [lrepeat $u {cmb_b outp}]]
    set col(1) [concat [lrepeat $u {outp cma}] [lrepeat $half {cma cma}]]
    set col(2) [concat [lrepeat [expr {2 * $u}] {cma cmb}] [lrepeat $u {cmb cmb}] \
        [lrepeat $odd {cma cma}]]
    set col(3) [concat [lrepeat $u {outn cma}] [lrepeat $half {cma cma}]]
    set col(4) [concat [lrepeat [expr {2 * $u}] {inn outn}] [lrepeat $u {cmb_b outn}]]
    set dnet {outp cma cmb cma outn}
    # gate tracks, x from the column centre; n side mirrors p side
    set gx(0) {inp -0.4 cmb_b 0.8}
    set gx(1) {outp -0.4 cma 0.8}
    set gx(2) {cma 0.0 cmb_b -1.2 cmb 1.2}
    set gx(3) {outn 0.4 cma -0.8}
    set gx(4) {inn 0.4 cmb_b -0.8}

    set rows 0
    for {set i 0} {$i < 5} {incr i} {
        set rows [expr {max($rows, [llength $col($i)])}]
    }

    # floorplan
    set pitch 5.4
    set x0 2.72
    set wd [expr {2 * $x0 + 4 * $pitch}]
    for {set i 0} {$i < 5} {incr i} { set xc($i) [expr {$x0 + $i * $pitch}] }
    set ntop [expr {1.3 + ($rows - 1) * 1.12}]
    set y1 [expr {$ntop + 0.77}]
    set y2 [expr {$y1 + 0.45}]
    set y3 [expr {$y2 + 0.45}]
    set pbot [expr {$y3 + 0.91}]
    set ptop [expr {$pbot + ($rows - 1) * 1.40}]
    set ht [expr {$ptop + 2.45}]

    # wells, taps and rails
    fdamp_rect nwell 0 [expr {$pbot - 0.6}] $wd $ht
    fdamp_rect metal1 0 0 $wd 0.5
    fdamp_rect ptap 0.1 0.08 [expr {$wd - 0.1}] 0.42
    fdamp_rect ptapc 0.2 0.17 [expr {$wd - 0.2}] 0.33
    fdamp_rect metal1 0 [expr {$ptop + 0.85}] $wd [expr {$ptop + 1.35}]
    fdamp_rect metal1 0 [expr {$ptop + 1.65}] $wd [expr {$ptop + 2.15}]
    fdamp_rect ntap 0.4 [expr {$ptop + 1.73}] [expr {$wd - 0.4}] [expr {$ptop + 2.07}]
    fdamp_rect ntapc 0.5 [expr {$ptop + 1.82}] [expr {$wd - 0.5}] [expr {$ptop + 1.98}]

    # devices
    for {set i 0} {$i < 5} {incr i} {
        set x $xc($i)
        set dn [lindex $dnet $i]
        set k 0
        foreach dev $col($i) {
            lassign $dev g d
            set yn [expr {$ntop - $k * 1.12}]
            set yp [expr {$pbot + $k * 1.40}]
            getcell $ndev child 0 0 parent [fdamp_um $x] [fdamp_um $yn]
            getcell $pdev child 0 0 parent [fdamp_um $x] [fdamp_um $yp]
            # drain contacts are under the M1 minimum area: widen them outwards
            fdamp_rect metal1 [expr {$x - 2.55}] [expr {$yn - 0.105}] [expr {$x - 2.07}] [expr {$yn + 0.105}]
            fdamp_rect metal1 [expr {$x - 2.55}] [expr {$yp - 0.155}] [expr {$x - 2.04}] [expr {$yp + 0.155}]
            # gate vias, nmos on its upper strip, pmos on its lower
            # pad each one: the strip's metal1 is no wider than the via
            set tx [expr {$x + [dict get $gx($i) $g]}]
            fdamp_rect metal1 [expr {$tx - 0.15}] [expr {$yn + 0.2}] [expr {$tx + 0.15}] [expr {$yn + 0.41}]
            fdamp_rect metal1 [expr {$tx - 0.15}] [expr {$yp - 0.55}] [expr {$tx + 0.15}] [expr {$yp - 0.34}]
            fdamp_rect via1 [expr {$tx - 0.1}] [expr {$yn + 0.205}] [expr {$tx + 0.1}] [expr {$yn + 0.405}]
            fdamp_rect via1 [expr {$tx - 0.1}] [expr {$yp - 0.545}] [expr {$tx + 0.1}] [expr {$yp - 0.345}]
            lappend span($i,$g) [expr {$yn + 0.155}] [expr {$yn + 0.455}] \
                [expr {$yp - 0.595}] [expr {$yp - 0.295}]
            if {$g eq $d} {
                # diode: drain to the upper gate strip on metal1
                fdamp_rect metal1 [expr {$x - 2.37}] [expr {$yn - 0.105}] [expr {$x - 2.07}] [expr {$yn + 0.41}]
                fdamp_rect metal1 [expr {$x - 2.37}] [expr {$yn + 0.20}] [expr {$x - 1.70}] [expr {$yn + 0.41}]
                fdamp_rect metal1 [expr {$x - 2.34}] [expr {$yp - 0.155}] [expr {$x - 2.04}] [expr {$yp + 0.55}]
                fdamp_rect metal1 [expr {$x - 2.34}] [expr {$yp + 0.34}] [expr {$x - 1.70}] [expr {$yp + 0.55}]
            }
            if {$d eq $dn} {
                fdamp_rect via1 [expr {$x - 2.32}] [expr {$yn - 0.1}] [expr {$x - 2.12}] [expr {$yn + 0.1}]
                fdamp_rect via1 [expr {$x - 2.29}] [expr {$yp - 0.15}] [expr {$x - 2.09}] [expr {$yp + 0.15}]
                lappend span($i,drain) [expr {$yn - 0.15}] [expr {$yp + 0.2}]
            }
            incr k
        }
        # sources on metal1 straps to the rails
        fdamp_rect metal1 [expr {$x + 2.18}] 0.5 [expr {$x + 2.34}] [expr {$ntop + 0.105}]
        fdamp_rect metal1 [expr {$x + 2.18}] [expr {$pbot - 0.155}] [expr {$x + 2.34}] [expr {$ptop + 0.85}]
    }

    # joins across the gap between the stacks
    set hook [dict create \
        cma [list $y1 [expr {$xc(1) - 2.205}] [expr {$xc(3) - 2.205}] $xc(2)] \
        outp [list $y2 [expr {$xc(0) - 2.205}] [expr {$xc(1) - 0.4}]] \
        cmb [list $y2 [expr {$xc(2) - 2.205}] [expr {$xc(2) + 1.2}]] \
        outn [list $y2 [expr {$xc(3) + 0.4}] [expr {$xc(4) - 2.205}]] \
        cmb_b [list $y3 [expr {$xc(0) + 0.8}] [expr {$xc(2) - 1.2}] [expr {$xc(4) - 0.8}]]]
    if {$half > 0} {
        dict lappend hook cma [expr {$xc(1) + 0.8}] [expr {$xc(3) - 0.8}]
    }
    dict for {net spec} $hook {
        set y [lindex $spec 0]
        set xs [lsort -real [lrange $spec 1 end]]
        fdamp_rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.11}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.11}]
        foreach x $xs {
            fdamp_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set joined([format %.3f $x]) $y
        }
    }

    # metal2 tracks; signal pins run to the top edge
    set pinned {0,drain outp 4,drain outn 0,inp inp 4,inn inn 2,cmb cmb 2,cmb_b cmb_b}
    for {set i 0} {$i < 5} {incr i} {
        set x $xc($i)
        set tracks [list drain -2.205 {*}$gx($i)]
        foreach {g off} $tracks {
            set tx [expr {$x + $off}]
            set hw [expr {$g eq "drain" ? 0.125 : 0.1}]
            set ys {}
            if {[info exists span($i,$g)]} { set ys $span($i,$g) }
            set key [format %.3f $tx]
            if {[info exists joined($key)]} {
                lappend ys [expr {$joined($key) - 0.15}] [expr {$joined($key) + 0.15}]
            }
            if {[dict exists $pinned $i,$g]} {
                lappend ys $ht
                set pinat([dict get $pinned $i,$g]) [list [expr {$tx - $hw}] [expr {$tx + $hw}]]
            }
            if {$ys eq {}} continue
            fdamp_rect metal2 [expr {$tx - $hw}] [tcl::mathfunc::min {*}$ys] \
                [expr {$tx + $hw}] [tcl::mathfunc::max {*}$ys]
        }
    }

    # ports, in the schematic's order
    foreach net {inp inn outp outn cmb cmb_b} {
        lassign $pinat($net) xa xb
        fdamp_pin $name $net metal2 $xa [expr {$ht - 0.5}] $xb $ht
    }
    fdamp_pin $name vdda metal1 0 [expr {$ptop + 0.85}] $wd [expr {$ptop + 1.35}]
    fdamp_pin $name vss metal1 0 0 $wd 0.5
    fdamp_pin $name vbp metal1 0 [expr {$ptop + 1.65}] $wd [expr {$ptop + 2.15}]

    set ::pins($name,size) [list [fdamp_grid $wd] [fdamp_grid $ht]]
    select clear
    if {$caller ne "" && $caller ne $name} { load $caller }
    if {[llength $callbox] == 4} { box {*}[lmap v $callbox {fdamp_um $v}] }
    return $name
}
