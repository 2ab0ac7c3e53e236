random seed 1
set here [file dirname [file normalize [info script]]]
source $here/fdamp.tcl
source $here/caps.tcl

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# one generated cell for each device size, with its terminal offsets read back from its file
proc device {type w l} {
    global devices
    set key $type/$w/$l
    if {[info exists devices($key)]} { return $devices($key) }
    box 0 0 0 0
    set inst gen_$type
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 botc 0 viasrc 0 viadrn 0
    set cell [instance list celldef $inst]
    writeall force $cell
    select cell $inst
    delete
    set fh [open $cell.mag]
    set text [read $fh]
    close $fh
    set terms {}
    foreach {all x y name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $text] {
        dict set terms $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
    }
    set devices($key) [list $cell $terms]
    return $devices($key)
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

# wiring to the channel: metal2 comes up from below, metal4 down from the array
set stubs {}
proc stub {net layer x y} {
    lappend ::stubs [list $net $layer $x $y]
}

# d and s jog out on metal1 to their via1, so that the three metal2 stubs clear each other
proc transistor {type w l x y d g s} {
    lassign [device $type $w $l] cell terms
    place $cell $x $y
    lassign [dict get $terms D] dx dy
    lassign [dict get $terms S] sx sy
    lassign [dict get $terms G] gx gy
    set dx [expr {$x + $dx}]
    set sx [expr {$x + $sx}]
    set gx [expr {$x + $gx}]
    set dy [expr {$y + $dy}]
    set sy [expr {$y + $sy}]
    set gy [expr {$y + $gy}]
    set vd [expr {$dx - 0.35}]
    set vs [expr {$sx + 0.35}]
    set h [expr {$w / 2.0 - 0.07}]
    rect metal1 [expr {$vd - 0.15}] [expr {$dy - $h}] $dx [expr {$dy + $h}]
    rect metal1 $sx [expr {$sy - $h}] [expr {$vs + 0.15}] [expr {$sy + $h}]
    rect via1 [expr {$vd - 0.15}] [expr {$dy - 0.15}] [expr {$vd + 0.15}] [expr {$dy + 0.15}]
    rect via1 [expr {$vs - 0.15}] [expr {$sy - 0.15}] [expr {$vs + 0.15}] [expr {$sy + 0.15}]
    stub $d metal2 $vd $dy
    stub $g metal2 $gx $gy
    stub $s metal2 $vs $sy
}

# a placed cell's pin joins the channel from its edge
proc cellpin {cell pin x y net} {
    lassign $::pins($cell,$pin) layer x1 y1 x2 y2
    set cx [expr {$x + ($x1 + $x2) / 2.0}]
    switch $layer {
        metal2 { stub $net metal2 $cx [expr {$y + $y2}] }
        metal3 {
            set yb [expr {$y + $y1}]
            rect via3 [expr {$cx - 0.15}] $yb [expr {$cx + 0.15}] [expr {$yb + 0.3}]
            stub $net metal4 $cx [expr {$yb + 0.3}]
        }
        metal4 { stub $net metal4 $cx [expr {$y + $y1}] }
        default { error "pin $cell $pin on $layer" }
    }
}

# switches of one side, from the amplifiers outward
# the n side mirrors the p side's order and swaps d and s, so that each net keeps its place
set bank {
    sg13_lv_nmos 0.3 1    m2p  b2  vinv
    sg13_lv_nmos 0.3 1    m2p  b1e x1p
    sg13_lv_nmos 0.3 1    t2p  b1e m2p
    sg13_lv_nmos 0.3 0.15 cfpm b2  x1p
    sg13_lv_nmos 0.3 0.15 cfp  b2  cfpm
    sg13_lv_nmos 0.3 1    m1p  b2  vinv
    sg13_lv_nmos 0.3 1    m1p  b1e o1p
    sg13_lv_nmos 0.3 1    h1p  b1e m1p
    sg13_lv_nmos 0.3 1    sp   b1e vinv
    sg13_lv_nmos 0.5 0.5  csp  b2  dacp
    sg13_lv_nmos 0.5 0.13 csp  b1  vinp
    sg13_lv_pmos 1   0.5  csp  g2n dacp
    sg13_lv_pmos 1   0.5  csp  g1n vinp
}
set npins {csp csn sp sn cfp cfn cfpm cfnm x1p x1n h1p h1n m1p m1n o1p o1n t2p t2n m2p m2n vinp vinn dacp dacn}

proc other {net} {
    set i [lsearch -exact $::npins $net]
    if {$i < 0} { return $net }
    return [lindex $::npins [expr {$i ^ 1}]]
}

# returns the bank's outer x
proc draw_bank {side x0 y pitch} {
    set k 0
    foreach {type w l d g s} $::bank {
        if {$side eq "p"} {
            set x [expr {-$x0 - $k * $pitch}]
            transistor $type $w $l $x $y $s $g $d
        } else {
            set x [expr {$x0 + $k * $pitch}]
            transistor $type $w $l $x $y [other $d] $g [other $s]
        }
        incr k
    }
    return $x
}

# channel: one metal3 track a net, packed into rows by left edge; the summing nodes, the held
# plates, a1's and a2's inputs take the top rows, each between vss shields, next to the array.
# x1 next to h1 or t2 closes a loop around c_f: 2 fF from x1p to h1n raised the step 1% at tt
proc plan_rows {sensitive} {
    global spans
    set spans {}
    foreach s $::stubs {
        lassign $s net layer x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        if {$net in [concat {*}$sensitive] || $net eq "vss"} continue
        lappend order [list $net [lindex $span 0]]
    }
    set rows {}
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set row -1
        for {set i 0} {$i < [llength $rows]} {incr i} {
            if {[lindex $ends $i] < $a - 1.0} { set row $i; break }
        }
        if {$row < 0} {
            lappend rows [list $net]
            lappend ends $b
        } else {
            lset rows $row [concat [lindex $rows $row] $net]
            lset ends $row $b
        }
    }
    lappend rows vss
    foreach group $sensitive {
        set end -1e9
        foreach net [lsort -command {apply {{a b} {
            expr {[lindex [dict get $::spans $a] 0] < [lindex [dict get $::spans $b] 0] ? -1 : 1}
        }}} $group] {
            lassign [dict get $spans $net] a b
            if {$a < $end + 1.0} { error "channel: $group overlap in one row" }
            set end $b
        }
        lappend rows $group vss
    }
    return $rows
}

