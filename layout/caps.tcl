proc caps_cell {name} {
    set prev [cellname list window]
    pushbox
    load $name
    box values 0 0 0 0

    # unit device
    magic::gencell sg13g2::cap_cmim caps_tmp w 12.8 l 12.8
    set unit [lindex [cellname list children $name] 0]
    select cell caps_tmp
    delete
    select clear

    set paint {{layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set swap {{net} {
        if {$net eq "vss"} {return vss}
        if {[string index $net end] eq "p"} {return [string range $net 0 end-1]n}
        return [string range $net 0 end-1]p
    }}

    # groups: p top, p bottom, n top, n bottom
    array set grp {
        S {sp csp sn csn}
        F {sp cfp sn cfn}
        H {h1p sp h1n sn}
        T {o1p t2n o1n t2p}
        C {o1p x1n o1n x1p}
        D {vss vss vss vss}
    }
    # quadrant rows from the array's centre outward, columns from the left edge in
    set quad {{T C C F F S} {C C F F H F} {C T H F F F}}
    # channel order: t2 never beside the opposite side's x1, which feeds a2 back positively
    set order {t2n o1p x1n x1p o1n t2p h1n h1p csp csn cfp cfn sp sn}
    set a2 {t2n o1p x1n x1p o1n t2p}
    # only the summing nodes and held plates get vss shields
    set quiet {sp sn cfp cfn}
    set nr 6
    set nc 12

    # unit 14 um, rows 0.6 um apart
    set u 14.0
    set py 14.6
    set wb 0.3

    # left half: group, side and nets of each place
    for {set r 0} {$r < $nr} {incr r} {
        set q [expr {$r < 3 ? 2 - $r : $r - 3}]
        for {set c 0} {$c < 6} {incr c} {
            set g [lindex $quad $q $c]
            set nets $grp($g)
            if {$r >= 3} {
                set place($r,$c) [list $g p [lindex $nets 0] [lindex $nets 1]]
            } else {
                set place($r,$c) [list $g n [lindex $nets 2] [lindex $nets 3]]
            }
        }
    }

    # columns 0 and 1 share the channel between them, the others use the one on their right
    array set chof {0 0 1 0 2 2 3 3 4 4 5 5}
    array set dir {0 r 1 l 2 r 3 r 4 r 5 r}
    set chans {0 2 3 4 5}
    foreach k $chans {
        set have {}
        for {set c 0} {$c < 6} {incr c} {
            if {$chof($c) != $k} continue
            for {set r 0} {$r < $nr} {incr r} {
                lappend have {*}[lrange $place($r,$c) 2 3]
            }
        }
        set tr($k) {}
        if {"vss" in $have} {set tr($k) {vss}}
        foreach n $order {
            if {$n ni $have} continue
            if {$n in $quiet} {
                if {[lindex $tr($k) end] ne "vss"} {lappend tr($k) vss}
                lappend tr($k) $n vss
            } else {
                lappend tr($k) $n
            }
        }
    }
    set gapof {{a b} {
        if {"$a $b" in {{x1n x1p} {x1p x1n}}} {return 1.6}
        return 1.0
    }}

    # column and track places, left half
    set x [expr {$u + 0.6}]
    for {set c 0} {$c < 6} {incr c} {
        set colx($c) $x
        set xe [expr {$x + $u}]
        if {$c == 1} {
            # no channel between columns 1 and 2; plates 2.4 um apart
            set x [expr {$xe + 2.4}]
            continue
        }
        set k $chof($c)
        set tx($k) [list [expr {$xe + 1.05}]]
        foreach a [lrange $tr($k) 0 end-1] b [lrange $tr($k) 1 end] {
            lappend tx($k) [expr {[lindex $tx($k) end] + $wb + [apply $gapof $a $b]}]
        }
        if {$c == 0} {
            set x [expr {[lindex $tx($k) end] + 1.05}]
        } elseif {$c < 5} {
            set x [expr {[lindex $tx($k) end] + 1.0}]
        } else {
            # keep the two middle columns' top plate tabs 1.64 um apart on TopMetal1
            set xc [expr {[lindex $tx($k) end-1] + 1.48}]
            lset tx($k) end $xc
        }
    }
    set w [expr {2.0 * $xc}]
    set mx {{w x} {expr {$w - $x}}}

    # crossbar stack, top down: shielded bars nearest the array keep their tracks short beside the shields;
    # a2's nets each beside their own capacitor's other plate, h1 and cs between the two sides
    set bars {vss}
    foreach n {sp sn cfp cfn} {lappend bars $n vss}
    lappend bars x1n o1p t2n h1p h1n csp csn t2p o1n x1p
    set nb [llength $bars]
    set jv [lsearch -exact -all $bars vss]
    set jv [lindex $jv end]
    set bar0 1.0
    set bw 0.4
    set y $bar0
    for {set j [expr {$nb - 1}]} {$j >= 0} {incr j -1} {
        set barlo($j) $y
        set a [lindex $bars $j]
        set b [lindex $bars $j-1]
        set gap [apply $gapof $a $b]
        if {$a in $a2 && $b in $a2} {set gap [expr {$gap + 1.0}]}
        if {"$b $a" in {{vss x1n} {t2n h1p} {csn t2p}}} {set gap 3.0}
        set y [expr {$y + $bw + $gap}]
    }
    set yring [expr {$barlo(0) + $bw + 1.5}]
    set h [expr {$yring + ($nr + 2) * $py - 0.6}]
    set row0 [expr {$yring + $py}]

    # bus spans per net, both halves
    foreach n $bars {set bx($n) {}}

    set shapes {}
    # units, tabs and buses, left half; the right half is its mirror with p and n swapped
    foreach k $chans {
        foreach n $tr($k) {set yt($k,$n) 0.0}
    }
    for {set c 0} {$c < 6} {incr c} {
        set k $chof($c)
        set x0 $colx($c)
        set xe [expr {$x0 + $u}]
        for {set r 0} {$r < $nr} {incr r} {
            set y0 [expr {$row0 + $r * $py}]
            lassign $place($r,$c) g side tnet bnet
            set kb [lsearch -exact $tr($k) $bnet]
            set kt [lsearch -exact $tr($k) $tnet]
            set xb [lindex $tx($k) $kb]
            set xt [lindex $tx($k) $kt]
            # bottom tabs from the two sides of a shared channel at different heights
            set yb [expr {$dir($c) eq "r" ? 3.0 : 5.0}]
            set yt($k,$bnet) [expr {max($yt($k,$bnet), $y0 + $yb + 1.0)}]
            set yt($k,$tnet) [expr {max($yt($k,$tnet), $y0 + 8.8)}]
            if {$dir($c) eq "r"} {
                lappend shapes [list m5 [expr {$xe - 1.0}] [expr {$y0 + $yb}] [expr {$xb + 0.15}] [expr {$y0 + $yb + 1.0}]]
                lappend shapes [list m6 [expr {$xe - 1.0}] [expr {$y0 + 8.5}] [expr {$xt + 0.66}] [expr {$y0 + 10.14}]]
            } else {
                lappend shapes [list m5 [expr {$xb - 0.15}] [expr {$y0 + $yb}] [expr {$x0 + 1.0}] [expr {$y0 + $yb + 1.0}]]
                lappend shapes [list m6 [expr {$xt - 0.66}] [expr {$y0 + 8.5}] [expr {$x0 + 1.0}] [expr {$y0 + 10.14}]]
            }
            lappend shapes [list via4 [expr {$xb - 0.1}] [expr {$y0 + $yb + 0.3}] [expr {$xb + 0.1}] [expr {$y0 + $yb + 0.7}]]
            lappend shapes [list m5 [expr {$xt - 0.31}] [expr {$y0 + 8.2}] [expr {$xt + 0.31}] [expr {$y0 + 9.63}]]
            lappend shapes [list via5 [expr {$xt - 0.31}] [expr {$y0 + 9.01}] [expr {$xt + 0.31}] [expr {$y0 + 9.63}]]
            lappend shapes [list via4 [expr {$xt - 0.1}] [expr {$y0 + 8.3}] [expr {$xt + 0.1}] [expr {$y0 + 8.7}]]
        }
    }
    # tracks, each from its own net's crossbar up to its highest unit
    foreach k $chans {
        foreach n $tr($k) xt $tx($k) {
            set hw [expr {$wb / 2.0}]
            if {$n eq "vss"} {
                set yhi [expr {$row0 + $nr * $py + 10.8}]
                set ylo $barlo($jv)
                if {$k == 5 && $xt == $xc} {set hw 0.3; set ylo 0.0}
                apply $paint m4 [expr {$xt - $hw}] $ylo [expr {$xt + $hw}] $yhi
                apply $paint m4 [apply $mx $w [expr {$xt + $hw}]] $ylo [apply $mx $w [expr {$xt - $hw}]] $yhi
            } else {
                set ylo $barlo([lsearch -exact $bars $n])
                apply $paint m4 [expr {$xt - $hw}] $ylo [expr {$xt + $hw}] $yt($k,$n)
                set ylo $barlo([lsearch -exact $bars [apply $swap $n]])
                apply $paint m4 [apply $mx $w [expr {$xt + $hw}]] $ylo [apply $mx $w [expr {$xt - $hw}]] $yt($k,$n)
            }
            lappend bx($n) $xt
            lappend bx([apply $swap $n]) [apply $mx $w $xt]
        }
    }

    # paint left half and mirror
    foreach s $shapes {
        lassign $s l x1 y1 x2 y2
        apply $paint $l $x1 $y1 $x2 $y2
        apply $paint $l [apply $mx $w $x2] $y1 [apply $mx $w $x1] $y2
    }

    # units
    set i 0
    for {set r -1} {$r <= $nr} {incr r} {
        set y0 [expr {$row0 + $r * $py}]
        set xs [list 0.0 [expr {$w - $u}]]
        if {$r < 0 || $r == $nr} {
            for {set c 0} {$c < 6} {incr c} {
                lappend xs $colx($c) [expr {$w - $colx($c) - $u}]
            }
        } else {
            for {set c 0} {$c < 6} {incr c} {
                lassign $place($r,$c) g side
                set so [expr {$side eq "p" ? "n" : "p"}]
                box position [format %.3fum $colx($c)] [format %.3fum $y0]
                getcell $unit
                identify c${g}${side}_${r}_$c
                box position [format %.3fum [expr {$w - $colx($c) - $u}]] [format %.3fum $y0]
                getcell $unit
                identify c${g}${so}_${r}_[expr {$nc - 1 - $c}]
            }
        }
        foreach xd $xs {
            box position [format %.3fum $xd] [format %.3fum $y0]
            getcell $unit
            identify dummy_[incr i]
        }
    }
    select clear

    # dummy ring: straps along the top and bottom rows, vias where they cross a channel
    set lefts [list 0.0]
    for {set c 0} {$c < 6} {incr c} {lappend lefts $colx($c)}
    foreach y0 [list $yring [expr {$row0 + $nr * $py}]] {
        foreach a [lrange $lefts 0 end-1] b [lrange $lefts 1 end] {
            foreach {x1 x2} [list [expr {$a + $u - 1.0}] [expr {$b + 1.0}] \
                    [apply $mx $w [expr {$b + 1.0}]] [apply $mx $w [expr {$a + $u - 1.0}]]] {
                apply $paint m5 $x1 [expr {$y0 + 3.0}] $x2 [expr {$y0 + 11.0}]
                apply $paint m6 $x1 [expr {$y0 + 4.0}] $x2 [expr {$y0 + 10.0}]
                if {$x2 - $x1 > 6.0} {
                    set xm [expr {($x1 + $x2) / 2.0}]
                    apply $paint via5 [expr {$xm - 0.31}] [expr {$y0 + 6.69}] [expr {$xm + 0.31}] [expr {$y0 + 7.31}]
                }
            }
        }
        # middle channel
        set a [expr {$colx(5) + $u - 1.0}]
        apply $paint m5 $a [expr {$y0 + 3.0}] [apply $mx $w $a] [expr {$y0 + 11.0}]
        apply $paint m6 $a [expr {$y0 + 4.0}] [apply $mx $w $a] [expr {$y0 + 10.0}]
        foreach xm [list [expr {$xc - 3.0}] [expr {$xc + 3.0}]] {
            apply $paint via5 [expr {$xm - 0.31}] [expr {$y0 + 6.69}] [expr {$xm + 0.31}] [expr {$y0 + 7.31}]
        }
        foreach xv $bx(vss) {
            apply $paint via4 [expr {$xv - 0.1}] [expr {$y0 + 3.3}] [expr {$xv + 0.1}] [expr {$y0 + 3.7}]
            apply $paint via4 [expr {$xv - 0.1}] [expr {$y0 + 10.3}] [expr {$xv + 0.1}] [expr {$y0 + 10.7}]
        }
    }
    # dummy ring: straps down the side columns
    for {set r -1} {$r < $nr} {incr r} {
        set y0 [expr {$row0 + $r * $py}]
        foreach xd [list 0.0 [expr {$w - $u}]] {
            apply $paint m5 [expr {$xd + 3.0}] [expr {$y0 + 13.0}] [expr {$xd + 11.0}] [expr {$y0 + $py + 1.0}]
            apply $paint m6 [expr {$xd + 4.0}] [expr {$y0 + 13.0}] [expr {$xd + 10.0}] [expr {$y0 + $py + 1.0}]
        }
    }

    # pin places
    set pinx {}
    set c5 $colx(5)
    set c4 $colx(4)
    foreach n {sp cfp csp h1p o1p t2n x1n} xp [list [expr {$c5 + 11.5}] [expr {$c5 + 8.5}] \
            [expr {$c5 + 5.5}] [expr {$c5 + 2.5}] [expr {$c4 + 11.5}] [expr {$c4 + 8.5}] [expr {$c4 + 5.5}]] {
        dict set pinx $n $xp
        dict set pinx [apply $swap $n] [apply $mx $w $xp]
    }
    # pins at the bottom edge
    foreach n {sp sn csp csn cfp cfn h1p h1n o1p o1n t2p t2n x1p x1n vss} {
        if {$n eq "vss"} {
            set rect [list [expr {$xc - 0.3}] 0.0 [expr {$xc + 0.3}] $barlo($jv)]
        } else {
            set xp [dict get $pinx $n]
            set j [lsearch -exact $bars $n]
            set rect [list [expr {$xp - 0.3}] 0.0 [expr {$xp + 0.3}] [expr {$barlo($j) + $bw}]]
            apply $paint m4 {*}$rect
        }
        lassign $rect x1 y1 x2 y2
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum [expr {$y1 + 0.5}]]
        label $n c metal4
        select area label
        port make
        select clear
        set ::pins($name,$n) [list metal4 {*}[lmap v $rect {format %.3f $v}]]
    }

    # crossbars: shielded ones on metal3, whose thinner sides couple less to the shields; the rest on metal5
    for {set j 0} {$j < $nb} {incr j} {
        set n [lindex $bars $j]
        lassign [expr {$n in $quiet || $n eq "vss" ? {m3 via3} : {m5 via4}}] ml vl
        set xs $bx($n)
        if {$n ne "vss"} {lappend xs [dict get $pinx $n]}
        set xs [lsort -real $xs]
        set ylo $barlo($j)
        set yhi [expr {$ylo + $bw}]
        apply $paint $ml [expr {[lindex $xs 0] - 0.3}] $ylo [expr {[lindex $xs end] + 0.3}] $yhi
        foreach xv $xs {
            apply $paint $vl [expr {$xv - 0.1}] [expr {$ylo + 0.1}] [expr {$xv + 0.1}] [expr {$yhi - 0.1}]
        }
    }

    box values 0 0 [format %.3fum $w] [format %.3fum $h]
    set un [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$un
    load $prev
    popbox
}
