# int1.tcl: Levsum's first integrator drawn in Magic on IHP SG13G2, from the kit's device generators.
# One script for this core only: it draws ota_fc and cmfb_sc as subcells, the common-centroid cap_cmim
# array, and int1 around them, and writes every cell (with the generators' device cells) as .mag files.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
#
# Environment: LAYOUT_OUT (default build/layout) is where the .mag files go; LAYOUT_CELLS (default
# "ota_fc cmfb_sc int1") the cells to draw, in order (int1 needs the other two).
#
# Layers: the subcells use Metal1 to Metal3 only, so int1 routes on Metal3 and Metal4 over them; Metal5
# and TopMetal1 are the cap_cmim plates (bottom plate Metal5, top plate TopMetal1, which is the device's
# first terminal). Every cell records its ports as ::port(CELL,NAME) = {layer x1 y1 x2 y2} in its own
# microns, so the level above can route to them after adding the instance's offset.

# ---------------------------------------------------------------------------------------------------
# common
# ---------------------------------------------------------------------------------------------------
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "ota_fc cmfb_sc int1"}]
file mkdir $out
cd $out                ;# new cells, the generators' ones too, are written where Magic stands
random seed 1          ;# the generators' cell names repeat from run to run
snap internal

# ==== ota_fc ========================================================================================
proc draw_ota_fc {} {
    error "draw_ota_fc: not drawn yet"
}
# ==== end ota_fc ====================================================================================

# ==== cmfb_sc =======================================================================================
proc draw_cmfb_sc {} {
    error "draw_cmfb_sc: not drawn yet"
}
# ==== end cmfb_sc ===================================================================================

# ==== int1 ==========================================================================================
# int1 is drawn as two subcells of its own and the assembly around ota_fc and cmfb_sc:
#   int1_caps  the 72 cap_cmim units of both sides in one common-centroid array inside a ring of dummy
#              units, over a grounded Metal4 plane, with a routing band under it that joins each net's
#              column tracks; every net leaves on the band's bottom edge.
#   int1_sw    the switches in one row under the array, NMOS in p-tap rings on VSSA, PMOS in n-wells
#              with n-tap rings on VDDA.
# Sizes come from the unit's outline and the kit's rules (um); the subcells' sizes and ports are read
# at run time from their bounding boxes and ::port entries.

# a dict's value, or an empty list
proc int1_dget {d k} {expr {[dict exists $d $k] ? [dict get $d $k] : {}}}

# paint one rectangle (um)
proc int1_r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The array: 12 columns x 6 rows of units. A quadrant cell (c, r), c 0..5, r 0..2, holds one group and
# gives four units: side A at (c, r) and (11-c, 5-r), side B at the mirror images (11-c, r) and
# (c, 5-r). Each group of either side is thus centred on the array's centre (its units pair off
# through it), and side B is side A mirrored left to right, so both sides see the same gradients
# (a two-unit group cannot be point-symmetric to its twin and centred at once: they would share
# places). Cs and Cr (the input and reference ratios to Cint1) take the two middle columns, their
# replicas C4s and C4r the next, C3 and Cint1 the outside.
set ::int1_quad {
    {Cint Cint Cint}
    {Cint Cint Cint}
    {C3   Cint Cint}
    {C3   C3   C3}
    {C4s  C4rA C4rB}
    {Cs   CrA  CrB}
}
# group: top and bottom net on side A, then on side B (top plate = TopMetal1 = first terminal)
array set ::int1_grp {
    Cs   {SA BSA   SB BSB}
    CrA  {SA CRPA  SB CRNA}
    CrB  {SA CRPB  SB CRNB}
    Cint {IA1 IA2  IB1 IB2}
    C3   {QA OUTP  QB OUTN}
    C4s  {QA B4A   QB B4B}
    C4rA {QA C4RPA QB C4RNA}
    C4rB {QA C4RPB QB C4RNB}
}

# unit at (c, r): side, top net, bottom net
proc int1_unit {c r} {
    set qr [expr {$r <= 2 ? $r : 5 - $r}]
    set qc [expr {$c <= 5 ? $c : 11 - $c}]
    set side [expr {(($c <= 5) == ($r <= 2)) ? "A" : "B"}]
    lassign $::int1_grp([lindex $::int1_quad $qc $qr]) ta ba tb bb
    return [expr {$side eq "A" ? [list A $ta $ba] : [list B $tb $bb]}]
}