proc draw_channel {rows y0 pitch xl xr} {
    global spans track
    set i 0
    foreach row $rows {
        set y [expr {$y0 + $i * $pitch}]
        foreach net $row {
            if {$net eq "vss"} {
                set a $xl
                set b $xr
            } else {
                lassign [dict get $spans $net] a b
            }
            rect metal3 [expr {$a - 0.3}] [expr {$y - 0.15}] [expr {$b + 0.3}] [expr {$y + 0.15}]
            dict lappend track $net [list $a $y]
        }
        incr i
    }
    foreach s $::stubs {
        lassign $s net layer x y
        set ty [lindex [dict get $track $net] 0 1]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
            rect via2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        } else {
            rect metal4 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
            rect via3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
        }
    }
}

proc bbox {cell} {
    load $cell
    select top cell
    set b [box values]
    load int1
    return $b
}

# substrate tie under a bank, vss on metal1
proc ptap_strip {x1 x2 y} {
    rect ptap $x1 $y $x2 [expr {$y + 0.6}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y + 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.45}]
    rect metal1 $x1 [expr {$y + 0.1}] $x2 [expr {$y + 0.5}]
}

# n-well of the two pass-gate pmos, tied to vdd at its outer end
proc pass_well {xa xb y side} {
    if {$side eq "p"} {
        set x1 [expr {min($xa, $xb) - 3.0}]
        set x2 [expr {max($xa, $xb) + 1.5}]
    } else {
        set x1 [expr {min($xa, $xb) - 1.5}]
        set x2 [expr {max($xa, $xb) + 3.0}]
    }
    rect nwell $x1 [expr {$y - 1.2}] $x2 [expr {$y + 1.5}]
    if {$side eq "p"} { set t [expr {$x1 + 0.8}] } else { set t [expr {$x2 - 0.8}] }
    rect ntap [expr {$t - 0.3}] [expr {$y - 0.9}] [expr {$t + 0.3}] [expr {$y + 0.6}]
    rect ntapc [expr {$t - 0.15}] [expr {$y - 0.75}] [expr {$t + 0.15}] [expr {$y + 0.45}]
    rect via1 [expr {$t - 0.15}] [expr {$y + 0.15}] [expr {$t + 0.15}] [expr {$y + 0.45}]
    stub vdd metal2 $t [expr {$y + 0.3}]
    return [list $x1 $x2]
}

load int1 -force
fdamp_cell fdamp1 1
fdamp_cell fdamp2 2
caps_cell int1caps
load int1

# floor plan: switches and amplifiers in one strip, the channel above, the array on top
set pitch 3.0
set ybank 2.0
lassign [bbox fdamp1] a1x1 a1y1 a1x2 a1y2
lassign [bbox fdamp2] a2x1 a2y1 a2x2 a2y2
lassign [bbox int1caps] cx1 cy1 cx2 cy2
set wa1 [expr {$a1x2 - $a1x1}]
set wa2 [expr {$a2x2 - $a2x1}]
set gap 2.0
set xa1 [expr {-($wa1 + $wa2 + $gap) / 2.0 - $a1x1}]
set xa2 [expr {-($wa1 + $wa2 + $gap) / 2.0 + $wa1 + $gap - $a2x1}]
# amplifiers sit on the strip's vss rail
set ya 0
place fdamp1 $xa1 [expr {$ya - $a1y1}]
place fdamp2 $xa2 [expr {$ya - $a2y1}]
foreach {net pin} {h1p_b inp h1n_b inn o1p outp o1n outn a1cm cmb a1cm_b cmb_b} {
    cellpin fdamp1 $pin $xa1 [expr {$ya - $a1y1}] $net
}
foreach {net pin} {t2p inp t2n inn x1p outp x1n outn a2cm cmb a2cm_b cmb_b} {
    cellpin fdamp2 $pin $xa2 [expr {$ya - $a2y1}] $net
}

# supply rails of the amplifiers reach their pins past the outer ends
set ea [expr {-($wa1 + $wa2 + $gap) / 2.0}]
foreach {cell e} [list fdamp1 $ea fdamp2 [expr {-$ea}]] {
    set s [expr {$e < 0 ? -1 : 1}]
    foreach {net d} {vdda 1.3 vbp 0.6} {
        lassign $::pins($cell,$net) layer x1 y1 x2 y2
        set x [expr {$e + $s * $d}]
        rect metal1 [expr {min($e, $x) - 0.15}] [expr {$ya + $y1}] [expr {max($e, $x) + 0.15}] [expr {$ya + $y2}]
        set yc [expr {$ya + ($y1 + $y2) / 2.0}]
        rect via1 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
        stub $net metal2 $x $yc
    }
}

set x0 [expr {-$ea + 4.0}]
set outer_p [draw_bank p $x0 $ybank $pitch]
set outer_n [draw_bank n $x0 $ybank $pitch]
lassign [pass_well [expr {$outer_p + $pitch}] $outer_p $ybank p] wp1 wp2
lassign [pass_well $outer_n [expr {$outer_n - $pitch}] $ybank n] wn1 wn2
ptap_strip [expr {$wp2 + 0.6}] [expr {-$x0 + 1.5}] 0
ptap_strip [expr {$x0 - 1.5}] [expr {$wn1 - 0.6}] 0

# vss rail along the bottom, strapped to every vss track at both ends
set xl [expr {$wp1 - 1.0}]
set xr [expr {$wn2 + 1.0}]
rect metal1 $xl 0.1 $xr 0.5

# array centred above the channel; rows follow from the pins' x alone, so the array's stubs are
# planned at height 0 and laid again once the channel's height is known
set ych [expr {max($ybank + 2.0, $ya + $a1y2 - $a1y1, $ya + $a2y2 - $a2y1) + 1.5}]
set xcap [expr {-($cx1 + $cx2) / 2.0}]
set nets_caps {sp sn csp csn cfp cfn h1p h1n o1p o1n t2p t2n x1p x1n vss}
set strip $stubs
foreach net $nets_caps { cellpin int1caps $net $xcap 0 $net }
set rows [plan_rows {{sp sn} {cfp cfn} {h1p h1n} t2p t2n}]
set tpitch 0.8
set ycap [expr {$ych + [llength $rows] * $tpitch + 2.0 - $cy1}]
set stubs $strip
place int1caps $xcap $ycap
foreach net $nets_caps { cellpin int1caps $net $xcap $ycap $net }
draw_channel $rows $ych $tpitch $xl $xr

foreach x [list $xl $xr] {
    set ytop [lindex [dict get $track vss] end 1]
    rect metal2 [expr {$x - 0.15}] 0.1 [expr {$x + 0.15}] [expr {$ytop + 0.15}]
    rect via1 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 0.45
    foreach t [dict get $track vss] {
        set y [lindex $t 1]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# ports on their tracks
foreach net {vinp vinn dacp dacn x1p x1n h1p h1p_b h1n h1n_b a1cm a1cm_b a2cm a2cm_b vinv b1 b1e b2 g1n g2n vdd vdda vbp} {
    lassign [lindex [dict get $track $net] 0] x y
    pin $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
pin vss metal1 $xl 0.1 [expr {$xl + 1.0}] 0.5

load int1
select top cell
writeall force
gds write int1.gds
quit -noprompt