proc int1_caps {} {
    file delete -force int1_caps.mag    ;# start from an empty cell, not last run's file
    load int1_caps -silent
    set U 14.06        ;# unit outline: the Metal5 bottom plate of a 12.86 um cap_cmim (0.6 um MIM.c)
    set TM 0.80        ;# its TopMetal1 top plate lies 0.8 um inside the outline
    set CH 10.40       ;# channel: three TopMetal1 tracks (1.8 wide, 1.64 apart, 0.84 off the plates)
    set RG 1.00        ;# gap between rows: tabs leave sideways, so only the plates' spacing counts
    set PX [expr {$U + $CH}]
    set PY [expr {$U + $RG}]
    set TW 1.80        ;# TopMetal1 track (TM1.a 1.64)
    set TS 1.64        ;# TopMetal1 space (TM1.b)
    set MW 0.60        ;# Metal4 track
    set MP 1.20        ;# Metal4 pitch
    set NI 14; set NJ 8 ;# grid with the dummy ring: i = c + 1, j = r + 1
    set W [expr {($NI - 1) * $PX + $U}]
    set H [expr {($NJ - 1) * $PY + $U}]
    set TIE 3.0        ;# dummy tie pads reach this far out of the ring

    # --- units: one generated cell, placed 112 times ---
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim int1_tmp w 12.86 l 12.86
    set unit [lindex [cellname list children int1_caps] 0]
    select cell int1_tmp
    delete
    for {set j 0} {$j < $NJ} {incr j} {
        for {set i 0} {$i < $NI} {incr i} {
            set x [expr {$i * $PX}]; set y [expr {$j * $PY}]
            box ${x}um ${y}um ${x}um ${y}um
            getcell $unit
            if {$i == 0 || $i == $NI - 1 || $j == 0 || $j == $NJ - 1} {
                identify CD_${i}_$j
            } else {
                identify C_[expr {$i - 1}]_[expr {$j - 1}]
            }
        }
    }
    select clear

    # --- tracks: which nets leave each column, and where ---
    # Bottom plates: a Metal5 tab into the channel on the column's outer side (left for columns 0..5,
    # right for 6..11, so the centre channel carries no bottom plate) down to a Metal4 track.
    # Top plates: side A's units into the left channel, side B's into the right one, on TopMetal1;
    # a column's tracks on one side are ordered so that a nearer track ends below every farther tab.
    set bot {}      ;# channel k (between grid i = k and k + 1) -> list of bottom nets
    set tops {}     ;# "k L" / "k R" -> top nets, nearest first (L: from column i = k, R: from i = k + 1)
    for {set c 0} {$c < 12} {incr c} {
        set i [expr {$c + 1}]
        set kb [expr {$c <= 5 ? $i - 1 : $i}]
        foreach side {A B} {
            set nets {}
            for {set r 0} {$r < 6} {incr r} {
                lassign [int1_unit $c $r] s t b
                if {$s ne $side} continue
                if {$b ni [int1_dget $bot $kb]} {dict lappend bot $kb $b}
                if {![dict exists $nets $t]} {dict set nets $t [list $r $r]}
                lassign [dict get $nets $t] lo hi
                dict set nets $t [list [expr {min($lo, $r)}] [expr {max($hi, $r)}]]
            }
            set order [lsort -command [list apply {{d a b} {
                expr {[lindex [dict get $d $a] 1] - [lindex [dict get $d $b] 1]}}} $nets] [dict keys $nets]]
            for {set n 1} {$n < [llength $order]} {incr n} {
                set lo [lindex [dict get $nets [lindex $order $n]] 0]
                set hi [lindex [dict get $nets [lindex $order [expr {$n - 1}]]] 1]
                if {$lo <= $hi} {error "int1_caps: column $c side $side: top tracks would cross"}
            }
            if {$side eq "A"} {dict set tops "[expr {$i - 1}] R" $order} else {dict set tops "$i L" $order}
        }
    }

    # the channel k spans x from (k * PX + U) to ((k + 1) * PX)
    set trk {}      ;# net -> list of {layer x} of its tracks that reach the band
    # Metal4 shield plane under the whole array (VSSA), opened where the channels' Metal4 tracks run
    int1_r metal4 0 -$TIE $W $H
    for {set k 0} {$k < $NI - 1} {incr k} {
        set x0 [expr {$k * $PX + $U}]
        set xm [expr {$x0 + $CH / 2.0}]
        set nets [int1_dget $bot $k]
        if {[llength $nets] == 0} continue
        set n [llength $nets]
        if {$n > 6} {error "int1_caps: channel $k holds $n bottom-plate tracks"}
        set xs [expr {$xm - ($n * $MP - ($MP - $MW)) / 2.0}]
        # the plane's opening: tracks plus 0.6 um, from the top of the highest tab down
        set ytop 0
        foreach b $nets {
            for {set c 0} {$c < 12} {incr c} {
                set kb [expr {$c <= 5 ? $c : $c + 1}]
                if {$kb != $k} continue
                for {set r 0} {$r < 6} {incr r} {
                    if {[lindex [int1_unit $c $r] 2] eq $b} {set ytop [expr {max($ytop, ($r + 2) * $PY)}]}
                }
            }
        }
        box [expr {$xs - 0.6}]um -${TIE}um [expr {$xs + $n * $MP - ($MP - $MW) + 0.6}]um ${ytop}um
        erase metal4
        set m 0
        foreach b $nets {
            set x [expr {$xs + $m * $MP}]
            set yt 0
            for {set c 0} {$c < 12} {incr c} {
                set kb [expr {$c <= 5 ? $c : $c + 1}]
                if {$kb != $k} continue
                for {set r 0} {$r < 6} {incr r} {
                    if {[lindex [int1_unit $c $r] 2] ne $b} continue
                    # Metal5 tab from the bottom plate's lower part to the track, via4 on the track
                    set y0 [expr {($r + 1) * $PY + 1.0}]
                    set px [expr {$c <= 5 ? ($c + 1) * $PX : ($c + 1) * $PX + $U}]
                    int1_r metal5 [expr {min($x, $px)}] $y0 [expr {max($x + $MW, $px)}] [expr {$y0 + 0.8}]
                    int1_r via4 $x $y0 [expr {$x + $MW}] [expr {$y0 + 0.8}]
                    set yt [expr {max($yt, $y0 + 0.8)}]
                }
            }
            int1_r metal4 $x -$TIE [expr {$x + $MW}] $yt
            dict lappend trk $b [list metal4 $x]
            incr m
        }
    }
    # TopMetal1 tracks: "k L" from the left column of channel k (near its left edge), "k R" from the
    # right column (near its right edge)
    dict for {key nets} $tops {
        lassign $key k s
        set m 0
        foreach t $nets {
            if {$s eq "L"} {
                set x [expr {$k * $PX + $U + 0.84 + $m * ($TW + $TS)}]
                set c [expr {$k - 1}]
            } else {
                set x [expr {($k + 1) * $PX - 0.84 - $TW - $m * ($TW + $TS)}]
                set c $k
            }
            set yt 0
            for {set r 0} {$r < 6} {incr r} {
                lassign [int1_unit $c $r] side tn
                if {$tn ne $t} continue
                # TopMetal1 tab from the top plate's upper part to the track
                set y1 [expr {($r + 2) * $PY - $RG - $TM}]
                set px [expr {$s eq "L" ? ($c + 1) * $PX + $U - $TM : ($c + 1) * $PX + $TM}]
                int1_r metal6 [expr {min($x, $px)}] [expr {$y1 - 2.0}] [expr {max($x + $TW, $px)}] $y1
                set yt [expr {max($yt, $y1)}]
            }
            int1_r metal6 $x -$TIE [expr {$x + $TW}] $yt
            dict lappend trk $t [list metal6 $x]
            incr m
        }
    }
    # the plane must not run wider than 30 um unslotted (Slt.c.M4): a 1 um slit down every channel
    # that has no Metal4 tracks; the plane stays joined along the top dummy row
    for {set k 0} {$k < $NI - 1} {incr k} {
        if {[llength [int1_dget $bot $k]] > 0} continue
        set xm [expr {$k * $PX + $U + $CH / 2.0}]
        box [expr {$xm - 0.5}]um -${TIE}um [expr {$xm + 0.5}]um [expr {($NJ - 1) * $PY}]um
        erase metal4
    }
    # check that no channel got more than three TopMetal1 tracks
    for {set k 0} {$k < $NI - 1} {incr k} {
        set n [expr {[llength [int1_dget $tops "$k L"]] + [llength [int1_dget $tops "$k R"]]}]
        if {$n > 3} {error "int1_caps: channel $k holds $n TopMetal1 tracks"}
    }

    # --- dummies: both plates on VSSA, tied outward (outside the ring there are no tracks) ---
    for {set j 0} {$j < $NJ} {incr j} {
        for {set i 0} {$i < $NI} {incr i} {
            if {!($i == 0 || $i == $NI - 1 || $j == 0 || $j == $NJ - 1)} continue
            set x [expr {$i * $PX}]; set y [expr {$j * $PY}]
            # direction out of the ring: left, right, down or up (corners go left or right)
            if {$i == 0} {
                set m5 [list [expr {$x - $TIE}] [expr {$y + 2}] $x [expr {$y + $U - 2}]]
            } elseif {$i == $NI - 1} {
                set m5 [list [expr {$x + $U}] [expr {$y + 2}] [expr {$x + $U + $TIE}] [expr {$y + $U - 2}]]
            } elseif {$j == 0} {
                set m5 [list [expr {$x + 2}] [expr {$y - $TIE}] [expr {$x + $U - 2}] $y]
            } else {
                set m5 [list [expr {$x + 2}] [expr {$y + $U}] [expr {$x + $U - 2}] [expr {$y + $U + $TIE}]]
            }
            lassign $m5 a b c d
            int1_r metal5 $a $b $c $d
            # TopMetal1 from the top plate over the pad, TopVia1 and Via4 to the plane in it
            set ta [expr {min($a, $x + $TM)}]; set tb [expr {min($b, $y + $TM)}]
            set tc [expr {max($c, $x + $U - $TM)}]; set td [expr {max($d, $y + $U - $TM)}]
            if {$i == 0 || $i == $NI - 1} {set tb [expr {$y + 2}]; set td [expr {$y + $U - 2}]} else {set ta [expr {$x + 2}]; set tc [expr {$x + $U - 2}]}
            int1_r metal6 $ta $tb $tc $td
            if {$i == 0 || $i == $NI - 1} {
                set va [expr {$a + 0.3}]; set vc [expr {$c - 0.3}]; set vb [expr {$b + 0.6}]; set vd [expr {$d - 0.6}]
            } else {
                set va [expr {$a + 0.6}]; set vc [expr {$c - 0.6}]; set vb [expr {$b + 0.3}]; set vd [expr {$d - 0.3}]
            }
            # TopVia1 on one half, Via4 to the plane on the other (no stacked cuts)
            int1_r metal4 $a $b $c $d
            if {$i == 0 || $i == $NI - 1} {
                set vm [expr {($vb + $vd) / 2.0}]
                int1_r via5 $va $vb $vc [expr {$vm - 0.3}]
                int1_r via4 $va [expr {$vm + 0.3}] $vc $vd
            } else {
                set vm [expr {($va + $vc) / 2.0}]
                int1_r via5 $va $vb [expr {$vm - 0.3}] $vd
                int1_r via4 [expr {$vm + 0.3}] $vb $vc $vd
            }
        }
    }

    # --- the band under the ring. Bottom-plate nets: each Metal4 track runs on down to a Metal3 bus
    # across its net's columns (Via3), and the track nearest the middle on to the band's bottom edge,
    # the net's port. Top-plate nets: their TopMetal1 tracks end on a Metal5 bus (TopVia1), nearest
    # the array, and one Metal4 drop (Via4) under a column's body, where the band has no track, is
    # the port: the top plates stay on TopMetal1 and Metal5 inside the array and its band.
    set xmid [expr {$W / 2.0}]
    set topnets {SA SB QA QB IA1 IB1}
    set drop {}
    set k 0
    foreach t $topnets {
        # the body nearest the net's middle-most track; nets sharing a body sit 2 um apart
        set best ""
        foreach e [dict get $trk $t] {
            set x [lindex $e 1]
            if {$best eq "" || abs($x - $xmid) < abs($best - $xmid)} {set best $x}
        }
        set i [expr {int(round(($best - $U / 2.0) / $PX))}]
        set i [expr {max(1, min(12, $i))}]
        dict set drop $t [expr {$i * $PX + $U / 2.0 - 0.15 + (($k % 3) - 1) * 2.0}]
        incr k
    }
    set ybus {}
    set y [expr {-$TIE - 0.8}]
    foreach t $topnets {
        set xs [lmap e [dict get $trk $t] {lindex $e 1}]
        set xd [dict get $drop $t]
        set y1 [expr {$y - 1.6}]
        int1_r metal5 [expr {min($xd, [tcl::mathfunc::min {*}$xs])}] $y1 [expr {max($xd + 0.3, [tcl::mathfunc::max {*}$xs] + $TW)}] $y
        foreach x $xs {
            int1_r metal6 $x $y1 [expr {$x + $TW}] -$TIE
            int1_r via5 [expr {$x + 0.35}] [expr {$y1 + 0.25}] [expr {$x + $TW - 0.35}] [expr {$y - 0.25}]
        }
        int1_r via4 $xd [expr {$y1 + 0.4}] [expr {$xd + 0.3}] [expr {$y - 0.4}]
        dict set ybus $t $y1
        set y [expr {$y1 - 0.6}]
    }
    set y [expr {$y - 0.4}]
    set bots {}
    foreach b [lsort [dict keys $trk]] {
        if {$b in $topnets} continue
        lappend bots $b
        set xs [lmap e [dict get $trk $b] {lindex $e 1}]
        dict set ybus $b $y
        if {[llength $xs] < 2} continue
        set y1 [expr {$y - $MW}]
        int1_r metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $y1 [expr {[tcl::mathfunc::max {*}$xs] + $MW + 0.1}] $y
        foreach x $xs {int1_r via3 $x $y1 [expr {$x + $MW}] $y}
        dict set ybus $b $y1
        set y [expr {$y1 - ($MP - $MW)}]
    }
    set ybot [expr {$y - 1.0}]
    set n 0
    foreach net [lsort [concat $bots $topnets]] {
        if {$net in $topnets} {
            set x [dict get $drop $net]
            set w 0.3
            int1_r metal4 $x $ybot [expr {$x + $w}] [expr {[dict get $ybus $net] + 1.2}]
        } else {
            set x ""
            foreach e [dict get $trk $net] {
                set xe [lindex $e 1]
                int1_r metal4 $xe [dict get $ybus $net] [expr {$xe + $MW}] -$TIE
                if {$x eq "" || abs($xe + $MW / 2.0 - $xmid) < abs($x + $MW / 2.0 - $xmid)} {set x $xe}
            }
            set w $MW
            int1_r metal4 $x $ybot [expr {$x + $w}] -$TIE
        }
        set ::port(int1_caps,$net) [list metal4 $x $ybot [expr {$x + $w}] [expr {$ybot + 1.0}]]
        box ${x}um ${ybot}um [expr {$x + $w}]um [expr {$ybot + 1.0}]um
        label $net s metal4
        port make [incr n]
    }
    # VSSA: the plane, reachable at the ring's left and right edges
    foreach {x1 x2} [list [expr {-$TIE}] 0 $W [expr {$W + $TIE}]] {
        int1_r metal4 $x1 -$TIE $x2 [expr {$H + $TIE}]
    }
    box -${TIE}um -${TIE}um 0um [expr {$H + $TIE}]um
    label VSSA w metal4
    port make [incr n]
    set ::port(int1_caps,VSSA) [list metal4 -$TIE -$TIE 0 [expr {$H + $TIE}]]
    set ::port(int1_caps,VSSA_R) [list metal4 $W -$TIE [expr {$W + $TIE}] [expr {$H + $TIE}]]
    set ::int1_caps_trk $trk
}
proc draw_int1 {} {
    int1_caps
}
# ==== end int1 ======================================================================================

# ---------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------
foreach c $cells {
    if {[catch {draw_$c} msg]} {
        puts stderr "int1.tcl: $c: $msg"
        exit 1
    }
}
writeall force
quit -noprompt
